`timescale 1ns / 1ps

module tb_lock;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       clear = 1'b0;
  logic       update = 1'b0;
  logic       up = 1'b0;
  logic [5:0] code = 6'd20;
  logic [7:0] pattern = 8'hf0;
  wire        lock_met;
  wire        lock_lost;
  wire        harmonic;

  int passed = 0;
  int failed = 0;

  lock_detect dut (.*);

  always #5 clk = !clk;

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // one update, returns the rule and the loss as seen at its edge
  task automatic step(input bit decision, input int at_code, output bit met, output bit lost);
    @(negedge clk);
    update = 1'b1;
    up = decision;
    code = 6'(at_code);
    #1;
    met = lock_met;
    lost = lock_lost;
    @(posedge clk);
    #1;
    update = 1'b0;
  endtask

  task automatic restart();
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
  endtask

  // 16 updates: ups, then downs from update turn, codes from first upward by one per up
  task automatic window(input int turn, input int back, input int first, input int spread,
                        output bit met);
    bit lost;
    met = 1'b0;
    restart();
    for (int i = 0; i < 16; i++) begin
      step(i >= turn && i < back ? 1'b0 : 1'b1, first + (i * spread) / 15, met, lost);
    end
  endtask

  initial begin
    bit met;
    bit lost;
    int edges;

    #2;
    rst_n = 1'b0;
    #10;
    rst_n = 1'b1;

    // sign changes in 16 updates
    window(8, 12, 20, 3, met);
    check(met, "two sign changes meet the rule");
    window(8, 16, 20, 3, met);
    check(!met, "one sign change does not");
    window(20, 20, 20, 3, met);
    check(!met, "no sign change does not");

    // code window and rails
    window(8, 12, 20, 7, met);
    check(met, "codes 20 to 27 lie inside the window");
    window(8, 12, 20, 8, met);
    check(!met, "codes 20 to 28 do not");
    window(8, 12, 56, 7, met);
    check(!met, "code 63 is a rail");
    window(8, 12, 0, 3, met);
    check(!met, "code 0 is a rail");

    // window must fill after a clear
    restart();
    for (int i = 0; i < 15; i++) begin
      step(i % 4 == 0, 20, met, lost);
      check(!met, "rule waits for 16 updates");
    end
    step(1'b1, 20, met, lost);
    check(met, "rule met at the 16th update");

    // judged phases of the harmonic pattern, the near phases are free
    pattern = 8'h71;
    step(1'b0, 20, met, lost);
    check(met && !harmonic && !lost, "phases 2, 14, 18, 30 are not judged");
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      pattern = 8'hf0 ^ (8'h01 << (bit_index < 2 ? bit_index + 1 : bit_index + 3));
      @(negedge clk);
      update = 1'b1;
      #1;
      check(!lock_met && harmonic && lock_lost,
            $sformatf("pattern %02h is a harmonic and a loss", pattern));
      @(posedge clk);
      #1;
      update = 1'b0;
    end
    pattern = 8'hf0;

    // loss at the 32nd update of one sign
    restart();
    edges = 0;
    lost = 1'b0;
    while (!lost && edges < 40) begin
      step(1'b1, 30, met, lost);
      edges++;
    end
    check(edges == 32, $sformatf("loss at the 32nd update of one sign (%0d)", edges));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
