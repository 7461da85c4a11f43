dcell delay per band at codes 0 and 63 with the dac as bias, skew, supply sensitivity and power

vdd vdd 0 {vdd}
vcc vcc 0 {vdd}
.csparam vsup={vdd}

* code and band levels through kit buffers
vc0 cin0 0 0
vc1 cin1 0 0
vc2 cin2 0 0
vc3 cin3 0 0
vc4 cin4 0 0
vc5 cin5 0 0
vb0 bin0 0 0
vb1 bin1 0 0
vb2 bin2 0 0
xbc0 c0 cin0 vdd 0 sg13g2_buf_1
xbc1 c1 cin1 vdd 0 sg13g2_buf_1
xbc2 c2 cin2 vdd 0 sg13g2_buf_1
xbc3 c3 cin3 vdd 0 sg13g2_buf_1
xbc4 c4 cin4 vdd 0 sg13g2_buf_1
xbc5 c5 cin5 vdd 0 sg13g2_buf_1
xbb0 b0 bin0 vdd 0 sg13g2_buf_4
xbb1 b1 bin1 vdd 0 sg13g2_buf_4
xbb2 b2 bin2 vdd 0 sg13g2_buf_4

xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac

* chain of five cells, each tap with its obuf
* the three measured cells run from vcc so that their supply current can be read
vclk src 0 pulse(0 {vdd} 0.2n 100p 100p 1.4n 3n)
rsrc src t0 50
xd1 t0 t1 vcp vcn b0 b1 b2 vdd 0 dcell
xd2 t1 t2 vcp vcn b0 b1 b2 vcc 0 dcell
xd3 t2 t3 vcp vcn b0 b1 b2 vcc 0 dcell
xd4 t3 t4 vcp vcn b0 b1 b2 vcc 0 dcell
xd5 t4 t5 vcp vcn b0 b1 b2 vdd 0 dcell
xo1 t1 o1 vdd 0 obuf
xo2 t2 o2 vdd 0 obuf
xo3 t3 o3 vdd 0 obuf
xo4 t4 o4 vdd 0 obuf

.control
let half = vsup / 2
let drise = vector(16) * 0 - 1
let dfall = vector(16) * 0 - 1

* rising delay from the second rising edge: the first fall of mid after the operating point drives the
* floating plates of its off band capacitors below ground and clamps them, which no later edge repeats
foreach code 0 63
  let rest = $code
  let bit5 = floor(rest / 32)
  let rest = rest - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  let level = vsup * bit0
  alter vc0 dc = level
  let level = vsup * bit1
  alter vc1 dc = level
  let level = vsup * bit2
  alter vc2 dc = level
  let level = vsup * bit3
  alter vc3 dc = level
  let level = vsup * bit4
  alter vc4 dc = level
  let level = vsup * bit5
  alter vc5 dc = level

  foreach band 0 1 2 3 4 5 6 7
    let bit2 = floor($band / 4)
    let bit1 = floor(($band - 4 * bit2) / 2)
    let bit0 = $band - 4 * bit2 - 2 * bit1
    let level = vsup * bit0
    alter vb0 dc = level
    let level = vsup * bit1
    alter vb1 dc = level
    let level = vsup * bit2
    alter vb2 dc = level
    * stop just after the second rising edge leaves t4 in the slowest case
    let tstop = 3.6n + 5 * (0.3n + 0.1n * $band) * (1 + 0.6 * $code / 63)
    tran 5p $&tstop 0 10p
    let rfirst = -1
    let rlast = -1
    let ffirst = -1
    let flast = -1
    meas tran rfirst when v(t1)=half rise=2
    meas tran rlast when v(t4)=half rise=2
    meas tran ffirst when v(t1)=half fall=1
    meas tran flast when v(t4)=half fall=1
    let index = $band + 8 * $code / 63
    if rfirst > 0 & rlast > rfirst & ffirst > 0 & flast > ffirst
      let const.drise[$&index] = (rlast - rfirst) / 3 * 1e12
      let const.dfall[$&index] = (flast - ffirst) / 3 * 1e12
    end
    destroy
  end
end
setplot const

* delay as the mean of rise and fall, and skew as rise minus fall
let delay = (drise + dfall) / 2
let skew = drise - dfall
foreach band 0 1 2 3 4 5 6 7
  let high = $band + 8
  if drise[$band] > 0
    let d = delay[$band]
    echo "d_b{$band}_c0_ps = $&d"
  end
  if drise[high] > 0
    let d = delay[high]
    echo "d_b{$band}_c63_ps = $&d"
  end
end
if drise[0] > 0
  let skew_b0_c0_ps = skew[0]
  echo "skew_b0_c0_ps = $&skew_b0_c0_ps"
end
if drise[15] > 0
  let skew_b7_c63_ps = skew[15]
  echo "skew_b7_c63_ps = $&skew_b7_c63_ps"
end

* band overlap in frequency, as a share of the wider band, and the code ratio
if vecmin(drise) > 0 & vecmin(dfall) > 0
  let dlow = delay[0,7]
  let dhigh = delay[8,15]
  let fmax = 1 / dlow
  let fmin = 1 / dhigh
  let overlap = vector(7)
  foreach band 0 1 2 3 4 5 6
    let next = $band + 1
    let wlow = fmax[$band] - fmin[$band]
    let whigh = fmax[next] - fmin[next]
    let wider = (wlow + whigh + abs(wlow - whigh)) / 2
    let overlap[$band] = (fmax[next] - fmin[$band]) / wider * 100
  end
  let overlap_min_pct = vecmin(overlap)
  let dac_ratio_min = vecmin(dhigh / dlow)
  echo "overlap_min_pct = $&overlap_min_pct"
  echo "dac_ratio_min = $&dac_ratio_min"
end

* 500 mhz point at band 0 and code 42, at the supply and 10 mv either side
let point = vector(3) * 0 - 1
let power = vector(3) * 0 - 1
alter vc0 dc = 0
alter vc1 dc = $&vsup
alter vc2 dc = 0
alter vc3 dc = $&vsup
alter vc4 dc = 0
alter vc5 dc = $&vsup
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
foreach step 0 1 2
  let supply = vsup + 0.01 * ($step - 1)
  alter vdd dc = $&supply
  alter vcc dc = $&supply
  alter @vclk[pulse] = [ 0 $&supply 0.2n 100p 100p 0.9n 2n ]
  tran 5p 6.2n 0 10p
  let level = supply / 2
  let rfirst = -1
  let rlast = -1
  let ffirst = -1
  let flast = -1
  let current = 0
  meas tran rfirst when v(t1)=$&level rise=2
  meas tran rlast when v(t4)=$&level rise=2
  meas tran ffirst when v(t1)=$&level fall=2
  meas tran flast when v(t4)=$&level fall=2
  meas tran current avg i(vcc) from=4.2n to=6.2n
  if rfirst > 0 & rlast > rfirst & ffirst > 0 & flast > ffirst
    let const.point[$step] = (rlast - rfirst + flast - ffirst) / 6 * 1e12
    let const.power[$step] = -current * supply / 3 * 1e6
  end
  destroy
end
setplot const
if point[0] > 0 & point[1] > 0 & point[2] > 0
  let d_point_ps = point[1]
  let cell_power_uw = power[1]
  let dd_dvdd_ps_per_mv = (point[2] - point[0]) / 20
  echo "d_point_ps = $&d_point_ps"
  echo "cell_power_uw = $&cell_power_uw"
  echo "dd_dvdd_ps_per_mv = $&dd_dvdd_ps_per_mv"
end
.endc
.end
