* ----------------------------------------------------------------------------
* weldclk_ring.spice  four-stage starved ring with band bank
* ----------------------------------------------------------------------------

.subckt weldclk_ring vdd vss rail b0 b1 b2 b3 b4 b5 b6 inj injb outp outn tapp tapn

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
XMP1P   p1    n4    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58  $ own well on rail, so a supply step leaves its threshold alone
XMN1P   p1    n4    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58  $ low Vt and Lmin keep the rail under the header's headroom
XMP1N   n1    p4    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58
XMN1N   n1    p4    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMXP1P  p1    n1    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58  $ half the main inverter; at a third the ss operating point latched the common mode
XMXN1P  p1    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMXP1N  n1    p1    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58
XMXN1N  n1    p1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58

* band bank
XMS1P0  p1  b0  c1p0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  $ graded so that each band step is x1.12
XMS1N0  n1  b0  c1n0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMS1P1  p1  b1  c1p1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS1N1  n1  b1  c1n1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS1P2  p1  b2  c1p2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS1N2  n1  b2  c1n2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS1P3  p1  b3  c1p3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS1N3  n1  b3  c1n3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS1P4  p1  b4  c1p4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS1N4  n1  b4  c1n4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS1P5  p1  b5  c1p5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS1N5  n1  b5  c1n5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS1P6  p1  b6  c1p6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XMS1N6  n1  b6  c1n6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XC10  c1p0  c1n0  sky130_fd_pr__cap_mim_m3_1  w=1.37  l=1.37
XC11  c1p1  c1n1  sky130_fd_pr__cap_mim_m3_1  w=1.3   l=1.3
XC12  c1p2  c1n2  sky130_fd_pr__cap_mim_m3_1  w=1.23  l=1.23
XC13  c1p3  c1n3  sky130_fd_pr__cap_mim_m3_1  w=1.16  l=1.16
XC14  c1p4  c1n4  sky130_fd_pr__cap_mim_m3_1  w=1.1   l=1.1
XC15  c1p5  c1n5  sky130_fd_pr__cap_mim_m3_1  w=1.04  l=1.04
XC16  c1p6  c1n6  sky130_fd_pr__cap_mim_m3_1  w=1     l=1

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
XMP2P   p2    p1    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58
XMN2P   p2    p1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP2N   n2    n1    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58
XMN2N   n2    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMXP2P  p2    n2    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58
XMXN2P  p2    n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMXP2N  n2    p2    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58
XMXN2N  n2    p2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58

* band bank
XMS2P0  p2  b0  c2p0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMS2N0  n2  b0  c2n0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMS2P1  p2  b1  c2p1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS2N1  n2  b1  c2n1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS2P2  p2  b2  c2p2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS2N2  n2  b2  c2n2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS2P3  p2  b3  c2p3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS2N3  n2  b3  c2n3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS2P4  p2  b4  c2p4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS2N4  n2  b4  c2n4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS2P5  p2  b5  c2p5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS2N5  n2  b5  c2n5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS2P6  p2  b6  c2p6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XMS2N6  n2  b6  c2n6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XC20  c2p0  c2n0  sky130_fd_pr__cap_mim_m3_1  w=1.37  l=1.37
XC21  c2p1  c2n1  sky130_fd_pr__cap_mim_m3_1  w=1.3   l=1.3
XC22  c2p2  c2n2  sky130_fd_pr__cap_mim_m3_1  w=1.23  l=1.23
XC23  c2p3  c2n3  sky130_fd_pr__cap_mim_m3_1  w=1.16  l=1.16
XC24  c2p4  c2n4  sky130_fd_pr__cap_mim_m3_1  w=1.1   l=1.1
XC25  c2p5  c2n5  sky130_fd_pr__cap_mim_m3_1  w=1.04  l=1.04
XC26  c2p6  c2n6  sky130_fd_pr__cap_mim_m3_1  w=1     l=1

* ----------------------------------------------------------------------------
* Stage 3
* ----------------------------------------------------------------------------
XMP3P   outp  p2    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58
XMN3P   outp  p2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP3N   outn  n2    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58
XMN3N   outn  n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMXP3P  outp  outn  rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58
XMXN3P  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMXP3N  outn  outp  rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58
XMXN3N  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58

