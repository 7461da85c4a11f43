interp bench, row inputs against the cell delay at 500 MHz
.option klu

.include $ROOT/spice/interp.sp
.include $ROOT/spice/matrix.sp

.param code=0 band=0 period=2n

vdd vdd 0 {vdd}

* logic levels through kit buffers
vcode0 code0_l 0 {vdd*(floor(code/1) - 2*floor(code/2))}
xcode0 c0 code0_l vdd 0 sg13g2_buf_1
vcode1 code1_l 0 {vdd*(floor(code/2) - 2*floor(code/4))}
xcode1 c1 code1_l vdd 0 sg13g2_buf_1
vcode2 code2_l 0 {vdd*(floor(code/4) - 2*floor(code/8))}
xcode2 c2 code2_l vdd 0 sg13g2_buf_1
vcode3 code3_l 0 {vdd*(floor(code/8) - 2*floor(code/16))}
xcode3 c3 code3_l vdd 0 sg13g2_buf_1
vcode4 code4_l 0 {vdd*(floor(code/16) - 2*floor(code/32))}
xcode4 c4 code4_l vdd 0 sg13g2_buf_1
vcode5 code5_l 0 {vdd*(floor(code/32) - 2*floor(code/64))}
xcode5 c5 code5_l vdd 0 sg13g2_buf_1
vband0 band0_l 0 {vdd*(floor(band/1) - 2*floor(band/2))}
xband0 b0 band0_l vdd 0 sg13g2_buf_4 $ as at the top level
vband1 band1_l 0 {vdd*(floor(band/2) - 2*floor(band/4))}
xband1 b1 band1_l vdd 0 sg13g2_buf_4 $ as at the top level
vband2 band2_l 0 {vdd*(floor(band/4) - 2*floor(band/8))}
xband2 b2 band2_l vdd 0 sg13g2_buf_4 $ as at the top level

* input clock, 50 ohm source and 100 ps edges into a kit inverter
vclk src 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rsrc src clk 50
xdrv clk_in clk vdd 0 sg13g2_inv_2
cdrv clk_in 0 20f $ wire estimate, clk_rx route

* bias, interpolator and matrix
xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac
xinterp clk_in rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp
xmatrix rin0 rin1 rin2 rin3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 vcp vcn b0 b1 b2 vdd 0 matrix

* tap buffers, lane loads left out
xobuf0 t0 out0 vdd 0 obuf
xobuf1 t1 out1 vdd 0 obuf
xobuf2 t2 out2 vdd 0 obuf
xobuf3 t3 out3 vdd 0 obuf
xobuf4 t4 out4 vdd 0 obuf
xobuf5 t5 out5 vdd 0 obuf
xobuf6 t6 out6 vdd 0 obuf
xobuf7 t7 out7 vdd 0 obuf
xobuf8 t8 out8 vdd 0 obuf
xobuf9 t9 out9 vdd 0 obuf
xobuf10 t10 out10 vdd 0 obuf
xobuf11 t11 out11 vdd 0 obuf
xobuf12 t12 out12 vdd 0 obuf
xobuf13 t13 out13 vdd 0 obuf
xobuf14 t14 out14 vdd 0 obuf
xobuf15 t15 out15 vdd 0 obuf
xobuf16 t16 out16 vdd 0 obuf
xobuf17 t17 out17 vdd 0 obuf
xobuf18 t18 out18 vdd 0 obuf
xobuf19 t19 out19 vdd 0 obuf
xobuf20 t20 out20 vdd 0 obuf
xobuf21 t21 out21 vdd 0 obuf
xobuf22 t22 out22 vdd 0 obuf
xobuf23 t23 out23 vdd 0 obuf
xobuf24 t24 out24 vdd 0 obuf
xobuf25 t25 out25 vdd 0 obuf
xobuf26 t26 out26 vdd 0 obuf
xobuf27 t27 out27 vdd 0 obuf
xobuf28 t28 out28 vdd 0 obuf
xobuf29 t29 out29 vdd 0 obuf
xobuf30 t30 out30 vdd 0 obuf
xobuf31 t31 out31 vdd 0 obuf
xobuf32 t32 out32 vdd 0 obuf
xobuf33 t33 out33 vdd 0 obuf
xobuf34 t34 out34 vdd 0 obuf
xobuf35 t35 out35 vdd 0 obuf
xobuf36 t36 out36 vdd 0 obuf
xobuf37 t37 out37 vdd 0 obuf
xobuf38 t38 out38 vdd 0 obuf
xobuf39 t39 out39 vdd 0 obuf

