* ----------------------------------------------------------------------------
* weldclk_pulse.spice  injection pulse generator with det_clk replica
* ----------------------------------------------------------------------------

.subckt weldclk_pulse vdd vss ref ib_pulse en pw0 pw1 inj injb det_clk

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMbias   ib_pulse  ib_pulse  vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* A 4 x 4 um cap let the starving gates kick ib_pulse up by 30 mV, and the
* replica cell, which fires last, ran fast. This one holds the kick to 11 mV.
XMdecap  vss  ib_pulse  vss  vss  sky130_fd_pr__nfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Width select
* ----------------------------------------------------------------------------
XMpw0n  pw0_b  pw0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMpw0p  pw0_b  pw0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMpw1n  pw1_b  pw1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMpw1p  pw1_b  pw1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Reference gate
* ----------------------------------------------------------------------------
XMgn1  ref_b      ref    gate_mid  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMgn2  gate_mid   en     vss       vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMgp1  ref_b      ref    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMgp2  ref_b      en     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

XMrgn  ref_gated  ref_b  vss       vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrgp  ref_gated  ref_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Width delay, first cell
* ----------------------------------------------------------------------------
* Only the falling ramp is starved. Each cap unit has its own switch, so the
* pw1 branch is exactly two units, switch resistance included.
XM1sp  ramp1   ref_gated  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM1sn  ramp1   ref_gated  foot1  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM1st  foot1   ib_pulse   vss    vss  sky130_fd_pr__nfet_01v8  w=15   l=0.5   ad=4.35   as=4.35   pd=30.58  ps=30.58  $ 15:1 mirror, 150 uA on the ramp

XM1ap  cap1a   pw0_b  ramp1  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM1an  cap1a   pw0    ramp1  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XC1a   cap1a   vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15
XM1bp  cap1b   pw1_b  ramp1  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM1bn  cap1b   pw1    ramp1  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XC1b   cap1b   vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15
XM1cp  cap1c   pw1_b  ramp1  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM1cn  cap1c   pw1    ramp1  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XC1c   cap1c   vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15

XM1rn  delay1  ramp1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM1rp  delay1  ramp1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Width delay, second cell
* ----------------------------------------------------------------------------
XM2sp  ramp2   delay1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2sn  ramp2   delay1    foot2  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM2st  foot2   ib_pulse  vss    vss  sky130_fd_pr__nfet_01v8  w=15   l=0.5   ad=4.35   as=4.35   pd=30.58  ps=30.58

XM2ap  cap2a   pw0_b  ramp2  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM2an  cap2a   pw0    ramp2  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XC2a   cap2a   vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15
XM2bp  cap2b   pw1_b  ramp2  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM2bn  cap2b   pw1    ramp2  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XC2b   cap2b   vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15
XM2cp  cap2c   pw1_b  ramp2  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM2cn  cap2c   pw1    ramp2  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XC2c   cap2c   vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15

XM2rn  delay2  ramp2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM2rp  delay2  ramp2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Pulse gate
* ----------------------------------------------------------------------------
* Every ramp inverter drives a 1 um / 2 um gate pair, as a cell input does,
* so that the replica cell keeps the slope of the width cells.
XMdln  delay2_b  delay2     vss        vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMdlp  delay2_b  delay2     vdd        vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

XMpn1  pulse_b   ref_gated  pulse_mid  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMpn2  pulse_mid delay2_b   vss        vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMpp1  pulse_b   ref_gated  vdd        vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMpp2  pulse_b   delay2_b   vdd        vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

XMpen  pulse     pulse_b    vss        vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMpep  pulse     pulse_b    vdd        vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* The transmission gate matches the delay of the inverter beside it, and the
* minimum-size cross-coupled pair pulls the two crossings together.
XMan   inj_pre   pulse      vss        vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMap   inj_pre   pulse      vdd        vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XMtgn  pulse     vdd        injb_pre   vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
XMtgp  pulse     vss        injb_pre   vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58

XMxan  injb_pre  inj_pre    vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMxap  injb_pre  inj_pre    vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMxbn  inj_pre   injb_pre   vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMxbp  inj_pre   injb_pre   vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* n/p of 3/4 evens out the rise of inj and the fall of injb
XMdin  inj       inj_pre    vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XMdip  inj       inj_pre    vdd        vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XMdbn  injb      injb_pre   vss        vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XMdbp  injb      injb_pre   vdd        vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Half-width replica
* ----------------------------------------------------------------------------
* One copy of a width cell, driven from inj, gives half of the two-cell delay
* for every pw setting.
XMhsp  ramp_half  inj        vdd        vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMhsn  ramp_half  inj        foot_half  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMhst  foot_half  ib_pulse   vss        vss  sky130_fd_pr__nfet_01v8  w=15   l=0.5   ad=4.35   as=4.35   pd=30.58  ps=30.58

