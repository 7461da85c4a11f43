`timescale 1ns / 1ps

module tb_loop;

  `include "harness.svh"

  // test start from t = 0, as a transistor run begins
  task automatic test_run(input int first_code, input int first_band, input int first_trim);
    div_running = 1'b0;
    wait (clk_div == 1'b0);
    #20;
    rst_n = 1'b0;
    test_start = 1'b1;
    test_code = 6'(first_code);
    test_band = 3'(first_band);
    test_trim = 6'(first_trim);
    #1;
    rst_n = 1'b1;
    settle_plant();
    div_running = 1'b1;
  endtask

  // lock rule at several lock points, from below and from above, trim idle
  task automatic rule_case(input int first_code, input real point);
    int edges;
    offset_ps = 0.0;
    trim_step_ps = 0.0;
    base_ps[3] = period_ps - point * step_ps;
    test_run(first_code, 3, 32);
    wait_state(StateTrim, 64, edges);
    check(edges > 0, $sformatf("lock rule met within 64 updates, point %0.1f from %0d", point,
                               first_code));
    check(code >= $floor(point) - 2 && code <= $floor(point) + 3,
          $sformatf("lock rule met near point %0.1f", point));
    $display("lock point %0.1f from code %0d: lock rule after %0d updates at code %0d", point,
             first_code, edges, code);
  endtask

  initial begin
    int   edges;
    int   lowest;
    int   highest;
    bit   flag;
    bit   alternated;
    int   stepped[$];
    int   previous_trim;
    int   earlier;
    int   settle_sums;
    int   sum_last;
    int   sum_before;
    logic last_swap;

    // outputs at t = 0 and the three-edge pipeline
    base_ps[3] = 1800.0;
    extra_ps = -500.0;
    test_run(20, 3, 33);
    #0.5;
    check(code == 6'd20 && band == 3'd3 && trim == 6'd33 && running,
          "test start: values at the outputs before the first edge");
    @(posedge clk_div);
    #1;
    check(code == 6'd20 && !phase_update, "pipeline: code held at edge 1");
    @(posedge clk_div);
    #1;
    check(code == 6'd20 && !phase_update, "pipeline: code held at edge 2");
    @(posedge clk_div);
    #1;
    check(code == 6'd21 && phase_update && applied_dec, "pipeline: first step at edge 3");
    @(posedge clk_div);
    #1;
    check(code == 6'd22, "pipeline: one code per update");
    @(negedge clk_div);
    extra_ps = 400.0;
    clock_edges(3);
    #1;
    check(code == 6'd25, "pipeline: steps up for three more edges");
    @(posedge clk_div);
    #1;
    check(code == 6'd24 && !applied_dec, "pipeline: reverses at the fourth edge");
    extra_ps = 0.0;

    // lock rule with the three-edge pipeline
    rule_case(16, 20.1);
    rule_case(16, 20.5);
    rule_case(16, 20.9);
    rule_case(24, 20.1);
    rule_case(24, 20.9);
    rule_case(5, 8.5);
    rule_case(50, 52.5);
    trim_step_ps = 2.0;

    // trim with an offset of 25 ps balances at trim 19.5
    offset_ps = 25.0;
    base_ps[3] = 1800.0;
    test_run(16, 3, 32);
    wait_state(StateTrim, 80, edges);
    check(edges > 0, "trim: lock rule met");
    alternated = 1'b1;
    flag = 1'b1;
    previous_trim = trim;
    last_swap = swap;
    stepped.delete();
    edges = 0;
    while (dut.sequencer.state == StateTrim && edges < 400) begin
      @(posedge clk_div);
      #1;
      edges++;
      if (dut.sequencer.state == StateTrim) begin
        alternated &= swap != last_swap;
        flag &= dut.sequencer.gain_shift == 2'd0;
      end
      last_swap = swap;
      if (trim_update) begin
        stepped.push_back(applied_dec ? (previous_trim == 0 ? 0 : previous_trim - 1) :
                                        (previous_trim == 63 ? 63 : previous_trim + 1));
      end
      previous_trim = trim;
    end
    check(dut.sequencer.state == StateFinal && trim_done && !swap, "trim: ends, swap back to 0");
    check(alternated, "trim: swap alternates every update");
    check(flag, "trim: gain shift 0 through the trim");
    check(stepped.size() >= 24, "trim: ends after 24 values or more");

    // the first window of 16 values within one step of its mean 8 values back ends the trim
    settle_sums = -1;
    earlier = -1;
    for (int last = 24; last <= stepped.size(); last++) begin
      sum_last = 0;
      sum_before = 0;
      for (int i = 0; i < 16; i++) begin
        sum_last += stepped[last - 16 + i];
        sum_before += stepped[last - 24 + i];
      end
      if (sum_last - sum_before < 16 && sum_before - sum_last < 16 && settle_sums < 0) begin
        settle_sums = last;
        earlier = (sum_last + 8) / 16;
      end
    end
    check(settle_sums == stepped.size(), "trim: ends on the first settled window");
    check(trim == earlier, "trim: holds the rounded mean of its last 16 values");
    check(stepped.size() <= 32, "trim: settles within 32 values, 64 updates");
    check(trim >= 6'd18 && trim <= 6'd21, "trim: mean near the balance at 19.5");
    $display("trim: %0d trim updates, held %0d", stepped.size(), trim);

    wait_state(StateLocked, 64, edges);
    check(edges >= 15 && lock && gain_fine && dut.sequencer.gain_shift == 2'd2,
          "final lock after the window fills again at gain shift 2");
    lowest = 63;
    highest = 0;
    flag = 1'b1;
    repeat (128) begin
      @(posedge clk_div);
      #1;
      if (code < lowest) lowest = code;
      if (code > highest) highest = code;
      flag &= lock && !loss_of_lock && !swap && trim == earlier;
    end
    check(flag, "final lock held, trim held");
    check(highest - lowest <= 2 && $itor(lowest) >= lock_point(3) - 2.0 &&
          $itor(highest) <= lock_point(3) + 2.0, "final lock: code at the lock point");
    $display("final lock: codes %0d to %0d, lock point %0.2f", lowest, highest, lock_point(3));

    // loss by 32 updates of one sign, restart from the test values
    extra_ps = 400.0;
    edges = 0;
    while (lock && edges < 64) begin
      @(posedge clk_div);
      #2;
      edges++;
    end
    check(!lock && loss_of_lock && sign_run == 32 && !sign_last,
          "loss: at the 32nd update of one sign");
    check(dut.sequencer.state == StateTrack && code == 6'd16 && band == 3'd3 && trim == 6'd32,
          "loss: locked preset run restarts from its preset");
    $display("loss of lock %0d edges after the step", edges);
    extra_ps = 0.0;
    wait_state(StateLocked, 600, edges);
    check(edges > 0 && !loss_of_lock, "loss: relock clears loss of lock");

    // harmonic pattern restarts an auto search
    pattern_forced = 1'b1;
    pattern_force = 8'hcc;
    clock_edges(4);
    #1;
    check(!lock && loss_of_lock && dut.sequencer.state == StateSettle && band == 3'd0 &&
          code == 6'd0, "harmonic pattern: auto restart from band 0");
    pattern_forced = 1'b0;

    // no restart on loss: tracking goes on from the code it has
    test_run(16, 3, 32);
    wait_state(StateLocked, 600, edges);
    apb_write(Ctrl, 32'h20);
    extra_ps = 400.0;
    edges = 0;
    previous_trim = code;
    while (lock && edges < 64) begin
      previous_trim = code;
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(loss_of_lock && dut.sequencer.state == StateTrack && code <= previous_trim &&
          code + 1 >= previous_trim && trim == earlier, "no restart: tracking goes on");
    extra_ps = 0.0;
    apb_write(Ctrl, 32'h28);

    // rail before any lock: a preset run falls back to an auto search
    base_ps[3] = period_ps - 62.6 * step_ps;
    offset_ps = 0.0;
    test_run(60, 3, 32);
    flag = 1'b0;
    edges = 0;
    while (dut.sequencer.state != StateSettle && edges < 64) begin
      @(posedge clk_div);
      #1;
      flag |= lock;
      edges++;
    end
    check(!flag && loss_of_lock && dut.sequencer.state == StateSettle && band == 3'd0,
          "rail: loss at code 63 and an auto restart");
    $display("rail: loss %0d edges after the start", edges);

    // lock point near code 0: a long decision at code 8 hands the preset to the auto search
    base_ps[3] = period_ps - 3.5 * step_ps;
    test_run(20, 3, 32);
    lowest = 63;
    edges = 0;
    @(posedge clk_div);
    #1;
    while (dut.sequencer.state == StateTrack && edges < 64) begin
      if (code < lowest) lowest = code;
      @(posedge clk_div);
      #1;
      edges++;
    end
    $display("low lock point: auto search at edge %0d, lowest code %0d", edges + 1, lowest);
    check(dut.sequencer.state == StateSettle && band == 3'd0 && code == 6'd0 && loss_of_lock &&
          lowest == 6 && edges == 16, "low lock point: auto search after the decision at code 8");
    wait_state(StateLocked, 800, edges);
    check(edges > 0 && band == 3'd0 && code >= 6'd8, "low lock point: final lock in band 0");

    // the handover ignores restart on loss, and a lock point at 8.5 still locks from above
    apb_write(Ctrl, 32'h20);
    test_run(20, 3, 32);
    wait_state(StateSettle, 64, edges);
    check(edges > 0 && !lock && band == 3'd0, "low lock point: handover without restart on loss");
    apb_write(Ctrl, 32'h28);
    trim_step_ps = 0.0;
    rule_case(20, 8.5);
    trim_step_ps = 2.0;

    // trim at the end of its range
    base_ps[3] = 1800.0;
    offset_ps = 100.0;
    test_run(16, 3, 32);
    flag = 1'b0;
    edges = 0;
    while (!trim_limit && edges < 600) begin
      @(posedge clk_div);
      #1;
      flag |= lock;
      edges++;
    end
    clock_edges(40);
    #1;
    check(trim_limit && trim == 6'd0 && !flag && !lock && dut.sequencer.state == StateHalt,
          "trim limit: flagged, no lock");

    finish();
  end

endmodule
