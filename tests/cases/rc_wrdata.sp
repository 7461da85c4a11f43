rc low-pass for the wrdata reader tests
v1 in 0 pulse(0 1.2 1n 100p 100p 0.9n 4n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 50p 9.5n 0 50p
wrdata rc_wrdata.txt v(in) v(out) i(v1)
.endc
.end
