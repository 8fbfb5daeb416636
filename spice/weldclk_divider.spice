* ----------------------------------------------------------------------------
* weldclk_divider.spice  programmable TSPC divider with injection reload
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* Positive-edge TSPC flop. qb is a dynamic node while ck is low, so it may
* drive gates only and never the data side of a transmission gate.
.subckt weldclk_divider_tspc d ck qb vdd vss
XM1  n1  d   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XM2  a   ck  n1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XM3  a   d   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XM4  b   ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.63  l=0.15  ad=0.1827  as=0.1827  pd=1.84  ps=1.84
XM5  b   a   n2   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ fast discharge of b keeps the qb dip small
XM6  n2  ck  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XM7  qb  b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XM8  qb  ck  n3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XM9  n3  b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends weldclk_divider_tspc

.subckt weldclk_divider_inv a y vdd vss
XMn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends weldclk_divider_inv

.subckt weldclk_divider_nor2 a b y vdd vss
XMna  y   a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMnb  y   b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMpa  n1  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMpb  y   b  n1   vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
.ends weldclk_divider_nor2

.subckt weldclk_divider_nor3 a b c y vdd vss
XMna  y   a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMnb  y   b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMnc  y   c  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMpa  n1  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
XMpb  n2  b  n1   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
XMpc  y   c  n2   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
.ends weldclk_divider_nor3

.subckt weldclk_divider_nand2 a b y vdd vss
XMna  y   a  n1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMnb  n1  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpa  y   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpb  y   b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends weldclk_divider_nand2

.subckt weldclk_divider_nand3 a b c y vdd vss
XMna  y   a  n1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMnb  n1  b  n2   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMnc  n2  c  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMpa  y   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpb  y   b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpc  y   c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends weldclk_divider_nand3

.subckt weldclk_divider_nand4 a b c d y vdd vss
XMna  y   a  n1   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
XMnb  n1  b  n2   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
XMnc  n2  c  n3   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
XMnd  n3  d  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
XMpa  y   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpb  y   b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpc  y   c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpd  y   d  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends weldclk_divider_nand4

* y = !((a | b) & c)
.subckt weldclk_divider_oai21 a b c y vdd vss
XMna  y   a  n1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMnb  y   b  n1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMnc  n1  c  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpa  n2  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMpb  y   b  n2   vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMpc  y   c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.63  l=0.15  ad=0.1827  as=0.1827  pd=1.84  ps=1.84
.ends weldclk_divider_oai21

* y = !((a & b) | (c & d)), with b and d nearest the output
.subckt weldclk_divider_aoi22 a b c d y vdd vss
XMna  n1  a  vss  vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
XMnb  y   b  n1   vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
XMnc  n2  c  vss  vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
XMnd  y   d  n2   vss  sky130_fd_pr__nfet_01v8  w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18
XMpa  n3  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62
XMpb  n3  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62
XMpc  y   c  n3   vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62
XMpd  y   d  n3   vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62
.ends weldclk_divider_aoi22

* Two transmission gates, y = s ? b : a
.subckt weldclk_divider_mux a b s sb y vdd vss
XMna  y  sb  a  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMpa  y  s   a  vdd  sky130_fd_pr__pfet_01v8  w=0.63  l=0.15  ad=0.1827  as=0.1827  pd=1.84  ps=1.84
XMnb  y  s   b  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMpb  y  sb  b  vdd  sky130_fd_pr__pfet_01v8  w=0.63  l=0.15  ad=0.1827  as=0.1827  pd=1.84  ps=1.84
.ends weldclk_divider_mux

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* A synchronous down counter is used in place of a chain of 2/3 cells. Every
* flop runs on ck, so the reload and the terminal count that it overrides are
* decided on one clock edge, which a chain clocked by its own outputs cannot do.
.subckt weldclk_divider vdd vss clk clkb load r0 r1 r2 r3 r4 div_out

* ----------------------------------------------------------------------------
* Clock select
* ----------------------------------------------------------------------------
* ck follows the tap chosen at the last reload. A tap's enable falls as soon as
* the other tap wins, but rises only while its own tap is low, so a change of
* tap never cuts a high phase short.
Xcl    clk       clkl      vdd  vss  weldclk_divider_inv
Xcbl   clkb      clkbl     vdd  vss  weldclk_divider_inv
Xhp    enable_p  clkl      holdb_p   vdd  vss  weldclk_divider_nor2
Xhn    enable_n  clkbl     holdb_n   vdd  vss  weldclk_divider_nor2

