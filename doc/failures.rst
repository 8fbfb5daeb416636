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

1.6 Settling run stalled at the first settle edge
-------------------------------------------------

With settle and boost added, the settling run's top level sent 33 bits to d_cosim, and the
run sat for minutes in one step at 22.1 ns, the first reference edge after which settle
changed, and never reached the end of the loop bench's 45-minute limit. Scratch runs of
the same deck put the cause on the width: with settle held constant, or with the vector cut
to 32 bits, the 30 ns run took 5 to 6 s, and a change on bit 30 or bit 31 of the 33-bit
vector stalled it in Icarus's step call (seen with ngspice's ivlng shim). An earlier
reading, in the session that added the bias start driver, put the slowdown on that driver;
the comparison behind it ran only 6 ns, before the first settle edge. The settling top
now sends 32 bits and leaves out boost, which the deck ties low.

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

2.5 Header out of saturation at ss
----------------------------------

At ss, 125 C, band 7, the header's output device XMOR2 sits 166 mV inside triode at
1.71 V and 223 mV at 1.62 V, so the ring's frequency follows its supply at 291 MHz/V
against the budget of 200 MHz/V. The stacked header (l = 2 under l = 0.5, gates on
ib_ring) needs more voltage than is left above the rail at the top band and trim. This is
open: the ring bench prints the margin and the rows supply_pushing_ring and
header_headroom are listed. A lower overdrive (wider output devices) or more headroom is
needed. Mended in the current source of its own (2.8 to 2.10).

2.6 Bias noise in the ring's current
------------------------------------

The noise budget's first run gave a free-running phase noise of about -76 dBc/Hz at
1 MHz at tt, against -104 dBc/Hz from the ring's own nodes. The .noise contributions put
the bias core's devices first, and their noise reaches the ring's header through the sink
(x7) and the header mirror (x9) with no filter. The current source now filters the output
devices' gate line at 5 to 7 kHz (header bench, schematic), bypassed by settle through
start-up. The jitter row is still open for the reasons given in signoff/pending.

2.7 Top bands squeezed at ss and 125 C
--------------------------------------

The clean sign-off run after the DAC's pedestal was added gave a least band overlap of
3.66 % at ss and 125 C, between bands 6 and 7, against the specification's 5 %. The fine
range of each band fell from 1.235 at band 0 to 1.155 at band 7, because the header leaves
saturation at the top bands there (2.5) and the pedestal took part of the idac mirror's
range. The idac mirror's gain was raised from 18 to 21 (4.84 %) and then 23, which gives
5.48 % at ss and 125 C and 12.68 to 17.29 % at the other ss and tt temperatures (ring
bench, schematic). The largest code step rose to 0.073 % at tt and -40 C, and the
header's margin at tt and 125 C fell to -179 mV. With the current source saturated the
gain went back down to 15 (2.10).

2.8 Lower rail alone not enough
------------------------------

With the old stacked header at ss and 125 C, the ring's PMOS wells moved to the rail gave
-362 mV of margin at the rail's 1.36 V and 676 uA, and low-Vt NMOS in the stages -277 mV
(scratch runs at the nominal supply). The stacked units (l = 2 under l = 0.5) keep a knee
near 0.3 V at 125 C, so the rail alone cannot make room. The current source's units are
now a long device under one twice as wide (48/1 under 96/0.5 for ib_ring), which with the
lower rail gives the margins of the ring bench.

2.9 Wider header alone not enough
---------------------------------

Units of 32/1 under 64/0.5 gave -48 mV at ss and 125 C, and 1.5 times that -24 mV; a
1.8 pF rail capacitor gave -26 mV, so ripple on the rail was not the cause. Widening the
ring's main PMOS from 5 to 7 um lowered the rail by about 0.1 V at the same frequency and
gave the first positive margin.

2.10 Fine range too wide once saturated
---------------------------------------

With the current source saturated, the idac gain of 23 gave fine ranges of 1.31 to 1.38,
overlaps of 17.8 to 20.9 % and code steps of 0.07 %. The gain is now 15, which gives fine
ranges of 1.22 to 1.31 and code steps of 0.045 to 0.056 % (ring bench, schematic).

2.11 Divider taps stopped at ff and 125 C
-----------------------------------------

At ff, 125 C and trim 0 the rail sat at 0.88 V while the tap inverters tripped at 0.87 to
0.92 V, so the ring bench found no edges. The first tap inverter is now skewed (a weak
PMOS and a low-Vt NMOS) to trip at 0.585 to 0.69 V.

2.12 Settle switch charge
-------------------------

A 1 um bypass switch moved the ib_ring current by -0.10 % at tt and -0.13 % at ff and
125 C when settle fell, and the filter held the step for tens of microseconds. A 2 um
transmission gate with a half-size dummy gives +0.03, +0.05 and +0.019 % (tt, ss and -40 C,
ff and 125 C).

2.13 Filter pole and amplifier offset
-------------------------------------

A resistor of l = 450 with 4 pF put the pole at 9.86 kHz at tt, too near the 10 kHz
bound; l = 600 with 5 pF gives 5.1 to 7.4 kHz. The rail_det amplifier's mirrors at
l = 1 gave 3.7 mV of offset, and at l = 2 about 1.5 mV.

2.14 Ring start held on the filtered gate line
----------------------------------------------

A deck started from its operating point runs the ring first at the metastable point, with
the rail near 1.29 V, and the rail's move to its running level couples through the output
devices' gate-drain capacitance into the filtered gate line, which keeps the kick for tens
of microseconds. The ring bench read about 1 % fast, and the loop bench's code search at
tt saw 793.5 MHz at code 38 and 801.6 MHz at code 39. Holding settle high until 20 ns
after the ring's kick, as the logic does through start-up, was not enough: the bypassed
line still has the input diode's impedance against about 21 pF of gate, a time constant of
40 to 110 ns, and the filter froze what was left at the release. At ss the model and
ripple benches' centring runs read 790.46 MHz at code 125 and 801.07 MHz at code 128, each
steady from 35 to 200 ns (sign-off run started at b91d950, and scratch runs of its decks).
The kick came through the drains of the wide short devices, whose gates were on the
filtered line. Those gates now take the input diode's own node, so only the long devices'
gates are filtered, and the same decks then read 798.17 and 799.20 MHz, the same from 35
to 65 ns as from 120 to 200 ns. Decks still hold settle high until 20 ns, and the
co-simulation until tracking begins.

2.15 Settle edge moved by the bias's start driver
-------------------------------------------------

With the bias's start driver on the same settle net, the header bench read a settle step
of 0.150 to 0.155 % and 0.300 % off 64 reference cycles later at ff, against 0.14 %,
because the driver holds ib_dac 0.4 to 3.4 % off its tracking value and its release
settles in about 1.65 us. The header alone moved the ring by 0.014 to 0.023 %. The driver
now has its own control, boost, high over the bias wait only, so it is released a trim
search before settle falls.

2.16 Common mode latched at ss
------------------------------

With the cross-coupled pair at a third of the main inverter, ngspice's operating point at
ss and 125 C (in the kit's compatibility mode) settled with stages 2 and 4 both low
(0.09 V) and stages 1 and 3 both high, and the kick never started the ring: the header
bench, the ripple bench (push_up run) and the loop bench (free run at code 237) found no
edges. Four inverting stages make a non-inverting common-mode loop, which is bistable
unless the cross pairs hold p and n apart. The cross pair is back at half the main
inverter, and the same header deck then started at 725 MHz. A start-up circuit that
breaks a latched common mode at power-up is not built.

2.17 Headroom lost to the restored cross pairs
----------------------------------------------

With the cross pairs back at half the main inverter (2.16) the ring drew more current, and
the ring bench read 27.3 mV of margin on XMOD2 and 42.6 mV on XMOR2 at ss and 125 C (clean
CI run of 4b9c0de), at trim 4 band 6 code 511, 1.243 times the pushing setting's current,
because the ladder of settings jumps by whole trims. At ss and 125 C the units run in weak
inversion, where the upper device saturates at about 0.12 V whatever its size, so the wide
short upper halves only lowered their own gates and left 0.14 V on the lower ones. Each
unit is now two equal long halves (96/1 under 96/1 for ib_ring, 16/0.5 under 16/0.5 for
idac, and the rail_det copies to match), and the bench reads the margin at the code whose
current is just 1.2 times, interpolated inside the trim and band where the ladder first
passes it. The ring bench then read 147.5 to 643.6 mV at every corner and temperature, at
ratios of 1.200 to 1.203, with pushing of 52 to 96 MHz/V and the filter pole at 3.8 to
5.6 kHz. The idac node's time constant rose from 13.4 to 15.2 ns at ss and 125 C (scratch
AC run of the current source alone).

2.18 Header units tried for headroom
------------------------------------

Short units (128/0.75 under 128/0.5, idac 24/0.35 under 16/0.35) gave 186 to 286 mV at ss
but pushing of 126 to 173 MHz/V and 8.96 % overlap, because the lower devices sat in deep
triode and the cascode gain was lost. Wider lower devices (144/1, idac 32/0.5) gave 79 and
82 mV but 2.05 pF on the idac gate against 1.50 pF. A longer idac upper half (16/0.7) gave
73 to 100 mV at a time constant of 17.5 to 20.2 ns, and 16/0.35 under 16/0.5 gave 107 mV
with pushing of 112 MHz/V at ss and -40 C.

2.19 det_clk late on the low-Vt ring
------------------------------------

After the ring moved to low-Vt NMOS on its rail, the loop bench at tt read a det_clk skew
of 64.8 ps and a static error of 66 ps, and the 100 ps step then landed where the
injection's correction turns over (first response -0.38 of beta x step, locked = 0). The
two set inverters in front of the replica latch are gone, the latch's input loading half as
they did, which moves det_clk 55 ps earlier (pulse bench at tt, det_delay_pw1_ps 458.0 to
402.6). The replica is still a fitted full-swing delay.

2.20 Lowest setting above 400 MHz at ss_fastrc
----------------------------------------------

