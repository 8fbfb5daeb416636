* ----------------------------------------------------------------------------
* weldclk_buffer.spice  ring output to clock tree buffer
* ----------------------------------------------------------------------------

.subckt weldclk_buffer vdd vss inp inn out

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
XMa1n  a1  inp  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMa1p  a1  inp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38
XMb1n  b1  inn  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ same as the inp side, so the ring sees equal loads
XMb1p  b1  inn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38

* Weak cross-coupled pair. It holds a1 and b1 in antiphase, so the output
* switches where inp and inn cross rather than at one inverter's threshold.
XMxan  a1  b1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42  ps=1.42
XMxap  a1  b1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42  ps=1.42
XMxbn  b1  a1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42  ps=1.42
XMxbp  b1  a1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.122  as=0.122  pd=1.42  ps=1.42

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
XMa3p  out  a2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=1.16   as=2.32   pd=8.58  ps=17.16  nf=2

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_a1   a1   vss  0.5f   $ 5 um
cw_b1   b1   vss  0.5f   $ 5 um
cw_a2   a2   vss  1f     $ 10 um
cw_b2   b2   vss  1f     $ 10 um
cw_out  out  vss  1f     $ 10 um to the block edge

.ends weldclk_buffer
