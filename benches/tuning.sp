tuning bench, cell delay against code in every band through the dac, for the tuning curves

vdd vdd 0 {vdd}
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

* receiver and six cells, each tap with its obuf and the matrix wire and chain loads
* the wave is timed after a first low phase of 3 ns
vclk src 0 pwl(0 {vdd} 100p 0 3n 0 3.1n {vdd} 6n {vdd} 6.1n 0)
rsrc src clk 50
xrx clk t0 vdd 0 rx
xd1 t0 t1 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 dcell
xd2 t1 t2 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 dcell
xd3 t2 t3 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 dcell
xd4 t3 t4 vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 dcell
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

* dac current at every code, the geometric mean of the two diodes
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
  let bias = 1e6 * sqrt(abs(@n.xdac.xdp.nsg13_lv_pmos[ids] * @n.xdac.xdn.nsg13_lv_nmos[ids]))
  echo "i_c{$code}_ua = $&bias"
  destroy
end

* cell delay from t1 to t5, mean of the rising and falling waves, at nine codes in every band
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
  foreach code 0 8 16 24 32 40 48 55 63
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
    tran 5p 10n 0 20p
    let rfirst = -1
    let rlast = -1
    let ffirst = -1
    let flast = -1
    meas tran rfirst when v(t1)=half rise=1 td=3n
    meas tran rlast when v(t5)=half rise=1 td=3n
    meas tran ffirst when v(t1)=half fall=1 td=6n
    meas tran flast when v(t5)=half fall=1 td=6n
    if rfirst > 0 & rlast > rfirst & ffirst > 0 & flast > ffirst
      let cell = (rlast - rfirst + flast - ffirst) / 8 * 1e12
      echo "d_b{$band}_c{$code}_ps = $&cell"
    end
    destroy
  end
end
.endc
.end
