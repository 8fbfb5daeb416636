* ----------------------------------------------------------------------------
* weldclk_bias.spice  beta-multiplier bias with trimmed current outputs
* ----------------------------------------------------------------------------

.subckt weldclk_bias vdd vss en t0 t1 t2 ib_ring ib_dac ib_pulse boost

* mult repeats m on each kit device so that its mismatch term scales with the
* number of copies, the kit otherwise draws one offset for all of them

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XMI0  enb      en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI1  enb      en    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI2  t0b      t0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI3  t0b      t0    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI4  t1b      t1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI5  t1b      t1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI6  t2b      t2    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI7  t2b      t2    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI8  boostb  boost vdd vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMI9  boostb  boost vss vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* 8 uA in each side at tt, K = 4
XMN1  vn       vn    vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58    as=0.58    pd=4.58  ps=4.58  m=3   mult=3
XMN2  vp       vn    nr   vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58    as=0.58    pd=4.58  ps=4.58  m=12  mult=12
XMP1  vn       vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=12  mult=12
XMP2  vp       vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=12  mult=12

* high_po rather than xhigh_po: under mismatch the xhigh_po voltage term let
* the operating point land on a false state with its body resistance negative
XR1   nr       vss   vss       sky130_fd_pr__res_high_po_0p35  l=10.3

* ----------------------------------------------------------------------------
* Start-up and power-down
* ----------------------------------------------------------------------------
* the pull-up is gated by vcn, so it fades to nA once the cascode bias is up
XMS1  ns       enb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMS2  su       vcn   ns   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMS3  su       vn    vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58  ps=4.58
XMS4  vp       su    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMS5  su       enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

XMD1  vn       enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMD2  vp       en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMD3  vcn      enb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
XMP3  vcn      vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=4   mult=4
XMN3  vcn      vcn   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=12    ad=0.29    as=0.29    pd=2.58  ps=2.58  $ long, so vcn sits near 1.1 V

* ----------------------------------------------------------------------------
* ib_ring sink
* ----------------------------------------------------------------------------
* 2.67 uA a unit: base of 7 units, t0..t2 add 2, 4 and 8
XMR0  nr0      vn    vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58    as=0.58    pd=4.58  ps=4.58  m=7   mult=7
XMR1  nr1      vn    vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58    as=0.58    pd=4.58  ps=4.58  m=2   mult=2
XMR2  nr2      vn    vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58    as=0.58    pd=4.58  ps=4.58  m=4   mult=4
XMR3  nr3      vn    vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58    as=0.58    pd=4.58  ps=4.58  m=8   mult=8

XMC0  nc0      vcn   nr0  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58  ps=4.58  m=7   mult=7
XMC1  nc1      vcn   nr1  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58  ps=4.58  m=2   mult=2
XMC2  nc2      vcn   nr2  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58  ps=4.58  m=4   mult=4
XMC3  nc3      vcn   nr3  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58  ps=4.58  m=8   mult=8

XMW0  ib_ring  en    nc0  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ matches the trim switches
XMW1  ib_ring  t0    nc1  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMW2  ib_ring  t1    nc2  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMW3  ib_ring  t2    nc3  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* ib_dac and ib_pulse sources
* ----------------------------------------------------------------------------
* 0.67 uA a unit, same weights as the ring sink
XMQ0  nq0      vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=7   mult=7
XMQ1  nq1      vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=2   mult=2
XMQ2  nq2      vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=4   mult=4
XMQ3  nq3      vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=8   mult=8
XMQ4  nq4      vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=15  mult=15

XMV0  ib_dac   enb   nq0  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMV1  ib_dac   t0b   nq1  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMV2  ib_dac   t1b   nq2  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMV3  ib_dac   t2b   nq3  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMV4  ib_pulse enb   nq4  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* ib_dac start driver
* ----------------------------------------------------------------------------
* The DAC's gate line carries 13 to 55 pF on l=64 stacks, so its own diode
* takes 6 to 9 us to bring idac within 5 %. While boost is high, a small
* replica of that diode takes a trimmed copy of ib_dac, and a unity-gain
* amplifier holds ib_dac at the replica's voltage. With boost low the
* replica, its source and the amplifier carry no current, so the DAC's diode
* alone sets the line and its pole still filters the core's noise in tracking.

