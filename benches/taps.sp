taps bench, interpolator and matrix at 500 MHz, nominal phase spacing
.option klu

.include $ROOT/spice/interp.sp
.include $ROOT/spice/matrix.sp

.param code=0 band=0 period=2n

vdd vdd 0 {vdd}
vmatrix vdd vdd_matrix 0
vinterp vdd vdd_interp 0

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
xinterp clk_in rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd_interp 0 interp
xmatrix rin0 rin1 rin2 rin3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 vcp vcn b0 b1 b2 vdd_matrix 0 matrix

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
let period = target
let lsb = period/32

* phases 0 to 31, then phase 0 one period later
meas tran x4 when v(t4)=$&vhalf rise=1 td=7n
meas tran x5 when v(t5)=$&vhalf rise=1 td=$&x4
meas tran x6 when v(t6)=$&vhalf rise=1 td=$&x5
meas tran x7 when v(t7)=$&vhalf rise=1 td=$&x6
meas tran x8 when v(t8)=$&vhalf rise=1 td=$&x7
meas tran x9 when v(t9)=$&vhalf rise=1 td=$&x8
meas tran x10 when v(t10)=$&vhalf rise=1 td=$&x9
meas tran x11 when v(t11)=$&vhalf rise=1 td=$&x10
meas tran x12 when v(t12)=$&vhalf rise=1 td=$&x11
meas tran x13 when v(t13)=$&vhalf rise=1 td=$&x12
meas tran x14 when v(t14)=$&vhalf rise=1 td=$&x13
meas tran x15 when v(t15)=$&vhalf rise=1 td=$&x14
meas tran x16 when v(t16)=$&vhalf rise=1 td=$&x15
meas tran x17 when v(t17)=$&vhalf rise=1 td=$&x16
meas tran x18 when v(t18)=$&vhalf rise=1 td=$&x17
meas tran x19 when v(t19)=$&vhalf rise=1 td=$&x18
meas tran x20 when v(t20)=$&vhalf rise=1 td=$&x19
meas tran x21 when v(t21)=$&vhalf rise=1 td=$&x20
meas tran x22 when v(t22)=$&vhalf rise=1 td=$&x21
meas tran x23 when v(t23)=$&vhalf rise=1 td=$&x22
meas tran x24 when v(t24)=$&vhalf rise=1 td=$&x23
meas tran x25 when v(t25)=$&vhalf rise=1 td=$&x24
meas tran x26 when v(t26)=$&vhalf rise=1 td=$&x25
meas tran x27 when v(t27)=$&vhalf rise=1 td=$&x26
meas tran x28 when v(t28)=$&vhalf rise=1 td=$&x27
meas tran x29 when v(t29)=$&vhalf rise=1 td=$&x28
meas tran x30 when v(t30)=$&vhalf rise=1 td=$&x29
meas tran x31 when v(t31)=$&vhalf rise=1 td=$&x30
meas tran x32 when v(t32)=$&vhalf rise=1 td=$&x31
meas tran x33 when v(t33)=$&vhalf rise=1 td=$&x32
meas tran x34 when v(t34)=$&vhalf rise=1 td=$&x33
meas tran x35 when v(t35)=$&vhalf rise=1 td=$&x34
meas tran x36 when v(t36)=$&vhalf rise=1 td=$&x35
let half = x4 + period/2
meas tran wrap when v(t4)=$&vhalf rise=1 td=$&half

