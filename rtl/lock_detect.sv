`timescale 1ns / 1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       update,
    input  logic       up,
    input  logic [5:0] code,
    /* verilator lint_off UNUSEDSIGNAL */
    // phases 2, 14, 18, 30 sit too near phase 0's edge to be judged
    input  logic [7:0] pattern,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       lock_met,
    output logic       lock_lost,
    output logic       harmonic
);

  localparam int Window = 16;
  localparam int RunLimit = 32;
  localparam int CodeSpan = 8;

  logic [Window-2:0] decisions;
  logic [5:0]        codes   [Window-1];
  logic [4:0]        filled;
  logic [5:0]        run;

  logic [Window-1:0] next_decisions;
  logic [5:0]        next_codes [Window];
  logic              same_sign;
  logic [5:0]        next_run;
  logic [4:0]        changes;
  logic [5:0]        lowest;
  logic [5:0]        highest;
  logic              pattern_ok;

  // phases 6, 10, 22, 26 low, low, high, high
  assign pattern_ok = !pattern[1] && !pattern[2] && pattern[5] && pattern[6];

  // window of this update and the previous ones
  assign next_decisions = {decisions, up};

  always_comb begin
    next_codes[0] = code;
    for (int i = 1; i < Window; i++) begin
      next_codes[i] = codes[i-1];
    end
  end

  assign same_sign = filled != 5'd0 && up == decisions[0];
  assign next_run  = !same_sign ? 6'd1 : run >= 6'(RunLimit) ? run : run + 6'd1;

  // sign changes
  always_comb begin
    changes = '0;
    for (int i = 1; i < Window; i++) begin
      changes = changes + 5'(next_decisions[i] ^ next_decisions[i-1]);
    end
  end

  // The code span is reduced as a balanced tree (node i joins nodes 2i+1 and 2i+2), because a
  // chain of 15 compares after the code's own logic missed a clk_div period at the slow corner.
  logic [5:0] low_tree  [2*Window-1];
  logic [5:0] high_tree [2*Window-1];

  always_comb begin
    for (int i = 0; i < Window; i++) begin
      low_tree[Window-1+i]  = next_codes[i];
      high_tree[Window-1+i] = next_codes[i];
    end
    for (int i = Window - 2; i >= 0; i--) begin
      low_tree[i]  = low_tree[2*i+2] < low_tree[2*i+1] ? low_tree[2*i+2] : low_tree[2*i+1];
      high_tree[i] = high_tree[2*i+2] > high_tree[2*i+1] ? high_tree[2*i+2] : high_tree[2*i+1];
    end
  end

  assign lowest  = low_tree[0];
  assign highest = high_tree[0];

  assign lock_met = update && filled >= 5'(Window - 1) && changes >= 5'd2 &&
                    highest - lowest < 6'(CodeSpan) && lowest != 6'd0 && highest != 6'd63 &&
                    pattern_ok;

  assign harmonic  = update && !pattern_ok;
  assign lock_lost = update && (next_run >= 6'(RunLimit) || code == 6'd0 || code == 6'd63 ||
                                !pattern_ok);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decisions <= '0;
      filled    <= '0;
      run       <= '0;
      for (int i = 0; i < Window - 1; i++) begin
        codes[i] <= '0;
      end
    end else if (clear) begin
      filled <= '0;
      run    <= '0;
    end else if (update) begin
      decisions <= next_decisions[Window-2:0];
      run       <= next_run;
      for (int i = 0; i < Window - 1; i++) begin
        codes[i] <= next_codes[i];
      end
      if (filled < 5'(Window - 1)) begin
        filled <= filled + 5'd1;
      end
    end
  end

endmodule
