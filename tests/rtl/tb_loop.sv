`timescale 1ns / 1ps

module tb_loop;

  localparam real Period = 16.0;
  localparam real StepPs = 10.0;

  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        dec = 1'b0;
  logic        preset_mode = 1'b1;
  logic [5:0]  preset_code = 6'd0;
  logic [2:0]  preset_band = 3'd3;
  logic [5:0]  preset_trim = 6'd33;
  logic [7:0]  pattern = 8'hf0;
  logic [18:0] outp;

  logic [5:0] code;
  logic [2:0] band;
  logic       swap;
  logic [5:0] trim;
  logic       lock;
  logic       gain_fine;
  logic       loss_of_lock;

  real         lock_point = 20.5;
  real         noise = 0.0;
  logic [31:0] seed = 32'h1234_5678;
  int          passed = 0;
  int          failed = 0;

  tidal_cosim dut (
      .inp ({pattern, preset_trim, preset_band, preset_code, preset_mode, dec, rst_n, clk_div}),
      .outp(outp)
  );

  assign {loss_of_lock, gain_fine, lock, trim, swap, band, code} = outp;

  always #(Period / 2) clk_div = ~clk_div;

  // xorshift, uniform in [-1, 1)
  function automatic real draw();
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    return $itor(seed[23:0]) / 8388608.0 - 1.0;
  endfunction

  // plant: span error follows the code in force, dec settles 3 ns after the edge
  always @(posedge clk_div) begin
    real error_ps;
    #3;
    error_ps = ($itor(code) - lock_point + noise * draw()) * StepPs;
    dec = error_ps < 0.0;
  end

  task automatic check(input bit ok, input string name);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (t = %0t)", name, $time);
    end
  endtask

  // reset, release between edges, and return just after the load edge
  task automatic start(input int first_code, input real point, input bit preset);
    @(negedge clk_div);
    rst_n = 1'b0;
    lock_point = point;
    preset_code = 6'(first_code);
    preset_mode = preset;
    repeat (2) @(negedge clk_div);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_div);
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(negedge clk_div);
      cycles++;
    end
  endtask

  // lock within 64 updates, then two codes for 64 updates after at most 16 to settle
  task automatic lock_case(input int first_code, input real point);
    int    cycles;
    int    settle;
    int    lowest;
    int    highest;
    bit    held;
    string name;
    name = $sformatf("lock point %0.1f from code %0d", point, first_code);
    start(first_code, point, 1'b1);
    wait_lock(64, cycles);
    check(lock === 1'b1, {name, ": lock within 64 updates"});
    lowest = 63;
    highest = 0;
    settle = 0;
    held = 1'b1;
    for (int update = 1; update <= 80; update++) begin
      @(negedge clk_div);
      if (code != $floor(point) && code != $floor(point) + 1) begin
        settle = update;
      end else if (update > 16) begin
        if (code < lowest) lowest = code;
        if (code > highest) highest = code;
      end
      held &= lock && gain_fine && !loss_of_lock;
    end
    check(held, {name, ": lock held with gain shift 2"});
    check(settle <= 16 && lowest == $floor(point) && highest == lowest + 1,
          {name, ": two codes around the lock point"});
    $display("%s: lock after %0d updates, settled %0d updates later, then codes %0d to %0d",
             name, cycles, settle, lowest, highest);
  endtask

  // no lock and a loss of lock within 128 updates
  task automatic rail_case(input int first_code, input real point);
    bit    locked;
    bit    lost;
    string name;
    name = $sformatf("lock point %0.1f from code %0d", point, first_code);
    start(first_code, point, 1'b1);
    locked = 1'b0;
    lost = 1'b0;
    repeat (128) begin
      @(negedge clk_div);
      locked |= lock;
      lost |= loss_of_lock;
    end
    check(!locked && lost, {name, ": no lock, loss of lock at the rail"});
  endtask

  initial begin
    int cycles;
    int lowest;
    int highest;
    bit flag;
    int first_drop;

    // three-edge pipeline
    start(20, 100.0, 1'b1);
    check(code == 6'd20 && band == 3'd3 && trim == 6'd33 && !swap, "pipeline: preset loaded");
    @(negedge clk_div);
    check(code == 6'd20, "pipeline: code held at edge j+1");
    @(negedge clk_div);
    check(code == 6'd20, "pipeline: code held at edge j+2");
    @(negedge clk_div);
    check(code == 6'd21, "pipeline: first step at edge j+3");
    @(negedge clk_div);
    check(code == 6'd22, "pipeline: one code per update");
    lock_point = -10.0;
    repeat (3) @(negedge clk_div);
    check(code == 6'd25, "pipeline: steps up for three more edges");
    @(negedge clk_div);
    check(code == 6'd24, "pipeline: reverses at the fourth edge");

    // lock between two codes, from below and from above
    lock_case(16, 20.1);
    lock_case(16, 20.3);
    lock_case(16, 20.5);
    lock_case(16, 20.7);
    lock_case(16, 20.9);
    lock_case(24, 20.1);
    lock_case(24, 20.9);
    lock_case(1, 3.5);
    lock_case(29, 33.3);
    lock_case(55, 59.5);
    lock_case(63, 59.5);

    // the acquisition dither spans six codes, so it reaches a rail from lock points 2.5 and 60.5
    rail_case(1, 2.5);
    rail_case(56, 60.5);

    // lock point beyond code 63
    start(59, 70.0, 1'b1);
    flag = 1'b0;
    first_drop = -1;
    cycles = 0;
    repeat (200) begin
      @(negedge clk_div);
      cycles++;
      flag |= lock;
      if (loss_of_lock && first_drop < 0) first_drop = cycles;
    end
    check(!flag, "beyond 63: lock never declared");
    check(code == 6'd63 && !gain_fine, "beyond 63: code held at the rail");
    check(loss_of_lock && first_drop > 0 && first_drop <= 12, "beyond 63: loss of lock at the rail");
    $display("beyond 63: loss of lock after %0d updates", first_drop);

    // lock point below code 0
    start(4, -3.0, 1'b1);
    flag = 1'b0;
    repeat (100) begin
      @(negedge clk_div);
      flag |= lock;
    end
    check(!flag && code == 6'd0 && loss_of_lock, "below 0: no lock, code at 0, loss of lock");

    // 32 updates of one sign while locked, after one low decision
    lock_case(16, 20.5);
    lock_point = -100.0;
    @(negedge clk_div);
    lock_point = 100.0;
    cycles = 1;
    while (lock && cycles < 64) begin
      @(negedge clk_div);
      cycles++;
    end
    check(!lock && loss_of_lock && !gain_fine, "step: loss of lock");
    check(cycles == 36, "step: loss at the 32nd update of one sign");
    $display("step: loss of lock %0d edges after the step", cycles);
    lock_point = 45.5;
    wait_lock(128, cycles);
    check(lock && !loss_of_lock && code >= 6'd42 && code <= 6'd48, "step: relock clears loss of lock");
    $display("step: relock after %0d updates at code %0d", cycles, code);

    // rail while locked
    lock_case(56, 59.5);
    lock_point = 70.0;
    cycles = 0;
    while (lock && cycles < 64) begin
      @(negedge clk_div);
      cycles++;
    end
    check(!lock && loss_of_lock && code == 6'd63 && cycles < 32, "rail while locked: loss of lock");

    // noisy plant
    noise = 0.3;
    start(29, 33.4, 1'b1);
    wait_lock(64, cycles);
    check(lock === 1'b1, "noisy plant: lock within 64 updates");
    lowest = 63;
    highest = 0;
    flag = 1'b1;
    repeat (16) @(negedge clk_div);
    repeat (128) begin
      @(negedge clk_div);
      if (code < lowest) lowest = code;
      if (code > highest) highest = code;
      flag &= lock && !loss_of_lock;
    end
    check(flag && lowest >= 32 && highest <= 35, "noisy plant: lock held near the lock point");
    $display("noisy plant: lock after %0d updates, codes %0d to %0d", cycles, lowest, highest);
    noise = 0.0;

    // auto mode holds the least delay
    start(40, 100.0, 1'b0);
    flag = 1'b1;
    repeat (40) begin
      @(negedge clk_div);
      flag &= code == 6'd0 && band == 3'd0 && trim == 6'd0 && !lock && !loss_of_lock;
    end
    check(flag, "auto mode: band 0 and code 0 held");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