At the crossed corner ss_fastrc (ss devices, 1.71 V, 125 C, low resistors and capacitors)
the whole core on the present schematics, free-running with inj_en low at trim 0, band 0,
code 0, runs above 400 MHz, so N = 8 cannot be reached there. It was seen in a free-running
run of the core, not in a recorded bench run. The bias's beta multiplier gives more current
with slow devices, heat and low resistance, and trim 0 is the least current the trim
gives. The ring bench at a930a8f, before the present current source, still reached
360.53 MHz there (schematic, doc/crossings.rst). No fix is built, and the case is listed
in signoff/pending under crossings.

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

3.6 Fine units strong against the split unit
--------------------------------------------

The fine units were steered straight onto the output and dump nodes at about 0.57 V,
while the split unit's drain sat at 0.18 V, so the fine units ran 3.5 % strong and every
carry was 1.29 mean steps with nominal devices. Every unit drain now sits below a cascode
at the split devices' current density, and all drains agree within 5 mV at tt, ss and ff.

3.7 Gaps in the 9-bit code under mismatch
-----------------------------------------

One w = 1, l = 16 device a unit mismatched by 1.2 to 1.6 %, and 20 samples at trim 4 gave
9-bit steps from -0.17 to 2.91 mean steps. Each unit is now four such devices in series,
and 20 samples at trims 0 and 7 give steps from 0.33 to 1.66 mean steps.

3.8 Carry charge from the cascoded units
----------------------------------------

With a w = 3 cascode on each unit the code-change charge rose from 2.62 to 3.61 fC at tt,
because a unit that joins the output carries its node across the step between output and
dump, and the output switches draw channel charge as they turn on. Shared cascode drains,
dummies on the output switches, a smaller dump device and a 4-unit bleed bring it to 2.20,
3.07 and 1.89 fC at tt, ss and ff.

3.9 Slow idac start with the matched DAC
----------------------------------------

The matched DAC puts about 8,700 um2 of gate on ib_dac, four times the old load. From a
20 ns supply ramp, idac comes within 5 % of its final value only after 5.8 to 9.4 us at
tt, ss and ff and at -40 and 125 C (bias bench), against the logic's bias wait of 10 us
and a lock time of 10 us. The line's capacitance grows from about 13 pF at low voltage to
about 55 pF near its final value, and its tail time constant is about 1 us. Mended by the
bias's start driver (3.14).

3.10 Start-up boost with a drifting cut-off
-------------------------------------------

A boost that compared sense devices on ib_dac with a divided copy of the trimmed source
was tried and removed. Sense units built like the DAC's lagged their gate by about 0.3 us
and the line overshot, and short-channel sense devices drifted 12 to 15 % against the DAC
diode between -40 and 125 C, so no divider held the cut-off between 0.90 and 0.98 of the
final current at both ends. A boost needs a sense that tracks the DAC diode over
temperature, or a cut-off timed by the bias itself.

3.11 Trapezoidal ringing in the bias bench
------------------------------------------

At ff and -40 C the ammeter currents of the bias bench rang at two time steps (+-5 %,
20 ns period), so ib_dac and ib_pulse looked unsettled to the end of the run. The bias
bench now integrates with Gear.

3.12 Carry charge from the pedestal
-----------------------------------

With the pedestal steered through XMO, the clean sign-off run gave a carry charge of
3.99 fC at ss (code 448 to 447) against the project's 3.5 fC. The pedestal's sixteen
units widen the step between nout and ndump at high codes, because nout then carries
80 units against the dump's few. The pedestal now goes straight into idac, and the glitch
bench loads idac with the ring's present mirror input and its 23 output gates in place of
the old w = 4 diode. The dac_glitch bench then gives 1.90, 3.15 and 1.86 fC at tt, ss and
ff (schematic). The pedestal into idac with the old load gave 3.29 fC at ss, and the new
load with the pedestal through XMO 3.93 fC.

3.13 DAC not monotonic at ss with low resistors
-----------------------------------------------

At the crossed corner ss_fastrc (ss devices, 1.71 V, 125 C, low resistors) the DAC bench
on nominal devices (a930a8f, doc/crossings.rst) gave a step of -3.787 mean steps from code
255 to 256 at trim 7, where the most significant bit takes over, and 4.951 mean steps from
code 0 to 1, against the project's 0.01 and 2. Its full-scale idac there is 29.6 uA, the
highest of any corner and trim run. Trim 0 at the same corner and every other corner keep
their steps between 0.365 and 1.612 mean steps. The cause has not been found yet, and the
case is listed in signoff/pending under crossings.

3.14 Start driver for the DAC's gate line
-----------------------------------------

While boost is high over the bias wait, an amplifier holds ib_dac at the voltage of a
small fast replica of the DAC's input diode, fed by its own trimmed copy of ib_dac. The
replica runs at the DAC diode's current density in four-device stacks of l = 8, which
track the DAC's l = 16 stacks within 0.5 to 2.4 % from -40 to 125 C at every corner, with
a quarter of the delay. The DAC's own diode keeps ib_dac throughout, and with boost low
the replica, its kick and the amplifier carry no current. The bias bench gives 1.08 to
1.67 us at tt, ss and ff, -40 and 125 C (schematic), against 5.73 to 9.35 us before.
Several tries came first:

- A native follower around the DAC's own diode relaxation-oscillated at 50 to 660 mV at
  ss, -40 C and at ff, 125 C, because the native's current spans decades over its Vgs
  spread and the l = 64 stacks lag their gate by about 0.3 us.
- The same follower with a 50 kOhm source resistor was stable, but its drop took ib_dac to
  1.55 V and the line settled 30 mV low.
- A replica inside the DAC, with ib_dac switched into it, left the line 30 to 70 mV below
  the replica, because the DAC's diode then drew its current through the amplifier.
- A regular-Vt PMOS mirror in the amplifier left its input device 0.16 V at ss and -40 C
  (6 to 11 mV of offset), so the mirror is low-Vt.
- A low-Vt cut-off on the replica's kick stayed on at 125 C and raised idac 8 % at ff.
- Replica stacks of l = 4 ran 10 to 20 % off at -40 C, and single l = 16 devices 3 to 12 %.

3.15 Glitch charge swamped at the idac port
-------------------------------------------

With the real current source on idac, the charge read at the idac port was 16.6 to
32.6 fC, the step being swamped by the charge of the 24 mirror gates. The glitch bench now
reads the charge in the rail's current and divides it by the source's gain, which the
same run measures between its first and last settled holds (about 15.5).

3.16 Bias noise through the ring's current mirrors
--------------------------------------------------

The noise budget put the bias core's share of the free-running phase noise at 1 MHz 19.4,
19.4 and 18.6 dB above the ring's own devices at tt, ss and ff, against the
specification's 10 dB under (scratch runs of the model bench's ring noise on the circuits
of 6097c96, schematic, at the bench's centred codes: trim 6 band 4 code 81, trim 7 band 4
code 165 and trim 5 band 3 code 174). The largest sources are the beta multiplier's
devices XMN1, XMP1, XMP2, XMN2 and XR1, then the ib_ring sink's units.

The DAC's gate line had no filter, and a current on ib_dac reached idac only 12 to 15 dB
down at 1 MHz. Every DAC device but the input diode and its cascode now takes a line
filtered from ib_dac by a high-resistance poly resistor of l = 200 (1.25 to 1.70 MOhm)
against the units' own gate capacitance, at about 4 kHz, and the same transfer is 51 to 56
dB down. With the cascodes left on ib_dac the filter gained only 4 dB, because their
sources drove the stacks' upper devices, whose channel capacitance coupled ib_dac onto the
filtered line. A settle-driven low-Vt switch with a half-size dummy bypasses the filter
through the bias wait and trim search. A regular-Vt switch was off at ss and -40 C (Vgs of
0.86 V against a threshold of 0.97 V), and the bias bench then read 8.6 us.

The share did not move (19.5 dB above at ss and 18.6 dB at ff, scratch runs with the
filter at the same codes), because the core's noise reaches the rail through ib_ring. The
current source filters only the lower halves of its output devices, and the upper halves
on the ib_ring node keep a large part of the gate's control, so a current on ib_ring
reaches the rail only 4.3 dB down at 1 MHz. With the upper halves (XMOR2) on the filtered
line as well, in scratch runs only, that transfer is 49.6 dB down and the bias core's
share falls to 25.1, 26.5 and 24.0 dB under the ring's own at tt, ss and ff (at tt and ff
with a first, regular-Vt bypass switch, which is off in these runs and gave the same 26.5
dB at ss). Without the DAC's filter the same change leaves the share only 3.2 dB under at
ss, so both are needed. The same decks read the free-running ring 0.13 % fast at ss and
0.22 % slow at ff, which is the held start kick of 2.14, so the current source's change is
still open.

The filter keeps the DAC's rows (single-corner runs of the benches with the filter, tt, ss
and ff, schematic). The bias bench reads 1.09 to 1.70 us from the supply ramp to the last
output within 5 %, against 1.08 to 1.68 us in the CI run of 6097c96, the glitch bench
reads 1.50 to 2.32 fC, and the DAC bench's 9-bit steps over 20 samples at trims 0 and 7
lie between 0.13 and 1.58 mean steps. The settle edge moves idac by -0.005 to -0.008 % and
the rail current by less than 0.003 % at code 511, tt, ss and ff (scratch deck of the
bias, DAC and current source with the rail held at 0.9 V and the current source's settle
held low). At ss and 125 C the switch's junction leakage leaves 0.3 mV across the
resistor, which moves the rail current by -0.05 % over about 100 us after settle falls.

The filter was taken out again before it landed. The bench decks hold settle high for only
20 ns after the ring's start, and the filtered line then kept the start's kick, as the
current source's did in 2.14. In the clean CI run of 7207dde the centring runs at ss read
800.93 MHz at code 168 and 800.94 MHz at code 171, where three codes move the ring by about
1 MHz, so the model and ripple benches stopped at ss. The filter needs the same change to
the decks' start as the upper halves above, and both wait for it.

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