* band bank
XMS3P0  outp  b0  c3p0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMS3N0  outn  b0  c3n0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMS3P1  outp  b1  c3p1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS3N1  outn  b1  c3n1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS3P2  outp  b2  c3p2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS3N2  outn  b2  c3n2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS3P3  outp  b3  c3p3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS3N3  outn  b3  c3n3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS3P4  outp  b4  c3p4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS3N4  outn  b4  c3n4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS3P5  outp  b5  c3p5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS3N5  outn  b5  c3n5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS3P6  outp  b6  c3p6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XMS3N6  outn  b6  c3n6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XC30  c3p0  c3n0  sky130_fd_pr__cap_mim_m3_1  w=1.37  l=1.37
XC31  c3p1  c3n1  sky130_fd_pr__cap_mim_m3_1  w=1.3   l=1.3
XC32  c3p2  c3n2  sky130_fd_pr__cap_mim_m3_1  w=1.23  l=1.23
XC33  c3p3  c3n3  sky130_fd_pr__cap_mim_m3_1  w=1.16  l=1.16
XC34  c3p4  c3n4  sky130_fd_pr__cap_mim_m3_1  w=1.1   l=1.1
XC35  c3p5  c3n5  sky130_fd_pr__cap_mim_m3_1  w=1.04  l=1.04
XC36  c3p6  c3n6  sky130_fd_pr__cap_mim_m3_1  w=1     l=1

* ----------------------------------------------------------------------------
* Stage 4
* ----------------------------------------------------------------------------
XMP4P   p4    outp  rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58
XMN4P   p4    outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMP4N   n4    outn  rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=7     l=0.35  ad=2.03    as=2.03    pd=14.58  ps=14.58
XMN4N   n4    outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMXP4P  p4    n4    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58
XMXN4P  p4    n4    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMXP4N  n4    p4    rail  rail  sky130_fd_pr__pfet_01v8_lvt  w=3.5   l=0.35  ad=1.015   as=1.015   pd=7.58   ps=7.58
XMXN4N  n4    p4    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58

* band bank
XMS4P0  p4  b0  c4p0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMS4N0  n4  b0  c4n0  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMS4P1  p4  b1  c4p1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS4N1  n4  b1  c4n1  vss  sky130_fd_pr__nfet_01v8  w=0.9   l=0.15  ad=0.261   as=0.261   pd=2.38  ps=2.38
XMS4P2  p4  b2  c4p2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS4N2  n4  b2  c4n2  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  ad=0.232   as=0.232   pd=2.18  ps=2.18
XMS4P3  p4  b3  c4p3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS4N3  n4  b3  c4n3  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175  as=0.2175  pd=2.08  ps=2.08
XMS4P4  p4  b4  c4p4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS4N4  n4  b4  c4n4  vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203   as=0.203   pd=1.98  ps=1.98
XMS4P5  p4  b5  c4p5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS4N5  n4  b5  c4n5  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XMS4P6  p4  b6  c4p6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XMS4N6  n4  b6  c4n6  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  ad=0.174   as=0.174   pd=1.78  ps=1.78
XC40  c4p0  c4n0  sky130_fd_pr__cap_mim_m3_1  w=1.37  l=1.37
XC41  c4p1  c4n1  sky130_fd_pr__cap_mim_m3_1  w=1.3   l=1.3
XC42  c4p2  c4n2  sky130_fd_pr__cap_mim_m3_1  w=1.23  l=1.23
XC43  c4p3  c4n3  sky130_fd_pr__cap_mim_m3_1  w=1.16  l=1.16
XC44  c4p4  c4n4  sky130_fd_pr__cap_mim_m3_1  w=1.1   l=1.1
XC45  c4p5  c4n5  sky130_fd_pr__cap_mim_m3_1  w=1.04  l=1.04
XC46  c4p6  c4n6  sky130_fd_pr__cap_mim_m3_1  w=1     l=1

* ----------------------------------------------------------------------------
* Injection switch
* ----------------------------------------------------------------------------
XMJN  p1  inj   n1  vss   sky130_fd_pr__nfet_01v8      w=0.42  l=2     ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long and weak, a vdd-driven gate made ff inject far harder than ss
XMJP  p1  injb  n1  rail  sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ own well on rail, so its drive follows the rail and beta holds over corners

* ----------------------------------------------------------------------------
* Divider taps
* ----------------------------------------------------------------------------
XMTp1P  mtapp  p1     vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ weak PMOS and low-Vt NMOS put the trip point near 0.6 V, under the lowest rail
XMTp1N  mtapp  p1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMTp2P  tapp   mtapp  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMTp2N  tapp   mtapp  vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XMTn1P  mtapn  n1     vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMTn1N  mtapn  n1     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMTn2P  tapn   mtapn  vdd  vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
XMTn2N  tapn   mtapn  vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
cw_p1    p1    vss  5f   $ 50 um of met1/met2
cw_n1    n1    vss  5f   $ 50 um of met1/met2
cw_p2    p2    vss  5f   $ 50 um of met1/met2
cw_n2    n2    vss  5f   $ 50 um of met1/met2
cw_outp  outp  vss  5f   $ 50 um of met1/met2
cw_outn  outn  vss  5f   $ 50 um of met1/met2
cw_p4    p4    vss  5f   $ 50 um of met1/met2
cw_n4    n4    vss  5f   $ 50 um of met1/met2
cw_tapp  tapp  vss  3f   $ 30 um of met1/met2
cw_tapn  tapn  vss  3f   $ 30 um of met1/met2
.ends weldclk_ring
