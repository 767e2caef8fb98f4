`timescale 1ns / 1ps

// vlnggen reorders ports, so the inputs share one vector {RST_N, CLK, D[7:0]}
// and the switch lines another
module jundac_logic (
    input  logic [9:0]  inputs,
    output logic [11:0] sel
);

  logic       clk;
  logic       rst_n;
  logic [7:0] code;

  assign {rst_n, clk, code} = inputs;

  // thermometer decode of the three msbs
  logic [2:0] msbs;
  logic [6:0] thermometer;

  assign msbs = code[7:5];

  always_comb begin
    for (int k = 0; k < 7; k++) begin
      thermometer[k] = msbs > 3'(k);
    end
  end

  // switch register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel <= '0;
    end else begin
      sel <= {code[4:0], thermometer};
    end
  end

endmodule