4.8 Injection strength set by the wrong supply
----------------------------------------------

With the first switch, beta at 800 MHz and pw 1 was 0.72 at ff and far higher at ss than
at tt, because the NMOS switch's gate drive is set by vdd while the ring swings to its
starved rail. The switch is now led by a 4 um low-Vt PMOS with its own well on the rail,
and the NMOS is long and weak (l = 2 um), so beta follows the rail (0.56 at tt, pw 1,
phase-step bench). ss still reads about 0.45 to 0.50 with PMOS widths of 3.5 to 4.5 um.

4.9 det_clk skew at N = 8
-------------------------

The injection null lies about 0.14 of a ring period after the pulse centre (168 ps at
800 MHz and 364 ps at 400 MHz), while det_clk's replica has one fixed full-swing delay
fitted at 800 MHz. At N = 8 det_clk therefore comes 183 ps (tt) and 214 ps (ff) before the
divider's edge of a ring at the null, against a budget of 10 ps. This is open: the replica
must follow the ring's starved edge on the ring's own rail, or carry a trim set at
calibration.

4.10 det_clk replica on the ring's rail
---------------------------------------

A replica whose last stage ran from the ring's rail was tried and not kept. The set
inverters were removed, and the latch's output stage became a low-Vt PMOS on the rail
(w = 2, then 4) with an NMOS pull-down, so copy_p1 swung to the rail as the ring's p1
does. Runs of the phase-step deck with det_clk and the replica's nodes saved gave the
skews below (schematic, N = 16, 800 MHz, pw 1, idac mirror gain 21 for w = 2 and 23 for the
other new rows).

.. list-table::
   :header-rows: 1

   * - Replica
     - Skew tt, ss, ff (ps)
     - beta tt, ss, ff
   * - full-swing latch (loop bench, earlier session)
     - 22.9, 57.8, -13.0
     - 0.571, 0.505, 0.511
   * - rail stage, w = 2
     - 23.4, 59.3, 8.4
     - 0.558, 0.421, 0.610
   * - rail stage, w = 4
     - -13.9, 19.9, -33.6
     - 0.585, 0.390, 0.602
   * - the same stage from vdd (ss only)
     - 3.9 at ss
     - 0.498 at ss

The spread between ss and ff fell from 71 to 53 ps, but the stage draws its load's charge
from the rail just after each pulse, and at ss that cut beta from 0.50 to 0.39 and moved
the null 33 ps later. The null itself stays within 195 to 204 ps of the pulse centre at
every corner, while copy_p1 moves from 77 ps (ff) to 114 ps (ss) after it, because the NAND
of the latch and the stage's own full-swing input still set most of its delay. A replica
that follows the null needs its own rail, fed by a copy of the header, or a trim set at
calibration. This stays open with the rows detector_skew and loop_static_error.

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

5.4 Buffer duty high on the ring's swing
----------------------------------------

Driven by the real ring, which swings from 0 to about 1.2 to 1.4 V, the buffer read 60.0 %
at ss in band 7, because each input inverter switched at its own threshold. Equal input
devices and a cross-coupled pair four times stronger centre it, and a 9 um output PMOS
keeps the fast cold case at 46 %. That buffer read 49.0 to 52.9 % at tt, ss and ff and at
-40 and 125 C, at band 0 code 0 and band 7 code 511, before the ring moved to low-Vt NMOS
(5.8 gives the present figures).

5.5 Tap sampler kept its last decision
--------------------------------------

The first tap sampler was precharged only during part of the pulse, through 0.5 um
devices. At ss its outputs reached only 0.8 V, so its latch started tilted towards the old
tap, and a tapp crossing 150 ps after the pulse end was counted on tapn. The sample now
falls three gates after load rises, and the precharge devices are 1 um wide.

5.6 Tap decision too slow under its load
----------------------------------------

With the latch and the clock gate on its outputs (about 13 fF), the sampler needed about
90 ps of stable input, and the old tap's enable fell close to that tap's next rise at
800 MHz. Only small skewed inverters now load the sampler, and each side's decision ends the
other tap's enable directly, 115 ps after the sample at tt.

5.7 Extra clock edge at a change of tap
---------------------------------------

A plain multiplexer on the taps gave an extra clock edge when the selection changed while
the new tap was high. Each tap's enable now rises only while that tap is low.

5.8 Divider bench load pulses at 9 V
------------------------------------

The bench built its load waveform from vector(n), which holds 0 to n - 1 in ngspice, so
the first pulse swung to 9 V and no reload happened, while the speed search still passed
because a free-running count gives evenly spaced edges. The waveform now starts from
0 * vector(n).

5.8 Buffer stuck on the low rail at ff
--------------------------------------

With the ring on low-Vt NMOS its output peaks at 0.94 V at ff, -40 C, band 0, while the
buffer's equal 1 um standard-Vt input devices with their 0.84 um cross pair tripped near
0.9 V on the 1.89 V supply, so a1 stayed under 0.2 V and clk_out never switched (buffer
bench at ff in the clean CI run of 4b9c0de). The input NMOS is now low Vt and 2.5 um under
a 1.2 um PMOS, the cross pair a 1 um NMOS and a minimum PMOS, and the second stage 2.2 um
NMOS under 2.7 um PMOS. The buffer bench then read 49.4 to 53.7 % at tt, ss and ff and at
-40 and 125 C, at both band ends, and the ring ran 0.6 % slower at band 0 and 1.2 % at
band 7 for the new input load (scratch runs at the same trim).

5.9 Skewed buffer inputs tried
------------------------------

A 2 um low-Vt input NMOS under a 0.42 um PMOS with a 1 um and 0.42 um cross pair switched
everywhere but read 41.3 to 48.3 %, because a1 rose late through the weak pull-up. A cross
pair of 1 um both ways never flipped a 0.8 V swing at ss, -40 C and ff, 125 C (scratch
deck), because the input NMOS could not pull a1 down against the fully-on cross PMOS.
Without the cross NMOS the duty was 63 to 67 % at a 0.8 V swing, and a 0.7 um cross PMOS as
the pull-up gave 43.7 % at ss, -40 C, band 7. The pull-up is now the 1.2 um input PMOS.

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

6.6 No operating point at ss with the ring held apart
-----------------------------------------------------

At ss (1.71 V, 125 C) the operating point with the ring's first stage held apart by .ic
does not converge: gmin and source stepping fail, ngspice falls back to a transient
operating point, and the first free run of the loop bench passes its 20-minute limit. A
.nodeset start converges there but leaves the ring's start time uncertain (6.4). The loop
bench now starts every transistor ring from a plain operating point with a current kick of
200 uA for 200 ps into outp, and runs through at ss (547 MHz free-running at trim 4, band 4,
code 126, first edge at 1.05 ns).

6.7 Injection strength read from an unsettled start
---------------------------------------------------

The loop bench's fit read beta = 0.62 at tt from a 100 ps step taken after six cycles.
Runs at the same codes with steps of 20, 50 and 200 ps and a longer run-in showed that the
error before the step was still 14 ps from its settled value, and that the ratio of
successive changes after the step gives beta of about 0.40 for small errors, 0.46 at 60 ps
and 0.3 to 0.5 at 200 ps. The phase-step bench now centres the fine code in its own deck,
steps by 25 ps and takes beta from the ratio of changes after the step, which needs no
settled start.

6.8 Whole transistor loop in a limit cycle
------------------------------------------

In the whole transistor loop at tt the code did not settle into a dither of a few codes.
It follows a triangle between codes 210 and 216 with a period of 22 reference cycles
(doc/loop_full.rst). A bang-bang model of the loop with beta of 0.40 and half-code steps
gives that span and period only with about three reference cycles of delay between a code
change and the ring's frequency, which the behavioural ring of the settling run lacks.
A free run with a 16-code step at tt then showed that delay. The ring's frequency followed
the code with a time constant of about 36 ns, set by the 1.6 pF of gate on the idac mirror
(w=4 l=2, 18 outputs) against the gm of its diode. The mirror is now w=1 l=0.5 with
w=2.8 l=0.35 cascodes (see 7.2 for low codes), and the loop bench's tracking run at tt
(build/s_loop_tt, commit a095424) held a code span of 4 with a natural-edge drift of 2.3 ps
over its 32-cycle window.

6.9 Aim run started the ring late
---------------------------------

The run that finds where the ring's rising edges fall was made with inj_en low, which
moves the first stage's operating point (p1 and n1 at 0.72 V against 0.14 V), so its ring
started 1 ns later than in the run it aimed, and the N = 8 phase step held half a cycle
off. The aim run now keeps inj_en as in the run it aims.

6.10 Bias off at the co-simulation operating point
--------------------------------------------------

With the logic in the transistor run, the bridges gave 0 on every control bit at the
operating point, so the bias took 100 to 150 ns to start and the kick met a dead ring. The
preset word is now held, through inverters, from the operating point until inj_en rises.

6.11 Behavioural ring fast away from band 4
-------------------------------------------

The behavioural ring's frequency was fitted at the preset band and then scaled by
1.12^(band - 4) again, so at ss (band 6) the settling run showed 19 to 20 edges a period.
The preset band is now the behavioural ring's reference band.

6.12 Preset code on a rail
--------------------------

At N = 8 and ss the band estimate was one too high and the preset search ended at code 0,
where the ring slipped. The search now moves one band when the code reaches a rail.

6.13 Injection strength read away from the null
-----------------------------------------------

The phase-step run stepped the reference at the preset code, which the preset search
finds with free runs at 50 time steps a cycle. The step run takes 100, which moves the ring
about 0.2 % at tt, so the ring drifted about 40 ps a reference period and settled far from
the injection's null. There the shorted stage corrects weakly on one side, and the run
read beta = 0.33 at tt, while the tracking run, held at the null by the logic, moved
68 ps on the first pulse after its 100 ps step. Steps of +-25 and +-100 ps at the preset
code (scratch runs at tt, trim 7, band 4, code 213) showed the natural edge settling 54 ps
after the pulse centre and a correction of 4 ps a pulse once the error fell below the
centre. The phase-step run now centres the fine code in its own deck first, to a drift of
at most 6 ps a period. At tt, pw 1 it then moved the code from 213 to 208 and read
beta = 0.571 with the null 158.7 ps after the pulse centre.

