phase-modulated carrier for the spur measurement test
* ----------------------------------------------------------------------------
* wrdata_fm.sp  800 MHz carrier, 0.01 rad phase modulation at 50 MHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* ngspice-45 reads the third sffm value as the modulating frequency and the fifth
* as the carrier, the reverse of the classic SPICE order.
vfm  fm  0  sffm(0 1 50meg 0.01 800meg)
rl   fm  0  1k

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 160n 0 5p
wrdata wrdata_fm.txt v(fm)
.endc
.end
