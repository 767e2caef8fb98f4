`timescale 1ns / 1ps

module logic_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  code = 8'd0;
  logic [11:0] sel;
  int          failures = 0;

  jundac_logic dut (
      .inputs({rst_n, clk, code}),
      .sel(sel)
  );

  // reference model: spend the code on the heaviest lines first
  function automatic logic [11:0] expected(input logic [7:0] value);
    logic [11:0] lines = '0;
    int remaining = int'(value);
    for (int k = 0; k < 7; k++) begin
      if (remaining >= 32) begin
        lines[k] = 1'b1;
        remaining -= 32;
      end
    end
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      if (remaining >= (1 << bit_index)) begin
        lines[7 + bit_index] = 1'b1;
        remaining -= 1 << bit_index;
      end
    end
    return lines;
  endfunction

  task automatic check(input logic [11:0] want, input string step);
    if (sel !== want) begin
      failures++;
      if (failures <= 20) begin
        $display("%0t %s: code %0d, sel %b, expected %b", $time, step, code, sel, want);
      end
    end
  endtask

  // new code at the falling edge, checked before and after the rising edge
  task automatic load(input logic [7:0] value);
    logic [11:0] held = sel;
    code = value;
    #5 check(held, "before the edge");
    #5 clk = 1'b1;
    #1 check(expected(value), "after the edge");
    #9 clk = 1'b0;
  endtask

  task automatic idle_cycle();
    #10 clk = 1'b1;
    #10 clk = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset held across clock edges
    code = 8'd255;
    idle_cycle();
    idle_cycle();
    check(12'd0, "reset held");

    #5 rst_n = 1'b1;
    #5 check(12'd0, "reset released");

    // every code, rising and then in a scattered order
    for (int value = 0; value < 256; value++) begin
      load(8'(value));
    end
    for (int k = 0; k < 256; k++) begin
      load(8'(k * 37 + 11));
    end

    // full-scale steps
    load(8'd0);
    load(8'd255);
    load(8'd0);
    load(8'd128);
    load(8'd127);

    // reset in the middle of a sequence, with no clock edge
    load(8'd255);
    #3 rst_n = 1'b0;
    #1 check(12'd0, "reset asserted");
    idle_cycle();
    check(12'd0, "reset held over an edge");
    #5 rst_n = 1'b1;
    #2 check(12'd0, "reset released before the edge");
    #3 clk = 1'b1;
    #1 check(expected(8'd255), "first edge after reset");
    #9 clk = 1'b0;
    load(8'd96);
    load(8'd31);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