6.14 No first response at ff
----------------------------

At ff the tracking run (loop bench at 379c1a9, schematic) holds 16 edges a period and settles from
both crossings, but its first response to the 100 ps reference step is -0.34 of beta x
step, so locked = 0. Before the step the injected tapp edge sits 131 to 151 ps after the
pulse centre and drifts 20 ps over the last four cycles. After the step it lies only 31 ps
after the new centre, and the first pulse moves it by -0.2 ps; the next pulses move it by
44, 33 and 24 ps, and the loop follows the step from there. The pulse then meets the first
stage while it is crossing, where shorting p1 to n1 hardly changes the crossing time, so
the injection's response has a dead zone on its early side at ff. tt (1.23) and ss (1.08)
pass. This is open: a wider pulse at ff (beta 0.64 at pw 2) or a switch that acts on the
crossing's early side is needed.

6.15 Ring gain fitted from one free run
---------------------------------------

With the idac mirror at gain 23, the preset search at tt found trim 7's centre (band 4,
code 126) already within its tolerance of 800 MHz, so it made one free run at the final
trim and band. The settling run's ring gain needs a slope from at least two currents, and
the loop bench stopped with "the search left fewer than two currents to fit the ring's
gain" (loop bench at 379c1a9, tt). The bench now makes one more free run 32 codes away
when the search left a single point, and the tt run then locked.

6.16 Injection reach at ff
--------------------------

A 100 ps step is large against the injection's reach. Scratch runs of the phase-step
deck at ff (trim 6, band 3, code 164, fixed codes, centred, 100 steps a ring cycle, on
the design of 1d5b546) stepped the reference by 100 ps from a ring held at its null. The
first pulse moved the edge by the amounts below, with beta from the usual 25 ps step of
the same deck.

.. list-table::
   :header-rows: 1

   * - Injection switch and pulse
     - beta, ff
     - First response, ff
     - Share of beta x step
   * - as built (nfet 0.42 / 2, pfet 4 / 0.35)
     - 0.498
     - 32.7 ps
     - 0.66
   * - nfet length 1.4 um
     - 0.587
     - 39.1 ps
     - 0.67
   * - nfet length 1 um
     - 0.625
     - 45.9 ps
     - 0.73
   * - nfet length 0.7 um
     - 0.666
     - 52.9 ps
     - 0.79
   * - pfet width 6 um
     - not run
     - 54.3 ps
     -
   * - width mirror 12:1 (pulse 182 ps)
     - not run
     - 34.6 ps
     -

With the nfet at 1 um, beta was 0.590 at tt and 0.523 at ss, inside 0.5 to 0.65 at every
corner, and the loop bench was run on it (a930a8f). tt locked with a static error of
40.1 ps and a skew of 14.1 ps. ss settled with a code span of 5 against the bench's 4
(dither 1.32 codes rms against 1.05), because a stronger injection needs a larger code
offset for the same phase error, and locked = 0. ff again had no first response (-0.45 of
beta x step): the static error was -41.5 ps, the dither had the ring 39 ps a period fast
at the step, and the step put the natural edge 166 ps before the null. The correction
there was 21 ps, against 45 to 50 ps at 80 to 135 ps of error, so the injection's
correction peaks near 100 ps of error and falls off beyond it.

The saturation is on the early side only. The same deck stepped the other way (-100 ps,
the edge late against the null) gave -49.0 ps on the first pulse as built (0.98 of beta x
step), -58.4 ps with the pfet at 6 um and -50.9 ps with the 182 ps pulse. An early edge
crosses while the switch is on, and the switch must then overcome the stage's own drive.
The bench's step makes the edge early, so the loop's own static error decides how far
into the weak side it lands (tt +55 ps and ss +106 ps start on the late side).

The switch alone does not bring the edge inside the reach without beta above 0.65 at ff,
and it cost the ss lock, so the change was reverted. The ff check needs the static error
near zero, which is the det_clk skew of L9 (4.9, 4.10), so that the step lands within
about 100 ps of the null.

6.17 Narrow pulse at N = 8
--------------------------

The N = 8 loop bench ran with pw 1, the width chosen for 800 MHz, and at ss and ff its ring
slipped to 9 edges in some periods (loop8 bench at 379c1a9). At 400 MHz the same pulse
covers half the share of a ring period. Phase-step runs of the loop's deck (scratch runs
at cca5354, fixed codes centred for the ratio, 25 ps step) gave the strengths
below.

.. list-table::
   :header-rows: 1

   * - Ratio and pw
     - tt
     - ss
     - ff
   * - N = 16, pw 1 (loop bench at 379c1a9)
     - 0.554
     - 0.496
     - 0.498
   * - N = 12, pw 1
     - 0.502
     - 0.483
     - 0.512
   * - N = 12, pw 2
     - 0.620
     - 0.488
     - 0.637
   * - N = 8, pw 1
     - 0.400
     - 0.580
     - 0.384
   * - N = 8, pw 2
     - 0.547
     - 0.640
     - 0.511
   * - N = 8, pw 3
     - 0.667
     - 0.658
     - 0.616

The benches now take pw 2 for ratios 8 to 12 and pw 1 for 13 to 16, and software sets
CTRL.pw the same way. pw 2 holds 0.5 to 0.65 at N = 8 at every corner. N = 12 stays
near 0.49 at ss with either width, and pw 0 and pw 3 have no ratio range. The N = 8 loop
bench with pw 2 (e429e0d) still slips to 9 edges in some periods at every corner, because
det_clk comes 138 to 187 ps early there (4.9) and the loop then holds the natural edge
beyond the injection's reach.

6.18 No first response at tt on the low-Vt ring
-----------------------------------------------

On the ring with low-Vt NMOS, the rail-fed wells and the present current source, the loop
bench at tt (scratch run of the loop bench on the tree of 6097c96, schematic) settles
(code span 1), tracks with 16 edges a period, a drift of 2.0 ps and a static error of
36.5 ps with det_clk's skew at 10.1 ps, but the first response to the 100 ps step is
-0.34 of beta x step, so locked = 0 and the row lock_typical is open. This is the dead
zone of 6.14, now at tt: with the edge 136 ps from the null after the step the first pulse
lands where shorting the stage hardly moves the crossing. Before det_clk moved earlier
(2.19) the same run read 66 ps of static error and -0.38. A measured correction curve in
the model and an injection that acts on the crossing's early side are the next steps.

6.19 Injection correction curve without a dead zone
---------------------------------------------------

The correction that one pulse makes was measured against the error it meets, in the
phase-step run's deck at N = 16, pw 1 (fixed codes centred for the ratio, 100 steps a ring
cycle). The reference was stepped by 25, 60, 100 and 150 ps and each step was undone six
pulses later, so every size gives one point on each side of the null. The runs were
scratch runs on the tree of 5d571ad, schematic, at tt (trim 6, band 4, code 81) and ff
(trim 5, band 3, code 174). The table below gives the first pulse after each step. The
error is the natural edge against the curve's own zero, which lies 119.0 ps after the pulse
centre at tt (119.5 ps from the phase-step run) and 115.5 ps at ff, and the move is positive
when the pulse makes the edge later.

.. list-table::
   :header-rows: 1

   * - Reference step
     - Error, tt
     - Move, tt
     - Error, ff
     - Move, ff
   * - +25 ps
     - -25.9 ps
     - +10.7 ps
     - -34.1 ps
     - +11.3 ps
   * - -25 ps
     - +23.4 ps
     - -10.2 ps
     - +14.1 ps
     - -5.2 ps
   * - +60 ps
     - -59.5 ps
     - +20.9 ps
     - -66.7 ps
     - +20.0 ps
   * - -60 ps
     - +56.9 ps
     - -21.2 ps
     - +45.2 ps
     - -18.1 ps
   * - +100 ps
     - -97.9 ps
     - +29.8 ps
     - -105.0 ps
     - +28.5 ps
   * - -100 ps
     - +93.9 ps
     - -27.1 ps
     - +78.9 ps
     - -26.9 ps
   * - +150 ps
     - -145.7 ps
     - +36.5 ps
     - -153.4 ps
     - +33.1 ps
   * - -150 ps
     - +138.0 ps
     - -31.5 ps
     - +119.0 ps
     - -34.3 ps

On the present ring the curve restores on both sides at both corners out to 150 ps. The
share of the error removed falls from about 0.42 at 25 ps to 0.24 at 150 ps at tt, and
from about 0.35 to 0.25 at ff. The two sides agree within 0.02 at tt, and the late side is
up to 0.10 stronger at ff. The bench's step of +100 ps makes the edge early, and at tt the
first pulse then moves it by 0.73 of beta x step. The dead zone of 6.14 and 6.16 was seen on earlier rings and is not present
here, so neither the det_clk delay, the pulse width nor the pulse's shape needs to move
for the step to land on a restoring part of the curve. The phase-step script's
correction_curve reads the curve from any run's edges.

6.20 First response read in the tracking run's acquisition
----------------------------------------------------------

The loop bench at tt was run again (scratch run on the tree of 5d571ad, schematic) and gave
the figures of 6.18 to the last digit (static error 36.53 ps, drift 2.02 ps, first response
-13.8 ps, -0.336 of beta x step). Its tracking run had not locked before the step. It
starts from the settled code in the coarse gear, and the code runs a triangle from 78 to 82
with a period of 18 reference cycles, in which the natural-edge error swings from -6 to
+75 ps against the null. Lock rises at cycle 36, two cycles before the step at cycle 38, so
the 32-cycle window before the step lies almost wholly in the triangle. The static error of
36.5 ps is the triangle's mean, and the window passes as stationary only because it holds
close to two of its periods. Once locked, the error settles at +9.9 ps (longer runs below).

