`timescale 1ns / 1ps

module tb_monitor;

  `include "harness.svh"

  logic [31:0] value;

  task automatic pclk_cycles(input int count);
    repeat (count) @(posedge pclk);
  endtask

  task automatic wait_running(input int limit, output int edges);
    edges = 0;
    while (!running && edges < limit) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
  endtask

  // a stop of the reference with the interrupt enabled, from final lock
  task automatic stop_reference(input string name);
    int cycles;
    bit early;
    pclk_cycles(10);
    apb_write(Irq, 32'h3f);
    div_running = 1'b0;
    cycles = 0;
    early = 1'b0;
    while (!irq && cycles < 400) begin
      @(posedge pclk);
      cycles++;
      if (cycles == 200) early = dut.monitor_hold;
    end
    #1;
    check(!early && irq && cycles >= 256 && cycles <= 262,
          $sformatf("%s: reference lost after 256 pclk cycles (%0d)", name, cycles));
    check(!lock && !running, {name, ": lock cleared, clk_div domain held in reset"});
    apb_read(Status, value);
    check(!value[0] && value[1] && value[2] && value[7] && value[8],
          {name, ": STATUS shows lost reference, loss of lock, stale and the hold"});
    apb_read(Irq, value);
    check(value[2:1] == 2'b11, {name, ": IRQ latches reference lost and loss of lock"});
  endtask

  initial begin
    int edges;
    int cycles;

    // 250 MHz reference, lock in band 3 near code 30
    period_ps = 4000.0;
    div_half_ns = 16.0;
    base_ps[0] = 1700.0;
    base_ps[1] = 2300.0;
    base_ps[2] = 3000.0;
    base_ps[3] = 3700.0;
    for (int i = 4; i < 8; i++) base_ps[i] = 3700.0 + 700.0 * (i - 3);

    // power-up without reference
    div_running = 1'b0;
    power_up();
    pclk_cycles(1000);
    apb_read(Status, value);
    check(!running && value[8] && value[7] && !value[2] && !value[1] && value[14:12] == 3'd0,
          "power-up without reference: domain held, STATUS ref_wait and stale");
    apb_read(Irq, value);
    check(value == 32'd0 && !irq, "power-up without reference: no event");

    // the reference arrives
    div_running = 1'b1;
    wait_running(100, edges);
    check(running && edges >= 32 && edges <= 56,
          $sformatf("reference arrives: released after four beat edges (%0d edges)", edges));
    wait_state(StateSettle, 4, edges);
    check(edges >= 0 && band == 3'd0 && code == 6'd0, "reference arrives: search from band 0");
    pclk_cycles(2);
    apb_read(Status, value);
    check(!value[8] && !value[7], "running: no hold, snapshot fresh at pclk 10 MHz");
    wait_state(StateLocked, 1500, edges);
    check(edges > 0 && band == 3'd3, "250 MHz: final lock in band 3");
    apb_write(Ctrl, 32'h68);

    // stop and return at the same frequency
    stop_reference("stop");
    div_running = 1'b1;
    wait_running(100, edges);
    check(running && edges >= 32 && edges <= 56, "return: release after four beat edges");
    wait_state(StateSettle, 4, edges);
    check(edges >= 0 && band == 3'd0, "return: search restarts from band 0");
    wait_state(StateLocked, 1500, edges);
    check(edges > 0 && band == 3'd3, "return: final lock in band 3 again");

    // stop and return at double frequency
    stop_reference("stop before doubling");
    period_ps = 2000.0;
    div_half_ns = 8.0;
    div_running = 1'b1;
    wait_running(100, edges);
    wait_state(StateLocked, 1500, edges);
    check(edges > 0 && band == 3'd0 && code >= 6'd28 && code <= 6'd32,
          "double frequency: final lock at one period in band 0");
    pclk_cycles(10);
    apb_read(Status, value);
    check(value[0] && !value[8] && !value[1], "double frequency: STATUS lock");

    // stale bit at pclk 100 MHz
    pclk_half_ns = 5.0;
    pclk_cycles(100);
    apb_read(Status, value);
    check(!value[7], "snapshot fresh at pclk 100 MHz");
    div_running = 1'b0;
    cycles = 0;
    value = 32'd0;
    while (!value[7] && cycles < 40) begin
      apb_read(Status, value);
      cycles++;
    end
    check(value[7] && !dut.monitor_hold && cycles * 3 >= 45 && cycles * 3 <= 90,
          $sformatf("stale within 45 to 90 pclk cycles of the stop (%0d)", cycles * 3));
    div_running = 1'b1;
    pclk_cycles(40);
    apb_read(Status, value);
    check(!value[7] && value[0], "snapshot fresh again, lock held");

    // FREQ at pclk 100 MHz and clk_div 62.5 MHz is 160 sixteens
    pclk_cycles(2 * 4096 + 10);
    apb_read(Freq, value);
    check(value[16] && value[15:0] >= 16'd159 && value[15:0] <= 16'd161,
          $sformatf("FREQ reads 160 (%0d)", value[15:0]));

    // a change of 6% is not an event, the period of the plant stays put
    apb_write(Irq, 32'h3f);
    div_half_ns = 8.5;
    pclk_cycles(3 * 4096);
    apb_read(Freq, value);
    check(value[15:0] >= 16'd149 && value[15:0] <= 16'd152,
          $sformatf("FREQ follows a 6%% change (%0d)", value[15:0]));
    apb_read(Status, value);
    check(value[0] && !value[3] && !irq, "a change of 6% keeps lock");

    // a change of 20% is a loss of lock
    div_half_ns = 10.0;
    cycles = 0;
    while (!irq && cycles < 3 * 4096) begin
      @(posedge pclk);
      cycles++;
    end
    pclk_cycles(10);
    apb_read(Status, value);
    check(value[3] && value[1], "a change of 20%: frequency changed, loss of lock");
    apb_read(Irq, value);
    check(value[3:1] == 3'b101, "IRQ: frequency changed and loss of lock");
    check(dut.sequencer.state == StateSettle || dut.sequencer.state == StateRamp,
          "a change of 20%: search restarts");

    finish();
  end

endmodule
