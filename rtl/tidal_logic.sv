`timescale 1ns / 1ps

module tidal_logic (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        dec,
    input  logic [7:0]  pattern,

    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        irq,

    input  logic        test_start,
    input  logic [5:0]  test_code,
    input  logic [2:0]  test_band,
    input  logic [5:0]  test_trim,

    output logic [5:0]  code,
    output logic [2:0]  band,
    output logic        swap,
    output logic [5:0]  trim,
    output logic        lock,

    output logic        gain_fine,
    output logic        loss_of_lock,
    output logic        trim_done,
    output logic        search_failed,
    output logic        trim_limit,
    output logic        phase_update,
    output logic        trim_update,
    output logic        applied_dec,
    output logic        running
);

  // resets
  logic pclk_rst_n;
  logic base_sync_n;
  logic core_sync_n;
  logic base_rst_n;
  logic core_rst_n;
  logic monitor_hold;
  logic core_request_n;

  reset_sync pclk_reset (
      .clk       (pclk),
      .rst_n     (rst_n),
      .rst_n_sync(pclk_rst_n)
  );

  reset_sync base_reset (
      .clk       (clk_div),
      .rst_n     (rst_n),
      .rst_n_sync(base_sync_n)
  );

  // the monitor hold asserts the core reset without a clock, release is synchronous
  assign core_request_n = rst_n && !monitor_hold;

  reset_sync core_reset (
      .clk       (clk_div),
      .rst_n     (core_request_n),
      .rst_n_sync(core_sync_n)
  );

  // test_start runs from t = 0 with neither synchronizer wait nor monitor hold
  assign base_rst_n = test_start ? rst_n : base_sync_n;
  assign core_rst_n = test_start ? rst_n : core_sync_n;
  assign running    = core_rst_n;

  // reference beat, reset by rst_n alone so the monitor can release the hold
  logic [3:0] beat_count;

  always_ff @(posedge clk_div or negedge base_rst_n) begin
    if (!base_rst_n) begin
      beat_count <= '0;
    end else begin
      beat_count <= beat_count + 4'd1;
    end
  end

  // pclk to clk_div
  logic       start_request;
  logic       mode_preset;
  logic       hold;
  logic       restart_on_loss;
  logic [1:0] track_shift;
  logic [5:0] preset_code;
  logic [2:0] preset_band;
  logic [5:0] preset_trim;
  logic       freq_toggle;
  logic       start_request_div;
  logic       freq_toggle_div;
  logic       freq_toggle_seen;
  logic       start_ack;
  logic       start_pending_div;
  logic       start_take;
  logic       freq_changed_div;
  logic [4:0] control_div;
  logic       mode_preset_div;
  logic       hold_div;
  logic       restart_div;
  logic [1:0] track_shift_div;

  // crossing flops take rst_n alone, so a monitor hold makes no false toggle
  sync_bits #(
      .Width(7)
  ) to_div (
      .clk  (clk_div),
      .rst_n(base_rst_n),
      .in   ({start_request, freq_toggle, track_shift, restart_on_loss, hold, mode_preset}),
      .out  ({start_request_div, freq_toggle_div, control_div})
  );

  assign {track_shift_div, restart_div, hold_div, mode_preset_div} = control_div;

  always_ff @(posedge clk_div or negedge base_rst_n) begin
    if (!base_rst_n) begin
      start_ack        <= 1'b0;
      freq_toggle_seen <= 1'b0;
    end else begin
      start_ack        <= start_ack ^ start_take;
      freq_toggle_seen <= freq_toggle_div;
    end
  end

  assign start_pending_div = start_request_div != start_ack;
  assign freq_changed_div  = freq_toggle_div != freq_toggle_seen;

  // loop
  logic [2:0] state_code;
  logic [7:0] pattern_seen;
  logic       lock_event;
  logic       loss_event;
  logic       failed_event;
  logic       limit_event;

  // preset values are static while a start is pending, so they cross without synchronizers
  sequencer sequencer (
      .clk            (clk_div),
      .rst_n          (core_rst_n),
      .dec            (dec),
      .pattern        (pattern),
      .test_start     (test_start),
      .test_code      (test_code),
      .test_band      (test_band),
      .test_trim      (test_trim),
      .start_pending  (start_pending_div),
      .preset_mode    (mode_preset_div),
      .hold           (hold_div),
      .restart_on_loss(restart_div),
      .track_shift    (track_shift_div),
      .preset_code    (preset_code),
      .preset_band    (preset_band),
      .preset_trim    (preset_trim),
      .freq_changed   (freq_changed_div),
      .start_take     (start_take),
      .code           (code),
      .band           (band),
      .swap           (swap),
      .trim           (trim),
      .lock           (lock),
      .gain_fine      (gain_fine),
      .loss_of_lock   (loss_of_lock),
      .trim_done      (trim_done),
      .search_failed  (search_failed),
      .trim_limit     (trim_limit),
      .state_code     (state_code),
      .pattern_seen   (pattern_seen),
      .lock_event     (lock_event),
      .loss_event     (loss_event),
      .failed_event   (failed_event),
      .limit_event    (limit_event),
      .phase_update   (phase_update),
      .trim_update    (trim_update),
      .applied_dec    (applied_dec)
  );

  // clk_div to pclk: event toggles and a snapshot handshake
  localparam logic [30:0] SnapshotReset = 31'(32) << 9;

  logic [3:0]  event_toggles;
  logic [30:0] snapshot_div;
  logic        snapshot_request;
  logic        snapshot_ack;
  logic        snapshot_ack_div;

  sync_bits #(
      .Width(1)
  ) ack_to_div (
      .clk  (clk_div),
      .rst_n(base_rst_n),
      .in   (snapshot_ack),
      .out  (snapshot_ack_div)
  );

  always_ff @(posedge clk_div or negedge base_rst_n) begin
    if (!base_rst_n) begin
      event_toggles    <= '0;
      snapshot_request <= 1'b0;
      snapshot_div     <= SnapshotReset;
    end else begin
      event_toggles <= event_toggles ^ {limit_event, failed_event, loss_event, lock_event};
      if (snapshot_ack_div == snapshot_request) begin
        snapshot_request <= !snapshot_request;
        snapshot_div     <= {pattern_seen, state_code, trim_done, gain_fine, trim_limit,
                             search_failed, lock, trim, band, code};
      end
    end
  end

  logic        start_ack_pclk;
  logic [3:0]  event_toggles_pclk;
  logic [3:0]  event_toggles_seen;
  logic [3:0]  events_pclk;
  logic        snapshot_request_pclk;
  logic [30:0] snapshot;
  logic [6:0]  snapshot_age;
  logic        stale;

  sync_bits #(
      .Width(6)
  ) to_pclk (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .in   ({snapshot_request, start_ack, event_toggles}),
      .out  ({snapshot_request_pclk, start_ack_pclk, event_toggles_pclk})
  );

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      event_toggles_seen <= '0;
      snapshot_ack       <= 1'b0;
      snapshot           <= SnapshotReset;
      snapshot_age       <= '1;
    end else begin
      event_toggles_seen <= event_toggles_pclk;
      if (snapshot_request_pclk != snapshot_ack) begin
        snapshot_ack <= snapshot_request_pclk;
        snapshot     <= snapshot_div;
        snapshot_age <= '0;
      end else if (snapshot_age != 7'h7f) begin
        snapshot_age <= snapshot_age + 7'd1;
      end
    end
  end

  assign events_pclk = event_toggles_pclk ^ event_toggles_seen;

  // a handshake takes at most about 16 pclk cycles, so 64 means clk_div has stopped
  assign stale = snapshot_age[6];

  // reference monitor and FREQ
  logic        lost_event;
  logic        freq_event;
  logic [15:0] freq_count;
  logic        freq_valid;

  ref_monitor ref_monitor (
      .clk       (pclk),
      .rst_n     (pclk_rst_n),
      .beat      (beat_count[3]),
      .hold      (monitor_hold),
      .lost_event(lost_event),
      .freq_event(freq_event),
      .freq_count(freq_count),
      .freq_valid(freq_valid)
  );

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      freq_toggle <= 1'b0;
    end else begin
      freq_toggle <= freq_toggle ^ freq_event;
    end
  end

  // register block
  apb_regs apb_regs (
      .clk            (pclk),
      .rst_n          (pclk_rst_n),
      .psel           (psel),
      .penable        (penable),
      .pwrite         (pwrite),
      .paddr          (paddr),
      .pwdata         (pwdata),
      .prdata         (prdata),
      .pready         (pready),
      .pslverr        (pslverr),
      .irq            (irq),
      .start_request  (start_request),
      .mode_preset    (mode_preset),
      .hold           (hold),
      .restart_on_loss(restart_on_loss),
      .track_shift    (track_shift),
      .preset_code    (preset_code),
      .preset_band    (preset_band),
      .preset_trim    (preset_trim),
      .start_pending  (start_request != start_ack_pclk),
      .stale          (stale),
      .ref_wait       (monitor_hold),
      .snapshot       (snapshot),
      .freq_count     (freq_count),
      .freq_valid     (freq_valid),
      .lock_event     (events_pclk[0]),
      .loss_event     (events_pclk[1]),
      .lost_event     (lost_event),
      .freq_event     (freq_event),
      .failed_event   (events_pclk[2]),
      .limit_event    (events_pclk[3])
  );

endmodule