* enable_p = !won_n & !selb & (enable_p | !clk), and the same for tapn
XMep1  enable_p  won_n    vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1  $ the other tap's win ends this enable first
XMep2  enable_p  selb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMep3  enable_p  holdb_p  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMep4  up1_p     won_n    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMep5  up2_p     selb     up1_p  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMep6  enable_p  holdb_p  up2_p  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMen1  enable_n  won_p    vss    vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1  $ the other tap's win ends this enable first
XMen2  enable_n  sel      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMen3  enable_n  holdb_n  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMen4  up1_n     won_p    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMen5  up2_n     sel      up1_n  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMen6  enable_n  holdb_n  up2_n  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1

Xsel   enable_n  clkb  enable_p  clk  ckb  vdd  vss  weldclk_divider_aoi22
XMc2n  ck      ckb     vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58  $ eight flops, about 40 fF
XMc2p  ck      ckb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Polarity sample
* ----------------------------------------------------------------------------
* sample rises a fixed delay after load falls, while the tap that follows the
* injection null is high and before either tap crosses again. A tap crossing
* inside the pulse is never used.
XMs1n  delay1    load      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMs1p  delay1    load      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMs2n  sampleb   delay1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMs2p  sampleb   delay1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMs3n  sample    sampleb   vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMs3p  sample    sampleb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58  ps=6.58  $ fast edge on the sense amplifier's clock

* StrongARM sense amplifier, tapp against tapn
XMtail  tail   sample  vss    vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XMinp   int_p  clk     tail   vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMinn   int_n  clkb    tail   vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMlnp   out_p  out_n   int_p  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlnn   out_n  out_p   int_n  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMlpp   out_p  out_n   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMlpn   out_n  out_p   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XMrop   out_p  sample  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ precharge ends inside a 150 ps pulse at ss
XMron   out_n  sample  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMrip   int_p  sample  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMrin   int_n  sample  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* Only small gates load the sense amplifier, so that it resolves quickly
XMwpn  won_p  out_p  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMwpp  won_p  out_p  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  $ skewed for a fast rise
XMwnn  won_n  out_n  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMwnp  won_n  out_n  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94

* NOR latch, sel high to count tapp
Xsl1   won_n  selb  sel   vdd  vss  weldclk_divider_nor2
Xsl2   won_p  sel   selb  vdd  vss  weldclk_divider_nor2

* ----------------------------------------------------------------------------
* Down counter
* ----------------------------------------------------------------------------
Xc0    next0  ck  qb0  vdd  vss  weldclk_divider_tspc
Xc1    next1  ck  qb1  vdd  vss  weldclk_divider_tspc
Xc2    next2  ck  qb2  vdd  vss  weldclk_divider_tspc
Xc3    next3  ck  qb3  vdd  vss  weldclk_divider_tspc
Xc4    next4  ck  qb4  vdd  vss  weldclk_divider_tspc
Xq0    qb0  q0  vdd  vss  weldclk_divider_inv
Xq1    qb1  q1  vdd  vss  weldclk_divider_inv
Xq2    qb2  q2  vdd  vss  weldclk_divider_inv
Xq3    qb3  q3  vdd  vss  weldclk_divider_inv
Xq4    qb4  q4  vdd  vss  weldclk_divider_inv
Xqbs0  q0   qbs0  vdd  vss  weldclk_divider_inv    $ static copy of qb0 for the data side of the gates

* Borrow chain
Xbb2   qb0  qb1  borrowb2  vdd  vss  weldclk_divider_nand2
Xbb3   qb0  qb1  qb2  borrowb3  vdd  vss  weldclk_divider_nand3
Xbb4   qb0  qb1  qb2  qb3  borrowb4  vdd  vss  weldclk_divider_nand4
Xb2    borrowb2  borrow2  vdd  vss  weldclk_divider_inv
Xb3    borrowb3  borrow3  vdd  vss  weldclk_divider_inv
Xb4    borrowb4  borrow4  vdd  vss  weldclk_divider_inv

* Toggle, selected by the bit itself so that only static nets pass the gates
Xt1    qbs0     q0        q1  qb1  toggle1  vdd  vss  weldclk_divider_mux
Xt2    borrow2  borrowb2  q2  qb2  toggle2  vdd  vss  weldclk_divider_mux
Xt3    borrow3  borrowb3  q3  qb3  toggle3  vdd  vss  weldclk_divider_mux
Xt4    borrow4  borrowb4  q4  qb4  toggle4  vdd  vss  weldclk_divider_mux

