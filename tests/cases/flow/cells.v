`timescale 1ns/10ps
module sg13g2_example_dff (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;

	ihp_dff (Q, notifier, delayed_CLK, delayed_D);

	specify
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify

endmodule
