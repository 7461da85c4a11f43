pd bang-bang phase detector testbench

.param skew=500p code=32 swapped=0 sweep=1

vsup vdd 0 {vdd}
vpd vdd_pd 0 {vdd}

* ref and fb through 50 ohm, kit buffers and lane loads
vref ref_src 0 pulse(0 {vdd} 1.15n 100p 100p 0.9n 2n)
vfb fb_src 0 pulse(0 {vdd} {1.15n+skew} 100p 100p 0.9n 2n)
rref ref_src ref_in 50
rfb fb_src fb_in 50
xbufref ref ref_in vdd 0 sg13g2_buf_8
xbuffb fb fb_in vdd 0 sg13g2_buf_8
cref_near ref 0 40f
rref_route ref ref_far 40
cref_far ref_far 0 72f
cfb_near fb 0 40f
rfb_route fb fb_far 40
cfb_far fb_far 0 72f

* trim code, either a static code or a sweep of one code every two periods
vtr0s tr0_sweep 0 pulse(0 {sweep*vdd} 5.9n 20p 20p 3.98n 8n)
vtr1s tr1_sweep 0 pulse(0 {sweep*vdd} 9.9n 20p 20p 7.98n 16n)
vtr2s tr2_sweep 0 pulse(0 {sweep*vdd} 17.9n 20p 20p 15.98n 32n)
vtr3s tr3_sweep 0 pulse(0 {sweep*vdd} 33.9n 20p 20p 31.98n 64n)
vtr4s tr4_sweep 0 pulse(0 {sweep*vdd} 65.9n 20p 20p 63.98n 128n)
vtr5s tr5_sweep 0 pulse(0 {sweep*vdd} 129.9n 20p 20p 127.98n 256n)
vtr0c tr0_src tr0_sweep {(1-sweep)*vdd*(floor(code/1)-2*floor(code/2))}
vtr1c tr1_src tr1_sweep {(1-sweep)*vdd*(floor(code/2)-2*floor(code/4))}
vtr2c tr2_src tr2_sweep {(1-sweep)*vdd*(floor(code/4)-2*floor(code/8))}
vtr3c tr3_src tr3_sweep {(1-sweep)*vdd*(floor(code/8)-2*floor(code/16))}
vtr4c tr4_src tr4_sweep {(1-sweep)*vdd*(floor(code/16)-2*floor(code/32))}
vtr5c tr5_src tr5_sweep {(1-sweep)*vdd*(floor(code/32)-2*floor(code/64))}
vswap swap_src 0 {swapped*vdd}
xbuftr0 tr0 tr0_src vdd 0 sg13g2_buf_1
xbuftr1 tr1 tr1_src vdd 0 sg13g2_buf_1
xbuftr2 tr2 tr2_src vdd 0 sg13g2_buf_1
xbuftr3 tr3 tr3_src vdd 0 sg13g2_buf_1
xbuftr4 tr4 tr4_src vdd 0 sg13g2_buf_1
xbuftr5 tr5 tr5_src vdd 0 sg13g2_buf_1
xbufswap swap swap_src vdd 0 sg13g2_buf_1

xdut ref fb swap tr0 tr1 tr2 tr3 tr4 tr5 dec vdd_pd 0 pd

* first synchronizer flop of the logic
xsync sync sync_b 0 dec vdd vdd 0 sg13g2_dfrbp_1

.control
save v(vdd) v(ref) v(fb) v(dec) v(xdut.clk) v(xdut.out_d) v(xdut.out_r) vpd#branch
setplot const
let half = 0
let delay = vector(64)*0
let offset = vector(4)*0
let k = 0
let edge = 0
let dec_early = 0
let dec_late = 0
let i_early = 0
let i_late = 0
let c = 0
let code_now = 0
let swap_now = 0
let center = 0
let span = 0
let lo = 0
let hi = 0
let mid = 0
let mid_s = 0
let below = 0
let flip = 0
let j = 0
let d = 0
let skew_s = 0

* trim line delay for every code in one run
tran 10p 258.6n 0 5p
let half = v(vdd)[0]/2
let k = 0
while k < 64
  let edge = 2*k + 3
  meas tran dly trig v(ref) val=$&half rise=$&edge targ v(xdut.clk) val=$&half rise=$&edge
  let delay[k] = dly*1e12
  let k = k + 1
end
destroy all
alterparam sweep = 0

