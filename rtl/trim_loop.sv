`timescale 1ns / 1ps

module trim_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] load_trim,
    input  logic       update,
    input  logic       up,
    output logic [5:0] trim,
    output logic       settled,
    output logic       at_limit
);

  logic [5:0] stepped;
  logic [3:0] count;
  logic [9:0] sum;
  logic [9:0] previous;
  logic       have_previous;
  logic [9:0] next_sum;
  logic [9:0] moved;
  logic [5:0] mean_rounded;

  // dec = 1 with swap = 1 means the threshold sits late, so the trim falls
  assign stepped = up ? (trim == 6'd0 ? trim : trim - 6'd1) : (trim == 6'd63 ? trim : trim + 6'd1);

  // settle test on blocks of 16 values: block means closer than one step
  assign next_sum     = sum + 10'(stepped);
  assign moved        = next_sum >= previous ? next_sum - previous : previous - next_sum;
  assign mean_rounded = 6'((next_sum + 10'd8) >> 4);
  assign settled      = update && count == 4'd15 && have_previous && moved < 10'd16;
  assign at_limit     = update && (stepped == 6'd0 || stepped == 6'd63);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim          <= 6'd32;
      count         <= '0;
      sum           <= '0;
      previous      <= '0;
      have_previous <= 1'b0;
    end else if (load) begin
      trim          <= load_trim;
      count         <= '0;
      sum           <= '0;
      previous      <= '0;
      have_previous <= 1'b0;
    end else if (update) begin
      trim  <= settled ? mean_rounded : stepped;
      count <= count + 4'd1;
      if (count == 4'd15) begin
        sum           <= '0;
        previous      <= next_sum;
        have_previous <= 1'b1;
      end else begin
        sum <= next_sum;
      end
    end
  end

endmodule