* steps and integral error
let dnl = 0
let inl = 0
let step = (x5 - x4)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x4 - x4)/lsb - 0)
let inl = (inl + err + abs(inl - err))/2
let step = (x6 - x5)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x5 - x4)/lsb - 1)
let inl = (inl + err + abs(inl - err))/2
let step = (x7 - x6)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x6 - x4)/lsb - 2)
let inl = (inl + err + abs(inl - err))/2
let step = (x8 - x7)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x7 - x4)/lsb - 3)
let inl = (inl + err + abs(inl - err))/2
let step = (x9 - x8)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x8 - x4)/lsb - 4)
let inl = (inl + err + abs(inl - err))/2
let step = (x10 - x9)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x9 - x4)/lsb - 5)
let inl = (inl + err + abs(inl - err))/2
let step = (x11 - x10)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x10 - x4)/lsb - 6)
let inl = (inl + err + abs(inl - err))/2
let step = (x12 - x11)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x11 - x4)/lsb - 7)
let inl = (inl + err + abs(inl - err))/2
let step = (x13 - x12)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x12 - x4)/lsb - 8)
let inl = (inl + err + abs(inl - err))/2
let step = (x14 - x13)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x13 - x4)/lsb - 9)
let inl = (inl + err + abs(inl - err))/2
let step = (x15 - x14)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x14 - x4)/lsb - 10)
let inl = (inl + err + abs(inl - err))/2
let step = (x16 - x15)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x15 - x4)/lsb - 11)
let inl = (inl + err + abs(inl - err))/2
let step = (x17 - x16)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x16 - x4)/lsb - 12)
let inl = (inl + err + abs(inl - err))/2
let step = (x18 - x17)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x17 - x4)/lsb - 13)
let inl = (inl + err + abs(inl - err))/2
let step = (x19 - x18)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x18 - x4)/lsb - 14)
let inl = (inl + err + abs(inl - err))/2
let step = (x20 - x19)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x19 - x4)/lsb - 15)
let inl = (inl + err + abs(inl - err))/2
let step = (x21 - x20)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x20 - x4)/lsb - 16)
let inl = (inl + err + abs(inl - err))/2
let step = (x22 - x21)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x21 - x4)/lsb - 17)
let inl = (inl + err + abs(inl - err))/2
let step = (x23 - x22)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x22 - x4)/lsb - 18)
let inl = (inl + err + abs(inl - err))/2
let step = (x24 - x23)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x23 - x4)/lsb - 19)
let inl = (inl + err + abs(inl - err))/2
let step = (x25 - x24)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x24 - x4)/lsb - 20)
let inl = (inl + err + abs(inl - err))/2
let step = (x26 - x25)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x25 - x4)/lsb - 21)
let inl = (inl + err + abs(inl - err))/2
let step = (x27 - x26)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x26 - x4)/lsb - 22)
let inl = (inl + err + abs(inl - err))/2
let step = (x28 - x27)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x27 - x4)/lsb - 23)
let inl = (inl + err + abs(inl - err))/2
let step = (x29 - x28)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x28 - x4)/lsb - 24)
let inl = (inl + err + abs(inl - err))/2
let step = (x30 - x29)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x29 - x4)/lsb - 25)
let inl = (inl + err + abs(inl - err))/2
let step = (x31 - x30)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x30 - x4)/lsb - 26)
let inl = (inl + err + abs(inl - err))/2
let step = (x32 - x31)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x31 - x4)/lsb - 27)
let inl = (inl + err + abs(inl - err))/2
let step = (x33 - x32)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x32 - x4)/lsb - 28)
let inl = (inl + err + abs(inl - err))/2
let step = (x34 - x33)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x33 - x4)/lsb - 29)
let inl = (inl + err + abs(inl - err))/2
let step = (x35 - x34)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x34 - x4)/lsb - 30)
let inl = (inl + err + abs(inl - err))/2
let step = (wrap - x35)/lsb
let err = abs(step - 1)
let dnl = (dnl + err + abs(dnl - err))/2
let err = abs((x35 - x4)/lsb - 31)
let inl = (inl + err + abs(inl - err))/2

meas tran imatrix avg i(vmatrix) from=$&x4 to=$&wrap
meas tran iinterp avg i(vinterp) from=$&x4 to=$&wrap
let span_ps = 1e12*(x36 - x4)
let dnl_lsb = dnl
let inl_lsb = inl
let matrix_mw = 1e3*imatrix*vsup
let interp_mw = 1e3*iinterp*vsup
echo "span_ps = $&span_ps"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "matrix_mw = $&matrix_mw"
echo "interp_mw = $&interp_mw"
.endc
.end
