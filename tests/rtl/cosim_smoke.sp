tidal-taps logic in d_cosim, test start at code 20 with dec held high

* levels, rst_n high from t = 0
vhigh high 0 1.2
vlow low 0 0
vcntl cntl 0 0
alevels [high low] [one zero] tobits
.model tobits adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* clk_div at 62.5 MHz and pclk at 10 MHz, both low at t = 0 so that the first edge of the
* logic is the first rising edge of the deck
aclock cntl clk_div divclock
.model divclock d_osc cntl_array=[-1 1] freq_array=[62.5meg 62.5meg] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p
apclock cntl pclk pclock
.model pclock d_osc cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p

* inp[29:0] and outp[26:0] are listed from the top bit down
* no preload, test trim 40, band 5, code 20, test_start, pclk, pattern f0, dec high, rst_n high
alogic [zero zero
+ one zero one zero zero zero
+ one zero one
+ zero one zero one zero zero
+ one pclk
+ one one one one zero zero zero zero
+ one one clk_div]
+ [running applied tupdate pupdate irq tlimit sfailed tdone loss gain lock
+ trim5 trim4 trim3 trim2 trim1 trim0 swap band2 band1 band0
+ code5 code4 code3 code2 code1 code0] tidal
.model tidal d_cosim simulation="./tidal_cosim.so" delay=10p

* back to voltages for the measurements
aanalog [clk_div code5 code4 code3 code2 code1 code0 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 swap lock gain loss running pupdate]
+ [v_clk v_c5 v_c4 v_c3 v_c2 v_c1 v_c0 v_b2 v_b1 v_b0
+ v_t5 v_t4 v_t3 v_t2 v_t1 v_t0 v_swap v_lock v_gain v_loss v_run v_upd] tovolts
.model tovolts dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

bcode v_code 0 v=32*v(v_c5)+16*v(v_c4)+8*v(v_c3)+4*v(v_c2)+2*v(v_c1)+v(v_c0)
bband v_band 0 v=4*v(v_b2)+2*v(v_b1)+v(v_b0)
btrim v_trim 0 v=32*v(v_t5)+16*v(v_t4)+8*v(v_t3)+4*v(v_t2)+2*v(v_t1)+v(v_t0)
bflags v_flags 0 v=v(v_swap)+2*v(v_lock)+4*v(v_gain)+8*v(v_loss)

.control
tran 50p 400n
meas tran code_start find v(v_code) at=1n
meas tran running_start find v(v_run) at=1n
echo "code_0 = $&code_start"
echo "running = $&running_start"
let edge = 1
while edge <= 20
  meas tran rise_at when v(v_clk)=0.5 rise=$&edge
  let sample = rise_at + 8n
  meas tran code_now find v(v_code) at=$&sample
  meas tran update_now find v(v_upd) at=$&sample
  echo "code_$&edge = $&code_now"
  echo "update_$&edge = $&update_now"
  let edge = edge + 1
end
meas tran band_end find v(v_band) at=390n
meas tran trim_end find v(v_trim) at=390n
meas tran flags_end find v(v_flags) at=390n
echo "band = $&band_end"
echo "trim = $&trim_end"
echo "flags = $&flags_end"
.endc

.end
