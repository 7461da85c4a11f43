`timescale 1ns / 1ps

module tb_search;

  `include "harness.svh"

  logic [31:0] value;

  // auto start from power-up, returns once the monitor has released the domain
  task automatic auto_start();
    int edges;
    power_up();
    edges = 0;
    while (!running && edges < 200) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(running === 1'b1, "auto: domain released");
  endtask

  // records the code after each of the next edges
  int codes[$];

  task automatic codes_after(input int count);
    codes.delete();
    repeat (count) begin
      @(posedge clk_div);
      #1;
      codes.push_back(code);
    end
  endtask

  function automatic string listed();
    string text;
    text = "";
    foreach (codes[i]) text = {text, $sformatf(" %0d", codes[i])};
    return text;
  endfunction

  initial begin
    int edges;
    int settle;
    int ramp_start;
    bit flag;
    real point_codes[2] = '{54.5, 56.5};

    // settle, ramp and rewind: band 0 passes one period between codes 37 and 38
    base_ps[0] = period_ps - 37.5 * step_ps;
    auto_start();
    wait_state(StateSettle, 8, edges);
    check(edges >= 0 && code == 6'd0 && band == 3'd0 && trim == 6'd32, "auto: band 0 code 0");
    settle = 0;
    while (dut.sequencer.state == StateSettle && settle < 40) begin
      @(posedge clk_div);
      #1;
      settle++;
    end
    check(settle == 16, "auto: 16 updates of settling");
    codes_after(10);
    check(listed() == " 0 0 8 16 24 32 40 48 56 32", {"ramp and rewind:", listed()});
    check(dut.sequencer.state == StateTrack, "rewind: tracking begins");
    codes_after(3);
    check(listed() == " 32 32 33", {"rewind: two ramp decisions dropped:", listed()});
    wait_state(StateTrim, 64, edges);
    check(edges > 0 && band == 3'd0 && code >= 6'd35 && code <= 6'd40,
          "rewind: lock rule met in band 0");
    $display("ramp:%s, lock rule %0d updates after the rewind", listed(), edges + 3);

    // band step on the first long decision after a ramp overshoot would lose this lock point
    base_ps[0] = period_ps - 50.5 * step_ps;
    auto_start();
    wait_state(StateTrim, 200, edges);
    check(edges > 0 && band == 3'd0 && code >= 6'd48 && code <= 6'd54,
          "ramp decisions near 63 do not step the band");

    // a long decision rejected by the pattern clears the remembered short decision
    base_ps[0] = period_ps - 37.5 * step_ps;
    auto_start();
    wait_state(StateRamp, 40, edges);
    edges = 0;
    while (code != 6'd40 && edges < 40) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    pattern_forced = 1'b1;
    pattern_force = 8'h0f;
    @(posedge clk_div);
    #1;
    pattern_forced = 1'b0;
    check(dut.sequencer.seen_short, "pattern check: a short decision is remembered");
    clock_edges(2);
    #1;
    check(!dut.sequencer.seen_short && dut.sequencer.state == StateRamp,
          "pattern check rejects a long decision and forgets the short one");
    codes_after(4);
    check(listed() == " 63 63 0 0", {"no rewind after a rejection:", listed()});
    wait_state(StateSettle, 20, edges);
    check(edges >= 0 && band == 3'd1 && code == 6'd0, "rejection: band step at code 63");

    // band step at code 63: band 0 stays short of one period
    base_ps[0] = period_ps - 70.0 * step_ps;
    base_ps[1] = period_ps - 30.5 * step_ps;
    auto_start();
    wait_state(StateRamp, 40, edges);
    edges = 0;
    while (band == 3'd0 && edges < 40) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(band == 3'd1 && code == 6'd0 && dut.sequencer.state == StateSettle,
          "band step after a short decision at code 63");
    check(edges == 13, $sformatf("band step 3 edges after code 63 (%0d edges)", edges));
    settle = 0;
    while (dut.sequencer.state == StateSettle && settle < 40) begin
      @(posedge clk_div);
      #1;
      settle++;
    end
    check(settle == 4, "band step: 4 updates of settling");
    codes_after(4);
    check(listed() == " 0 0 8 16", {"band step: ramp from code 0:", listed()});
    wait_state(StateTrim, 200, edges);
    check(edges > 0 && band == 3'd1 && code >= 6'd28 && code <= 6'd33, "band 1: lock rule met");

    // band step on a short decision at code 57 in tracking: the decisions taken at the
    // rewind code 56 act first, and the one taken at 57 steps the band three edges later
    base_ps[0] = period_ps - 57.5 * step_ps;
    auto_start();
    wait_state(StateTrack, 60, edges);
    check(code == 6'd56, "near the top: rewind to code 56");
    edges = 0;
    while (band == 3'd0 && edges < 40) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(band == 3'd1 && edges == 6,
          $sformatf("near the top: band step on the short decision at 57 (%0d edges)", edges));
    wait_state(StateTrim, 200, edges);
    check(edges > 0 && band == 3'd1, "near the top: lock rule met in band 1");

    // lock points at 54.5 and 56.5 track past code 57 on long decisions and keep their band
    foreach (point_codes[i]) begin
      base_ps[0] = period_ps - point_codes[i] * step_ps;
      auto_start();
      wait_state(StateTrim, 200, edges);
      check(edges > 0 && band == 3'd0,
            $sformatf("lock point %.1f: lock rule met in band 0", point_codes[i]));
    end

    // search fails past band 7
    for (int i = 0; i < 8; i++) base_ps[i] = period_ps - 80.0 * step_ps;
    auto_start();
    apb_write(Ctrl, 32'h68);
    edges = 0;
    flag = 1'b0;
    while (!search_failed && edges < 2000) begin
      @(posedge clk_div);
      #1;
      flag |= lock;
      edges++;
    end
    check(search_failed && band == 3'd7 && dut.sequencer.state == StateHalt && !flag,
          "search failed at band 7, no lock");
    repeat (10) @(posedge pclk);
    apb_read(Status, value);
    check(value[4] && !value[0] && value[14:12] == 3'd7,
          $sformatf("STATUS: search failed, halted (%h)", value));
    apb_read(Irq, value);
    check(value[4] && irq, "IRQ: search failed raises the interrupt");
    $display("search failed after %0d updates", edges);

    // whole auto sequence to final lock with a detector offset
    for (int i = 0; i < 8; i++) base_ps[i] = 1700.0 + 200.0 * i;
    offset_ps = 12.0;
    auto_start();
    wait_state(StateLocked, 800, edges);
    check(edges > 0 && lock && band == 3'd0 && trim >= 6'd25 && trim <= 6'd27 && code >= 6'd28 &&
          code <= 6'd32,
          "auto: final lock with the trim at the offset");
    $display("auto: final lock %0d updates after release, band %0d code %0d trim %0d", edges,
             band, code, trim);

    finish();
  end

endmodule
