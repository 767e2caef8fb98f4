`timescale 1ns / 1ps

module logic_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b1;
  logic [7:0]  code = 8'd0;
  logic [12:0] sel;
  int          failures = 0;

  jundac_logic dut (
      .inputs({enable, rst_n, clk, code}),
      .sel(sel)
  );

  // reference model: spend the code on the heaviest lines first
  function automatic logic [11:0] decoded(input logic [7:0] value);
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

  function automatic logic [12:0] gated(input logic [11:0] lines, input logic on);
    return on ? {1'b1, lines} : 13'd0;
  endfunction

  // register model, cleared by the reset and loaded at every rising edge
  logic [11:0] stored;

  always @(posedge clk or negedge rst_n) begin
    stored <= rst_n ? decoded(code) : 12'd0;
  end

  task automatic check(input logic [12:0] want, input string step);
    if (sel !== want) begin
      failures++;
      if (failures <= 20) begin
        $display("%0t %s: code %0d, EN %b, sel %b, expected %b", $time, step, code, enable, sel, want);
      end
    end
  endtask

  // new code at the falling edge, checked before and after the rising edge
  task automatic load(input logic [7:0] value);
    logic [12:0] held = gated(stored, enable);
    code = value;
    #5 check(held, "before the edge");
    #5 clk = 1'b1;
    #1 check(gated(decoded(value), enable), "after the edge");
    #9 clk = 1'b0;
  endtask

  // The lines are checked in the time step of each EN edge, with the clock
  // still, because the gating must not wait for a clock edge.
  task automatic power_cycle();
    #2 enable = 1'b0;
    #0 check(13'd0, "EN falling");
    #3 enable = 1'b1;
    #0 check(gated(stored, 1'b1), "EN rising");
    #2;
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
    check(13'h1000, "reset held");

    #5 rst_n = 1'b1;
    #5 check(13'h1000, "reset released");

    // every code, rising and then in a scattered order, each powered down once
    for (int value = 0; value < 256; value++) begin
      load(8'(value));
      power_cycle();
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

    // codes loaded while powered down show as EN rises
    load(8'd255);
    #2 enable = 1'b0;
    #0 check(13'd0, "EN falling at full scale");
    load(8'd160);
    load(8'd77);
    check(13'd0, "powered down over edges");
    #2 enable = 1'b1;
    #0 check(gated(decoded(8'd77), 1'b1), "EN rising after loads");
    load(8'd200);

    // reset in the middle of a sequence, with no clock edge
    load(8'd255);
    #3 rst_n = 1'b0;
    #1 check(13'h1000, "reset asserted");
    idle_cycle();
    check(13'h1000, "reset held over an edge");
    #5 rst_n = 1'b1;
    #2 check(13'h1000, "reset released before the edge");
    #3 clk = 1'b1;
    #1 check(gated(decoded(8'd255), 1'b1), "first edge after reset");
    #9 clk = 1'b0;
    load(8'd96);
    load(8'd31);

    // reset while powered down
    #2 enable = 1'b0;
    #1 rst_n = 1'b0;
    #1 check(13'd0, "reset while powered down");
    #1 enable = 1'b1;
    #0 check(13'h1000, "EN rising in reset");
    #1 rst_n = 1'b1;
    load(8'd42);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