.control
* band and code for a span of one period, from the spans at codes 0 and 63
* Both spans are taken in one short run each, and the code is interpolated in 1/span, which is linear in the dac current.
let target = 2n
let band = 1
let code = 0
let span = 0
let low = 0
let high = 0
let found = 0
let tries = 0
let low_code = 0
let high_code = 63
let steps = 0
while tries < 6
  if found = 0
    alterparam band = $&band
    alterparam code = 0
    reset
    tran 1p 9.5n 0 10p
    meas tran vsup find v(vdd) at=10p
    let vhalf = vsup/2
    meas tran edge4 when v(t4)=$&vhalf rise=1 td=4n
    meas tran edge8 when v(t8)=$&vhalf rise=1 td=$&edge4
    meas tran edge12 when v(t12)=$&vhalf rise=1 td=$&edge8
    meas tran edge16 when v(t16)=$&vhalf rise=1 td=$&edge12
    meas tran edge20 when v(t20)=$&vhalf rise=1 td=$&edge16
    meas tran edge24 when v(t24)=$&vhalf rise=1 td=$&edge20
    meas tran edge28 when v(t28)=$&vhalf rise=1 td=$&edge24
    meas tran edge32 when v(t32)=$&vhalf rise=1 td=$&edge28
    meas tran edge36 when v(t36)=$&vhalf rise=1 td=$&edge32
    let low = edge36 - edge4
    alterparam code = 63
    reset
    tran 1p 9.5n 0 10p
    meas tran vsup find v(vdd) at=10p
    let vhalf = vsup/2
    meas tran edge4 when v(t4)=$&vhalf rise=1 td=4n
    meas tran edge8 when v(t8)=$&vhalf rise=1 td=$&edge4
    meas tran edge12 when v(t12)=$&vhalf rise=1 td=$&edge8
    meas tran edge16 when v(t16)=$&vhalf rise=1 td=$&edge12
    meas tran edge20 when v(t20)=$&vhalf rise=1 td=$&edge16
    meas tran edge24 when v(t24)=$&vhalf rise=1 td=$&edge20
    meas tran edge28 when v(t28)=$&vhalf rise=1 td=$&edge24
    meas tran edge32 when v(t32)=$&vhalf rise=1 td=$&edge28
    meas tran edge36 when v(t36)=$&vhalf rise=1 td=$&edge32
    let high = edge36 - edge4
    let found = 1
    if low > target
      if band > 0
        let band = band - 1
        let found = 0
      end
    end
    if high < target
      if band < 7
        let band = band + 1
        let found = 0
      end
    end
  end
  let tries = tries + 1
end

* two steps of false position between the bracketing codes
let low_code = 0
let high_code = 63
let steps = 0
while steps < 2
  let code = floor(0.5 + low_code + (high_code - low_code)*(1/low - 1/target)/(1/low - 1/high))
  if code > low_code
    if code < high_code
      alterparam code = $&code
      reset
      tran 1p 9.5n 0 10p
      meas tran vsup find v(vdd) at=10p
      let vhalf = vsup/2
      meas tran edge4 when v(t4)=$&vhalf rise=1 td=4n
      meas tran edge8 when v(t8)=$&vhalf rise=1 td=$&edge4
      meas tran edge12 when v(t12)=$&vhalf rise=1 td=$&edge8
      meas tran edge16 when v(t16)=$&vhalf rise=1 td=$&edge12
      meas tran edge20 when v(t20)=$&vhalf rise=1 td=$&edge16
      meas tran edge24 when v(t24)=$&vhalf rise=1 td=$&edge20
      meas tran edge28 when v(t28)=$&vhalf rise=1 td=$&edge24
      meas tran edge32 when v(t32)=$&vhalf rise=1 td=$&edge28
      meas tran edge36 when v(t36)=$&vhalf rise=1 td=$&edge32
      let span = edge36 - edge4
      if span < target
        let low = span
        let low_code = code
      else
        let high = span
        let high_code = code
      end
    end
  end
  let steps = steps + 1
