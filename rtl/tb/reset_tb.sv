`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  code = 8'd255;
  logic [11:0] sel;
  int          unknown_outputs = 0;

  jundac_logic dut (
      .inputs({rst_n, clk, code}),
      .sel(sel)
  );

  task automatic count_unknown();
    for (int k = 0; k < 12; k++) begin
      if (sel[k] === 1'bx || sel[k] === 1'bz) begin
        unknown_outputs++;
      end
    end
  endtask

  // the clock never moves, so only the reset can take the register out of x
  initial begin
    #5 rst_n = 1'b0;
    #5 count_unknown();
    #10 rst_n = 1'b1;
    #1 count_unknown();
    #20 count_unknown();
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
