`timescale 1ns / 1ps

module sync_bits #(
    parameter int Width = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] in,
    output logic [Width-1:0] out
);

  logic [Width-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      out  <= '0;
    end else begin
      meta <= in;
      out  <= meta;
    end
  end

endmodule
