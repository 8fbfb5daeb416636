* ----------------------------------------------------------------------------
* weldclk_dac.spice  fine current DAC with sub-LSB split
* ----------------------------------------------------------------------------

.subckt weldclk_dac vdd vss ib_dac d0 d1 d2 d3 d4 d5 s0 s1 s2 idac

* Every unit is four w=1 l=16 devices in series with their gates on ib_dac,
* and no unit is ever turned off. A stopped unit falls into triode, and its
* recharge pulled up to hundreds of fC from the ring's idac input at a carry.
* Each cell is steered instead, to nout (idac through XMO) or to ndump (vdd
* through XMD). Every unit drain, the diode's too, sits below a cascode at one
* current density, so all units see the same drain voltage.
* mult repeats m on each kit device so that its mismatch term scales with the
* number of copies, the kit otherwise draws one offset for all of them.

* ----------------------------------------------------------------------------
* Input diode
* ----------------------------------------------------------------------------
XMAa  na      ib_dac  na_1    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=64  mult=64
XMAb  na_1    ib_dac  na_2    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=64  mult=64
XMAc  na_2    ib_dac  na_3    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=64  mult=64
XMAd  na_3    ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=64  mult=64
XCA   ib_dac  ib_dac  na      vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16   m=64  mult=64

* ----------------------------------------------------------------------------
* Fine cells
* ----------------------------------------------------------------------------
* One l=16 device per unit mismatched by 1.2 % at trim 4 and opened 9-bit
* steps of 2.9 mean steps at the d5 carry. Four in series give four times the
* area and a lower gm/Id, about 0.3 % at trim 4.
XMF0a nu0     ib_dac  nu0_1   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMF0b nu0_1   ib_dac  nu0_2   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMF0c nu0_2   ib_dac  nu0_3   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMF0d nu0_3   ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58

XMF1a nu1     ib_dac  nu1_1   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   mult=2
XMF1b nu1_1   ib_dac  nu1_2   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   mult=2
XMF1c nu1_2   ib_dac  nu1_3   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   mult=2
XMF1d nu1_3   ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   mult=2

XMF2a nu2     ib_dac  nu2_1   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMF2b nu2_1   ib_dac  nu2_2   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMF2c nu2_2   ib_dac  nu2_3   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMF2d nu2_3   ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4

XMF3a nu3     ib_dac  nu3_1   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=8   mult=8
XMF3b nu3_1   ib_dac  nu3_2   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=8   mult=8
XMF3c nu3_2   ib_dac  nu3_3   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=8   mult=8
XMF3d nu3_3   ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=8   mult=8

XMF4a nu4     ib_dac  nu4_1   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=16  mult=16
XMF4b nu4_1   ib_dac  nu4_2   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=16  mult=16
XMF4c nu4_2   ib_dac  nu4_3   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=16  mult=16
XMF4d nu4_3   ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=16  mult=16

XMF5a nu5     ib_dac  nu5_1   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=32  mult=32
XMF5b nu5_1   ib_dac  nu5_2   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=32  mult=32
XMF5c nu5_2   ib_dac  nu5_3   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=32  mult=32
XMF5d nu5_3   ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=32  mult=32

* ----------------------------------------------------------------------------
* Sub-LSB cells
* ----------------------------------------------------------------------------
* One unit is split eight ways by common-gate devices, which are also its
* cascode. The eighth share always goes to ndump, so that the split stays exact
* and ndump never floats.
XMUa  nsu     ib_dac  nsu_1   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMUb  nsu_1   ib_dac  nsu_2   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMUc  nsu_2   ib_dac  nsu_3   vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMUd  nsu_3   ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMS0  ns0     ib_dac  nsu     vss  sky130_fd_pr__nfet_01v8  w=1     l=8    ad=0.29    as=0.29    pd=2.58   ps=2.58
XMS1  ns1     ib_dac  nsu     vss  sky130_fd_pr__nfet_01v8  w=1     l=8    ad=0.29    as=0.29    pd=2.58   ps=2.58   m=2   mult=2
XMS2  ns2     ib_dac  nsu     vss  sky130_fd_pr__nfet_01v8  w=1     l=8    ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMS3  ndump   ib_dac  nsu     vss  sky130_fd_pr__nfet_01v8  w=1     l=8    ad=0.29    as=0.29    pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Dump bleed
* ----------------------------------------------------------------------------
* four units always into ndump
XMGa  ng      ib_dac  ng_1    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMGb  ng_1    ib_dac  ng_2    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMGc  ng_2    ib_dac  ng_3    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMGd  ng_3    ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XKG   ndump   ib_dac  ng      vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16   m=4   mult=4

* ----------------------------------------------------------------------------
* Pedestal
* ----------------------------------------------------------------------------
* Sixteen units' worth always into idac. The ring's idac diode runs on the DAC's
* current alone, and near code 0 its gm fell so far that a code change took
* over 20 ns to reach the ring's frequency. One device carries the pedestal,
* because only its mean matters and sixteen unit stacks would add 9 pF to ib_dac.
* It bypasses XMO, because through XMO it widened the step between nout and
* ndump and raised the carry charge at ss to 4.0 fC.
XMP   np      ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=4     l=16   ad=1.16    as=1.16    pd=8.58   ps=8.58
XKP   idac    ib_dac  np      vss  sky130_fd_pr__nfet_01v8  w=32    l=1    nf=8  ad=4.64    as=5.8     pd=18.32  ps=22.9

