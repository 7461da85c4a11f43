`timescale 1ns / 1ps

module tb_apb;

  `include "harness.svh"

  logic [31:0] value;

  task automatic pclk_cycles(input int count);
    repeat (count) @(posedge pclk);
  endtask

  // a preset start written before the reference arrives
  task automatic early_start(input real pclk_half, input real div_half);
    int    edges;
    int    cycles;
    string name;
    name = $sformatf("pclk %0.0f MHz, clk_div %0.2f MHz", 500.0 / pclk_half, 500.0 / div_half);
    pclk_half_ns = pclk_half;
    div_half_ns = div_half;
    period_ps = div_half * 250.0;
    base_ps[2] = period_ps - 24.5 * step_ps;
    div_running = 1'b0;
    power_up();
    pclk_cycles(4);
    apb_write(Preset, 32'h001e_0214);
    apb_write(Ctrl, 32'h0000_002b);
    apb_write(Ctrl, 32'h0000_002b);
    pclk_cycles(300);
    apb_read(Status, value);
    check(value[6] && value[8] && !running, {name, ": start pending while the reference is away"});

    div_running = 1'b1;
    edges = 0;
    while (!running && edges < 100) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    wait_state(StateTrack, 2, edges);
    check(edges >= 0 && band == 3'd2 && code == 6'd20 && trim == 6'd30,
          {name, ": preset start taken at release"});
    cycles = 0;
    value = 32'h40;
    while (value[6] && cycles < 20) begin
      apb_read(Status, value);
      cycles++;
    end
    check(!value[6], $sformatf("%s: start pending cleared (%0d reads)", name, cycles));
    wait_state(StateLocked, 400, edges);
    check(edges > 0 && band == 3'd2, {name, ": preset run locks"});

    // a start in auto mode while running
    apb_write(Ctrl, 32'h0000_0029);
    edges = 0;
    while (dut.sequencer.state != StateSettle && edges < 20) begin
      @(posedge clk_div);
      #1;
      edges++;
    end
    check(dut.sequencer.state == StateSettle && band == 3'd0 && !lock,
          {name, ": auto start taken while running"});
    clock_edges(6);
    pclk_cycles(4);
    apb_read(Status, value);
    check(!value[6] && !value[0] && value[14:12] != 3'd0 && value[14:12] != 3'd6,
          {name, ": STATUS after the start"});
  endtask

  initial begin
    int edges;
    int held;

    // reset values, compared with the register description by the test suite
    div_running = 1'b0;
    power_up();
    pclk_cycles(4);
    for (int address = 0; address <= 5'h14; address += 4) begin
      apb_read(5'(address), value);
      $display("reset 0x%02h = 0x%08h", address, value);
    end
    div_running = 1'b1;

    // plain access
    apb_read(Ctrl, value);
    check(value == 32'h0000_0028, $sformatf("CTRL reset value %h", value));
    apb_read(Preset, value);
    check(value == 32'h0020_0000, $sformatf("PRESET reset value %h", value));
    apb_read(Irq, value);
    check(value == 32'd0 && !irq, "IRQ reset value");
    apb_write(Preset, 32'hffff_ffff);
    apb_read(Preset, value);
    check(value == 32'h003f_073f, $sformatf("PRESET keeps its fields only (%h)", value));
    apb_write(Ctrl, 32'h0000_0078);
    apb_read(Ctrl, value);
    check(value == 32'h0000_0078, "CTRL reads back, start reads 0");

    // an address outside the map
    @(posedge pclk);
    #1;
    psel = 1'b1;
    paddr = 5'h18;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    check(pslverr === 1'b1 && pready === 1'b1 && prdata === 32'd0, "0x18 answers an error");
    #1;
    psel = 1'b0;
    penable = 1'b0;

    // start crossings at the corners of both clock ranges
    early_start(50.0, 16.0);
    early_start(50.0, 8.0);
    early_start(5.0, 16.0);
    early_start(5.0, 8.0);

    // hold freezes the loop, interrupt on lock, write one to clear
    wait_state(StateLocked, 800, edges);
    apb_write(Ctrl, 32'h0000_0064);
    pclk_cycles(4);
    apb_read(Irq, value);
    check(value[0] && irq, "IRQ: lock event raises irq");
    apb_write(Irq, 32'h0000_0001);
    apb_read(Irq, value);
    check(!value[0] && !irq, "IRQ: write one clears it");
    extra_ps = 100.0;
    held = code;
    edges = 0;
    repeat (64) begin
      @(posedge clk_div);
      #1;
      if (code != held) edges++;
    end
    check(edges == 0 && lock, "hold: code frozen");
    apb_write(Ctrl, 32'h0000_0060);
    clock_edges(16);
    check(code < held, "release of hold: the loop moves again");
    extra_ps = 0.0;

    finish();
  end

endmodule