The step came at the bottom of the triangle, with the error at -2.1 ps. The first pulse met
-106.0 ps and moved the edge 31.4 ps later, as 6.19 gives, but the verdict takes the
injected edge against its mean over the window, which the triangle puts 23.9 ps later than
the edge at the last pulse before the step. The step of 6.18 therefore left the edge 106 ps
early, not 136 ps. Scratch tracking runs of the same deck (codes of the run above, step 5
and 9 cycles later) show the effect of the window.

.. list-table::
   :header-rows: 1

   * - Step at cycle
     - Verdict, 32-cycle window
     - Injected edge, 8 cycles before the step
     - Free-running line, 8 cycles before the step
   * - 38 (bench)
     - -0.336
     - not locked
     - not locked
   * - 43
     - 0.137
     - 0.545
     - 0.873
   * - 47
     - 0.279
     - 0.532
     - 0.850

Read from the 8 cycles before the step, which lie at or after lock, the share is inside
0.5 to 1.5, but only by 0.03 on the injected edge. That edge falls during the pulse and
carries about 0.6 of the phase move that the ring's free-running line shows (21.7 ps
against 34.8 ps with the step at cycle 47), while beta is read from the free-running line.
For the row to judge the locked loop, the tracking run's window must start after lock
(cycle 36 at tt), or the run must start in the locked state. Both are changes to the loop
bench and not to the circuit. det_clk was not moved, because it shifts where the loop holds
the edge but not the triangle, and from the locked loop the step already lands on the
restoring part of the curve.

6.21 Tracking window moved after lock
------------------------------------

Following 6.20, the loop bench's tracking run at N = 16 now runs 40 cycles before its
32-cycle window, so that the window lies after lock (cycle 36 at tt) and in the gear that
the logic runs once locked, and the step comes at cycle 72. The bench prints the cycle at
which lock rose and whether the logic's lock flag was high over the whole window, and
locked needs it. The first response is read on each period's free-running line, as beta
is. Read that way from the scratch tracking runs of 6.20, the first response is 2.8, 18.7
and 24.4 ps (shares 0.07, 0.46 and 0.60) with the step at cycles 38, 43 and 47. The
tracking run is 34 cycles longer, about 11 CPU minutes a corner at tt. The figures of the
new window come from the sign-off run that follows.

6.22 Window after lock still moving
-----------------------------------

In the CI run of 7207dde at tt, lock rose at cycle 36, at the top of the coarse gear's
triangle (code 82), and the fine gear then walked down 1/16 code a decision towards where
the ring settles, near code 79. The code passed 81 and 80 in the window (cycles 40 to 72),
the natural-edge error rose from 125 to 155 ps after the pulse centre, and the window's
drift read 22.9 ps against the 10 ps of a stationary window. The logic now lands the fine
gear in the middle of the last coarse swing (8.21), and the window starts at cycle 64, so
that the fine gear has about 28 cycles to come from its landing to where the ring settles
(about 1.2 codes at tt, 19 decisions). A scratch run of the loop bench at tt on c81d314
(schematic) landed on code 80 at cycle 36 and read a drift of 16.0 ps, now from the fine
gear's hunting, which 8.21 describes. With the sigma-delta of 8.21 a scratch run of the
loop bench at tt on 704b39f read a drift of -3.9 ps, a static error of 29.7 ps, a first
response of 1.112 of beta x step and locked = 1. The tracking run is 24 cycles longer, and
the whole loop bench took 46.3 CPU minutes in that run.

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

7.2 Slow code steps near code 0
-------------------------------

With the small idac mirror, a 32-code step still took 22 ns to reach the ring's frequency at
code 40 at tt, against 6 ns at code 264, because the mirror's diode carries only the DAC's
current and its gm falls with the code. The preset search at tt had just moved the loop to
band 5, code 38. The DAC now steers a pedestal of sixteen units into idac at every code, and
the ib_ring mirror gives up one ninth of its current to keep the ring's currents where they
were. Code-step free runs at tt, trim 7, band 5 (scratch runs of the model bench's
code_lag) then gave 7.2 ns at code 10 and 5.6 ns at code 500. The fine range of the band
fell from 1.22 to 1.20.

8 Logic and model
=================

8.1 Logic bench stepping on the wrong clock edge
------------------------------------------------

The first cocotb run never locked. Its clock rose at 10 ns, but the bench stepped the
model at 41 ns, just after a falling edge, so div_out edges sat beside the logic's
falling-edge sample and read as 0 or 2 a period. The bench now aligns to the first rising
edge after reset.

8.2 Hold state kept over a restart
----------------------------------

A loss of lock during the 64-code average of hold mode would have carried the old sum
into the next park. It was found by reading the RTL, and both entries into tracking now
clear the average.

8.3 Self-check cases too weak to fail
-------------------------------------

The first band-hop case passed with a hop that did not restart the equal-decision count,
and the first band-search case passed with a floor comparison, because its target was
within one count. The hop case now needs lock to fall exactly 80 decisions after the hop,
and the band-search target lies 3 % below band 3's code 256.

8.4 Cold starts cut short in the model
--------------------------------------

With a limit of 60,000 cycles, the model's cold starts failed in the offset calibration,
which takes 20 windows of 2048 or 4096 cycles a band pair, 3.3 to 6.6 ms in all. The limit
is now 1,000,000 cycles.

8.5 Bias start read with trap
-----------------------------

At ss and -40 C the bias start run's ring current alternated between 30.0 and 47.7 uA at
every step, the trapezoidal rule ringing on the header branch, so no settling time could be
found. The bias start run now uses Gear integration.

8.6 Phase-step codes taken from another deck
--------------------------------------------

At tt, trim 7, band 4, code 169 ran at 800.0 MHz in the ring bench's deck but at 780.7 MHz in
the loop's deck, and the ring slipped to 15 edges in some periods. The model bench now
finds its codes with free runs of the loop's own deck and a secant.

8.7 Hold mode parked across a band hop
--------------------------------------

The model of the logic at ss parked at code 82 in band 6 after codes near 0 in band 7,
because the 64-code average spanned the hop. The next period had no div_out edge, and lock
fell. At ff it parked at 51 after codes near 183. A band hop now restarts the 64-code
mean in the RTL and the model, and the model's long run at the ss and ff figures went
from 2 losses of lock each to none.

8.8 Landing search above the divider's range
--------------------------------------------

The offset calibration's up landing search tries code 384 in the band above the one
found, which the model runs at 1.273 N fref at tt, N = 16, above the 1.25 N fref that no
search step may pass. The up search now tries code 256, then climbs in steps of 16 codes
until a count passes the target and halves its step four times, and the highest trial
over the tt, ss and ff tables fell to 1.214 N fref.

8.9 Finer tracking step once locked
------------------------------------

A bang-bang loop is fastest at small amplitude, and the model puts the tracking bandwidth
at the ripple's 2.55 codes at 699 kHz with track_shift 3 against the project's 500 kHz. A
finer step once lock is high was tried in a scratch copy of the model (f97b53d): each
decision stepped 2^-(track_shift + G) codes while locked, at least the accumulator's 1/16,
with the equal-run limit kept at 40 codes. The runs used Parameters.nominal with beta 0.5,
a 5 ps detector offset and an 8 ns code lag, through the model bench's own
tracking_bandwidth, supply_jitter and wander functions. The table gives the figures.

.. list-table::
   :header-rows: 1

   * - Locked step
     - 16 codes, track_shift 1 (kHz)
     - 2.55 codes, track_shift 3 (kHz)
     - Supply jitter, 10 mV at 1 MHz (ps)
     - FTL wander rms (ps)
   * - as built (G = 0)
     - 448.4
     - 699.3
     - 55.0
     - 6.6
   * - G = 1
     - 224.1
     - 348.7
     - 76.8
     - 6.1
   * - G = 2 (1/8 code at track_shift 1)
     - 112.0
     - 348.7
     - 101.9
     - 3.3

The finer step meets the ripple-amplitude bandwidth, but the loop then follows the supply
ripple less, and the supply jitter rises by 40 to 85 %. At tt the model bench already reads
136 ps against the specification's 150 ps (379c1a9), so either gear would break a binding
row to meet a project one. The logic kept its single step then. With the current source
saturated and the ring's pushing at 44 to 73 MHz/V (ring bench, b91d950), the fine gear
is built at 1/16 code (8.12).


8.10 Hold parked a ring out of the injection range
--------------------------------------------------

A logic bench case pushed the model's ring 5 % fast while the code was parked. Tracking
resumed after 16 equal decisions, but lock stayed high for the 3000 cycles checked. Hold
took the mean of the next 64 codes while the code slewed and parked again, which cleared
the equal run before it reached the 80 decisions of the injection range, so the logic
cycled between tracking and parks with the code walking down. A run of 16 or more equal
decisions now restarts the 64-code mean in the RTL and the model, and the same case lost
lock 79 cycles after the park ended and locked again from the cold start.

8.11 Lock dropped as it rose in a slew
-------------------------------------

Counting every step of a run toward the reach, those taken before lock rose included,
dropped lock at the moment it rose during a slew (210 sixteenths moved against 48). The
count now runs at all times in tracking, a decision only qualifies lock while its run is
inside the reach, and the rise of lock clears the count.

8.12 Fine gear of 1/8 code too coarse
-------------------------------------

The model put the tracking bandwidth of a 1/8-code fine gear at 702 kHz at the ripple's
2.55 codes and 597 kHz at 3 codes, against 500 kHz, and its 1 MHz ripple at the reset
reach of 3 codes dropped lock: half a ripple period is 25 decisions, 3.125 codes. A
bang-bang loop's bandwidth is about 2 s fref / (pi^2 0.707 A) for a step s at amplitude A,
so the step must halve. lock_shift is now three bits with a reset value of 4, 1/16 code,
which the model put at 335 and 296 kHz and 93 ps of supply jitter (nominal parameters).

8.13 Coarse limit cycle past the reach after a hop
--------------------------------------------------

