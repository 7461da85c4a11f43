`timescale 1ns / 1ps

module decision_sync #(
    parameter int TagWidth = 1
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                dec,
    input  logic [7:0]          pattern,
    input  logic [TagWidth-1:0] tag,
    output logic                dec_sync,
    output logic [7:0]          pattern_sync,
    output logic [TagWidth-1:0] tag_sync
);

  logic                dec_meta;
  logic [7:0]          pattern_meta;
  logic [TagWidth-1:0] tag_meta;

  // the tag (state, swap, code of the interval) rides beside dec so each decision keeps the
  // state it was taken under
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dec_meta     <= 1'b0;
      pattern_meta <= '0;
      tag_meta     <= '0;
      dec_sync     <= 1'b0;
      pattern_sync <= '0;
      tag_sync     <= '0;
    end else begin
      dec_meta     <= dec;
      pattern_meta <= pattern;
      tag_meta     <= tag;
      dec_sync     <= dec_meta;
      pattern_sync <= pattern_meta;
      tag_sync     <= tag_meta;
    end
  end

endmodule
