.. ----------------------------------------------------------------------------
.. failures.rst  design failures met during bring-up, with cause and fix
.. ----------------------------------------------------------------------------

=========================
weldclk design failures
=========================

Each note gives what failed, its cause and the fix. Notes are grouped by block in the
order the loop was brought up.

1 Loop co-simulation
====================

1.1 Logic outputs one nanosecond late
-------------------------------------

The behavioural divider's div_out came 1.0 ns after the ring edge that caused it, whatever
delay the Verilog gave it. d_cosim adds its own input-to-output delay, 1 ns by default, to
every output event. The models now set ``delay=1e-12``, and the divider's own delay carries
the fitted clock-to-output time.

1.2 Control bits in the wrong order
-----------------------------------

The first co-simulation deck listed the bridge nodes LSB first, and the code read back
through the bridges (300) disagreed with the logic's trace (290). d_cosim maps the first
node of a bracket list to the most significant bit, so every list is now written MSB first.

1.3 Unknown state after power-on reset
--------------------------------------

The wrapper started with ``rst_n = 0`` as an initial value, which makes no falling edge,
so the asynchronously reset flops stayed unknown until the first clock and the first trace
line held an x. The wrapper now drives ``rst_n`` from 1 to 0 at 1 ps.

1.4 Band-hop blanking one cycle short
-------------------------------------

The blanking counter after a band hop was loaded with 63 and ignored only 63 decisions.
It is now 64, and the logic's self-check tests the exact boundary.

1.5 Divider model ignored its settings
--------------------------------------

The settling run's top level did not include ``preset.svh``, so the behavioural divider
kept its default delay and start count whatever the fit gave. It now includes the file.

2 Ring
======

2.1 Standard-Vt PMOS too weak for the header
--------------------------------------------

The PDK's pfet_01v8 has a threshold of about 1.05 V at tt, so a W/L 4/2 header could not
carry 40 uA. Its input was pulled below ground and the ring ran unstarved at 190 MHz. The
ring, header and injection gate now use low-Vt PMOS, with header units of W = 16 um.

2.2 Fine range too narrow with one mirror gain
----------------------------------------------

With ib_ring and idac mirrored at the same gain, codes 0 to 511 (1.25 times the current)
moved the frequency only 1.09 to 1.14 times, leaving 0 to 2 % band overlap. Extra current
raises the starved rail and goes into crossover current, so the frequency follows the
current to the power 0.3 to 0.6. idac is now mirrored at twice the gain of ib_ring
(header current 9 ib_ring + 18 idac), and the minimum-length NMOS lower the rail.

2.3 Smallest band capacitor set by the PDK
------------------------------------------

The MIM capacitor's minimum width of 1.0 um (about 2.6 fF) fixes the smallest band
capacitor, so each node needs about 50 fF of its own for a 1.12 step. A first cut with
2 x 2 um capacitors ran at 190 MHz. The capacitors are now graded in simulation (steps
1.121 to 1.124), the smallest at the 1.0 um limit.

2.4 Ring bench too slow with the clock-tree cells
-------------------------------------------------

With four clkbuf_16 cells as the output load, one ring run took 27 s and a corner over
4 minutes. The ring bench now lumps the tree as 180 fF, uses the KLU solver and runs 6
settling and 8 measured cycles. The loop bench keeps the real cells where clk_out is
measured.

3 Bias and DAC
==============

3.1 Start-up latch at the cold corner
-------------------------------------

The first start-up device injected current from vp into vn, which at 1.71 V and -40 C held
the two nodes together and left the core at about 2 uA. The kick now pulls vp to vss.

3.2 Model parameter check at ss
-------------------------------

A weak pull-up PMOS of w = 0.42, l = 20 failed the PDK model's parameter check at ss
(Pclm negative). It was replaced by an l = 1 pull-up in series with an en-gated device.

3.3 False operating point with the xhigh_po resistor
----------------------------------------------------

Under mismatch the operating point with res_xhigh_po landed on a false state with node nr
at 1.2e7 V, because the model's voltage term makes the resistor negative at large
voltage. ib_ring then started at 7 uA and start_ok was 0 in two seeds. The bias now uses
the linear res_high_po model.

3.4 Stacked sub-LSB cells
-------------------------

Stacks of 8, 4 and 2 units for the sub-LSB bits gave 0.91 to 0.95 of their ideal currents,
so the step from sub code 7 to the next fine code was 1.44 codes. The sub-LSB currents now
come from one unit split eight ways by common-gate devices.

3.5 Split unit low
------------------

The split unit's drain sat at 0.17 to 0.22 V and gave 3 to 6 % less current than the fine
units. Cascodes of w = 8, l = 1 on every unit and on the input now hold every drain near
0.25 V.

4 Pulse generator and detector
==============================

4.1 Detector against a mid-rail reference
-----------------------------------------

A full-swing d overdrove a resistor-divider reference, so a d edge 90 ps after clk still
read as early. The detector now compares d with its own complement.

4.2 Detector offset of -17 ps
-----------------------------

With the complement taken straight from d, the sense amplifier's sampling delay exceeded
the input delay. An input inverter ahead of the complement pair brings the offset to
+3.3 ps at tt.

