* ----------------------------------------------------------------------------
* ring_behav.spice  behavioural ring for the loop's settling run
* ----------------------------------------------------------------------------

* The phase is kept as th, in cycles, relative to a carrier at fnom, so the
* integrator node stays small and its tolerance stays in femtoseconds. Shorting
* a stage pulls either crossing of its outputs, so the pull has two nulls a
* cycle (sin 4 pi th) and the ring can also hold half a cycle off.
* The phase is held at th0 until trel, so the run starts with a known phase
* error whatever the bias does while it starts.

.subckt weldclk_ring_behav vdd vss ib_ring idac b0 b1 b2 b3 b4 b5 b6 inj injb
+ outp outn tapp tapn
+ fnom=800e6 f0=800e6 kf=0 i0=0 band0=4 rband=1.12 g=4e8 vth=0.5 ttap=0 th0=0 trel=0

* ----------------------------------------------------------------------------
* Current inputs
* ----------------------------------------------------------------------------
* The ring's own mirror inputs, so the bias and DAC see the load they drive
Vsense_ring  vdd  src_ring  0
Vsense_dac   vdd  src_dac   0
XMin_ring1  hir      ib_ring  src_ring  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=2    ad=4.64  as=4.64  pd=32.58  ps=32.58
XMin_ring2  ib_ring  ib_ring  hir       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=0.5  ad=4.64  as=4.64  pd=32.58  ps=32.58
XMin_dac1   hid      idac     src_dac   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58
XMin_dac2   idac     idac     hid       vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.8 l=0.35  ad=0.812  as=0.812  pd=6.18  ps=6.18

* The idac mirror's outputs load its gate as in the ring, so the sensed current
* follows a code change as slowly as the ring's header does. Their current goes
* into a rail held near its running level by an NMOS diode.
XMout_dac1  hod      idac     vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  m=23
XMout_dac2  rail     idac     hod       vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.8 l=0.35  ad=0.812  as=0.812  pd=6.18  ps=6.18  m=23
XMrail      rail     rail     vss       vss  sky130_fd_pr__nfet_01v8      w=10  l=0.15  ad=2.9    as=2.9    pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Gate loads of the injection switch and band switches
* ----------------------------------------------------------------------------
XMload_inj   vss  inj   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_injb  vdd  injb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Cload_b0  b0  vss  2f
Cload_b1  b1  vss  2f
Cload_b2  b2  vss  2f
Cload_b3  b3  vss  2f
Cload_b4  b4  vss  2f
Cload_b5  b5  vss  2f
Cload_b6  b6  vss  2f

* ----------------------------------------------------------------------------
* Phase
* ----------------------------------------------------------------------------
Bband  band  vss  V = 7 - (v(b0)+v(b1)+v(b2)+v(b3)+v(b4)+v(b5)+v(b6))/v(vdd)
Bfree  free  vss  V = ({f0} + {kf}*(i(Vsense_ring)+i(Vsense_dac)-{i0}))
+                     * pow({rband}, v(band)-{band0}) * 1e-9
Bpull  pull  vss  V = max(0, min(1, (v(inj)-v(vss)-{vth})/(v(vdd)-v(vss)-{vth})))
Cth    th    vss  1p
Bth    vss   th   I = 1p*(time < {trel} ? -1e10*(v(th) - {th0}) : v(free)*1e9 - {fnom}
+                        - {g}*v(pull)*sin(4*pi*(v(th) + {fnom}*time)))

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
Btapp  tapp  vss  V = 0.5*v(vdd)*(1 + tanh(6*sin(2*pi*(v(th) + {fnom}*(time-{ttap})))))
Btapn  tapn  vss  V = 0.5*v(vdd)*(1 - tanh(6*sin(2*pi*(v(th) + {fnom}*(time-{ttap})))))
Boutp  outp  vss  V = 0.5*v(vdd)*(1 + 0.9*tanh(3*sin(2*pi*(v(th) + {fnom}*time - 0.25))))
Boutn  outn  vss  V = 0.5*v(vdd)*(1 - 0.9*tanh(3*sin(2*pi*(v(th) + {fnom}*time - 0.25))))
.ends weldclk_ring_behav
