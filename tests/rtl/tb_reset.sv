`timescale 1ns / 1ps

module tb_reset;

  localparam real Period = 16.0;

  logic        clk_div = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n;
  logic        dec = 1'bx;
  logic        preset_mode = 1'bx;
  logic [5:0]  preset_code = 6'bx;
  logic [2:0]  preset_band = 3'bx;
  logic [5:0]  preset_trim = 6'bx;
  logic [7:0]  pattern = 8'bx;
  logic [18:0] outp;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  tidal_cosim dut (
      .inp ({pattern, preset_trim, preset_band, preset_code, preset_mode, dec, rst_n, clk_div}),
      .outp(outp)
  );

  always #(Period / 2) if (clock_on) clk_div = ~clk_div;

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (t = %0t, outp = %b)", name, $time, outp);
    end
  endtask

  // count every output bit that is x or z
  task automatic check_known(input string name);
    int unknown;
    unknown = 0;
    for (int i = 0; i < 19; i++) begin
      if (outp[i] !== 1'b0 && outp[i] !== 1'b1) unknown++;
    end
    unknown_outputs += unknown;
    check(unknown == 0, name);
  endtask

  task automatic run_known(input int cycles, input string name);
    bit known;
    known = 1'b1;
    repeat (cycles) begin
      @(negedge clk_div);
      known &= !$isunknown(outp);
    end
    if (!known) unknown_outputs++;
    check(known, name);
  endtask

  initial begin
    int edges;

    // reset from power-up with every other input unknown
    rst_n = 1'b0;
    #1;
    check_known("reset at power-up");
    repeat (4) @(negedge clk_div);
    check_known("reset held with unknown inputs");
    check(outp === 19'd0, "reset values");

    // release in preset mode
    dec = 1'b1;
    preset_mode = 1'b1;
    preset_code = 6'd20;
    preset_band = 3'd5;
    preset_trim = 6'd40;
    pattern = 8'hf0;
    rst_n = 1'b1;
    check_known("release");
    run_known(100, "preset mode after release");
    check(outp[5:0] == 6'd63 && outp[8:6] == 3'd5 && outp[15:10] == 6'd40, "preset mode tracks");

    // asynchronous assertion with the clock stopped
    @(posedge clk_div);
    #2;
    clock_on = 1'b0;
    dec = 1'bx;
    #5;
    rst_n = 1'b0;
    #1;
    check_known("asynchronous assertion");
    check(outp === 19'd0, "asynchronous assertion clears every output");

    // synchronous release, load at the third edge
    clock_on = 1'b1;
    dec = 1'b0;
    repeat (3) @(negedge clk_div);
    @(posedge clk_div);
    #3;
    rst_n = 1'b1;
    edges = 0;
    while (outp[5:0] != 6'd20 && edges < 8) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(edges == 3, "release is synchronous, load at the third edge");
    $display("preset loaded %0d edges after release", edges);

    // release just before an edge
    @(negedge clk_div);
    rst_n = 1'b0;
    repeat (2) @(negedge clk_div);
    @(posedge clk_div);
    #15;
    rst_n = 1'b1;
    edges = 0;
    while (outp[5:0] != 6'd20 && edges < 8) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(edges == 3, "release 1 ns before an edge");

    // auto mode
    @(negedge clk_div);
    rst_n = 1'b0;
    preset_mode = 1'b0;
    dec = 1'bx;
    @(negedge clk_div);
    check_known("reset before auto mode");
    rst_n = 1'b1;
    dec = 1'b1;
    run_known(50, "auto mode after release");
    check(outp === 19'd0, "auto mode holds the least delay");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
