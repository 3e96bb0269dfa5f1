RC low-pass driven by a 100 MHz sine
* tau = 1 ns, so the output lags by atan(2*pi*0.1) and is scaled by 1/sqrt(1+(2*pi*0.1)^2)
vin in 0 sin(0 1 100meg 0 0 0)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 100p 50n 0 100p
wrdata rc_sine.txt v(in) v(out)
.endc
.end