end
let code = low_code
if high - target < target - low
  let code = high_code
end
alterparam band = $&band
alterparam code = $&code
reset
echo "band $&band code $&code"

tran 1p 14n 0 5p

meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2

* one rising edge of a, the row inputs fall after it
meas tran arise when v(xinterp.a)=$&vhalf rise=1 td=6n
meas tran brise when v(xinterp.b)=$&vhalf rise=1 td=$&arise
meas tran afall when v(xinterp.a)=$&vhalf fall=1 td=$&arise
meas tran bfall when v(xinterp.b)=$&vhalf fall=1 td=$&afall
meas tran fall0 when v(rin0)=$&vhalf fall=1 td=$&arise
meas tran rise0 when v(rin0)=$&vhalf rise=1 td=$&afall
meas tran fall1 when v(rin1)=$&vhalf fall=1 td=$&arise
meas tran rise1 when v(rin1)=$&vhalf rise=1 td=$&afall
meas tran fall2 when v(rin2)=$&vhalf fall=1 td=$&arise
meas tran rise2 when v(rin2)=$&vhalf rise=1 td=$&afall
meas tran fall3 when v(rin3)=$&vhalf fall=1 td=$&arise
meas tran rise3 when v(rin3)=$&vhalf rise=1 td=$&afall

* row 0 of the matrix, the same edges
meas tran tap4rise when v(t4)=$&vhalf rise=1 td=$&afall
meas tran tap8rise when v(t8)=$&vhalf rise=1 td=$&tap4rise
meas tran tap12rise when v(t12)=$&vhalf rise=1 td=$&tap8rise
meas tran tap16rise when v(t16)=$&vhalf rise=1 td=$&tap12rise
meas tran tap20rise when v(t20)=$&vhalf rise=1 td=$&tap16rise
meas tran tap24rise when v(t24)=$&vhalf rise=1 td=$&tap20rise
meas tran tap28rise when v(t28)=$&vhalf rise=1 td=$&tap24rise
meas tran tap32rise when v(t32)=$&vhalf rise=1 td=$&tap28rise
meas tran tap36rise when v(t36)=$&vhalf rise=1 td=$&tap32rise
meas tran tap4fall when v(t4)=$&vhalf fall=1 td=$&tap4rise
meas tran tap8fall when v(t8)=$&vhalf fall=1 td=$&tap4fall
meas tran tap12fall when v(t12)=$&vhalf fall=1 td=$&tap8fall
meas tran tap16fall when v(t16)=$&vhalf fall=1 td=$&tap12fall
meas tran tap20fall when v(t20)=$&vhalf fall=1 td=$&tap16fall
meas tran tap24fall when v(t24)=$&vhalf fall=1 td=$&tap20fall
meas tran tap28fall when v(t28)=$&vhalf fall=1 td=$&tap24fall
meas tran tap32fall when v(t32)=$&vhalf fall=1 td=$&tap28fall
meas tran tap36fall when v(t36)=$&vhalf fall=1 td=$&tap32fall

let cell_d = (tap36rise - tap4rise + tap36fall - tap4fall)/16
let interp_ab = (brise - arise + bfall - afall)/2
let interp_ab_ps = 1e12*interp_ab
let cell_d_ps = 1e12*cell_d
let ab_ratio = interp_ab/cell_d
let row1_d = (fall1 - fall0 + rise1 - rise0)/(2*cell_d)
let row2_d = (fall2 - fall0 + rise2 - rise0)/(2*cell_d)
let row3_d = (fall3 - fall0 + rise3 - rise0)/(2*cell_d)
echo "interp_ab_ps = $&interp_ab_ps"
echo "cell_d_ps = $&cell_d_ps"
echo "ab_ratio = $&ab_ratio"
echo "row1_d = $&row1_d"
echo "row2_d = $&row2_d"
echo "row3_d = $&row3_d"
.endc
.end