* replica source, the same units and trim switches as ib_dac
XMQR0 nqr0     vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=7   mult=7
XMQR1 nqr1     vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=2   mult=2
XMQR2 nqr2     vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=4   mult=4
XMQR3 nqr3     vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=8   mult=8
XMVR0 nrs      enb   nqr0 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMVR1 nrs      t0b   nqr1 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMVR2 nrs      t1b   nqr2 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMVR3 nrs      t2b   nqr3 vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMVR4 rep      boostb nrs vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* Replica of the DAC's input diode at the same current density. Stacks of four
* l=8 devices at twice the unit current track the DAC's l=16 stacks within
* 0.5 to 2.4 % from -40 to 125 C at tt, ss and ff, at a quarter of the delay.
* l=4 stacks ran 10 to 20 % strong at -40 C.
XMRC  rep      rep   nrr0 vss  sky130_fd_pr__nfet_01v8  w=2     l=1     nf=2  ad=0.29    as=0.58    pd=2.58  ps=5.16  m=64  mult=64
XMRA  nrr0     rep   nrr1 vss  sky130_fd_pr__nfet_01v8  w=1     l=8     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=32  mult=32
XMRB  nrr1     rep   nrr2 vss  sky130_fd_pr__nfet_01v8  w=1     l=8     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=32  mult=32
XMRD  nrr2     rep   nrr3 vss  sky130_fd_pr__nfet_01v8  w=1     l=8     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=32  mult=32
XMRE  nrr3     rep   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=8     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=32  mult=32
XMRF  rep      boostb vss vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* Extra current into the replica while it sits below vcn less a threshold,
* which is under the lowest final replica voltage at every corner. An lvt
* cut-off device stayed on at 125 C and raised idac by 8 % at ff.
XMRG  nrk0     vp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=4     ad=0.29    as=0.29    pd=2.58  ps=2.58  m=16  mult=16
XMRH  nrk1     boostb nrk0 vdd sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMRK  nrk1     vcn   rep  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58    as=0.58    pd=4.58  ps=4.58

* follower amplifier, tail from the core, off with boost low or en low
XMAA  nao      rep    nat  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  m=16  mult=16
XMAB  ib_dac   ib_dac nat  vss  sky130_fd_pr__nfet_01v8_lvt  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  m=16  mult=16
XMAT  nats     vn     vss  vss  sky130_fd_pr__nfet_01v8      w=2   l=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   m=48  mult=48
XMAS  nat      boost nats vss  sky130_fd_pr__nfet_01v8      w=4   l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMAP  nao      nao    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6   l=2  ad=1.74  as=1.74  pd=12.58  ps=12.58  m=8  mult=8
XMAQ  ib_dac   nao    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=6   l=2  ad=1.74  as=1.74  pd=12.58  ps=12.58  m=8  mult=8
XMAU  nao      boost vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMAV  nao      en     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_vn        vn        vss  3f   $ 30 um of met1
cw_vp        vp        vss  3f   $ 30 um of met1
cw_vcn       vcn       vss  2f   $ 20 um of met1
cw_ib_ring   ib_ring   vss  10f  $ 100 um of met2 to the ring
cw_ib_dac    ib_dac    vss  5f   $ 50 um of met2 to the DAC
cw_ib_pulse  ib_pulse  vss  10f  $ 100 um of met2 to the pulse generator
cw_rep       rep       vss  5f   $ 50 um of met1 across the replica
cw_nao       nao       vss  2f   $ 20 um of met1
cw_nat       nat       vss  2f   $ 20 um of met1
cw_settleb   boostb   vss  3f   $ 30 um of met1

.ends
