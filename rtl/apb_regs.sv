`timescale 1ns / 1ps

module apb_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    // reserved bits of the registers are ignored on writes
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        irq,

    output logic        start_request,
    output logic        mode_preset,
    output logic        hold,
    output logic        restart_on_loss,
    output logic [1:0]  track_shift,
    output logic [5:0]  preset_code,
    output logic [2:0]  preset_band,
    output logic [5:0]  preset_trim,

    input  logic        start_pending,
    input  logic        stale,
    input  logic        ref_wait,
    input  logic [30:0] snapshot,
    input  logic [15:0] freq_count,
    input  logic        freq_valid,
    input  logic        lock_event,
    input  logic        loss_event,
    input  logic        lost_event,
    input  logic        freq_event,
    input  logic        failed_event,
    input  logic        limit_event
);

  localparam logic [4:0] AddrCtrl = 5'h00;
  localparam logic [4:0] AddrStatus = 5'h04;
  localparam logic [4:0] AddrLoop = 5'h08;
  localparam logic [4:0] AddrPreset = 5'h0c;
  localparam logic [4:0] AddrFreq = 5'h10;
  localparam logic [4:0] AddrIrq = 5'h14;

  logic        irq_enable;
  logic        loss_seen;
  logic        ref_lost;
  logic        freq_changed;
  logic [5:0]  irq_pending;
  logic [5:0]  irq_raised;

  logic        setup;
  logic        write;
  logic        start_write;
  logic        mapped;
  logic [31:0] ctrl_value;
  logic [31:0] status_value;
  logic [31:0] loop_value;
  logic [31:0] preset_value;
  logic [31:0] read_value;

  // snapshot fields
  logic [5:0] snap_code;
  logic [2:0] snap_band;
  logic [5:0] snap_trim;
  logic       snap_lock;
  logic       snap_failed;
  logic       snap_limit;
  logic       snap_gain_fine;
  logic       snap_trim_done;
  logic [2:0] snap_state;
  logic [7:0] snap_pattern;

  assign {snap_pattern, snap_state, snap_trim_done, snap_gain_fine, snap_limit, snap_failed,
          snap_lock, snap_trim, snap_band, snap_code} = snapshot;

  // no wait states, so a read never waits on clk_div
  assign pready = 1'b1;

  assign setup       = psel && !penable;
  assign write       = psel && penable && pwrite;
  assign start_write = write && paddr == AddrCtrl && pwdata[0];
  assign mapped      = paddr == AddrCtrl || paddr == AddrStatus || paddr == AddrLoop ||
                       paddr == AddrPreset || paddr == AddrFreq || paddr == AddrIrq;

  // control and preset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_request   <= 1'b0;
      mode_preset     <= 1'b0;
      hold            <= 1'b0;
      restart_on_loss <= 1'b1;
      track_shift     <= 2'd2;
      irq_enable      <= 1'b0;
      preset_code     <= 6'd0;
      preset_band     <= 3'd0;
      preset_trim     <= 6'd32;
    end else if (write) begin
      if (paddr == AddrCtrl) begin
        // a start while one is pending merges with it, because a toggle back would cancel it
        start_request   <= start_request ^ (pwdata[0] && !start_pending);
        mode_preset     <= pwdata[1];
        hold            <= pwdata[2];
        restart_on_loss <= pwdata[3];
        track_shift     <= pwdata[5:4];
        irq_enable      <= pwdata[6];
      end
      if (paddr == AddrPreset) begin
        preset_code <= pwdata[5:0];
        preset_band <= pwdata[10:8];
        preset_trim <= pwdata[21:16];
      end
    end
  end

  // sticky status, cleared by a start
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_seen    <= 1'b0;
      ref_lost     <= 1'b0;
      freq_changed <= 1'b0;
    end else begin
      if (loss_event || lost_event) begin
        loss_seen <= 1'b1;
      end else if (lock_event || start_write) begin
        loss_seen <= 1'b0;
      end
      if (lost_event) begin
        ref_lost <= 1'b1;
      end else if (start_write) begin
        ref_lost <= 1'b0;
      end
      if (freq_event) begin
        freq_changed <= 1'b1;
      end else if (start_write) begin
        freq_changed <= 1'b0;
      end
    end
  end

  // interrupt events, write one to clear
  assign irq_raised = {limit_event, failed_event, freq_event, lost_event, loss_event || lost_event,
                       lock_event};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      irq_pending <= '0;
    end else begin
      irq_pending <= (irq_pending & ~(write && paddr == AddrIrq ? pwdata[5:0] : 6'd0)) |
                     irq_raised;
    end
  end

  assign irq = irq_enable && irq_pending != 6'd0;

  // read data, captured in the setup phase
  assign ctrl_value   = {25'd0, irq_enable, track_shift, restart_on_loss, hold, mode_preset, 1'b0};
  assign status_value = {17'd0, snap_state, 1'b0, snap_trim_done, snap_gain_fine, ref_wait,
                         stale, start_pending, snap_limit, snap_failed, freq_changed, ref_lost,
                         loss_seen, snap_lock && !ref_wait};
  assign loop_value   = {snap_pattern, 2'd0, snap_trim, 5'd0, snap_band, 2'd0, snap_code};
  assign preset_value = {10'd0, preset_trim, 5'd0, preset_band, 2'd0, preset_code};

  always_comb begin
    case (paddr)
      AddrCtrl:   read_value = ctrl_value;
      AddrStatus: read_value = status_value;
      AddrLoop:   read_value = loop_value;
      AddrPreset: read_value = preset_value;
      AddrFreq:   read_value = {15'd0, freq_valid, freq_count};
      AddrIrq:    read_value = {26'd0, irq_pending};
      default:    read_value = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata  <= pwrite ? 32'd0 : read_value;
      pslverr <= !mapped;
    end
  end

endmodule