* flip point by bisection, for code 32 at both swaps and codes 0 and 63
let cases_code = vector(4)*0
let cases_code[0] = 32
let cases_code[1] = 32
let cases_code[2] = 0
let cases_code[3] = 63
let cases_swap = vector(4)*0
let cases_swap[1] = 1
let c = 0
while c < 4
  let code_now = cases_code[c]
  let swap_now = cases_swap[c]
  let center = 0
  let span = 192
  if c > 1
    let center = offset[0] + delay[code_now] - delay[32]
    let span = 16
  end
  let lo = center - span
  let hi = center + span
  while hi - lo > 0.6
    let mid = (lo + hi)/2
    let mid_s = mid*1e-12
    alterparam code = $&code_now
    alterparam swapped = $&swap_now
    alterparam skew = $&mid_s
    reset
    tran 10p 6.2n 0 5p
    meas tran decided find v(dec) at=6.15n
    let below = decided gt half
    if swap_now > 0.5
      let below = 1 - below
    end
    if below > 0.5
      let lo = mid
    else
      let hi = mid
    end
    destroy all
  end
  * a flip point at the window edge is no measurement, so the bench stops
  if (lo lt center - span + 1) | (hi gt center + span - 1)
    echo "error: flip point of case $&c outside its bisection window"
    quit 1
  end
  let offset[c] = (lo + hi)/2
  let c = c + 1
end
let offset_s0_ps = offset[0]
let offset_s1_ps = offset[1]
echo "offset_s0_ps = $&offset_s0_ps"
echo "offset_s1_ps = $&offset_s1_ps"

* trim step and range
let trim_step_max_ps = 0
let k = 0
while k < 63
  let step = abs(delay[k + 1] - delay[k])
  if step > trim_step_max_ps
    let trim_step_max_ps = step
  end
  let k = k + 1
end
let trim_step_ps = (delay[63] - delay[0])/63
let trim_range_neg_ps = offset[0] - offset[2]
let trim_range_pos_ps = offset[3] - offset[0]
let trim_zero = 0
let best = 1e9
let k = 0
while k < 64
  let residue = abs(offset[0] + delay[k] - delay[32])
  if residue < best
    let best = residue
    let trim_zero = k
  end
  let k = k + 1
end
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_range_neg_ps = $&trim_range_neg_ps"
echo "trim_range_pos_ps = $&trim_range_pos_ps"
echo "trim_zero = $&trim_zero"

* decision sense and power at the trimmed code
alterparam code = $&trim_zero
alterparam swapped = 0
alterparam skew = -30p
reset
tran 10p 6.2n 0 5p
meas tran early find v(dec) at=6.15n
meas tran ipd_early avg vpd#branch from=3.2n to=5.2n
let dec_early = early
let i_early = ipd_early
destroy all
alterparam skew = 30p
reset
tran 10p 6.2n 0 5p
meas tran late find v(dec) at=6.15n
meas tran ipd_late avg vpd#branch from=3.2n to=5.2n
let dec_late = late
let i_late = ipd_late
destroy all
let sense_ok = (dec_early gt half)*(dec_late lt half)
let power_uw = -(i_early + i_late)/2*2*half*1e6
echo "sense_ok = $&sense_ok"
echo "power_uw = $&power_uw"

* metastability, from the resolution time near the flip point
let lo = offset[0] - 0.5
let hi = offset[0] + 0.5
while hi - lo > 1e-3
  let mid = (lo + hi)/2
  let mid_s = mid*1e-12
  alterparam code = 32
  alterparam swapped = 0
  alterparam skew = $&mid_s
  reset
  tran 10p 6.2n 0 5p
  meas tran decided find v(dec) at=6.15n
  if decided > half
    let lo = mid
  else
    let hi = mid
  end
  destroy all
end
let flip = (lo + hi)/2
let distance = vector(2)*0
let distance[0] = 1
let distance[1] = 0.01
let resolve = vector(4)*0
let j = 0
while j < 4
  let d = distance[floor(j/2)]*(2*(j - 2*floor(j/2)) - 1)
  let skew_s = (flip + d)*1e-12
  alterparam skew = $&skew_s
  reset
  * half a period after the clock edge at 5.9 ns, so that a slow resolution at ss is still timed
  tran 10p 6.95n 0 5p
  let low_side = (v(xdut.out_d) + v(xdut.out_r) - abs(v(xdut.out_d) - v(xdut.out_r)))/2
  meas tran tres trig v(xdut.clk) val=$&half td=5n rise=1 targ low_side val=$&half td=5n fall=1
  let resolve[j] = tres*1e12
  destroy all
  let j = j + 1
end

* the window is bounded by the nearest distance whose pair both resolve within half a period
let meta_resolve_ps = vecmax(resolve)
let meta_window_ps = 1000
if resolve[0] < 1000 & resolve[1] < 1000
  let meta_window_ps = 2*distance[0]
end
if vecmax(resolve) < 1000
  let meta_window_ps = 2*distance[1]
end
echo "meta_resolve_ps = $&meta_resolve_ps"
echo "meta_window_ps = $&meta_window_ps"
.endc

.end
