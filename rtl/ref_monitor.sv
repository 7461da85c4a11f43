`timescale 1ns / 1ps

module ref_monitor (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        beat,
    output logic        hold,
    output logic        lost_event,
    output logic        freq_event,
    output logic [15:0] freq_count,
    output logic        freq_valid
);

  localparam logic [8:0] StopCycles = 9'd256;
  localparam int ReleaseEdges = 4;

  logic        beat_sync;
  logic        beat_last;
  logic        edge_seen;
  logic        rise_seen;
  logic [8:0]  idle;
  logic        stopped;
  logic [2:0]  edges;

  logic [11:0] window;
  logic [15:0] rises;
  logic [15:0] next_count;
  logic [15:0] moved;
  logic        measured;

  sync_bits #(
      .Width(1)
  ) beat_sync_flops (
      .clk  (clk),
      .rst_n(rst_n),
      .in   (beat),
      .out  (beat_sync)
  );

  assign edge_seen = beat_sync != beat_last;
  assign rise_seen = beat_sync && !beat_last;
  assign stopped   = !edge_seen && idle == StopCycles - 9'd1;

  // stop and return of the reference
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beat_last  <= 1'b0;
      idle       <= '0;
      edges      <= '0;
      hold       <= 1'b1;
      lost_event <= 1'b0;
    end else begin
      beat_last  <= beat_sync;
      lost_event <= stopped && !hold;

      if (edge_seen) begin
        idle <= '0;
      end else if (!stopped) begin
        idle <= idle + 9'd1;
      end

      if (stopped) begin
        hold  <= 1'b1;
        edges <= '0;
      end else if (hold && edge_seen) begin
        if (edges == 3'(ReleaseEdges - 1)) begin
          hold  <= 1'b0;
          edges <= '0;
        end else begin
          edges <= edges + 3'd1;
        end
      end
    end
  end

  // clk_div count in sixteens per 4096 cycles
  assign next_count = rises + 16'(rise_seen);
  assign moved = next_count >= freq_count ? next_count - freq_count : freq_count - next_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window     <= '0;
      rises      <= '0;
      freq_count <= '0;
      freq_valid <= 1'b0;
      measured   <= 1'b0;
      freq_event <= 1'b0;
    end else begin
      freq_event <= 1'b0;
      if (hold) begin
        window     <= '0;
        rises      <= '0;
        freq_valid <= 1'b0;
        measured   <= 1'b0;
      end else begin
        window <= window + 12'd1;
        if (window == 12'hfff) begin
          rises      <= '0;
          freq_count <= next_count;
          freq_valid <= 1'b1;
          measured   <= 1'b1;
          freq_event <= measured && {moved, 3'b000} > {3'b000, freq_count};
        end else begin
          rises <= next_count;
        end
      end
    end
  end

endmodule
