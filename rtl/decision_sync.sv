`timescale 1ns / 1ps

module decision_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    input  logic valid,
    input  logic swap,
    output logic dec_sync,
    output logic valid_sync,
    output logic swap_sync
);

  logic dec_meta;
  logic valid_meta;
  logic swap_meta;

  // valid and swap ride beside dec so each decision keeps the state it was taken under
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_meta   <= 1'b0;
      valid_meta <= 1'b0;
      swap_meta  <= 1'b0;
      dec_sync   <= 1'b0;
      valid_sync <= 1'b0;
      swap_sync  <= 1'b0;
    end else begin
      dec_meta   <= dec;
      valid_meta <= valid;
      swap_meta  <= swap;
      dec_sync   <= dec_meta;
      valid_sync <= valid_meta;
      swap_sync  <= swap_meta;
    end
  end

endmodule