A -40 to 125 C ramp in the cocotb bench lost lock 24 cycles after a correct hop at 82 C:
the coarse gear's own limit cycle ran 7 equal decisions, 3.5 codes at half a code, past
the reach of 3 codes, while the ring's phase error stayed within 20 ps. Ending the coarse
gear at the first alternation after the hop was tried and dropped: a ring slipping after a
hop 28 codes off alternates at once, so the fine gear then took 448 decisions to pull in
and the landing was learned 28 codes off. The coarse gear now lasts until the landing is
learned, and its runs are held to twice the reach, since its limit cycle swings the code
about 1.75 codes either side of the ring's own setting.

8.14 Cold starts lost just after lock
-------------------------------------

The model's cold starts failed 43 of 576 times at tt: the code search leaves the code up
to about 6 codes off, lock rose while the coarse gear still slewed, and the first run in
the fine gear passed the reach. The lock qualification of 8.11 removed the failures in
the model (0 of 576 at the nominal parameters).

8.15 Noise vectors not matched
------------------------------

In the model bench's large .noise deck ngspice names each device's output noise
onoise.DEV with .id and .1overf parts, so the first sum of the grouped shares missed them.
Both separators are now taken, and the groups must add up to ngspice's total within 2 %.

8.16 A ramp's push undone in one step
-------------------------------------

The cocotb ramp case first undid its 130-code push of the ring in one step, which caused
misses and a loss of lock from the divider count. The push is now undone over 10,000
cycles.

8.17 Lock on a slipping ring's sawtooth
--------------------------------------

With the measured parameters the model's cold starts failed 75 of 576 times at tt (80 at
ss, 81 at ff; the clean CI run of 4b9c0de). A ring left 1 % off by the search slips
through the injection, the divider's reload keeps one edge a period, and the decisions
form a sawtooth of runs of four or five broken by one opposite decision, each run inside
the reach. Lock rose within 32 such decisions, 6 to 8 MHz off at 800 MHz, and the first
fine run passed the reach. Lock now rises only at a turn of the decisions and with the code
within the reach of where the lock window began. The model, rerun on the measured
parameters of that run, then failed no cold start at tt, ss or ff.

8.18 Tracking figures taken in the ring's start-up
--------------------------------------------------

The ripple and wander figures start from preset codes with the bias wait cut to one cycle,
so the measured start-up of the ring's current, including the dip of 1.4 % when boost
falls, fell inside the measurement and the loop dropped lock, at tt and ss for the ripple
and at every corner for the wander. These runs measure tracking, so they now start with
the ring's current settled. The wander figure of the coarse gear ran with the fine gear's
reach; it now runs with the loss-of-lock rule idle and says so.

8.19 Lock lost at the first hop late in a ramp
----------------------------------------------

In the model's long runs (10 ms from -40 to 125 C, and back at N = 8) each run loses lock
once, at its one band hop: the landing learned at the cold start's temperature sits about
11 codes off at the hop's temperature (tt), the ring slips, and the coarse run passes twice
the reach. The loss of lock is the rule working on a real slip. A landing that follows the
temperature between hops is not built, so the row long_run stays open.

8.20 Rail kicks walked onto an edge at tt
-----------------------------------------

The model bench stopped at tt in its ring noise run (CI run of 6097c96, and again in
``signoff sim`` of the model bench at tt on 5d571ad), because the last rail kick, at
345.4 ns, lay more than a period after the edge before it. Each 10 fC rail kick advances
the low-Vt ring's later edges by 9.5 to 9.9 ps, 0.8 % of the period. All eight kicks had
the same sign, so each one came 0.008 of a cycle later than planned. Together with the
node kicks' own advance of 0.013 of a cycle, this put the last kick, planned at 0.94 of
the cycle, 9.8 ps after the next edge, inside the 10 ps in which an edge still counts as
after the kick. At ss the same kick came 8.2 ps before an edge. The rail kicks now
alternate in sign, so the walk stays within one kick's shift. The last kick then lies
53 ps from an edge at tt and 55 ps at ss. The shifts of the two signs agree within 2 %, so
the charge stays at 10 fC. The rail's sensitivity at ss rose by 1.8 % (scratch runs of the
noise decks, schematic, trim 6 band 4 code 81 at tt and trim 7 band 4 code 165 at ss).

8.21 Fine gear hunting a code either side
----------------------------------------

With the landing in the middle of the last swing (lock's rise takes the mean of the
accumulator at this turn and the one before), a scratch run of the loop bench at tt on
c81d314 (schematic) landed on code 80, but the natural-edge error still moved 16.0 ps over
the window. The DAC took the rounded code, so a step of 1/16 code moved the ring only when
the rounding changed. At code 80 the corrected edge fell within 0.2 ps of the detector's
threshold, so the decisions kept their sign while the accumulator walked through the
whole code, and the loop hunted between 79 and 81 in runs of 16 to 22 equal decisions, a
period of about 44 reference cycles. The natural-edge error swung from 133 ps at code 81 to
180 ps at code 79 after the pulse centre. The model put the same quantization at 6.4 ps
rms of wander at tt (CI run of 7207dde). In the fine gear the DAC now takes a first-order
sigma-delta of the accumulator's four fraction bits, one cycle behind it, so the ring's
mean frequency follows the accumulator to 1/16 code. The coarse gear, the hops and the
rails still use the rounded code. The scratch run of the loop bench at tt on 704b39f then
dithered the DAC between codes 79 and 80 (mean 79.50) with the natural-edge error
stationary (drift -3.9 ps) and locked = 1, and the model bench at tt on the same tree put
the fine gear's wander at 4.0 ps rms. Its coarse-gear wander figure, which the model
bench takes with lock_shift set to track_shift and so with the sigma-delta on, rose from
19.2 to 32.3 ps.

9 Ripple bench
==============

The runs in this section were made at commit ec178dc, before the idac mirror's gain was
raised to 23 and the pedestal was moved into idac. Their figures are from the schematic,
except those named as the model's.

9.1 Supply pushing read low at 40 steps a cycle
-----------------------------------------------

The ripple bench first took its supply pushing from free runs at the ripple run's 40 steps
a ring cycle and read 207.7 MHz/V at tt (trim 7, band 4, code 215). The same deck at 100
steps gave 226.8 MHz/V at code 208 and 230.7 MHz/V at code 215. At 40 steps a free ring
away from 800 MHz walks across the time steps, and at 797.6 MHz its period wandered by up
to 0.3 % in a five-cycle pattern, while a ring locked at 800 MHz keeps its edges at one
place on the step grid. The pushing runs now take the phase-step run's 100 steps. The ripple
run keeps 40 steps, because its clk_out sideband at tt (41.43 ps) came within 1.3 % of the
same run at 100 steps (41.95 ps). At 32 steps the ring slipped three times in the same run,
so the bench keeps 40.

9.2 Injection weaker for large errors
-------------------------------------

At tt the ripple moves the natural edge by 55 ps peak, about twice the phase-step run's
25 ps step. The model, with beta = 0.571 and Kpush = 230.7 MHz/V, gives a sideband of
34.7 ps against 41.4 ps on transistors (model_error_pct -16.2). The drift a period agrees
(27.3 ps in the ripple run, 28.8 ps from Kpush), so the difference lies in the injection.
Reference steps of +60 and -60 ps in the phase-step run's deck (scratch runs at tt, code
208, 100 steps) removed 0.47 and 0.48 of the error on the first pulse, 0.55 at 31 ps and
0.58 to 0.61 below 15 ps, alike on both sides. The pulse's correction grows more slowly
than the error, so a linear model with the small-signal beta reads the sideband low. The
model has no saturating correction yet, and the row holds at tt with 3.8 % to spare.

9.3 Ring slips under the ripple at ss
-------------------------------------

At ss (1.71 V, 125 C, trim 7, band 6, code 198) the ring's pushing is 494.1 MHz/V, so the
5 mV peak ripple drifts it by about 62 ps a reference period, and the linear model puts
the natural edge 120 ps from its null at the peak. On transistors the correction falls off
as the error grows, the natural edge ran out to 547 ps, and the ring slipped in 3 of the
100 periods of the window (15 to 17 edges a period). The bench then gives no sideband and
fails, and ripple_check is not measured at ss. The cause is the header out of saturation
(2.5), and the supply_jitter row fails at ss for the same reason.

9.4 Ripple run not converged at ff at 40 steps
----------------------------------------------

At ff (1.89 V, -40 C, trim 6, band 4, code 66) the bench read a sideband of 10.2 ps
against the model's 13.7 ps (beta 0.511, Kpush 77.9 MHz/V), model_error_pct +34.0. The
sideband is small there, and the same run at other step counts (scratch runs, each centred
in its own deck) gave 11.0 ps at 64 steps and 12.5 ps at 100 steps, or +24 and +9 % from
the model. Cubic in place of linear edge interpolation moved none of these by more than
0.1 ps, so the difference comes from the integration, not from the edge times. At tt the
40- and 100-step runs agreed within 1.3 % (9.1). The bench keeps 40 steps to stay near its
time aim, so its ff figure is not yet a converged one. A run at 100 steps takes about
22 minutes for the ripple run alone at ff, about 40 minutes for the bench.

9.5 Ripple run's clk_out window one edge short at ss
-----------------------------------------------------

With four settling cycles in place of six, the ripple bench at ss (scratch run of 0eca215)
stopped after its ripple run with "the series spans 1.00 periods of 1e+06 Hz, fewer than
one", although the ring held 16 edges in every period. The clk_out window ran from the
first to the last pulse centre of the window, and at ss clk_out's rising edges fall within
a few ps of those centres, 3 ps before the first and 7.3 ps after the last, so the window
held 799 edges and spanned one ring cycle less than the ripple period. At tt and ff the
edges fall 25 to 95 ps before the centres, which hid the fault. The window is now read from
half a ring cycle before each centre. On the waves of the tt and ff runs it takes 800 edges as
before, one ring cycle earlier, and the sideband moved by 0.008 % at tt and -0.014 % at ff.

10 Two-run form of the loop benches and the band-hop slope
=========================================================

