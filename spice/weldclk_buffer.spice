* ----------------------------------------------------------------------------
* weldclk_buffer.spice  ring output to clock tree buffer
* ----------------------------------------------------------------------------

.subckt weldclk_buffer vdd vss inp inn out

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The ring swings from 0 to its rail, between about 0.8 and 1.3 V, while this
* stage runs on vdd. The low-Vt NMOS must pull a1 down against the input PMOS,
* still partly on at the top of the swing, and the cross PMOS. At these widths
* the pair flips at ff with a 0.7 V swing.
XMa1n  a1  inp  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58
XMa1p  a1  inp  vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98  $ main pull-up of a1, far stronger once inp is low than during the flip
XMb1n  b1  inn  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58  ps=5.58  $ same as the inp side, so the ring sees equal loads
XMb1p  b1  inn  vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98

* Cross-coupled pair
* The cross NMOS holds a1 low until b1 falls, so both edges of a1 follow a
* rising input and the duty depends little on the swing. The cross PMOS is
* fully on while a1 is pulled down, so it is kept at minimum width. When it
* carried the pull-up of a1, the duty fell to 43.7 % at ss and -40 C.
XMxan  a1  b1   vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMxap  a1  b1   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMxbn  b1  a1   vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMxbp  b1  a1   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Second stage and its dummy
* ----------------------------------------------------------------------------
* The rise of a1 still trails its fall. An NMOS nearly as wide as the PMOS
* lowers the trip of a2 to take that back.
XMa2n  a2  a1   vss  vss  sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638  as=0.638  pd=4.98  ps=4.98
XMa2p  a2  a1   vdd  vdd  sky130_fd_pr__pfet_01v8      w=2.7   l=0.15  ad=0.783  as=0.783  pd=5.98  ps=5.98
XMb2n  b2  b1   vss  vss  sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638  as=0.638  pd=4.98  ps=4.98
XMb2p  b2  b1   vdd  vdd  sky130_fd_pr__pfet_01v8      w=2.7   l=0.15  ad=0.783  as=0.783  pd=5.98  ps=5.98

* ----------------------------------------------------------------------------
* Clock-tree driver
* ----------------------------------------------------------------------------
XMa3n  out  a2  vss  vss  sky130_fd_pr__nfet_01v8      w=3     l=0.15  ad=0.435  as=0.87   pd=3.58  ps=7.16   nf=2  $ about 180 fF of tree load
XMa3p  out  a2  vdd  vdd  sky130_fd_pr__pfet_01v8      w=9     l=0.15  ad=1.305  as=2.61   pd=9.58  ps=19.16  nf=2  $ three times the NMOS for the lower hole mobility

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_a1   a1   vss  0.5f   $ 5 um
cw_b1   b1   vss  0.5f   $ 5 um
cw_a2   a2   vss  1f     $ 10 um
cw_b2   b2   vss  1f     $ 10 um
cw_out  out  vss  1f     $ 10 um to the block edge

.ends weldclk_buffer
