`timescale 1ns / 1ps

module loop_filter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] load_code,
    input  logic       update,
    input  logic       up,
    input  logic [1:0] gain_shift,
    output logic [5:0] code
);

  // 6.4 fixed point, so one code is 16 counts
  logic [9:0]  accumulator;
  logic [10:0] step;
  logic [10:0] raised;
  logic [10:0] lowered;

  assign step    = 11'd16 >> gain_shift;
  assign raised  = {1'b0, accumulator} + step;
  assign lowered = {1'b0, accumulator} - step;

  // saturate at 0 and 63.9375
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
    end else if (load) begin
      accumulator <= {load_code, 4'b0000};
    end else if (update) begin
      if (up) begin
        accumulator <= raised[10] ? 10'h3ff : raised[9:0];
      end else begin
        accumulator <= lowered[10] ? 10'h000 : lowered[9:0];
      end
    end
  end

  assign code = accumulator[9:4];

endmodule
