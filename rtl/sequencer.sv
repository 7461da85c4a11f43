`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic [7:0] pattern,
    input  logic       test_start,
    input  logic [5:0] test_code,
    input  logic [2:0] test_band,
    input  logic [5:0] test_trim,
    input  logic       start_pending,
    input  logic       preset_mode,
    input  logic       hold,
    input  logic       restart_on_loss,
    input  logic [1:0] track_shift,
    input  logic [5:0] preset_code,
    input  logic [2:0] preset_band,
    input  logic [5:0] preset_trim,
    input  logic       freq_changed,
    output logic       start_take,
    output logic [5:0] code,
    output logic [2:0] band,
    output logic       swap,
    output logic [5:0] trim,
    output logic       lock,
    output logic       gain_fine,
    output logic       loss_of_lock,
    output logic       trim_done,
    output logic       search_failed,
    output logic       trim_limit,
    output logic [2:0] state_code,
    output logic [7:0] pattern_seen,
    output logic       lock_event,
    output logic       loss_event,
    output logic       failed_event,
    output logic       limit_event,
    output logic       phase_update,
    output logic       trim_update,
    output logic       applied_dec
);

  typedef enum logic [2:0] {
    StateIdle,
    StateSettle,
    StateRamp,
    StateTrack,
    StateTrim,
    StateFinal,
    StateLocked,
    StateHalt
  } state_t;

  typedef enum logic [1:0] {
    StartNone,
    StartAuto,
    StartPreset,
    StartTest
  } start_t;

  localparam logic [5:0] RampStep = 6'd8;
  // a short decision at 57 puts the lock point above 56, and the pipeline swing from there
  // would reach the rail
  localparam logic [5:0] TopCodes = 6'd57;
  localparam logic [5:0] BottomCodes = 6'd8;
  localparam logic [3:0] FirstSettle = 4'd15;
  localparam logic [3:0] BandSettle = 4'd3;

  state_t     state;
  logic [3:0] settle_count;
  logic [2:0] band_reg;
  logic [1:0] epoch;
  logic       seen_short;
  logic [5:0] last_short;
  logic       auto_run;
  logic       lock_seen;
  logic       alive;

  logic [5:0] filter_code;
  logic [5:0] trim_value;
  logic       test_hold;

  // decision pipeline
  logic       tag_valid;
  logic [9:0] tag;
  logic       dec_sync;
  logic [7:0] pattern_sync;
  logic [9:0] tag_sync;
  logic       taken_valid;
  logic       taken_swap;
  logic [1:0] taken_epoch;
  logic [5:0] taken_code;
  logic       usable;
  logic       phase_use;
  logic       trim_use;
  logic       tracking;

  // actions of this edge
  start_t     start_kind;
  logic       band_step;
  logic       rewind;
  logic       ramp_step;
  logic       enter_trim;
  logic       enter_final;
  logic       enter_locked;
  logic       loss;
  logic       loss_counted;
  logic       loss_continue;
  logic       halt_limit;
  logic       forget_short;
  logic       low_point;

  logic       filter_load;
  logic [5:0] filter_load_code;
  logic       filter_update;
  logic [1:0] gain_shift;
  logic       detect_clear;
  logic       detect_update;
  logic       lock_met;
  logic       lock_lost;
  logic       harmonic;
  logic       trim_load;
  logic [5:0] trim_load_value;
  logic       trim_settled;
  logic       trim_at_limit;
  logic [6:0] ramp_sum;
  logic [5:0] ramp_code;
  logic       long_confirmed;

  // a test run restarts from its own values, never from PRESET
  logic [5:0] start_code;
  logic [2:0] start_band;
  logic [5:0] start_trim;

  assign start_code = test_start ? test_code : preset_code;
  assign start_band = test_start ? test_band : preset_band;
  assign start_trim = test_start ? test_trim : preset_trim;

  // test start shows its values before the first edge
  assign test_hold = state == StateIdle && test_start;
  assign code      = test_hold ? test_code : filter_code;
  assign band      = test_hold ? test_band : band_reg;
  assign trim      = test_hold ? test_trim : trim_value;

  assign tracking  = state == StateTrack || state == StateTrim || state == StateFinal ||
                     state == StateLocked;
  assign tag_valid = test_hold || state == StateRamp || tracking;
  assign tag       = {tag_valid, swap, epoch, code};

  decision_sync #(
      .TagWidth(10)
  ) decision_sync (
      .clk         (clk),
      .rst_n       (rst_n),
      .dec         (dec),
      .pattern     (pattern),
      .tag         (tag),
      .dec_sync    (dec_sync),
      .pattern_sync(pattern_sync),
      .tag_sync    (tag_sync)
  );

  assign {taken_valid, taken_swap, taken_epoch, taken_code} = tag_sync;
  assign usable    = taken_valid && taken_epoch == epoch && !hold;
  assign phase_use = usable && !taken_swap && (state == StateRamp || tracking);
  assign trim_use  = usable && taken_swap && state == StateTrim;

  // phases 22 and 26 high confirm that the span passed one period, not half of one
  assign long_confirmed = pattern_sync[5] && pattern_sync[6];

  // A preset band too long for the reference balances within a few codes of code 0, where the
  // trim and the pipeline swing take the code to the rail, so it is handed to the auto search.
  assign low_point = state == StateTrack && phase_use && !auto_run && !lock_seen && !dec_sync &&
                     taken_code <= BottomCodes;

  // sequence decisions
  always_comb begin
    start_kind    = StartNone;
    start_take    = 1'b0;
    band_step     = 1'b0;
    rewind        = 1'b0;
    ramp_step     = 1'b0;
    enter_trim    = 1'b0;
    enter_final   = 1'b0;
    enter_locked  = 1'b0;
    loss          = 1'b0;
    loss_counted  = 1'b0;
    loss_continue = 1'b0;
    halt_limit    = 1'b0;
    forget_short  = 1'b0;

    if (state == StateIdle) begin
      if (test_start) begin
        start_kind = StartTest;
      end else if (alive) begin
        start_take = start_pending;
        if (start_pending && preset_mode) begin
          start_kind = StartPreset;
        end else begin
          start_kind = StartAuto;
        end
      end
    end else if (start_pending && !test_start) begin
      start_take = 1'b1;
      if (preset_mode) begin
        start_kind = StartPreset;
      end else begin
        start_kind = StartAuto;
      end
    end else begin
      case (state)
        StateRamp: begin
          if (phase_use) begin
            if (!dec_sync && seen_short && long_confirmed) begin
              rewind = 1'b1;
            end else begin
              forget_short = !dec_sync && seen_short;
              if (taken_code == 6'd63) begin
                band_step = 1'b1;
              end else begin
                ramp_step = 1'b1;
              end
            end
          end
        end

        StateTrack, StateTrim, StateFinal, StateLocked: begin
          loss = (phase_use && lock_lost) || low_point ||
                 (freq_changed && (lock_seen || !auto_run));
          if (state == StateTrack && phase_use && auto_run && !lock_seen && dec_sync &&
              taken_code >= TopCodes) begin
            band_step = 1'b1;
            loss      = 1'b0;
          end else if (loss) begin
            loss_counted = lock_seen || !auto_run;
            if (!loss_counted || harmonic || low_point) begin
              start_kind = StartAuto;
            end else if (restart_on_loss && (auto_run || !lock_seen)) begin
              start_kind = StartAuto;
            end else if (restart_on_loss) begin
              start_kind = StartPreset;
            end else begin
              loss_continue = 1'b1;
            end
          end else if (state == StateTrack) begin
            enter_trim = lock_met;
          end else if (state == StateTrim) begin
            halt_limit  = trim_at_limit;
            enter_final = trim_settled && !trim_at_limit;
          end else if (state == StateFinal) begin
            enter_locked = lock_met;
          end
        end

        default: ;
      endcase
    end
  end

  // loop filter
  assign ramp_sum  = {1'b0, filter_code} + {1'b0, RampStep};
  assign ramp_code = ramp_sum[6] ? 6'd63 : ramp_sum[5:0];

  always_comb begin
    filter_load = start_kind != StartNone || rewind || ramp_step ||
                  (band_step && band_reg != 3'd7);
    case (start_kind)
      StartPreset, StartTest: filter_load_code = start_code;
      StartAuto:   filter_load_code = 6'd0;
      default: begin
        if (rewind) begin
          filter_load_code = last_short;
        end else if (ramp_step) begin
          filter_load_code = ramp_code;
        end else begin
          filter_load_code = 6'd0;
        end
      end
    endcase
  end

  assign filter_update = phase_use && tracking;
  assign gain_shift    = state == StateFinal || state == StateLocked ? track_shift : 2'd0;

  loop_filter loop_filter (
      .clk       (clk),
      .rst_n     (rst_n),
      .load      (filter_load),
      .load_code (filter_load_code),
      .update    (filter_update),
      .up        (dec_sync),
      .gain_shift(gain_shift),
      .code      (filter_code)
  );

  // lock rule and loss causes, phase-loop decisions only
  assign detect_update = phase_use && tracking;
  assign detect_clear  = start_kind != StartNone || band_step || rewind || enter_final ||
                         loss_continue;

  lock_detect lock_detect (
      .clk      (clk),
      .rst_n    (rst_n),
      .clear    (detect_clear),
      .update   (detect_update),
      .up       (dec_sync),
      .code     (code),
      .pattern  (pattern_sync),
      .lock_met (lock_met),
      .lock_lost(lock_lost),
      .harmonic (harmonic)
  );

  // offset trim
  always_comb begin
    trim_load       = 1'b1;
    trim_load_value = trim_value;
    case (start_kind)
      StartPreset, StartTest: trim_load_value = start_trim;
      StartAuto:   trim_load_value = 6'd32;
      default:     trim_load = enter_trim;
    endcase
  end

  trim_loop trim_loop (
      .clk      (clk),
      .rst_n    (rst_n),
      .load     (trim_load),
      .load_trim(trim_load_value),
      .update   (trim_use),
      .up       (dec_sync),
      .trim     (trim_value),
      .settled  (trim_settled),
      .at_limit (trim_at_limit)
  );

  // sequencer state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= StateIdle;
      settle_count  <= '0;
      band_reg      <= '0;
      swap          <= 1'b0;
      epoch         <= '0;
      seen_short    <= 1'b0;
      last_short    <= '0;
      auto_run      <= 1'b0;
      lock_seen     <= 1'b0;
      lock          <= 1'b0;
      loss_of_lock  <= 1'b0;
      search_failed <= 1'b0;
      trim_limit    <= 1'b0;
    end else begin
      if (start_take) begin
        loss_of_lock  <= 1'b0;
        search_failed <= 1'b0;
        trim_limit    <= 1'b0;
      end

      if (start_kind != StartNone) begin
        lock       <= 1'b0;
        swap       <= 1'b0;
        seen_short <= 1'b0;
        lock_seen  <= 1'b0;
        auto_run   <= start_kind == StartAuto;
        if (start_kind == StartAuto) begin
          state        <= StateSettle;
          settle_count <= FirstSettle;
          band_reg     <= 3'd0;
          epoch        <= epoch + 2'd1;
        end else begin
          state    <= StateTrack;
          band_reg <= start_band;
          if (start_kind == StartPreset) begin
            epoch <= epoch + 2'd1;
          end
        end
        if (loss_counted) begin
          loss_of_lock <= 1'b1;
        end
      end else if (band_step) begin
        seen_short <= 1'b0;
        epoch      <= epoch + 2'd1;
        if (band_reg == 3'd7) begin
          state         <= StateHalt;
          search_failed <= 1'b1;
        end else begin
          state        <= StateSettle;
          settle_count <= BandSettle;
          band_reg     <= band_reg + 3'd1;
        end
      end else if (rewind) begin
        state <= StateTrack;
        epoch <= epoch + 2'd1;
      end else if (loss_continue) begin
        state        <= StateTrack;
        swap         <= 1'b0;
        lock         <= 1'b0;
        loss_of_lock <= 1'b1;
      end else if (halt_limit) begin
        state      <= StateHalt;
        swap       <= 1'b0;
        trim_limit <= 1'b1;
      end else if (enter_final) begin
        state <= StateFinal;
        swap  <= 1'b0;
      end else begin
        case (state)
          StateSettle: begin
            if (!hold) begin
              if (settle_count == 4'd0) begin
                state <= StateRamp;
              end else begin
                settle_count <= settle_count - 4'd1;
              end
            end
          end

          StateRamp: begin
            if (phase_use && dec_sync) begin
              seen_short <= 1'b1;
              last_short <= taken_code;
            end else if (forget_short) begin
              seen_short <= 1'b0;
            end
          end

          StateTrack: begin
            if (enter_trim) begin
              state     <= StateTrim;
              lock_seen <= 1'b1;
            end
          end

          StateTrim: begin
            if (!hold) begin
              swap <= !swap;
            end
          end

          StateFinal: begin
            if (enter_locked) begin
              state        <= StateLocked;
              lock         <= 1'b1;
              loss_of_lock <= 1'b0;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // idle waits one edge, so that nothing is taken from the other domain while held in reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      alive <= 1'b0;
    end else begin
      alive <= 1'b1;
    end
  end

  // updates seen at the outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_update <= 1'b0;
      trim_update  <= 1'b0;
      applied_dec  <= 1'b0;
    end else begin
      phase_update <= phase_use;
      trim_update  <= trim_use;
      applied_dec  <= (phase_use || trim_use) && dec_sync;
    end
  end

  assign gain_fine    = state == StateFinal || state == StateLocked;
  assign trim_done    = gain_fine;
  assign state_code   = state;
  assign pattern_seen = pattern_sync;

  assign lock_event   = enter_locked;
  assign failed_event = band_step && band_reg == 3'd7;
  assign limit_event  = halt_limit;

  // one event a lock, so a code held at a rail without restarts does not toggle every edge
  assign loss_event   = loss && loss_counted && !loss_of_lock;

endmodule
