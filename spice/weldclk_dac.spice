* ----------------------------------------------------------------------------
* weldclk_dac.spice  fine current DAC with sub-LSB split
* ----------------------------------------------------------------------------

.subckt weldclk_dac vdd vss ib_dac d0 d1 d2 d3 d4 d5 s0 s1 s2 idac

* Every unit is w=1 l=16 and every cascode w=8 l=1, gates on ib_dac. The wide
* cascodes hold all unit drains near 0.25 V, the split unit included, because
* even at l=16 the kit's devices lose current as their drain voltage falls.
* mult repeats m on each kit device so that its mismatch term scales with the
* number of copies, the kit otherwise draws one offset for all of them.

* ----------------------------------------------------------------------------
* Input diode
* ----------------------------------------------------------------------------
XMA   na      ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=64  mult=64
XCA   ib_dac  ib_dac  na    vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=64  mult=64

* ----------------------------------------------------------------------------
* Fine cells
* ----------------------------------------------------------------------------
* l=16 for the matching of the 31 to 32 step
XMF0  nu0     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMF1  nu1     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   mult=2
XMF2  nu2     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMF3  nu3     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=8   mult=8
XMF4  nu4     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=16  mult=16
XMF5  nu5     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=32  mult=32

XCF0  nf0     ib_dac  nu0   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58
XCF1  nf1     ib_dac  nu1   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=2   mult=2
XCF2  nf2     ib_dac  nu2   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=4   mult=4
XCF3  nf3     ib_dac  nu3   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=8   mult=8
XCF4  nf4     ib_dac  nu4   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=16  mult=16
XCF5  nf5     ib_dac  nu5   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=32  mult=32

* ----------------------------------------------------------------------------
* Sub-LSB cells
* ----------------------------------------------------------------------------
* One unit is split eight ways by common-gate devices. The share of a bit that
* is off goes to vdd rather than stopping, so the split stays exact.
XMU   nsu     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMS0  ns0     ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58
XMS1  ns1     ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=2   mult=2
XMS2  ns2     ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=4   mult=4
XMS3  vdd     ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58

XIS0  s0b     s0      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS1  s0b     s0      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS2  s1b     s1      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS3  s1b     s1      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS4  s2b     s2      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS5  s2b     s2      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Drain switches
* ----------------------------------------------------------------------------
* l=0.5 to keep the off leakage small against the 20 nA of s0 when hot
XSF0  idac    d0      nf0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF1  idac    d1      nf1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF2  idac    d2      nf2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF3  idac    d3      nf3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF4  idac    d4      nf4   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF5  idac    d5      nf5   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

XSS0  idac    s0      ns0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSS1  idac    s1      ns1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSS2  idac    s2      ns2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDS0  vdd     s0b     ns0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDS1  vdd     s1b     ns1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDS2  vdd     s2b     ns2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_ib_dac  ib_dac  vss  10f  $ 100 um of met1 across the unit array
cw_idac    idac    vss  15f  $ 150 um of met2 to the ring

.ends