* ----------------------------------------------------------------------------
* Fine cascodes
* ----------------------------------------------------------------------------
* W/L 2 a unit, the density of the eight split devices, so that every fine
* unit's drain sits within a few mV of the sub-LSB unit's at each corner. Fine
* units steered straight onto nout sat 0.4 V above the sub-LSB unit and ran
* 3.5 % strong. nf=2 shares the drain, because its capacitance times the step
* from ndump to nout is charge taken from idac at each carry.
XKF0  nc0     ib_dac  nu0     vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16
XKF1  nc1     ib_dac  nu1     vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16   m=2   mult=2
XKF2  nc2     ib_dac  nu2     vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16   m=4   mult=4
XKF3  nc3     ib_dac  nu3     vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16   m=8   mult=8
XKF4  nc4     ib_dac  nu4     vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16   m=16  mult=16
XKF5  nc5     ib_dac  nu5     vss  sky130_fd_pr__nfet_01v8  w=2     l=1    nf=2  ad=0.29    as=0.58    pd=2.58   ps=5.16   m=32  mult=32

* ----------------------------------------------------------------------------
* Output and dump common-gate pair
* ----------------------------------------------------------------------------
* XMO and XMD share one gate, so nout and ndump differ only by the
* subthreshold Vgs step between the two currents, and a cell that moves from
* ndump to nout brings little charge. XMD at three quarters of XMO and the
* bleed into ndump narrow that step at high codes, where carries down moved
* the most charge.
XMO   idac    vb      nout    vss  sky130_fd_pr__nfet_01v8  w=8     l=0.5  ad=2.32    as=2.32    pd=16.58  ps=16.58  m=4   mult=4  $ W/L 64, subthreshold at full code
XMD   vdd     vb      ndump   vss  sky130_fd_pr__nfet_01v8  w=8     l=0.5  ad=2.32    as=2.32    pd=16.58  ps=16.58  m=3   mult=3

* vb is a copy of the ring's idac input carrying four units. It follows that
* input over corners and supply and keeps XMO saturated at full code.
XMBa  nb      ib_dac  nb_1    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMBb  nb_1    ib_dac  nb_2    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMBc  nb_2    ib_dac  nb_3    vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XMBd  nb_3    ib_dac  vss     vss  sky130_fd_pr__nfet_01v8  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58   m=4   mult=4
XCB   vb      ib_dac  nb      vss  sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58  m=4   mult=4
XPB1  hb      vb      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16    as=1.16    pd=8.58   ps=8.58
XPB2  vb      vb      hb      vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58   ps=8.58
XCVB  vb      vdd     sky130_fd_pr__cap_mim_m3_1  w=10    l=10   $ 0.2 pF against the Cgs of XMO and XMD

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* minimum size on the dump side, twice that on the nout side for the charge
* dummies below
XSF0  nout    d0      nc0     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XSF1  nout    d1      nc1     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XSF2  nout    d2      nc2     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XSF3  nout    d3      nc3     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XSF4  nout    d4      nc4     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XSF5  nout    d5      nc5     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26

XDF0  ndump   d0b     nc0     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDF1  ndump   d1b     nc1     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDF2  ndump   d2b     nc2     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDF3  ndump   d3b     nc3     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDF4  ndump   d4b     nc4     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDF5  ndump   d5b     nc5     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

XSS0  nout    s0      ns0     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XSS1  nout    s1      ns1     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XSS2  nout    s2      ns2     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26   ps=2.26

XDS0  ndump   s0b     ns0     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDS1  ndump   s1b     ns1     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XDS2  ndump   s2b     ns2     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Charge dummies
* ----------------------------------------------------------------------------
* Each switch to nout is twice the minimum width, and a shorted minimum device
* on the complementary gate hands back the channel and overlap charge that the
* switch draws from nout as it turns on.
XQF0  nout    d0b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XQF1  nout    d1b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XQF2  nout    d2b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XQF3  nout    d3b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XQF4  nout    d4b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XQF5  nout    d5b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

XQS0  nout    s0b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XQS1  nout    s1b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XQS2  nout    s2b     nout    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
XID0  d0b     d0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID1  d0b     d0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID2  d1b     d1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID3  d1b     d1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID4  d2b     d2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID5  d2b     d2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID6  d3b     d3      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID7  d3b     d3      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID8  d4b     d4      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID9  d4b     d4      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID10 d5b     d5      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XID11 d5b     d5      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

XIS0  s0b     s0      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XIS1  s0b     s0      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XIS2  s1b     s1      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XIS3  s1b     s1      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XIS4  s2b     s2      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XIS5  s2b     s2      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_ib_dac  ib_dac  vss  20f  $ 200 um of met1 across the unit array
cw_idac    idac    vss  15f  $ 150 um of met2 to the ring
cw_nout    nout    vss  8f   $ 80 um of met1 along the switch row
cw_ndump   ndump   vss  8f   $ 80 um of met1 along the switch row
cw_vb      vb      vss  3f   $ 30 um of met1

.ends