4.3 Runt injection pulse
------------------------

A NOR's stacked PMOS could not charge the switch-driver load inside the pulse, which
peaked at 0.56 V. A NAND on the delayed and reference edges, with a buffer before the
split to inj and injb, replaced it.

4.4 Bias line kick
------------------

The starving gates pushed ib_pulse up 31 mV as the width cells fired, so the replica cell
ran fast. A 10 x 10 um MOS capacitor holds the kick to 11 mV.

4.5 Width steps not binary
--------------------------

A PMOS-only switch lost drive near the switching point, and one switch shared by a double
capacitor halved its weight. Each MIM unit now has its own transmission gate.

4.6 det_clk 390 ps early on the real divider
--------------------------------------------

The first det_clk carried an assumed 60 ps for the divider, but the loop bench's
transistor run found the divider's tap-to-div_out delay at 271 ps and the injection null
182 ps after the pulse centre, so det_clk came 387 ps before div_out for a ring at the
null, and the tracking loop would have parked the ring far off it. det_clk now runs
through copies of the ring's tap inverters and of the divider's clock input, flop and
output stage (452 ps after the pulse centre at tt, pw = 01, against 453 ps).

4.7 TSPC replica with D tied high
---------------------------------

The replica flop with D high pulled its output low on the first clock edge and never
raised it again. A small PMOS restores it while the replica's input is low.

5 Divider and buffer
====================

5.1 Reload missed near a clock edge
-----------------------------------

The first divider fed its armed signal through four gates before the flops, which put the
reload decision more than 76 ps ahead of the clock edge, so a pulse ending 76 ps before an
edge was treated as ending after it and that terminal count was not dropped. armed now
enters the last gate before each flop.

5.2 Buffer duty cycle low at ff
-------------------------------

The first sizing gave 44.7 % at ff, because the output's rising path went through the
slower pull-ups. The pull-ups in stages 1 and 3 were enlarged and stage 2 shrunk (47 to
53 % at tt, ss and ff).

5.3 Divider netlist faults found before simulation
--------------------------------------------------

The toggle multiplexers first passed a flop's inner node, which floats while the clock is
low, so charge sharing could flip a bit, and bit 0 was fed q0 instead of its complement.
The multiplexers now switch on driven flop outputs.

6 Loop bench
============

6.1 Fixed-code runs held at the wrong crossing
----------------------------------------------

A fixed-code transistor run started at an arbitrary ring phase held the ring with its
falling crossing at the injection null, half a cycle off, because shorting a stage pulls
either crossing. The natural-edge error read about +500 ps and never settled. Each
transistor run now aims its first pulse at a rising tapp edge, found from a short free run
that starts the ring from the same state.

6.2 Free-running frequency still settling
-----------------------------------------

The ring's starved rail, with its 0.5 pF decoupling, takes about 40 ns to settle after
start-up, and a 20 ns free run read 773 MHz where the settled ring ran at 759 MHz. Free
runs now last 50 ns and measure only the last 15 ns.

6.3 Injection strength from a ring still acquiring
--------------------------------------------------

The first fit of the injection strength took the phase error just before a reference step
while the ring was still acquiring, so the step seemed to move the error by 20 to 60 ps
instead of 100 ps. The fit run now steps the reference after six cycles and reads the
settled error from the cycle before the step.

6.4 Ring start too uncertain to aim at
--------------------------------------

With the first stage set apart by .nodeset, the ring started from near its metastable point
and its first edge came anywhere from 2 to 7 ns, differently in decks that differ only in
their loads, so a pulse aimed from one deck met the ring half a cycle off in the other and
held its falling crossing. The first stage is now held apart by .ic at the operating
point, which starts the ring at the same instant in every deck, and each transistor run
aims its first pulse from the same deck run with the injection off.

6.5 Injection so strong that the detector saw no error
------------------------------------------------------

With the first injection switch at w = 1 um, one pulse removed 0.94 to 0.97 of the phase
error. The divider counts the corrected edge, which keeps only 3 to 6 % of the natural
edge's error, so the detector's few picoseconds of offset stood for 50 to 100 ps of
natural-edge error, and in the settling run the code walked 25 codes without the
detector changing state. The switch is now at the minimum width of 0.42 um.

7 Fine DAC in the loop
======================

7.1 Code changes kicked the ring by a cycle
-------------------------------------------

In the settling run each carry of the sub-LSB bits into the fine bits moved the ring's
phase by 0.3 to 0.9 of a cycle, and the ring fell to the other crossing of the shorted
stage. An off unit let its drains collapse to ground, and turning it on recharged them from
idac, about 750 fC at tt. The units now run all the time and are steered between the
output and a dump node held at the output's own voltage, which leaves 2.6 fC at tt
(dac_glitch bench).

6.6 No operating point at ss with the ring held apart
-----------------------------------------------------

At ss (1.71 V, 125 C) the operating point with the ring's first stage held apart by .ic
does not converge: gmin and source stepping fail, ngspice falls back to a transient
operating point, and the first free run of the loop bench passes its 20-minute limit. A
.nodeset start converges there but leaves the ring's start time uncertain (6.4). This is
open: the loop bench does not run through at ss, and the rows it feeds are listed in
signoff/pending.
