`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b1;
  logic [7:0]  code = 8'd255;
  logic [12:0] sel;
  int          unknown_outputs = 0;

  jundac_logic dut (
      .inputs({enable, rst_n, clk, code}),
      .sel(sel)
  );

  task automatic count_unknown();
    for (int k = 0; k < 13; k++) begin
      if (sel[k] === 1'bx || sel[k] === 1'bz) begin
        unknown_outputs++;
      end
    end
  endtask

  // The clock never moves, so only the reset can take the register out of x.
  // The first reset is taken with EN low, where the gating alone would hide an x.
  initial begin
    enable = 1'b0;
    #5 rst_n = 1'b0;
    #5 count_unknown();
    #10 rst_n = 1'b1;
    #1 count_unknown();
    enable = 1'b1;
    #1 count_unknown();

    // again with EN high
    #5 rst_n = 1'b0;
    #5 count_unknown();
    #10 rst_n = 1'b1;
    #1 count_unknown();
    #20 count_unknown();
    enable = 1'b0;
    #1 count_unknown();

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
