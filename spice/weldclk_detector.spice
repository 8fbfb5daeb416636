* ----------------------------------------------------------------------------
* weldclk_detector.spice  bang-bang phase detector, StrongARM flop
* ----------------------------------------------------------------------------

.subckt weldclk_detector vdd vss clk d early

* ----------------------------------------------------------------------------
* Complementary inputs
* ----------------------------------------------------------------------------
* d is compared with its own complement, not with a mid-rail reference.
* Against a fixed 0.9 V the full-swing d overdrives the reference side, and a
* d edge 90 ps after clk still read as early.
XMbn  d_b   d    vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ input delay offsets the aperture delay
XMbp  d_b   d    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

XMtn  d_p   d_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMtp  d_p   d_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMgn  d_b   vdd  d_n  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pass gate matches the inverter delay
XMgp  d_b   vss  d_n  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Sense amplifier
* ----------------------------------------------------------------------------
XMtail  tail   clk    vss   vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XMinp   int_p  d_p    tail  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMinn   int_n  d_n    tail  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

XMlnp   out_p  out_n  int_p  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlnn   out_n  out_p  int_n  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlpp   out_p  out_n  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlpn   out_n  out_p  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

XMrop   out_p  clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMron   out_n  clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMrip   int_p  clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMrin   int_n  clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* NAND latch
* ----------------------------------------------------------------------------
XMs1p  early        out_p    vdd          vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMs2p  early        early_b  vdd          vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMs1n  early        out_p    latch_set    vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMs2n  latch_set    early_b  vss          vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

XMr1p  early_b      out_n    vdd          vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMr2p  early_b      early    vdd          vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMr1n  early_b      out_n    latch_reset  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMr2n  latch_reset  early    vss          vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_d_p    d_p    vss  0.5f  $ 5 um
cw_d_n    d_n    vss  0.5f  $ 5 um
cw_out_p  out_p  vss  0.5f  $ 5 um
cw_out_n  out_n  vss  0.5f  $ 5 um
cw_early  early  vss  5f    $ 50 um to the logic

.ends
