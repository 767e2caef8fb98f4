`timescale 1ns / 1ps

// vlnggen reorders ports, so the inputs share one vector {EN, RST_N, CLK, D[7:0]}
// and the outputs another {EN, SEL[11:0]}
module jundac_logic (
    input  logic [10:0] inputs,
    output logic [12:0] sel
);

  logic       enable;
  logic       clk;
  logic       rst_n;
  logic [7:0] code;

  assign {enable, rst_n, clk, code} = inputs;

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
  logic [11:0] switches;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      switches <= '0;
    end else begin
      switches <= {code[4:0], thermometer};
    end
  end

  // power-down gating after the register, which keeps its code while EN is low
  assign sel = {enable, switches & {12{enable}}};

endmodule