The loop benches' transistor run started in lock (31d0a5b, then 90a4da1 to 373016e) and
the band-hop slope of the logic and model (39c2569) were built and run in scratch runs.
The tree held the loop bench of c10e26b until the third form of the run started in lock
(10.11) locked wherever that bench locks. The logic is the one of section 11, which took
the band-hop work further. The notes below record the tries.

10.1 Divider reload search found no early side at N = 8
-------------------------------------------------------

At N = 8 every trial of the reload search read 7 periods (loop8 bench, tt, scratch run).
The clock source's edge is a fifth of a period, 500 ps at N = 8, so a zero offset already
put the clock's crossing about 310 ps after the load pulse, past the decision. The search
starts a tenth of a period before the pulse ends in b69ef28.

10.2 Loaded tracking run walked the code
----------------------------------------

The first transistor runs started in lock walked the code for the whole run, every
decision early at N = 16 and late at N = 8, with no alternation (scratch runs at tt). The
loaded fraction targeted the behavioural ring's settled frequency and the ring was aimed
at the null, but the loop balances at skew / (1 - beta) from the null, 16.8 ps at N = 16
and -154.6 ps at N = 8 with the phase-step run's skew. In 399ad26 the ring is aimed at that
balance error and the fraction loaded for the drift that holds it there, both from the
phase-step run of the same bench.

10.3 Fine-gear runs longer than a 10-cycle window
-------------------------------------------------

In the settling runs the fine gear ran 8 to 16 decisions between turns, so a window of 10
cycles that opens after the first turn cannot show two alternations on a healthy loop.
The first turn counts as the first alternation, and the window from it to the step is 12
cycles.

10.4 Loaded code followed by the ring over ten cycles
-----------------------------------------------------

With the balance aim the N = 16 run at tt still read early on every pulse while the code
fell 1.3 codes, and the natural-edge drift a period moved only 4.5 ps (scratch run). The
current mirror follows a code change over about ten reference cycles, so the aim run
taken at the preset code did not show the ring at the loaded code. In fab3b4a the tracking run is
aimed again at the loaded code whenever the load moves the DAC, and the first turn gets
sixteen pulses.

10.5 Strengths from one run scatter at ff
-----------------------------------------

The injection strengths of every pw from one settled run (model bench) agree with the
four separate decks within the scatter of the three-ratio fit, but at ff the ripple
bench's beta read 0.357 against 0.345 and its model error -21.9 % against -18.9 %
(scratch run). The ripple bench therefore keeps its own phase-step deck. A steadier fit
over the whole recovery is the remedy, and it belongs to the phase-step code shared by
the loop benches.

10.6 Cold starts lost lock on acquisition slips
-----------------------------------------------

Model cold starts at ss, N = 16, lost lock within 12 cycles of its rise (5 of 576 in the
CI run of d66cb59). The 128-cycle divider count that was running when lock rose still
held the edges that the ring slipped during acquisition, and a window is judged when lock
was high at any time in it. In 39c2569 the window restarts at lock's rise, in the logic and the
model. Replays of all 576 starts at tt and ss on the measured parameters gave 0 failures,
and the model bench at ss and ff on the new logic gave 0 (scratch runs).

10.7 First hop after calibration landed off
-------------------------------------------

In 39c2569 every reload moves by LOCKCFG.slope times the code's travel since tracking began, and
after a hop the fine gear starts from the middle of a swing wider than one code. The
slopes that the model's three-temperature tables give differ by band pair and corner
(19 to 30 below band 4 and 75 to 106 above it at tt, 14 to 154 at ff, in 1/1024 code a
code), and a slope error of 8/1024 over 250 codes of travel is already 2 codes. The reset
value of 26 suits tt's lower pairs. The model bench then met long_run at ff but still lost
lock 3 times at ss, and a tt replay lost it once with a landing 0.05 code off, where the
post-hop coarse gear's own limit cycle under the ripple ran 13 half-code decisions, past
twice the reach. A slope a band pair, a finer post-hop gear, or a bias whose temperature
slope cancels the ring's is still needed.

10.8 Run started in lock, run again on this tree
------------------------------------------------

The loop bench of 31d0a5b was brought back on top of this tree (acfecd5) and run at every
corner at N = 16 and 8 (scratch runs on a loaded machine, schematic). It locked at ss
(N = 16: static error 82.8 ps, first turn at pulse 2, first response 0.788 of beta x step,
step mismatch 16.7 %, skew 46.4 ps, spur -34.51 dBc, 40.3 CPU minutes) and at N = 8 and tt
(static error -138.4 ps, skew -99.5 ps, 29.9 CPU minutes). At N = 16 and tt it read early on
its first 19 pulses while the code fell 1.25 codes, and its window then held the first
swing of the fine gear's hunt, so it read locked = 0 with a natural-edge drift of -11.2 ps
and a first response of 0.495 (44.8 CPU minutes). Its decisions turned where the
natural-edge error crossed 30 to 37 ps, not at the 16.8 ps that skew / (1 - beta) gave.
The settling runs read not settled at ff (N = 16) and at ss (N = 8), and N = 8 at ff stopped
in its phase-step fit (ratios 0.495, 1.163, 0.322), as in the CI run of d66cb59.

10.9 Settling window shorter than the fine gear's hunt
------------------------------------------------------

In the fine gear the code hunts about a code over 20 to 22 cycles. A 16-cycle settling
window read that hunt as a drift of 11.2 ps at ff (N = 16) and 10.7 ps at ss (N = 8),
against 10 ps, with the code span at 1 to 2 codes. With a 32-cycle window (two periods of
the sigma-delta) in an 84-cycle run (90a4da1) every settling run read settled, with drifts
of 8.5, -5.2 and 4.9 ps at tt, ss and ff (N = 16) and -9.9 and 3.4 ps at tt and ss (N = 8).

10.10 Balance run read the balance late
---------------------------------------

A balance run on transistors (90a4da1 to 373016e) held the aim code and swept the
reference period by beta x 40 ps either way over 12 cycles, and the first turn of the
decisions from early to late gave the balance. Started from the settled code, it never
crossed the balance at N = 8, because the behavioural ring settled three codes from the
transistor ring's (233 against 230.3 to 230.5 at tt), so it was started from the
phase-step run's centred code moved by the estimate's drift. Swept upwards, it read 33.0,
96.9 and -3.3 ps at tt, ss and ff (N = 16) and -102.2 ps at ss (N = 8), against estimates of
16.8, 82.3, -7.3 and -133.3 ps. Against the static errors of the locked runs of 10.8 it read
14 ps late at ss (N = 16) and 38 ps late at ss (N = 8), because the natural-edge error moves
6 to 20 ps a cycle through the turn. At ff (N = 16) the tracking run locked (first turn at pulse 1, three alternations, static
error -10.3 ps, first response 0.944 of beta x step, step mismatch 3.2 %, skew -6.8 ps,
spur -50.28 dBc, 44.2 CPU minutes). The other tracking runs missed: at ss (N = 16) the
loaded code lay two codes under where the loop had settled before and the ring slipped
(15 to 17 edges a period), at ss (N = 8) the first 22 decisions were late, and at tt
(N = 16) the first turn came at pulse 10 with one alternation in the window (42.2 CPU
minutes). The fine gear's hunt of 20 to 22 cycles is longer than the 12-cycle window, so a
run started a code off needs about one hunt before its window. The balance run, its
settling window and the loaded travel_base stay in the history of this tree (373016e and
e115eac); the landed loop bench is the one of c10e26b. A balance read at the decisions'
turn with the error held still, or the window moved one hunt later, is what the next try
needs.

10.11 Balance estimate late by 19 ps at tt
-----------------------------------------

The third form (b550d77) has no balance run. The aim code is the phase-step run's centred
code moved by the estimate's drift, and two aim runs on transistors, two codes either side
of it and at the tracking run's time step, give the ring's gain a code for the loaded
fraction. A third aim run at the loaded code aims the ring at skew / (1 - beta). The static
error, the drift and the alternations are read over the 32 cycles before the step, and the
first turn must come by pulse 20, so the tracking run is 57 cycles. Each bench ran once at
each corner through ``signoff sim`` (scratch runs, schematic), six or seven at a time
beside other scratch runs at a load average of 8 to 9. The table below gives what they
printed. Figures of the window are printed only where the run locked.

.. list-table::
   :header-rows: 1

   * - Figure
     - loop, tt
     - loop, ss
     - loop, ff
     - loop8, tt
     - loop8, ss
   * - locked
     - 1
     - 0
     - 1
     - 0
     - 1
   * - Ring edges a period
     - 16
     - 15 to 16
     - 16
     - 8
     - 8
   * - First turn, pulse
     - 19
     - 2
     - 6
     - 1
     - 9
   * - Alternations in the window
     - 2
     - 4
     - 2
     - 3
     - 2
   * - Natural-edge drift (ps)
     - -3.45
     - 531.83 (slip)
     - -5.49
     - 8.28
     - 8.42
   * - First response over beta x step
     - 1.098
     - 11.119 (slip)
     - 0.636
     - 0.376
     - 0.903
   * - Static error (ps)
     - 35.68
     - withheld
     - -8.24
     - withheld
     - -108.63
   * - det_clk skew (ps)
     - 9.8
     - withheld
     - -6.9
     - withheld
     - -78.6
   * - Step mismatch (%)
     - 7.9
     - withheld
     - 15.0
     - withheld
     - 8.7
   * - Spur, half-reference spur (dBc)
     - -38.69, -72.53
     - withheld
     - -53.00, -76.84
     - withheld
     - -34.68, -77.86
   * - Power (mW)
     - 2.549
     - withheld
     - 2.676
     - withheld
     - 1.249
   * - Gain a code, aim runs and preset search (kHz)
     - 394.4, 385.6
     - 330.1, 209.4
     - 386.2, 379.5
     - 188.2, 169.0
     - 196.3, 196.3
   * - Loaded code, window's mean code
     - 80.0, 79.12
     - 160.94, 160.48
     - 174.0, 173.81
     - 230.31, 230.66
     - 208.31, 208.34
   * - Code travel to the first turn (codes)
     - -1.125
     - -0.0625
     - -0.3125
     - 0
     - -0.5
   * - CPU minutes
     - 41.8
     - 36.7
     - 44.6
     - 27.6
     - 24.5

