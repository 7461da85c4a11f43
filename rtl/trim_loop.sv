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

  // Trim moves on every other loop update, so 16 loop updates are 8 trim values and the
  // window is compared with itself 8 values back. History holds the 23 values before this one.
  localparam int Window = 16;
  localparam int Lag = 8;
  localparam int Depth = Window + Lag - 1;

  logic [5:0]            stepped;
  logic [Depth-1:0][5:0] history;
  logic [4:0]            count;
  logic [9:0]            recent;
  logic [9:0]            earlier;
  logic [9:0]            window;
  logic [9:0]            moved;
  logic [5:0]            mean_rounded;

  // dec = 1 with swap = 1 means the threshold sits late, so the trim falls
  assign stepped = up ? (trim == 6'd0 ? trim : trim - 6'd1) : (trim == 6'd63 ? trim : trim + 6'd1);

  // settle test, the window's sum against its sum 8 values back
  assign window       = recent + 10'(stepped);
  assign moved        = window >= earlier ? window - earlier : earlier - window;
  assign mean_rounded = 6'((window + 10'd8) >> 4);
  assign settled      = update && count == 5'(Depth) && moved < 10'd16;
  assign at_limit     = update && (stepped == 6'd0 || stepped == 6'd63);

  // recent sums history[0:14] and earlier sums history[7:22], both kept running
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim    <= 6'd32;
      history <= '0;
      count   <= '0;
      recent  <= '0;
      earlier <= '0;
    end else if (load) begin
      trim    <= load_trim;
      history <= '0;
      count   <= '0;
      recent  <= '0;
      earlier <= '0;
    end else if (update) begin
      trim    <= settled ? mean_rounded : stepped;
      history <= {history[Depth-2:0], stepped};
      recent  <= window - 10'(history[Window-2]);
      earlier <= earlier + 10'(history[Lag-2]) - 10'(history[Depth-1]);
      if (count != 5'(Depth)) begin
        count <= count + 5'd1;
      end
    end
  end

endmodule
