* ----------------------------------------------------------------------------
* weldclk_header.spice  ring current source, gate filter and rail copy
* ----------------------------------------------------------------------------

.subckt weldclk_header vdd vss ib_ring idac settle rail rail_det

* ----------------------------------------------------------------------------
* ib_ring mirror
* ----------------------------------------------------------------------------
* Every mirror unit is one long device drawn as two equal halves in series.
* Only the lower halves' gates are filtered. The upper halves take the diode's
* own node, because with them on the filtered line the ring's start coupled
* through their drains and the filter held the kick, up to 1.3 % of frequency
* for the whole run. The units run in weak inversion at ss and 125 C, where a
* device saturates at about 0.12 V whatever its size, so a wide short upper
* half would only take headroom from the lower one.
XMIR1  hir      ib_ring  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=96   l=1     ad=27.84  as=27.84  pd=192.58  ps=192.58
XMIR2  ib_ring  ib_ring  hir  vdd  sky130_fd_pr__pfet_01v8_lvt  w=96   l=1     ad=27.84  as=27.84  pd=192.58  ps=192.58
XMOR1  hor      gate     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=96   l=1     ad=27.84  as=27.84  pd=192.58  ps=192.58  m=10  $ gain 10 leaves the slowest corner a trim step of room
XMOR2  rail     ib_ring  hor  vdd  sky130_fd_pr__pfet_01v8_lvt  w=96   l=1     ad=27.84  as=27.84  pd=192.58  ps=192.58  m=10

* gate filter
* The bias core's noise must sit well under the ring's own at 1 MHz, so the gate
* line is filtered at about 5 kHz, the output gates being part of its capacitance.
* The capacitor goes to vdd so that the gates follow the supply.
XRF   ib_ring  gate  vdd  sky130_fd_pr__res_xhigh_po_0p35  l=600  $ over an n-well on vdd, like the capacitor
XMCF   vdd      gate     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=20   l=10    ad=5.8    as=5.8    pd=40.58   ps=40.58   m=3  $ 5 pF, the rest is the output gates

* settle bypass
* The switches are small and a half-size dummy takes back the PMOS's channel
* charge, so the settle edge moves the ring by far less than the injection holds.
XMSP   ib_ring  settleb  gate vdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58   as=0.58   pd=4.58    ps=4.58  $ low Vt, on with the gate line 0.75 V under vdd at ss and -40 C
XMSN   ib_ring  settle   gate vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42  $ cancels part of the PMOS's charge
XMSD   gate     settle   gate vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58    ps=2.58  $ dummy, shorted, driven opposite to XMSP
XMIP   settleb  settle   vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58
XMIN   settleb  settle   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* idac mirror
* ----------------------------------------------------------------------------
* The idac units are not filtered and must stay small. Their gate load sets the
* time from a code step to the ring's frequency, and at 1.6 pF it was 36 ns and
* the tracking loop limit-cycled. The DAC's pedestal of sixteen units keeps idac's
* gm up near code 0.
XMID1  hid      idac     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5   ad=4.64   as=4.64   pd=32.58   ps=32.58  $ half the length of an ib_ring unit, for speed
XMID2  idac     idac     hid  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5   ad=4.64   as=4.64   pd=32.58   ps=32.58
XMOD1  hod      idac     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5   ad=4.64   as=4.64   pd=32.58   ps=32.58   m=19  $ gain 19 keeps each band's fine range near 1.25
XMOD2  rail     idac     hod  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.5   ad=4.64   as=4.64   pd=32.58   ps=32.58   m=19

* ----------------------------------------------------------------------------
* rail_det copy
* ----------------------------------------------------------------------------
* A 1/24 copy of the output devices feeds rail_det, and a shunt follower sinks
* what the replica stage does not draw. The amplifier holds rail_det at the rail
* and loads the rail with one gate only.
XMRD1  hrd      gate     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=40   l=1     ad=11.6   as=11.6   pd=80.58   ps=80.58  $ five twelfths of an ib_ring unit
XMRD2  rail_det ib_ring  hrd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=40   l=1     ad=11.6   as=11.6   pd=80.58   ps=80.58
XMDD1  hdd      idac     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12.8 l=0.5   ad=3.712  as=3.712  pd=26.18   ps=26.18  $ four fifths of an idac unit
XMDD2  rail_det idac     hdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12.8 l=0.5   ad=3.712  as=3.712  pd=26.18   ps=26.18

* amplifier bias
XMAB1  nbias    gate     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1     ad=1.16   as=1.16   pd=8.58    ps=8.58  $ a few uA from the filtered gate line
XMAB2  nbias    nbias    vss  vss  sky130_fd_pr__nfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58
XMAT   tail     nbias    vss  vss  sky130_fd_pr__nfet_01v8      w=2    l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58

* amplifier
* A symmetrical OTA, so its output can sit low enough for the follower's gate.
XMAP   ina      rail     tail vss  sky130_fd_pr__nfet_01v8      w=4    l=0.5   ad=1.16   as=1.16   pd=8.58    ps=8.58
XMAN   inb      rail_det tail vss  sky130_fd_pr__nfet_01v8      w=4    l=0.5   ad=1.16   as=1.16   pd=8.58    ps=8.58
XMLA   ina      ina      vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
XMLB   inb      inb      vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
XMMA   amp      ina      vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
XMMB   fold     inb      vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
XMNF   fold     fold     vss  vss  sky130_fd_pr__nfet_01v8      w=2    l=2     ad=0.58   as=0.58   pd=4.58    ps=4.58
XMNA   amp      fold     vss  vss  sky130_fd_pr__nfet_01v8      w=2    l=2     ad=0.58   as=0.58   pd=4.58    ps=4.58
XMCA   vss      amp      vss  vss  sky130_fd_pr__nfet_01v8      w=10   l=4     ad=2.9    as=2.9    pd=20.58   ps=20.58  $ 0.35 pF, the dominant pole of the rail_det loop

* shunt
* A follower from rail_det keeps that node's impedance low, so its pole stays
* well above the amplifier's.
XMSH   vss      amp      rail_det vdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35  ad=1.16   as=1.16   pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Decoupling and wire load
* ----------------------------------------------------------------------------
XCRAIL   rail      vss  sky130_fd_pr__cap_mim_m3_1  w=16  l=16  $ 0.5 pF
XCDET    rail_det  vss  sky130_fd_pr__cap_mim_m3_1  w=16  l=16  $ 0.5 pF, charge for the replica stage's edge
cw_rail  rail      vss  10f  $ 100 um of met1/met2
cw_det   rail_det  vss  10f  $ 100 um of met1/met2
cw_gate  gate      vss  5f   $ 50 um of met1/met2
.ends weldclk_header
