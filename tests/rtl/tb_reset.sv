`timescale 1ns / 1ps

module tb_reset;

  logic        clk_div = 1'b0;
  logic        pclk = 1'b0;
  logic        clocks_on = 1'b1;
  logic        rst_n = 1'bx;
  logic        dec = 1'bx;
  logic [7:0]  pattern = 8'bx;
  logic        psel = 1'bx;
  logic        penable = 1'bx;
  logic        pwrite = 1'bx;
  logic [4:0]  paddr = 5'bx;
  logic [31:0] pwdata = 32'bx;
  logic        test_start = 1'b0;
  logic [5:0]  test_code = 6'bx;
  logic [2:0]  test_band = 3'bx;
  logic [5:0]  test_trim = 6'bx;

  wire  [31:0] prdata;
  wire         pready;
  wire         pslverr;
  wire         irq;
  wire  [5:0]  code;
  wire  [2:0]  band;
  wire         swap;
  wire  [5:0]  trim;
  wire         lock;
  wire         gain_fine;
  wire         loss_of_lock;
  wire         trim_done;
  wire         search_failed;
  wire         trim_limit;
  wire         phase_update;
  wire         trim_update;
  wire         applied_dec;
  wire         running;
  wire  [60:0] outputs;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  tidal_logic dut (.*);

  assign outputs = {prdata, pready, pslverr, irq, code, band, swap, trim, lock, gain_fine,
                    loss_of_lock, trim_done, search_failed, trim_limit, phase_update, trim_update,
                    applied_dec, running};

  // pready high, trim 32, everything else low
  localparam logic [60:0] ResetValues = {32'd0, 1'b1, 2'd0, 6'd0, 3'd0, 1'b0, 6'd32, 10'd0};

  always #8 if (clocks_on || clk_div) clk_div = !clk_div;
  always #50 if (clocks_on || pclk) pclk = !pclk;

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (t = %0.1f ns, outputs = %b)", name, $realtime, outputs);
    end
  endtask

  // counts the output bits that are x or z
  task automatic check_known(input string name);
    int unknown;
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    end
    unknown_outputs += unknown;
    check(unknown == 0, name);
  endtask

  task automatic run_known(input int cycles, input string name);
    bit known;
    known = 1'b1;
    repeat (cycles) begin
      @(negedge clk_div);
      known &= !$isunknown(outputs);
    end
    if (!known) unknown_outputs++;
    check(known, name);
  endtask

  initial begin
    int edges;

    // reset from power-up with every other input unknown
    #3;
    rst_n = 1'b0;
    #1;
    check_known("reset at power-up");
    check(outputs === ResetValues, "reset values at power-up");
    repeat (4) @(negedge pclk);
    check_known("reset held with unknown inputs");
    check(outputs === ResetValues, "reset values held");

    // release with the APB idle; the monitor holds the loop for four beat edges
    psel = 1'b0;
    penable = 1'b0;
    dec = 1'b1;
    pattern = 8'hf0;
    rst_n = 1'b1;
    check_known("release");
    run_known(200, "after release");
    check(running === 1'b1, "loop released by the monitor");

    // a probe that leaves an output unknown must be counted
    if ($test$plusargs("unknown_probe")) begin
      force dut.sequencer.band_reg = 3'bx;
      run_known(4, "probe: band forced unknown");
      check_known("probe: band forced unknown");
      release dut.sequencer.band_reg;
    end

    // asynchronous assertion with both clocks stopped
    @(posedge clk_div);
    #2;
    clocks_on = 1'b0;
    #100;
    dec = 1'bx;
    pattern = 8'bx;
    psel = 1'bx;
    #5;
    rst_n = 1'b0;
    #1;
    check_known("asynchronous assertion");
    check(outputs === ResetValues, "asynchronous assertion sets every reset value");

    // synchronous release of both domains
    clocks_on = 1'b1;
    psel = 1'b0;
    dec = 1'b0;
    repeat (3) @(negedge clk_div);
    @(posedge clk_div);
    #3;
    rst_n = 1'b1;
    edges = 0;
    while (!running && edges < 100) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(running && edges >= 34,
          $sformatf("release is synchronous and waits for the monitor (%0d)", edges));
    run_known(50, "auto mode after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