loop8 at ff stopped in its phase-step fit (ratios 0.495, 1.163, 0.322), as it does on the
landed bench.

At tt (N = 16) the first 19 decisions read early while the code fell 1.125 codes, as in
the first form (10.8), although the aim runs' gain a code lay within 2.3 % of the preset
search's. The loop then held a static error of 35.68 ps against the estimate of 16.8 ps.
A balance 19 ps later needs the ring slower by beta x 19 ps a period, about 0.8 codes at
394 kHz a code, which is the gap between the loaded code and the window's mean. The miss
therefore comes from the balance estimate, not from the code arithmetic. The settling run,
with the transistor detector and the behavioural divider, settled at 11.1 ps, near the
estimate, so the late balance comes from the two blocks that the settling run models,
the ring and the divider. The first turn leaves one pulse inside its bound, and a balance
read on the transistor ring and divider is what would widen that margin.

At ss (N = 16) the preset search's gain lay 37 % under the aim runs', which explains the
loaded code two codes off in 10.10. With the local gain the decisions turned at pulse 2
and alternated four times, but one reference period held 15 edges, so nothing of the
window is printed. det_clk lies 47.4 ps late of the null at ss (phase-step run), and the
landed bench slips there as well.

At N = 8 and tt every condition but the first response held. The natural edge sat well
before the null over the window, and the step moved it 100 ps further out, where the
correction is far past its peak, so beta x step overstates the response (S1 of the design
review). loop8 at tt therefore reads not locked, while the landed bench read locked there.
No loop8 row is met on either bench.

The third form locks at tt and ff at N = 16, as the landed bench does, and meets the
same rows there (lock_typical, lock, power, spur, loop_static_error, model_agreement,
detector_skew) in 41.8 and 44.6 CPU minutes, against 56.4 and 61.6 in the CI run of
d66cb59 on a less loaded machine. It is the tree's loop bench from this note on.

10.12 Frozen-code copy stopped the bench
---------------------------------------

With tests/cases/loop_frozen_code.patch applied to b550d77 the loop bench at tt stopped
with an IndexError after its tracking run, so it printed no verdict. The code held still,
every decision read early, and after 48 equal decisions, the reach of 3 codes, the logic
dropped lock and the pulses stopped four cycles before the step, which left no step
response to read. In b7f7265 a missing response reads as a failed first response. The
patched copy of b7f7265 then read locked = 0 (scratch run, schematic, 40.3 CPU minutes)
with these reasons: ring edges a period 10 to 16, no first turn, 0 alternations in the
window, no first response, 0 of 5 undoing moves and the lock flag fallen. The unpatched
b7f7265 at tt and ff printed the same figures as b550d77 (10.11) in 40.0 and 40.6 CPU
minutes.

10.13 Settling run started half a cycle off
-------------------------------------------

``make loop-half`` (the loophalf bench) was run once at each corner on the tree of
2f08093 (scratch runs, behavioural ring and divider with the other blocks on
transistors), with the ring's falling crossing at the null. Each settled, at the same lock
cycle, code and natural-edge error as the settling run of the CI run of 2f08093 (tt cycle
48, code 81, 11.1 ps; ss cycle 50, code 162, 74.0 ps; ff cycle 38, code 175, -19.9 ps),
in 12.3, 11.5 and 12.9 CPU minutes. At tt the logic's trace of both runs is the same line
for line. The ring is pseudo-differential, so a start half a cycle off is the same state
with tapp and tapn swapped, which is the likely reason. The half-cycle start is therefore
no harder than the start at the null, and the model's cold starts from random divider
phases keep covering it at every corner.

10.14 Window of 24 cycles
-------------------------

A window of 24 cycles in place of 32 (first turn still bounded at pulse 20) would shorten
the tracking run from 57 to 49 cycles. It was run once on a scratch copy of 2f08093 at tt
and ff (N = 16) and at ss (N = 8), three benches at a time on an otherwise idle machine.
At tt the decisions first turned at pulse 19 as before, and the window then held the
first swing of the fine gear's hunt, so the natural-edge error moved -22.3 ps over it and
the run read locked = 0 (30.8 CPU minutes). At ff the run locked (static error -5.66 ps,
skew -6.9 ps, spur -56.38 dBc), but its first response of 0.515 of beta x step gave a
step mismatch of 22.4 %, over the 20 % of model_agreement, which the 32-cycle window
meets there (33.0 CPU minutes). At ss (N = 8) it locked with a static error of
-111.26 ps (18.9 CPU minutes). The window stays at 32 cycles. A shorter tracking run
needs the first turn earlier, which needs the balance on the transistor ring and divider
(10.11), not a shorter window.

11 Band-hop landing and cold-start count
========================================

The figures below are from the model, on parameters that the model bench measured on the
schematic. Whole runs are ``signoff sim`` runs of the model bench at one corner. Replays
run the model's long runs again on the parameters that such a whole run measured.

11.1 Cold starts lost on slips counted before lock
--------------------------------------------------

The divider count restarted at lock's rise (10.6) is back in the logic and the model,
with the landing searches' reference and last two trials counted over 512 N cycles (S3),
but without the landing slope of 10.7. Whole runs of 8f30803 gave cold_start_failures = 0
of 576 at tt, ss and ff, and long_run_unlocks = 3, 3 and 1, each loss at a band hop.

11.2 One slope for every band pair
----------------------------------

The landing's move over the code's travel from -40 to 125 C (model.ring_slopes, in 1/1024
code a code) differs by pair, direction and corner. The ring tables of the whole runs of
8f30803 give the slopes below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Up, pairs 0 to 6
     - Down, pairs 0 to 6
   * - tt
     - 18 20 23 25 76 88 101
     - 21 23 25 27 71 79 89
   * - ss
     - 28 29 31 33 93 102 113
     - 27 29 30 31 82 84 86
   * - ff
     - 16 19 24 29 74 94 120
     - 21 25 30 35 82 103 131

The pairs above band 4 move three to four times as far as those below it, because the
model bench measures its tables at bands 0, 4 and 7 and the model interpolates between
them. One pair's slope differs by up to 45 between corners (down, pair 6). The logic now
holds a slope for each pair and direction in the SLOPE register, reset to the middle of
the three corners' slopes (22 to 110 up, 24 to 108 down).

11.3 Slopes that bend at 27 C
-----------------------------

The tables also bend at 27 C, where the model joins its three temperatures. At ss the up
slope of pair 6 is 59 from -40 to 27 C and 220 from 27 to 125 C, and at ff the down slope
of pair 6 is 57 and 475. A slope over the whole range leaves the rest of the move. Replays
of the three long runs with the reset slopes, on the parameters of the whole runs of
8f30803, lost no lock, and the hops landed -2.6 and -0.8 codes off the ring's landing at
tt, -0.4, +2.9 and +4.1 at ss and -2.8 at ff, after 155 to 440 codes of travel. The ss hop
4.1 codes off is the second hop of the N = 8 ramp, on pair 3, which the calibration at
125 C could not measure because its settings run above 1.25 N fref. It took pair 2's
landing, 4.4 codes off at that temperature. Landings 3 to 4 codes off lie past the reset
reach of 3 codes. The model keeps lock there because its injection is linear and the hop
gear's runs are held to twice the reach, but a ring whose reach is 3 codes would slip, so
such a landing is still an open fault. The reset slopes also suit only rings like the
model bench's. The plan's ring moves its low pairs' landings at 46 to 64, and the
self-check and cocotb cases of a first hop after a 165 C ramp load that ring's own slopes.

11.4 Coarse gear after a hop followed the ripple
------------------------------------------------

In 10.7 a tt replay lost lock after a landing 0.05 codes off, because the coarse gear
after the hop followed the 1 MHz ripple with a run of 13 half-code decisions. After a hop
with lock high the logic now steps twice the fine step, 1/8 code, which lags the ripple as
the fine gear does (a half period moves it about 3.1 codes). At the first alternation
after the blanking the accumulator takes the middle of the last swing, which is also the
landing learned. Replays at ss with the ss slopes themselves and seeds 1 to 7 lost no
lock, with landings up to 4.1 codes off.

11.5 Landings past the reach at ss
----------------------------------

Whole runs of e56075f, with the slopes, the hop gear and the landing at the swing's
middle, gave long_run_unlocks = 0 at tt and ff and 1 at ss, and cold_start_failures = 0
at all three. The hops of the tt and ff ramps were the first after calibration.
The ss loss is in the N = 8 ramp from 125 C, which hops up twice. Replays of that ramp on
the parameters of the ss run of 8f30803 with seeds 1 to 12 landed the first hop (pair 2)
2.9 to 5.0 codes high and the second (pair 3, the copied landing) 4.1 to 5.1 codes high,
and lost lock at seeds 3 and 8, where both landings lay 4.9 codes or more off. The ramp
from 125 C cools the ring within the upper half of the tables, where the ss slope of pair
2 is 54 against the reset value of 27. In the two lost seeds the code search also ended
12 codes from where the ring locked, because the ring's current was still settling, and
that start-up counts as travel.

11.6 Limit of one slope a pair
------------------------------

For every pair, direction and corner, the landing's move and the code's travel were taken
between every two temperatures 5 C apart from -40 to 125 C that a hop in that direction
can join within 511 codes of travel (model tables of the whole runs of 8f30803). The slope
that gives the smallest largest error over the three corners leaves 4.7 to 5.2 codes up
and 4.1 to 5.2 codes down for pairs 0 to 3, and 8.7 to 13.4 codes for pairs 4 to 6. Its
values lie within 5 of the reset values up and 2 to 13 above them down. No
slope a pair therefore lands every first hop inside the reach of 3 codes at every corner
and temperature, because the ring's travel over temperature bends while the landing's
move does not, and the bend differs by corner. A landing that follows the temperature more
closely needs a second measure of temperature, or the bias whose temperature slope cancels
the ring's, so that a calibrated loop never hops.
