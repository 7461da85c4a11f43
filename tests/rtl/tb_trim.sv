`timescale 1ns / 1ps

module tb_trim;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic [5:0] load_trim = 6'd32;
  logic       update = 1'b0;
  logic       up = 1'b0;
  wire  [5:0] trim;
  wire        settled;
  wire        at_limit;

  int passed = 0;
  int failed = 0;
  bit falls[$];

  trim_loop dut (.*);

  always #8 clk = !clk;

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (t = %0.1f ns, trim %0d)", name, $realtime, trim);
    end
  endtask

  task automatic start(input int value);
    @(negedge clk);
    load = 1'b1;
    load_trim = 6'(value);
    @(negedge clk);
    load = 1'b0;
  endtask

  // one trim update every other edge, as the loop gives them, and the count at the settle
  task automatic feed(output int settled_at, output int limits);
    settled_at = 0;
    limits = 0;
    foreach (falls[i]) begin
      @(negedge clk);
      update = 1'b1;
      up = falls[i];
      #1;
      limits += at_limit;
      if (settled && settled_at == 0) settled_at = i + 1;
      @(negedge clk);
      update = 1'b0;
      if (settled_at != 0) break;
    end
  endtask

  // rise and fall in turn
  function automatic void dither(input int pairs);
    repeat (pairs) begin
      falls.push_back(1'b0);
      falls.push_back(1'b1);
    end
  endfunction

  function automatic void repeated(input bit value, input int count);
    repeat (count) falls.push_back(value);
  endfunction

  initial begin
    int settled_at;
    int limits;
    int held;

    #20;
    rst_n = 1'b1;

    // ten falls from 32, then a dither of 23 and 22
    start(32);
    repeated(1'b1, 10);
    dither(40);
    feed(settled_at, limits);
    @(negedge clk);
    check(settled_at == 28, $sformatf("dither at 22.5: settles at value 28, not %0d", settled_at));
    check(trim == 6'd23, "dither at 22.5: holds the rounded mean 23");
    held = trim;
    repeat (4) @(negedge clk);
    check(trim == 6'(held), "dither at 22.5: trim holds without updates");

    // sums exactly 16 apart at value 27 are not settled
    falls.delete();
    start(32);
    repeated(1'b1, 8);
    dither(2);
    falls.push_back(1'b1);
    dither(40);
    feed(settled_at, limits);
    check(settled_at == 28, $sformatf("one step apart: settles at value 28, not %0d", settled_at));
    check(trim == 6'd24, "one step apart: holds the rounded mean 24");

    // a dither from the first value settles once 24 values are in
    falls.delete();
    start(20);
    dither(20);
    feed(settled_at, limits);
    check(settled_at == 24, $sformatf("steady dither: settles at value 24, not %0d", settled_at));
    check(trim == 6'd21, "steady dither: holds the rounded mean of 20.5");

    // a load forgets the values before it
    falls.delete();
    start(20);
    dither(10);
    feed(settled_at, limits);
    check(settled_at == 0, "load: no settle after 20 values");
    falls.delete();
    start(20);
    dither(20);
    feed(settled_at, limits);
    check(settled_at == 24, $sformatf("load: history restarts, settles at value 24, not %0d",
                                      settled_at));

    // a drift of a quarter step a value never settles
    falls.delete();
    start(4);
    repeat (28) begin
      dither(3);
      repeated(1'b0, 2);
    end
    feed(settled_at, limits);
    check(settled_at == 0, $sformatf("drift: never settles (settled at value %0d)", settled_at));
    check(trim == 6'd60 && limits == 0, "drift: ends at 60 without reaching a limit");

    // a fall from 1 reaches the limit
    falls.delete();
    start(2);
    repeated(1'b1, 2);
    feed(settled_at, limits);
    check(limits == 1 && trim == 6'd0, "limit: flagged at trim 0");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