XMhap  cap_half_a  pw0_b  ramp_half  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMhan  cap_half_a  pw0    ramp_half  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XChala cap_half_a  vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15
XMhbp  cap_half_b  pw1_b  ramp_half  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMhbn  cap_half_b  pw1    ramp_half  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XChalb cap_half_b  vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15
XMhcp  cap_half_c  pw1_b  ramp_half  vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMhcn  cap_half_c  pw1    ramp_half  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XChalc cap_half_c  vss    sky130_fd_pr__cap_mim_m3_1  w=1.15  l=1.15

XMhrn  half  ramp_half  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMhrp  half  ramp_half  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Ring node replica
* ----------------------------------------------------------------------------
* copy_p1 stands in for the ring's p1. It is set by half and held until the
* reference falls, which keeps det_clk high for about half a reference period.
* The latch is the only fitted delay in the chain, and its set input loads half
* as a width cell input does. The fit puts det_clk on the div_out edge of a ring
* held at the injection null (N = 16, tt). It is full-swing logic, so it does not
* follow the ring's starved edge to other ratios, bands or corners.

XMlna  copy_p1_b  half       vss        vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMlnb  copy_p1_b  copy_p1    latch_mid  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMlnc  latch_mid  ref_gated  vss        vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMlpa  copy_p1_b  half       latch_top  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMlpb  latch_top  copy_p1    vdd        vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMlpc  latch_top  ref_gated  vdd        vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

XMlin  copy_p1    copy_p1_b  vss        vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMlip  copy_p1    copy_p1_b  vdd        vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Tap replica
* ----------------------------------------------------------------------------
* tapp side of the ring's divider taps
XMTp1P  copy_mtapp  copy_p1     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTp1N  copy_mtapp  copy_p1     vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTp2P  copy_tapp   copy_mtapp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMTp2N  copy_tapp   copy_mtapp  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Divider clock input replica
* ----------------------------------------------------------------------------
XMc1n  copy_ckb  copy_tapp  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMc1p  copy_ckb  copy_tapp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMc2n  copy_ck   copy_ckb   vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMc2p  copy_ck   copy_ckb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58

* clock gates of the seven other divider flops
XMckp  vdd  copy_ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10.29  l=0.15  ad=2.984  as=2.984  pd=21.16  ps=21.16
XMckn  vss  copy_ck  vss  vss  sky130_fd_pr__nfet_01v8  w=8.82   l=0.15  ad=2.558  as=2.558  pd=18.22  ps=18.22

* ----------------------------------------------------------------------------
* Output flop replica
* ----------------------------------------------------------------------------
* A copy of weldclk_divider_tspc, written out because that cell belongs to the
* divider's file. D is tied high, so copy_qb falls on every copy_ck rise through
* the same pull-down as the div_out flop. With D high the flop never raises qb
* again, so XMrst restores it while copy_p1 is low.
XMf1   copy_n1  vdd      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMf2   copy_a   copy_ck  copy_n1  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMf3   copy_a   vdd      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMf4   copy_b   copy_ck  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.63  l=0.15  ad=0.1827  as=0.1827  pd=1.84  ps=1.84
XMf5   copy_b   copy_a   copy_n2  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMf6   copy_n2  copy_ck  vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMf7   copy_qb  copy_b   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMf8   copy_qb  copy_ck  copy_n3  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMf9   copy_n3  copy_b   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMrst  copy_qb  copy_p1  vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ off four stages ahead of copy_ck

* div inverter load and div_out stage
XMqn   copy_div  copy_qb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMqp   copy_div  copy_qb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMon   det_clk   copy_qb  vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMop   det_clk   copy_qb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58

* gate of the edge counter's clkbuf_1, which div_out also drives
XMcnn  vss  det_clk  vss  vss  sky130_fd_pr__nfet_01v8      w=0.52  l=0.15  ad=0.1508  as=0.1508  pd=1.62  ps=1.62
XMcnp  vdd  det_clk  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.79  l=0.15  ad=0.2291  as=0.2291  pd=2.16  ps=2.16

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_ref_gated  ref_gated  vss  1f     $ 10 um
cw_delay2     delay2     vss  0.5f   $ 5 um
cw_pulse      pulse      vss  1f     $ 10 um
cw_inj_pre    inj_pre    vss  0.5f   $ 5 um
cw_injb_pre   injb_pre   vss  0.5f   $ 5 um
cw_half       half       vss  0.5f   $ 5 um
cw_copy_tapp  copy_tapp  vss  3f     $ 30 um, as tapp
cw_copy_ck    copy_ck    vss  4f     $ 40 um, as the divider clock spine
cw_inj        inj        vss  3f     $ 30 um to the ring and divider
cw_injb       injb       vss  3f     $ 30 um to the ring
cw_det_clk    det_clk    vss  5f     $ 50 um to the detector, routed beside div_out

.ends
