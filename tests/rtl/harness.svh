localparam logic [4:0] Ctrl = 5'h00;
localparam logic [4:0] Status = 5'h04;
localparam logic [4:0] Loop = 5'h08;
localparam logic [4:0] Preset = 5'h0c;
localparam logic [4:0] Freq = 5'h10;
localparam logic [4:0] Irq = 5'h14;

localparam int StateSettle = 1;
localparam int StateRamp = 2;
localparam int StateTrack = 3;
localparam int StateTrim = 4;
localparam int StateFinal = 5;
localparam int StateLocked = 6;
localparam int StateHalt = 7;

real  div_half_ns = 8.0;
bit   div_running = 1'b1;
real  pclk_half_ns = 50.0;

logic        clk_div = 1'b0;
logic        pclk = 1'b0;
logic        rst_n = 1'bx;
logic        dec = 1'b0;
logic [7:0]  pattern = 8'h00;
logic        psel = 1'b0;
logic        penable = 1'b0;
logic        pwrite = 1'b0;
logic [4:0]  paddr = 5'd0;
logic [31:0] pwdata = 32'd0;
logic        test_start = 1'b0;
logic [5:0]  test_code = 6'd0;
logic [2:0]  test_band = 3'd0;
logic [5:0]  test_trim = 6'd32;

wire  [31:0] prdata;
wire         pready;
wire         pslverr;
wire         irq;
wire  [5:0]  code;
wire  [2:0]  band;
wire         swap;
wire  [5:0]  trim;
wire         lock;
wire         gain_fine;
wire         loss_of_lock;
wire         trim_done;
wire         search_failed;
wire         trim_limit;
wire         phase_update;
wire         trim_update;
wire         applied_dec;
wire         running;

int passed = 0;
int failed = 0;

tidal_logic dut (.*);

always begin
  #(div_half_ns);
  if (div_running || clk_div) clk_div = !clk_div;
end

always #(pclk_half_ns) pclk = !pclk;

// plant: the span follows the code and band in force, the reference period is period_ps
real         period_ps = 2000.0;
real         base_ps[8] = '{1700.0, 1900.0, 2100.0, 2300.0, 2500.0, 2700.0, 2900.0, 3100.0};
real         step_ps = 10.0;
real         extra_ps = 0.0;
real         offset_ps = 0.0;
real         trim_step_ps = 2.0;
real         noise_ps = 0.0;
logic [31:0] seed = 32'h1234_5678;
bit          pattern_forced = 1'b0;
logic [7:0]  pattern_force = 8'h00;

function automatic real fraction(input real value);
  return value - $floor(value);
endfunction

// xorshift, uniform in [-1, 1)
function automatic real draw();
  seed = seed ^ (seed << 13);
  seed = seed ^ (seed >> 17);
  seed = seed ^ (seed << 5);
  return $itor(seed[23:0]) / 8388608.0 - 1.0;
endfunction

function automatic real span_ps();
  return base_ps[band] + step_ps * $itor(code) + extra_ps;
endfunction

// a detector on the level of one edge at the other, its threshold moved by offset and trim
task automatic settle_plant();
  real span;
  real shift;
  span  = span_ps();
  shift = offset_ps + trim_step_ps * ($itor(trim) - 32.0) + noise_ps * draw();
  if (!swap) begin
    dec = fraction((period_ps + shift - span) / period_ps) < 0.5;
  end else begin
    dec = fraction((span - period_ps + shift) / period_ps) < 0.5;
  end
  for (int i = 0; i < 8; i++) begin
    pattern[i] = fraction(-$itor(2 + 4 * i) * span / 32.0 / period_ps) < 0.5;
  end
  if (pattern_forced) pattern = pattern_force;
endtask

always @(posedge clk_div) begin
  #3;
  settle_plant();
end

// code at which the phase loop balances for the present offset and trim
function automatic real lock_point(input int in_band);
  return (period_ps + offset_ps + trim_step_ps * ($itor(trim) - 32.0) - base_ps[in_band]) /
         step_ps;
endfunction

// decisions of one sign in a row, as applied by the loop filter
int   sign_run = 0;
logic sign_last = 1'b0;

always @(posedge clk_div) begin
  #1;
  if (phase_update) begin
    sign_run = sign_run > 0 && applied_dec == sign_last ? sign_run + 1 : 1;
    sign_last = applied_dec;
  end
end

task automatic check(input bit ok, input string name);
  if (ok) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL %s (t = %0.1f ns, state %0d, band %0d, code %0d, trim %0d)", name, $realtime,
             dut.sequencer.state, band, code, trim);
  end
endtask

task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
  @(posedge pclk);
  #1;
  psel = 1'b1;
  penable = 1'b0;
  pwrite = 1'b1;
  paddr = address;
  pwdata = data;
  @(posedge pclk);
  #1;
  penable = 1'b1;
  @(posedge pclk);
  #1;
  psel = 1'b0;
  penable = 1'b0;
  pwrite = 1'b0;
endtask

task automatic apb_read(input logic [4:0] address, output logic [31:0] data);
  @(posedge pclk);
  #1;
  psel = 1'b1;
  penable = 1'b0;
  pwrite = 1'b0;
  paddr = address;
  @(posedge pclk);
  #1;
  penable = 1'b1;
  @(posedge pclk);
  data = prdata;
  check(pready === 1'b1 && pslverr === 1'b0, $sformatf("read of 0x%02h completes", address));
  #1;
  psel = 1'b0;
  penable = 1'b0;
endtask

task automatic clock_edges(input int count);
  repeat (count) @(posedge clk_div);
endtask

task automatic power_up();
  rst_n = 1'b0;
  #200;
  rst_n = 1'b1;
endtask

// waits on clk_div edges for the state, returns the edges taken or -1
task automatic wait_state(input int wanted, input int limit, output int edges);
  edges = 0;
  while (dut.sequencer.state != wanted && edges < limit) begin
    @(posedge clk_div);
    #1;
    edges++;
  end
  if (dut.sequencer.state != wanted) edges = -1;
endtask

task automatic finish();
  $display("%0d passed, %0d failed", passed, failed);
  $finish;
endtask
