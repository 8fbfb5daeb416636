* ----------------------------------------------------------------------------
* weldclk_dac.spice  fine current DAC with sub-LSB split
* ----------------------------------------------------------------------------

.subckt weldclk_dac vdd vss ib_dac d0 d1 d2 d3 d4 d5 s0 s1 s2 idac

* Every unit is w=1 l=16 with its gate on ib_dac, and no unit is ever turned
* off. A stopped unit falls into triode, and its recharge pulled up to
* hundreds of fC from the ring's idac input at a carry. Each cell is steered
* instead, to nout (idac through XMO) or to ndump (vdd through XMD).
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

* ----------------------------------------------------------------------------
* Sub-LSB cells
* ----------------------------------------------------------------------------
* One unit is split eight ways by common-gate devices. The eighth share always
* goes to ndump, so that the split stays exact and ndump never floats.
XMU   nsu     ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMS0  ns0     ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58    as=0.58    pd=4.58   ps=4.58                $ matches like w=8 l=1 with a quarter of the drain area
XMS1  ns1     ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58    as=0.58    pd=4.58   ps=4.58   m=2   mult=2
XMS2  ns2     ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58    as=0.58    pd=4.58   ps=4.58   m=4   mult=4
XMS3  ndump   ib_dac  nsu   vss  sky130_fd_pr__nfet_01v8  w=2     l=4    ad=0.58    as=0.58    pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Output and dump common-gate pair
* ----------------------------------------------------------------------------
* XMO and XMD are twins on one gate and also serve as the cells' cascodes.
* nout and ndump then differ only by the subthreshold Vgs step between the two
* currents, so a cell that moves from ndump to nout brings little charge.
XMO   idac    vb      nout  vss  sky130_fd_pr__nfet_01v8  w=8     l=0.5  ad=2.32    as=2.32    pd=16.58  ps=16.58  m=4   mult=4   $ W/L 64, subthreshold at full code
XMD   vdd     vb      ndump vss  sky130_fd_pr__nfet_01v8  w=8     l=0.5  ad=2.32    as=2.32    pd=16.58  ps=16.58  m=4   mult=4

* vb is a copy of the ring's idac input carrying four units. It follows that
* input over corners and supply and keeps XMO saturated at full code.
XMB   nb      ib_dac  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XCB   vb      ib_dac  nb    vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=4   mult=4
XPB1  hb      vb      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16    as=1.16    pd=8.58   ps=8.58
XPB2  vb      vb      hb    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58   ps=8.58
XCVB  vb      vdd     sky130_fd_pr__cap_mim_m3_1  w=10    l=10   $ 0.2 pF against the Cgs of XMO and XMD

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* minimum size to keep the channel charge dumped into nout small
XSF0  nout    d0      nu0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF1  nout    d1      nu1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF2  nout    d2      nu2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF3  nout    d3      nu3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF4  nout    d4      nu4   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSF5  nout    d5      nu5   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

XDF0  ndump   d0b     nu0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDF1  ndump   d1b     nu1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDF2  ndump   d2b     nu2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDF3  ndump   d3b     nu3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDF4  ndump   d4b     nu4   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDF5  ndump   d5b     nu5   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

XSS0  nout    s0      ns0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSS1  nout    s1      ns1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XSS2  nout    s2      ns2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

XDS0  ndump   s0b     ns0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDS1  ndump   s1b     ns1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XDS2  ndump   s2b     ns2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
XID0  d0b     d0      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID1  d0b     d0      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID2  d1b     d1      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID3  d1b     d1      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID4  d2b     d2      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID5  d2b     d2      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID6  d3b     d3      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID7  d3b     d3      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID8  d4b     d4      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID9  d4b     d4      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID10 d5b     d5      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XID11 d5b     d5      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

XIS0  s0b     s0      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS1  s0b     s0      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS2  s1b     s1      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS3  s1b     s1      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS4  s2b     s2      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIS5  s2b     s2      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_ib_dac  ib_dac  vss  10f  $ 100 um of met1 across the unit array
cw_idac    idac    vss  15f  $ 150 um of met2 to the ring
cw_nout    nout    vss  8f   $ 80 um of met1 along the switch row
cw_ndump   ndump   vss  8f   $ 80 um of met1 along the switch row
cw_vb      vb      vss  3f   $ 30 um of met1

.ends
