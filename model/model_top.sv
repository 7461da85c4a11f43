`timescale 1ns / 1ps

// packs the loop's inputs and outputs so the testbench moves one vector each way per update
module model_top (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        pclk,
    input  logic [8:0]  drive,
    input  logic        test_start,
    input  logic [5:0]  test_code,
    input  logic [2:0]  test_band,
    input  logic [5:0]  test_trim,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        irq,
    output logic [25:0] state
);

  logic [5:0] code;
  logic [2:0] band;
  logic       swap;
  logic [5:0] trim;
  logic       lock;
  logic [8:0] flags;

  tidal_logic core (
      .clk_div      (clk_div),
      .rst_n        (rst_n),
      .dec          (drive[0]),
      .pattern      (drive[8:1]),
      .pclk         (pclk),
      .psel         (psel),
      .penable      (penable),
      .pwrite       (pwrite),
      .paddr        (paddr),
      .pwdata       (pwdata),
      .prdata       (prdata),
      .pready       (pready),
      .pslverr      (pslverr),
      .irq          (irq),
      .test_start   (test_start),
      .test_code    (test_code),
      .test_band    (test_band),
      .test_trim    (test_trim),
      .code         (code),
      .band         (band),
      .swap         (swap),
      .trim         (trim),
      .lock         (lock),
      .gain_fine    (flags[0]),
      .loss_of_lock (flags[1]),
      .trim_done    (flags[2]),
      .search_failed(flags[3]),
      .trim_limit   (flags[4]),
      .phase_update (flags[5]),
      .trim_update  (flags[6]),
      .applied_dec  (flags[7]),
      .running      (flags[8])
  );

  assign state = {flags, lock, trim, swap, band, code};

endmodule
