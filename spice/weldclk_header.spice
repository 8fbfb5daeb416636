* ----------------------------------------------------------------------------
* weldclk_header.spice  ring current source and rail
* ----------------------------------------------------------------------------

.subckt weldclk_header vdd vss ib_ring idac settle rail rail_det

* ----------------------------------------------------------------------------
* ib_ring mirror
* ----------------------------------------------------------------------------
* Frequency follows the header current only as about I^0.6, so idac is
* mirrored at twice the gain of ib_ring to keep each band 1.25 wide.
XMIR1  hir      ib_ring  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58  $ lvt, leaves the bias sink about 0.85 V
XMIR2  ib_ring  ib_ring  hir  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
XMOR1  hor      ib_ring  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58  m=8
XMOR2  rail     ib_ring  hor  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58  m=8

* ----------------------------------------------------------------------------
* idac mirror
* ----------------------------------------------------------------------------
* The idac mirror is small. At w=4 l=2 its 1.6 pF gate load gave the code a
* 36 ns time constant to the ring's frequency, and the tracking loop a limit
* cycle of 6 codes. The DAC's pedestal of sixteen units keeps idac's gm up near
* code 0, and the ib_ring mirror gives up one ninth to make room for it.
XMID1  hid   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  $ short, so idac's node settles in a few ns
XMID2  idac  idac  hid   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.8  l=0.35  ad=0.812  as=0.812  pd=6.18  ps=6.18
XMOD1  hod   idac  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=23
XMOD2  rail  idac  hod   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.8  l=0.35  ad=0.812  as=0.812  pd=6.18  ps=6.18  m=23

* ----------------------------------------------------------------------------
* rail_det copy
* ----------------------------------------------------------------------------
XMRD1  hrd       ib_ring  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XMRD2  rail_det  ib_ring  hrd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Rail decoupling and wire load
* ----------------------------------------------------------------------------
XCRAIL   rail  vss  sky130_fd_pr__cap_mim_m3_1  w=16  l=16  $ 0.5 pF
cw_rail  rail  vss  10f  $ 100 um of met1/met2
.ends weldclk_header
