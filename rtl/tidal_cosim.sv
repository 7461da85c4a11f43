`timescale 1ns / 1ps

module tidal_cosim (
    input  logic [29:0] inp,
    output logic [26:0] outp
);

  logic        clk_div;
  logic        dec;
  logic [7:0]  pattern;
  logic [5:0]  code;
  logic [2:0]  band;
  logic        swap;
  logic [5:0]  trim;
  logic        lock;
  logic        gain_fine;
  logic        loss_of_lock;
  logic        trim_done;
  logic        search_failed;
  logic        trim_limit;
  logic        irq;
  logic        phase_update;
  logic        trim_update;
  logic        applied_dec;
  logic        running;

  /* verilator lint_off UNUSEDSIGNAL */
  // the APB is idle in a transistor run
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  /* verilator lint_on UNUSEDSIGNAL */

  // Start state of a transistor run: two clock edges ahead of the deck's first clk_div edge,
  // with dec high and the pattern of a line at one period, leave two short decisions in the
  // synchronizer. Both inputs are low in every other run.
  assign clk_div = inp[0] | inp[28];
  assign dec     = inp[2] | inp[29];
  assign pattern = inp[29] ? 8'hf0 : inp[10:3];

  tidal_logic core (
      .clk_div      (clk_div),
      .rst_n        (inp[1]),
      .dec          (dec),
      .pattern      (pattern),
      .pclk         (inp[11]),
      .psel         (1'b0),
      .penable      (1'b0),
      .pwrite       (1'b0),
      .paddr        (5'd0),
      .pwdata       (32'd0),
      .prdata       (prdata),
      .pready       (pready),
      .pslverr      (pslverr),
      .irq          (irq),
      .test_start   (inp[12]),
      .test_code    (inp[18:13]),
      .test_band    (inp[21:19]),
      .test_trim    (inp[27:22]),
      .code         (code),
      .band         (band),
      .swap         (swap),
      .trim         (trim),
      .lock         (lock),
      .gain_fine    (gain_fine),
      .loss_of_lock (loss_of_lock),
      .trim_done    (trim_done),
      .search_failed(search_failed),
      .trim_limit   (trim_limit),
      .phase_update (phase_update),
      .trim_update  (trim_update),
      .applied_dec  (applied_dec),
      .running      (running)
  );

  assign outp = {running, applied_dec, trim_update, phase_update, irq, trim_limit, search_failed,
                 trim_done, loss_of_lock, gain_fine, lock, trim, swap, band, code};

endmodule
