`timescale 1ns / 1ps

module tidal_logic (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       preset_mode,
    input  logic [5:0] preset_code,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_trim,
    input  logic [7:0] pattern,
    output logic [5:0] code,
    output logic [2:0] band,
    output logic       swap,
    output logic [5:0] trim,
    output logic       lock,
    output logic       gain_fine,
    output logic       loss_of_lock
);

  typedef enum logic [1:0] {
    StateStart,
    StateHold,
    StateTrack
  } state_t;

  state_t     state;
  logic       rst_n_sync;
  logic       tracking;
  logic       dec_sync;
  logic       valid_sync;
  logic       swap_sync;
  logic       update;
  logic       load;
  logic       expect_lock;
  logic       lock_met;
  logic       lock_lost;
  logic [1:0] gain_shift;

  reset_sync reset_sync (
      .clk       (clk_div),
      .rst_n     (rst_n),
      .rst_n_sync(rst_n_sync)
  );

  // trim loop not built, so every decision belongs to the phase loop
  assign swap = 1'b0;

  assign tracking = state == StateTrack;

  decision_sync decision_sync (
      .clk       (clk_div),
      .rst_n     (rst_n_sync),
      .dec       (dec),
      .valid     (tracking),
      .swap      (swap),
      .dec_sync  (dec_sync),
      .valid_sync(valid_sync),
      .swap_sync (swap_sync)
  );

  // sequencer
  assign load = state == StateStart && preset_mode;

  always_ff @(posedge clk_div or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      state <= StateStart;
      band  <= '0;
      trim  <= '0;
    end else if (state == StateStart) begin
      if (preset_mode) begin
        state <= StateTrack;
        band  <= preset_band;
        trim  <= preset_trim;
      end else begin
        // auto mode holds band 0 and code 0 until its sequencer exists
        state <= StateHold;
      end
    end
  end

  // loop filter
  assign update = tracking && valid_sync && !swap_sync;
  assign gain_shift = gain_fine ? 2'd2 : 2'd0;

  loop_filter loop_filter (
      .clk       (clk_div),
      .rst_n     (rst_n_sync),
      .load      (load),
      .load_code (preset_code),
      .update    (update),
      .up        (dec_sync),
      .gain_shift(gain_shift),
      .code      (code)
  );

  // lock and loss of lock
  lock_detect lock_detect (
      .clk      (clk_div),
      .rst_n    (rst_n_sync),
      .update   (update),
      .up       (dec_sync),
      .code     (code),
      .lock_met (lock_met),
      .lock_lost(lock_lost)
  );

  // a preset start counts as a lock in hand, so its loss is flagged before the first lock
  always_ff @(posedge clk_div or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      lock         <= 1'b0;
      gain_fine    <= 1'b0;
      expect_lock  <= 1'b0;
      loss_of_lock <= 1'b0;
    end else if (load) begin
      expect_lock <= 1'b1;
    end else if (lock_lost) begin
      lock      <= 1'b0;
      gain_fine <= 1'b0;
      if (expect_lock) begin
        loss_of_lock <= 1'b1;
      end
    end else if (lock_met && !lock) begin
      lock         <= 1'b1;
      gain_fine    <= 1'b1;
      expect_lock  <= 1'b1;
      loss_of_lock <= 1'b0;
    end
  end

  // harmonic pattern is not used yet
  logic unused;
  assign unused = ^pattern;

endmodule
