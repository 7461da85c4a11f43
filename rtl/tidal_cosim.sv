`timescale 1ns / 1ps

module tidal_cosim (
    input  logic [26:0] inp,
    output logic [18:0] outp
);

  logic [5:0] code;
  logic [2:0] band;
  logic       swap;
  logic [5:0] trim;
  logic       lock;
  logic       gain_fine;
  logic       loss_of_lock;

  tidal_logic core (
      .clk_div     (inp[0]),
      .rst_n       (inp[1]),
      .dec         (inp[2]),
      .preset_mode (inp[3]),
      .preset_code (inp[9:4]),
      .preset_band (inp[12:10]),
      .preset_trim (inp[18:13]),
      .pattern     (inp[26:19]),
      .code        (code),
      .band        (band),
      .swap        (swap),
      .trim        (trim),
      .lock        (lock),
      .gain_fine   (gain_fine),
      .loss_of_lock(loss_of_lock)
  );

  assign outp = {loss_of_lock, gain_fine, lock, trim, swap, band, code};

endmodule
