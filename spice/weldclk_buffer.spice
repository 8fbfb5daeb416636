* ----------------------------------------------------------------------------
* weldclk_buffer.spice  ring output to clock tree buffer
* ----------------------------------------------------------------------------

.subckt weldclk_buffer vdd vss inp inn out

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The ring swings from 0 to its starved rail of about 1.2 V, so equal NMOS and
* PMOS widths put the threshold near the middle of that swing.
XMa1n  a1  inp  vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMa1p  a1  inp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMb1n  b1  inn  vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ same as the inp side, so the ring sees equal loads
XMb1p  b1  inn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* Cross-coupled pair close to the input devices in strength. a1 and b1 then
* flip together where inp and inn cross, rather than each at its own threshold.
* At a quarter of this strength the duty reached 60 % at ss.
XMxan  a1  b1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XMxap  a1  b1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XMxbn  b1  a1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XMxbp  b1  a1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Second stage and its dummy
* ----------------------------------------------------------------------------
XMa2n  a2  a1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMa2p  a2  a1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.3   l=0.15  ad=0.957  as=0.957  pd=7.18  ps=7.18
XMb2n  b2  b1   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMb2p  b2  b1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.3   l=0.15  ad=0.957  as=0.957  pd=7.18  ps=7.18

* ----------------------------------------------------------------------------
* Clock-tree driver
* ----------------------------------------------------------------------------
XMa3n  out  a2  vss  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.435  as=0.87   pd=3.58  ps=7.16   nf=2  $ about 180 fF of tree load
XMa3p  out  a2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9     l=0.15  ad=1.305  as=2.61   pd=9.58  ps=19.16  nf=2  $ wide enough to keep the duty above 45 % at ss and -40 C

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_a1   a1   vss  0.5f   $ 5 um
cw_b1   b1   vss  0.5f   $ 5 um
cw_a2   a2   vss  1f     $ 10 um
cw_b2   b2   vss  1f     $ 10 um
cw_out  out  vss  1f     $ 10 um to the block edge

.ends weldclk_buffer
