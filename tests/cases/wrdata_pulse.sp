wrdata format sample for the measurement tests
* ----------------------------------------------------------------------------
* wrdata_pulse.sp  pulse into an RC pair, written by wrdata
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vin  in  0  pulse(0 1.8 1n 100p 100p 2n 5n)

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
.subckt rcpair a y
r1  a    mid  1k
c1  mid  0    200f
r2  mid  y    1k
c2  y    0    200f
.ends
xrc  in  out  rcpair

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 7n 0 0.1n
wrdata wrdata_pulse.txt v(in) v(xrc.mid) v(out)
.endc
.end
