dac bias levels over all codes, settling after a major-carry step, supply power and supply slope of the bias current

vdd vdd 0 {vdd}
vdac vdac 0 {vdd}
.csparam vsup={vdd}
.options reltol=1e-5

* code 31 to 32 at 5 ns and back at 45 ns
vc0 cin0 0 dc 0 pulse({vdd} 0 5n 100p 100p 40n 200n)
vc1 cin1 0 dc 0 pulse({vdd} 0 5n 100p 100p 40n 200n)
vc2 cin2 0 dc 0 pulse({vdd} 0 5n 100p 100p 40n 200n)
vc3 cin3 0 dc 0 pulse({vdd} 0 5n 100p 100p 40n 200n)
vc4 cin4 0 dc 0 pulse({vdd} 0 5n 100p 100p 40n 200n)
vc5 cin5 0 dc 0 pulse(0 {vdd} 5n 100p 100p 40n 200n)
xbc0 c0 cin0 vdd 0 sg13g2_buf_1
xbc1 c1 cin1 vdd 0 sg13g2_buf_1
xbc2 c2 cin2 vdd 0 sg13g2_buf_1
xbc3 c3 cin3 vdd 0 sg13g2_buf_1
xbc4 c4 cin4 vdd 0 sg13g2_buf_1
xbc5 c5 cin5 vdd 0 sg13g2_buf_1

xdac c0 c1 c2 c3 c4 c5 vcp vcn vdac 0 dac

* starving gates of the 48 cells that the matrix and interpolator hold, two of each kind a cell
* channels are held in inversion at the rail, the largest gate capacitance they can show
xloadp vdd vcp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u m=96
xloadn 0 vcn 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u m=96

.control
save all @n.xdac.xdp.nsg13_lv_pmos[ids] @n.xdac.xdn.nsg13_lv_nmos[ids]

* static levels at every code
let vcp_level = vector(64)
let vcn_level = vector(64)
let diode = vector(4)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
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
  op
  let const.vcp_level[$code] = v(vcp)
  let const.vcn_level[$code] = v(vcn)
  if $code = 0
    let power_uw = -i(vdac) * vsup * 1e6
    echo "power_uw = $&power_uw"
    let const.diode[0] = abs(@n.xdac.xdp.nsg13_lv_pmos[ids])
    let const.diode[1] = abs(@n.xdac.xdn.nsg13_lv_nmos[ids])
  end
  destroy
end
setplot const

* relative change of the diode currents for a relative change of vdd, code 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
let supply = vsup + 0.01
alter vdac dc = $&supply
op
let const.diode[2] = abs(@n.xdac.xdp.nsg13_lv_pmos[ids])
let const.diode[3] = abs(@n.xdac.xdn.nsg13_lv_nmos[ids])
destroy
setplot const
alter vdac dc = $&vsup
let ip0 = diode[0]
let in0 = diode[1]
let ip1 = diode[2]
let in1 = diode[3]
let ip_c0_ua = ip0 * 1e6
let in_c0_ua = in0 * 1e6
let supply_slope_p = (ip1 - ip0) / ip0 / 0.01 * vsup
let supply_slope_n = (in1 - in0) / in0 / 0.01 * vsup
echo "ip_c0_ua = $&ip_c0_ua"
echo "in_c0_ua = $&in_c0_ua"
echo "supply_slope_p = $&supply_slope_p"
echo "supply_slope_n = $&supply_slope_n"

* levels at the ends and the smallest step, positive when the delay rises with every code
let vcp_c0 = vcp_level[0]
let vcp_c63 = vcp_level[63]
let vcn_c0 = vcn_level[0]
let vcn_c63 = vcn_level[63]
echo "vcp_c0 = $&vcp_c0"
echo "vcp_c63 = $&vcp_c63"
echo "vcn_c0 = $&vcn_c0"
echo "vcn_c63 = $&vcn_c63"
let vcp_next = vcp_level[1,63]
let vcp_this = vcp_level[0,62]
let vcn_next = vcn_level[1,63]
let vcn_this = vcn_level[0,62]
let vcp_step_min_mv = vecmin(vcp_next - vcp_this) * 1e3
let vcn_step_min_mv = vecmin(vcn_this - vcn_next) * 1e3
echo "vcp_step_min_mv = $&vcp_step_min_mv"
echo "vcn_step_min_mv = $&vcn_step_min_mv"

* major-carry step up at 5 ns and back at 45 ns under the full gate load
* settled means within a tenth of the step for good, taken on each bias line and each direction
tran 20p 85n 0 20p
meas tran vcp_low avg v(vcp) from=4n to=5n
meas tran vcp_high avg v(vcp) from=40n to=45n
meas tran vcp_back avg v(vcp) from=80n to=85n
meas tran vcn_low avg v(vcn) from=4n to=5n
meas tran vcn_high avg v(vcn) from=40n to=45n
meas tran vcn_back avg v(vcn) from=80n to=85n
let vcp_step_mv = (vcp_high - vcp_low) * 1e3
let vcn_step_mv = (vcn_high - vcn_low) * 1e3
echo "vcp_step_mv = $&vcp_step_mv"
echo "vcn_step_mv = $&vcn_step_mv"
let vcp_band = 0.1 * abs(vcp_high - vcp_low)
let vcn_band = 0.1 * abs(vcn_high - vcn_low)
let vcp_error_up = abs(v(vcp) - vcp_high)
let vcn_error_up = abs(v(vcn) - vcn_high)
let vcp_error_down = abs(v(vcp) - vcp_back)
let vcn_error_down = abs(v(vcn) - vcn_back)
let tpu = -1
let tnu = -1
let tpd = -1
let tnd = -1
meas tran tpu when vcp_error_up=$&vcp_band cross=last from=5n to=44n
meas tran tnu when vcn_error_up=$&vcn_band cross=last from=5n to=44n
meas tran tpd when vcp_error_down=$&vcp_band cross=last from=45n to=84n
meas tran tnd when vcn_error_down=$&vcn_band cross=last from=45n to=84n
if tpu > 5n & tnu > 5n & tpd > 45n & tnd > 45n
  let up = tpu
  if tnu > up
    let up = tnu
  end
  let down = tpd
  if tnd > down
    let down = tnd
  end
  let settle_up_ns = (up - 5n) * 1e9
  let settle_down_ns = (down - 45n) * 1e9
  echo "settle_up_ns = $&settle_up_ns"
  echo "settle_down_ns = $&settle_down_ns"
  let settle_ns = settle_up_ns
  if settle_down_ns > settle_ns
    let settle_ns = settle_down_ns
  end
  echo "settle_ns = $&settle_ns"
end
.endc
.end
