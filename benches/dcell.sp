dcell delay per band at codes 8 and 55 with the dac as bias, share of the delay that follows the bias, supply sensitivity and power

vdd vdd 0 {vdd}
vcc vcc 0 {vdd}
.csparam vsup={vdd}

* code and band levels through kit buffers, band complements through kit inverters as in the matrix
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
xbi0 bb0 b0 vdd 0 sg13g2_inv_1
xbi1 bb1 b1 vdd 0 sg13g2_inv_1
xbi2 bb2 b2 vdd 0 sg13g2_inv_1

xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac

* receiver and a chain of six cells, each tap with its obuf and the matrix wire and chain loads
* the three measured cells run from vcc so that their supply current can be read
vclk src 0 pwl(0 {vdd} 100p 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
rsrc src clk 50
xrx clk t0 vdd 0 rx
xd1 t0 t1 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 dcell
xd2 t1 t2 vcp vcn b0 b1 b2 bb0 bb1 bb2 vcc 0 dcell
xd3 t2 t3 vcp vcn b0 b1 b2 bb0 bb1 bb2 vcc 0 dcell
xd4 t3 t4 vcp vcn b0 b1 b2 bb0 bb1 bb2 vcc 0 dcell
xd5 t4 t5 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 dcell
xd6 t5 t6 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 dcell
xo1 t1 o1 vdd 0 obuf
xo2 t2 o2 vdd 0 obuf
xo3 t3 o3 vdd 0 obuf
xo4 t4 o4 vdd 0 obuf
xo5 t5 o5 vdd 0 obuf
cw1 t1 0 8f $ tap wire and two chain resistors, as in the matrix
cw2 t2 0 8f
cw3 t3 0 8f
cw4 t4 0 8f
cw5 t5 0 8f

.control
save all @n.xdac.xdp.nsg13_lv_pmos[ids] @n.xdac.xdn.nsg13_lv_nmos[ids]
let half = vsup / 2
let delay = vector(16) * 0 - 1
let current = vector(2) * 0 - 1
let ends = vector(2) * 0 - 1

* cell delay as the mean of the rising and falling waves from t1 to t4, on the wave after the long first low phase
* codes 8 and 55 in every band, then codes 0 and 63 in band 0
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let band = floor($run / 2)
  let code = 8 + 47 * ($run - 2 * band)
  if $run > 15
    let band = 0
    let code = 63 * ($run - 16)
  end
  let rest = code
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
  let bit2 = floor(band / 4)
  let bit1 = floor((band - 4 * bit2) / 2)
  let bit0 = band - 4 * bit2 - 2 * bit1
  let level = vsup * bit0
  alter vb0 dc = level
  let level = vsup * bit1
  alter vb1 dc = level
  let level = vsup * bit2
  alter vb2 dc = level
  tran 5p 6.5n 0 10p
  let rfirst = -1
  let rlast = -1
  let ffirst = -1
  let flast = -1
  meas tran rfirst when v(t1)=half rise=1 td=2n
  meas tran ffirst when v(t1)=half fall=1 td=3n
  * t4 is timed from t1's own edge, because from about 700 ps a cell the first wave's fall reaches t4 after 3 ns
  meas tran rlast when v(t4)=half rise=1 td=$&rfirst
  meas tran flast when v(t4)=half fall=1 td=$&ffirst
  meas tran ipdiode avg @n.xdac.xdp.nsg13_lv_pmos[ids] from=0 to=2n
  meas tran indiode avg @n.xdac.xdn.nsg13_lv_nmos[ids] from=0 to=2n
  if rfirst > 0 & rlast > rfirst & ffirst > 0 & flast > ffirst
    if $run < 16
      let const.delay[$run] = (rlast - rfirst + flast - ffirst) / 6 * 1e12
    else
      let index = $run - 16
      let const.ends[$&index] = (rlast - rfirst + flast - ffirst) / 6 * 1e12
    end
  end
  if $run < 2
    let const.current[$run] = sqrt(abs(ipdiode * indiode))
  end
  destroy
end
setplot const

* delays, overlap in frequency as a share of the wider band, the in-band ratio and the bias share
if vecmin(delay) > 0 & vecmin(ends) > 0 & vecmin(current) > 0
  let d_b0_c8_ps = delay[0]
  let d_b0_c55_ps = delay[1]
  let d_b7_c8_ps = delay[14]
  let d_b7_c55_ps = delay[15]
  let d_b0_c0_ps = ends[0]
  let d_b0_c63_ps = ends[1]
  echo "d_b0_c8_ps = $&d_b0_c8_ps"
  echo "d_b0_c55_ps = $&d_b0_c55_ps"
  echo "d_b7_c8_ps = $&d_b7_c8_ps"
  echo "d_b7_c55_ps = $&d_b7_c55_ps"
  echo "d_b0_c0_ps = $&d_b0_c0_ps"
  echo "d_b0_c63_ps = $&d_b0_c63_ps"
  let overlap = vector(7)
  let ratio = vector(8)
  foreach band 0 1 2 3 4 5 6 7
    let low = 2 * $band
    let high = low + 1
    let ratio[$band] = delay[high] / delay[low]
  end
  foreach band 0 1 2 3 4 5 6
    let low = 2 * $band
    let high = low + 1
    let next_low = low + 2
    let next_high = low + 3
    let top = 1 / delay[low]
    let bottom = 1 / delay[high]
    let next_top = 1 / delay[next_low]
    let next_bottom = 1 / delay[next_high]
    let width = top - bottom
    let next_width = next_top - next_bottom
    let wider = (width + next_width + abs(width - next_width)) / 2
    let overlap[$band] = (next_top - bottom) / wider * 100
  end
  let overlap_min_pct = vecmin(overlap)
  let ratio_c8_c55_min = vecmin(ratio)
  let ratio_c0_c63_b0 = d_b0_c63_ps / d_b0_c0_ps
  let bias_share_pct = 100 * ln(delay[1] / delay[0]) / ln(current[0] / current[1])
  echo "overlap_min_pct = $&overlap_min_pct"
  echo "ratio_c8_c55_min = $&ratio_c8_c55_min"
  echo "ratio_c0_c63_b0 = $&ratio_c0_c63_b0"
  echo "bias_share_pct = $&bias_share_pct"
end

* code 24 in band 0 at the supply and 10 mv either side, the dac and the cells together
let point = vector(3) * 0 - 1
let power = vector(3) * 0 - 1
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $&vsup
alter vc4 dc = $&vsup
alter vc5 dc = 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
foreach step 0 1 2
  let supply = vsup + 0.01 * ($step - 1)
  alter vdd dc = $&supply
  alter vcc dc = $&supply
  tran 5p 5n 0 10p
  let level = supply / 2
  let rfirst = -1
  let rlast = -1
  let ffirst = -1
  let flast = -1
  let drain = 0
  meas tran rfirst when v(t1)=$&level rise=1 td=2n
  meas tran rlast when v(t4)=$&level rise=1 td=2n
  meas tran ffirst when v(t1)=$&level fall=1 td=3n
  meas tran flast when v(t4)=$&level fall=1 td=3n
  meas tran drain avg i(vcc) from=2n to=4n
  if rfirst > 0 & rlast > rfirst & ffirst > 0 & flast > ffirst
    let const.point[$step] = (rlast - rfirst + flast - ffirst) / 6 * 1e12
    let const.power[$step] = -drain * supply / 3 * 1e6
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