* Preset to N
Xp0    qbs0     r0  preset  presetb  next0  vdd  vss  weldclk_divider_mux
Xp1    toggle1  r1  preset  presetb  next1  vdd  vss  weldclk_divider_mux
Xp2    toggle2  r2  preset  presetb  next2  vdd  vss  weldclk_divider_mux
Xp3    toggle3  r3  preset  presetb  next3  vdd  vss  weldclk_divider_mux
Xp4    toggle4  r4  preset  presetb  next4  vdd  vss  weldclk_divider_mux

* Preset on the count of 1 or on the retimed injection
Xpb    terminal  reload  presetb  vdd  vss  weldclk_divider_nor2
XMpn   preset  presetb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ ten gates of the preset muxes
XMpp   preset  presetb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94

* ----------------------------------------------------------------------------
* Count decode
* ----------------------------------------------------------------------------
* lowb is low at the counts 2 and 3. terminal is set on the edge into 1,
* except on an edge that reloads.
Xlowb  qb4   qb3  qb2     q1  lowb  vdd  vss  weldclk_divider_nand4
Xtn    lowb  q0   reload  terminal_next  vdd  vss  weldclk_divider_nor3
Xtf    terminal_next  ck  terminalb  vdd  vss  weldclk_divider_tspc
Xtq    terminalb  terminal  vdd  vss  weldclk_divider_inv

* ----------------------------------------------------------------------------
* Load delay
* ----------------------------------------------------------------------------
* The end of load is delayed by about 0.5 ns so that the reload decision
* falls clear of the injected edge, which comes after the pulse has ended.
* Only the falling edge is slowed, by a long pull-up and then a long
* pull-down, so the shortest pulse still passes at full height.
XMl1n  stretchb  load      vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ empties stretchb inside a 150 ps pulse at ss
XMl1p  stretchb  load      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.52  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ length sets the delay, centred between ss and ff
XMl2p  stretch   stretchb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMl2n  stretch   stretchb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.52  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
Xl3    stretch   lateb     vdd  vss  weldclk_divider_inv
Xl4    lateb     late      vdd  vss  weldclk_divider_inv

* ----------------------------------------------------------------------------
* Injection retiming
* ----------------------------------------------------------------------------
* pending is set by late and cleared by reload, so a pulse with no clock edge
* inside it is still caught. armed rises when the delayed pulse has ended.
Xps    reload    pendingb  pending   vdd  vss  weldclk_divider_nor2
Xpr    late      pending   pendingb  vdd  vss  weldclk_divider_nor2
Xarm   pendingb  late      armed     vdd  vss  weldclk_divider_nor2

* The retiming flop and the output flop both sample armed through the same
* gate in the same state, so that both resolve the same clock edge when armed
* rises close to it.
Xrn    vss  armed  vdd  reload_next  vdd  vss  weldclk_divider_oai21
Xrf    reload_next  ck  reload  vdd  vss  weldclk_divider_tspc

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* div_out is set on the edge into 2 unless armed or reload is high, and held
* through the count of 1.
Xlow   lowb  low  vdd  vss  weldclk_divider_inv
Xset   lowb  qbs0  reload  set    vdd  vss  weldclk_divider_nor3
Xsetb  set   setb  vdd  vss  weldclk_divider_inv
Xhold  low   qbs0  div     holdb  vdd  vss  weldclk_divider_nand3
Xdn    setb  armed  holdb  div_next  vdd  vss  weldclk_divider_oai21
Xdf    div_next  ck  divb  vdd  vss  weldclk_divider_tspc
Xdq    divb  div  vdd  vss  weldclk_divider_inv
XMon   div_out  divb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ detector, kit cell and 50 um of wire
XMop   div_out  divb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_ck        ck        vss  4f  $ 40 um clock spine
cw_sample    sample    vss  1f  $ 10 um
cw_sel       sel       vss  1f  $ 10 um
cw_selb      selb      vss  1f  $ 10 um
cw_preset    preset    vss  2f  $ 20 um
cw_presetb   presetb   vss  2f  $ 20 um
cw_stretchb  stretchb  vss  1f  $ 10 um
cw_stretch   stretch   vss  1f  $ 10 um
cw_late      late      vss  1f  $ 10 um
cw_armed     armed     vss  1f  $ 10 um
cw_reload    reload    vss  2f  $ 20 um
cw_div_out   div_out   vss  1f  $ 10 um to the block edge

.ends weldclk_divider
