.. ----------------------------------------------------------------------------
.. ci_time.rst  CPU time of the sign-off run by bench
.. ----------------------------------------------------------------------------

==========================
weldclk sign-off run time
==========================

1 Budget
========

CI runs `make test` on a clean clone, and its `signoff run` simulates every bench at
tt, ss and ff. The run should take about 30 minutes on 8 cores and must finish within
120 minutes on a 2-core machine, which needs the whole run under about 200 CPU minutes.

2 Run of 6097c96
================

The clean .ci/run of commit 6097c96 (empty HOME, 2026-12-23) ended with SIGNOFF FAIL and
exit 2 after 65.9 minutes on this 8-core machine, because signoff/pending still held the
list of the run before; the list was then written from this run. The table below gives
the CPU minutes a corner that each bench printed (cpu_minutes, ngspice and Icarus children
and, for the model bench, its own process). The model bench at tt and the loop8 bench at
ff stopped early, so their figures are missing or short, and the deck benches print none.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - model
     - 32.0 (stopped after the noise run)
     - 30.7
     - 39.9
   * - loop
     - 34.5
     - 30.3
     - 37.1
   * - loop8
     - 18.2
     - 16.0
     - stopped, not printed
   * - ripple
     - 16.4
     - 15.0
     - 24.4
   * - ring (three temperatures)
     - 15.2
     - 14.8
     - 17.8

These benches alone add to about 343 CPU minutes, against the 200 aimed at, so ci_time
stays open.

3 Run of 63aeaea
================

The clean .ci/run of commit 63aeaea (empty HOME, 2026-12-23) ended with SIGNOFF OPEN and
exit 0 after 59.3 minutes on this 8-core machine, while a scratch model and ripple bench
ran beside it on two cores. The table below gives the minutes a corner for each bench.
The loop, loop8, ring, model and ripple benches print their CPU minutes (cpu_minutes,
children and, for the model bench, its own process). For the deck benches the figure is
the wall time of their ngspice runs, from the run folders' file times, which is an upper
bound of their CPU time on a busy machine. The dac and detector benches run their
mismatch samples at tt only.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Source
   * - model
     - 27.1
     - 27.4
     - 32.6
     - cpu_minutes
   * - loop
     - 26.6
     - 25.8
     - 29.5
     - cpu_minutes
   * - loop8
     - 14.4
     - 12.7
     - 17.4
     - cpu_minutes
   * - ripple
     - 13.5
     - failed after the ripple run, not printed
     - 19.6
     - cpu_minutes
   * - ring (three temperatures)
     - 11.7
     - 11.1
     - 14.2
     - cpu_minutes
   * - divider
     - 7.6
     - 7.1
     - 7.8
     - wall time
   * - pulse
     - 5.0
     - 4.9
     - 5.3
     - wall time
   * - buffer
     - 2.1
     - 2.0
     - 3.1
     - wall time
   * - dac_glitch
     - 1.5
     - 1.4
     - 1.4
     - wall time
   * - bias (two temperatures)
     - 0.7
     - 0.6
     - 0.8
     - wall time
   * - dac (20 samples)
     - 19.9
     -
     -
     - wall time
   * - detector (30 samples)
     - 13.2
     -
     -
     - wall time

The benches add up to about 368 minutes, and about 383 with the ss ripple bench at its tt
figure and the logic and reset benches. A 2-core machine would need about 190 minutes,
so the 120-minute bound is not met and ci_time stays listed in signoff/pending. Against
the earlier run of 62e9275 (446 CPU minutes), the model bench fell from about 35 to 27 to
33 minutes a corner and the ripple bench from about 21 to 14 to 20, by centring the
phase-step runs once for every pw, dropping runs whose results no figure used, a shorter
code-lag run and one ripple period in place of two.

4 Run of 7207dde
================

The clean .ci/run of 7207dde took 96 minutes on this 8-core machine, with scratch bench
runs beside it for its last 40 minutes. Its loop, model and ripple benches stopped at ss
in their centring runs, on a DAC filter taken out afterwards (doc/failures.rst 3.16), and
its loop, loop8 and ripple benches stopped at ff in their phase-step fits, so only the tt
figures below describe whole benches. The table gives the CPU minutes that each bench
printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop (window after lock)
     - 49.4
     - stopped
     - stopped
   * - loop8
     - 19.3
     - 16.1
     - stopped
   * - model
     - 36.5
     - stopped
     - not printed
   * - ripple
     - 17.3
     - stopped
     - stopped
   * - ring (-40, 27 and 125 C)
     - 14.8
     - 13.9
     - 17.9

The loop bench's tracking run at tt grew by 34 cycles with the window after lock, from
34.5 to 49.4 CPU minutes.

5 Run of d66cb59
================

The clean .ci/run of d66cb59 (empty HOME, 2026-12-24) ended with SIGNOFF OPEN and exit 0
after 101 minutes on this 8-core machine, its spec section taking 99.9 minutes. Two scratch
ngspice runs went on beside it for the whole run. The table gives the CPU minutes that
each bench printed. The loop and loop8 tracking runs are 24 and 48 cycles longer than in
the run of 7207dde, because their window now starts at cycle 64.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop
     - 56.4
     - 52.4
     - 61.6
   * - loop8
     - 33.1
     - 28.6
     - stopped in its phase-step fit
   * - model
     - 33.9
     - 31.8
     - 40.0
   * - ripple
     - 17.0
     - 15.1
     - 23.5
   * - ring (-40, 27 and 125 C)
     - 14.0
     - 13.1
     - 17.1

These benches alone printed 437.6 CPU minutes, against the 200 that a 2-core machine
allows in 120 minutes. The loop bench is now the largest, at 52 to 62 CPU minutes a corner
against the 25 planned for it.

6 Scratch runs of the shortened benches
=======================================

The ring and deck benches and the model bench were shortened, and each was run alone at
one corner on this 8-core machine while other benches ran beside it, so their CPU minutes
are inflated against a quiet machine by about 1.2 to 2.4 times and are comparable only
with each other. The table below gives the CPU minutes (user and system of
`signoff sim`, or the bench's printed cpu_minutes) before, on c10e26b, and after. Every
row that the ring and deck benches feed passed at every corner in both, and their figures moved by
less than 0.1 % (ring frequencies) or not at all (divider, buffer).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt before
     - tt after
     - ff before
     - ff after
     - ss after
   * - ring (three temperatures)
     - 22.9
     - 13.4
     - 23.7
     - 14.4
     - 8.0
   * - divider, pulse, buffer, dac_glitch, bias, header
     - 34.0
     - 22.7
     - 35.6
     - 21.0
     - 15.9
   * - model
     - 51.6
     - 41.6
     -
     - 46.9
     - 27.3

The model bench now takes the strength of every pw from one settled run, 837 s against
1391 s for the four decks in the same hour at tt. The ripple bench keeps its own
phase-step deck (doc/failures.rst 10.5). No clean .ci/run of this tree has been timed yet,
so ci_time and loop_bench_time stay listed, and the loop benches are still the ones of
c10e26b, at 52 to 62 CPU minutes a corner.

7 Scratch runs of the mismatch benches
======================================

The dac bench (20 samples) and the detector bench (30 samples) run at tt only and share an
allowance of 30 CPU minutes. Each was run whole with `signoff sim` at tt, one ngspice
process a run, on 31c67dc (before) and on a2e6f03 (after). The before and after runs of
one bench ran side by side on this 8-core machine, with other benches keeping the load
average at 11 to 14, so both see the same load. The table gives the user and system CPU
minutes of `signoff sim` with its children.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - dac (20 samples)
     - 35.3
     - 19.0
   * - detector (30 samples)
     - 10.2
     - 2.8
   * - Both
     - 45.5
     - 21.9

The dac bench solves 1,025 operating points a sample. With rail_det loaded only by the
diode, the replica amplifier's loop kept Newton from converging directly, and 510 of
sample 14's points fell back to gmin stepping. The deck now holds rail_det at the rail's
0.9 V, which no gate on the idac path sees, and the same sample needs gmin stepping at 52
points. Every figure that the bench prints agreed in every sample with the run before:
the step figures of the rows dac_monotonic, dac_gap and dac_monotonic9 within 2e-5 LSB or
codes, and the full-scale current, LSB, power and the codes of the largest and least steps
exactly.

The detector deck's transient was limited to 1 ps steps. With steps of up to 5 ps, each
sample's offset moved by at most 0.157 ps, against the 0.146 ps of one bisection step, and
clk_to_q_ps by at most 0.17 ps. The sigma read by detector_sigma stayed at 0.767 ps
(0.7672 before, 0.7669 after). The 1 ps run is no finer reference at that level, since
reltol = 1e-4 at 1 ps steps moved sample 1's offset by 0.147 ps as well. The model bench
runs the same deck without mismatch at every corner. In scratch ngspice runs of both
decks with mismatch off, that offset moved from 3.337 to 3.466 ps at tt, from 3.235 to
3.109 ps at ss and from 5.480 to 5.416 ps at ff. Reading the latch at 6 ns in place of
7 ns moved offsets by up to 0.45 ps, because a decision near the boundary takes that long
to settle, so the runs keep their length. Steps under 1 ps stopped with a time step too
small at the clock buffer.

7.1 Solver of the DAC deck
--------------------------

KLU was taken out of the dac deck because one sample read dac_monotonic9 under 0.01 codes
with it. The 20 samples were run with KLU (the deck of 303ea80 on the circuits of 31c67dc)
and with the default Sparse 1.3 solver (31c67dc). The table below gives the least step
between adjacent 9-bit codes, in mean steps, of each sample at both trims.

.. list-table::
   :header-rows: 1

   * - Sample
     - Trim 0, Sparse
     - Trim 0, KLU
     - Trim 7, Sparse
     - Trim 7, KLU
   * - 1
     - 0.7456
     - 0.7456
     - 0.7814
     - 0.7814
   * - 2
     - 0.6576
     - 0.6576
     - 0.7109
     - 0.7109
   * - 3
     - 0.8083
     - 0.8083
     - 0.8210
     - 0.8210
   * - 4
     - 0.8210
     - 0.8210
     - 0.8684
     - 0.8684
   * - 5
     - 0.9251
     - 0.9251
     - 0.9387
     - 0.9387
   * - 6
     - 0.9608
     - 0.9608
     - 0.9651
     - 0.9651
   * - 7
     - 0.6613
     - 0.6613
     - 0.7430
     - 0.7430
   * - 8
     - 0.4491
     - 0.4491
     - 0.6427
     - 0.6427
   * - 9
     - 0.7586
     - 0.7586
     - 0.8537
     - 0.8537
   * - 10
     - 0.7166
     - 0.7166
     - 0.8228
     - 0.8228
   * - 11
     - 0.7930
     - 0.7930
     - 0.8061
     - 0.8061
   * - 12
     - 0.7861
     - 0.7861
     - 0.8144
     - 0.8144
   * - 13
     - 0.8344
     - 0.8344
     - 0.8908
     - 0.8908
   * - 14
     - 0.5743
     - 0.0050
     - 0.6495
     - 0.6495
   * - 15
     - 0.4690
     - 0.4690
     - 0.6453
     - 0.6453
   * - 16
     - 0.5083
     - 0.5083
     - 0.7613
     - 0.7613
   * - 17
     - 0.5813
     - 0.5813
     - 0.7048
     - 0.7048
   * - 18
     - 0.4965
     - 0.4965
     - 0.6850
     - 0.6850
   * - 19
     - 0.7508
     - 0.7508
     - 0.8546
     - 0.8546
   * - 20
     - 0.8552
     - 0.8552
     - 0.9070
     - 0.9070

The solvers agree within 2e-5 codes on the least step and 0.004 codes on the largest
everywhere but at trim 0 of sample 14, where KLU reads 0.0050 and Sparse 0.5743. KLU put code 268 at 3.98392 uA, next to code 269 at
3.98397 uA, so its largest step rose from 1.228 to 1.909 codes. With reltol = 1e-6,
abstol = 1e-15 and vntol = 1e-9 both solvers give 3.97491 uA for code 268, the value that
Sparse gives at the default tolerances, so the KLU point was accepted 9.0 nA (0.74 mean
steps) from the converged one and Sparse's figure is the right one. KLU also saved no time
here (34.9 against 34.7 CPU minutes in runs an hour apart), so the deck keeps the
default solver. Note that the default reltol of 1e-3 admits such an error at any point,
while the dac_monotonic9 row resolves 2e-5 of full scale.

8 Scratch runs of the loop bench started in lock
================================================

The loop bench's run started in lock (doc/failures.rst 10.8 to 10.11) was run whole with
`signoff sim` at each corner, five to seven benches at a time beside other scratch runs, so
the load average stayed at 8 to 12 on this 8-core machine. The table below gives the CPU
minutes that each bench printed (cpu_minutes). The first form aims at skew / (1 - beta);
the second adds the balance run and an 84-cycle settling run and bounds the first turn at
pulse 10. The third drops the balance run, takes the gain a code from three aim runs and
runs 57 tracking cycles, with the first turn by pulse 20 and a 32-cycle window.

.. list-table::
   :header-rows: 1

   * - Run
     - First form (acfecd5)
     - Second form (373016e)
     - Third form (b550d77)
   * - loop, tt
     - 44.8
     - 42.2
     - 41.8
   * - loop, ss
     - 40.3
     - 40.7
     - 36.7
   * - loop, ff
     - not printed (settling run not settled)
     - 44.2
     - 44.6
   * - loop8, tt
     - 29.9
     - stopped in its balance run
     - 27.6
   * - loop8, ss
     - 27.2
     - 25.7
     - 24.5
   * - loop8, ff
     - stopped in its phase-step fit
     - no figure recorded
     - stopped in its phase-step fit

Against the 52 to 62 CPU minutes of the landed loop bench (section 5), the run started in
lock saves about a third on a loaded machine, short of the 23 and 11 minutes allowed. Its
per-run wall times at ss (N = 16, first form) were 595 s for the phase-step run, 423 s for
the settling run, 1230 s for the 39-cycle tracking run, 197 s for the two aim runs and 220 s
for the preset search and centring. At tt (N = 16, third form) they were 115 s for the
preset search, 166 s for the centring, 360 s for the phase-step runs, 263 s for the settling
run, 271 s for the three aim runs and 1560 s for the 57-cycle tracking run, so the tracking
run is now more than half of the bench. The unpatched b7f7265 printed 40.0 and 40.6 CPU
minutes at tt and ff (N = 16), and its frozen-code copy 40.3 at tt, three benches at a time.

The landed loop bench, run at tt on the tree with the logic's landing slopes (a17a515,
scratch), read the same figures as in the CI run of d66cb59 (locked = 1, static error
29.70 ps, step mismatch 4.6 %, skew 9.9 ps, spur -39.87 dBc) and printed 62.6 CPU minutes
on the loaded machine.

9 Scratch runs of the shortened ripple and deck benches
=======================================================

The ripple bench and the divider, pulse and bias decks were shortened once more, and
each bench was run at one corner at a time through `signoff sim` on this 8-core machine,
at a load average of 9 to 14. The runs before are of 31c67dc and those after of 117e886 (the
ripple bench at ff of 7700882, whose ripple bench is the same). At ss and ff both trees
ran side by side, so they met the same load, while the tt runs before were made about
three hours ahead of those after. At this load the same deck scattered by up to 30 % in
CPU time from run to run, so the tables also give the time points of the changed runs,
which the load does not move.

The changes are these:

- The ripple bench takes the first step of both centrings (the phase-step deck's and its
  own) on the code slope that its preset search measured, as the model bench does. At tt
  each centring then needs two runs in place of three and lands on the same code (81 in
  the phase-step deck, 88 in the ripple deck). At ss and ff the centrings already took
  two runs, and the primed step chose the same codes.
- The ripple run stops a quarter period after the last pulse of its window, one
  reference period earlier than before. Nothing before the stop changes.
- The divider's reload runs cap the step at a 25th of the period, as its speed search
  does, in place of a 50th.
- The divider's tapn polarity search halves only the eighth of the 0 to 500 ps range that
  holds the tapp point, four runs in place of seven, and falls back to the whole range
  when an end of that eighth never moves. At every corner it gave the point of the whole
  search.
- The pulse bench caps the step at 10 ps in place of 5 ps.
- The bias bench ends its supply-ramp run at 10 us, with the final window at 8 to 10 us.

The table below gives the CPU minutes that the ripple bench printed (cpu_minutes) and the
time points of all its ngspice runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU minutes before
     - CPU minutes after
     - Time points before
     - Time points after
   * - tt
     - 24.3
     - 20.0
     - 115391
     - 107288
   * - ss
     - 19.8
     - 19.8
     - 107912
     - 107260
   * - ff
     - 31.6
     - 32.1
     - 111266
     - 110574

Every figure of the ripple bench was the same before and after at every corner, among them
model_error_pct (-2.4 % at tt, -8.8 % at ss, -18.9 % at ff). At ss and ff the bench is
shorter by 652 and 692 time points of its ripple run, about 1 % of its time, which the
load's scatter hides. At ff it stays at about 32 CPU minutes at this load, against 31.6
before.

The next table gives the CPU minutes (user and system of `signoff sim`) of the six deck
benches, the bias bench over both of its temperatures.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - divider
     - 7.1
     - 5.5
     - 6.5
     - 5.7
     - 7.3
     - 6.5
   * - pulse
     - 3.0
     - 1.6
     - 3.8
     - 1.9
     - 3.6
     - 2.2
   * - buffer
     - 2.4
     - 2.2
     - 2.4
     - 2.2
     - 3.1
     - 3.3
   * - dac_glitch
     - 2.5
     - 2.4
     - 2.3
     - 2.4
     - 2.3
     - 2.3
   * - bias (-40 and 125 C)
     - 1.1
     - 0.6
     - 1.2
     - 0.8
     - 1.2
     - 0.9
   * - header
     - 5.0
     - 4.5
     - 4.8
     - 4.9
     - 7.4
     - 7.4
   * - all six
     - 21.2
     - 16.9
     - 20.9
     - 18.1
     - 24.9
     - 22.6

The divider's runs took 121551, 129745 and 128170 time points at tt, ss and ff before,
and 96807, 103242 and 103712 after, the pulse bench's 24135 before and 12140 after at
every corner. The buffer, dac_glitch and header benches are unchanged, and their figures
were the same.

The rows' figures moved as follows. Every row that these benches feed was met before and
after.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - divider fmax_mhz, reload_ok, polarity_margin_ps
     - no change
     - no change
     - no change
   * - pulse disabled_inj_max_v (uV)
     - 58.7 to 58.0
     - 180.9 to 181.3
     - 42.0 to 42.4
   * - bias start_ok, start_us
     - no change
     - no change
     - no change

Of the figures that no row reads, the divider's clk_to_out_ps moved by +6.7, +4.3 and
-0.3 ps at tt, ss and ff, and its reload edges by at most 3 ps. The pulse widths and
det_clk delays moved by at most 1.5 ps, and the bias bench's ib_off_ua of the copy held
off rose by up to 24 %, because that leakage is still creeping at 10 us.

Three more savings were measured in scratch runs at tt and not taken. A header run with
settle falling at 200 ns in place of 400 ns, all windows moved with it, took 12 % fewer
time points but moved settle_step_pct from -0.028 to -0.035 and settle_late_pct from
0.0096 to 0.0180, because the state before the edge had not settled. A 50 ps step cap in
the header bench slowed its ring from 901.4 to 894.3 MHz. A 400 ps step cap in the
dac_glitch bench halved its time points and lowered glitch_max_fc from 1.534 to 1.469 fC,
but single carries moved by up to 0.30 fC, so its figure was not converged. Naming KLU in
the pulse bench gave the same figures and no gain in time (179 against 182 s).

The deck benches therefore stay above their allowance of 11 CPU minutes a corner, at
16.9 to 22.7 minutes at this load against 20.9 to 24.9 before, and the ripple bench at ff
stays above its 17. Its ff time lies in the ripple run (48 %) and the phase-step run
(23 %), whose step counts set model_error_pct, which has 1.1 points to spare at ff.

10 Model bench tries
====================

The model bench was shortened in scratch runs on a busy machine (commits up to 7bb625a,
kept in the history of e39d621, not in the tree). Its preset search was replaced by the
ring table scaled to the loop deck, and the other-temperature and supply ring runs were
sized from the base table. This removed 5.4 % of the time steps at tt and ss and 4.4 % at
ff (178.8k to 169.1k at tt), with the same codes at every corner and every row figure
within the scatter of its fit. The strengths run holds about 43 % of the bench's time
steps and the noise runs about 20 %. At 50 steps a cycle three of the four strength fits
failed at tt, and a shorter strengths schedule left pw 2 and 3 unfitted at ss, so neither
was kept. The printed CPU minutes of one run scattered by up to 30 % with the load, so
these tries are compared by time steps. The cut is too small to bring the bench near its
25 minutes, and ff had not run on the last commit, so the tree keeps the model bench as it
was.

11 Model bench profile
======================

The model bench was profiled at every corner on cc36d28 (before) and run again on
18c2540 (after), each run through `signoff sim` at one corner, in a scratch copy of the
tree whose bench also logged the wall and CPU seconds and the time points of every
ngspice run and the CPU seconds of every Python step. Two of these runs went on at a time,
beside other benches, at a load average of 7 to 9 on this 8-core machine. The time
points do not move with the load, so the runs are compared by them.

11.1 Where the time goes
------------------------

The table below gives every ngspice run of the tt run of cc36d28, the ring runs grouped
by what they measure. Its 58 runs took 1547 CPU seconds, and the Python model 23.7
seconds more, of the 26.2 CPU minutes that the bench printed.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - Time points
     - Wall s
     - CPU s
     - Share of CPU
   * - ring table
     - 23
     - 19981
     - 147.5
     - 145.8
     - 9.3 %
   * - 800 MHz setting
     - 2
     - 1647
     - 12.8
     - 12.8
     - 0.8 %
   * - supply 5 % either way
     - 2
     - 2474
     - 17.2
     - 17.1
     - 1.1 %
   * - ring at -40 and 125 C
     - 15
     - 15194
     - 116.4
     - 115.4
     - 7.3 %
   * - preset_0
     - 1
     - 2031
     - 27.7
     - 26.9
     - 1.7 %
   * - preset_1
     - 1
     - 2029
     - 27.1
     - 27.0
     - 1.7 %
   * - preset_2
     - 1
     - 2030
     - 16.2
     - 16.1
     - 1.0 %
   * - preset_3
     - 1
     - 2030
     - 23.8
     - 23.6
     - 1.5 %
   * - preset_4
     - 1
     - 2028
     - 27.9
     - 27.7
     - 1.8 %
   * - centre_85
     - 1
     - 5306
     - 43.9
     - 43.5
     - 2.8 %
   * - centre_81
     - 1
     - 5306
     - 41.3
     - 41.0
     - 2.6 %
   * - pulse_pw3
     - 1
     - 1764
     - 13.4
     - 13.3
     - 0.8 %
   * - strengths_pw3210
     - 1
     - 76277
     - 643.3
     - 637.7
     - 40.6 %
   * - code_lag
     - 1
     - 7239
     - 53.8
     - 53.3
     - 3.4 %
   * - detector
     - 1
     - 14734
     - 4.2
     - 4.2
     - 0.3 %
   * - noise_cycle
     - 1
     - 7566
     - 57.6
     - 57.4
     - 3.7 %
   * - noise_isf
     - 1
     - 28758
     - 240.3
     - 239.0
     - 15.2 %
   * - noise_sources
     - 1
     - 448
     - 43.7
     - 42.4
     - 2.7 %
   * - noise_filter
     - 1
     - 4
     - 0.1
     - 0.1
     - 0.0 %
   * - ring_start
     - 1
     - 1273
     - 2.6
     - 2.6
     - 0.2 %
   * - Python model
     - 
     - 
     - 23.7
     - 23.7
     - 1.5 %
   * - all
     - 58
     - 198119
     - 1584.6
     - 1570.7
     - 100 %

The strengths run and the ring noise runs alone take 63 % of the bench, the ring
benches (table, supply and temperatures) 19 % and the preset search 8 %. The split is
much the same at ss and ff, as the next table shows with the CPU seconds of each step at
every corner.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - ring table
     - 145.8
     - 132.8
     - 252.2
   * - 800 MHz setting and supply runs
     - 29.9
     - 26.9
     - 47.7
   * - ring at -40 and 125 C
     - 115.4
     - 109.9
     - 130.2
   * - preset search
     - 121.3
     - 102.0
     - 164.5
   * - centring
     - 84.6
     - 98.7
     - 95.3
   * - pulse timing and strengths run
     - 651.0
     - 644.5
     - 747.5
   * - code lag
     - 53.3
     - 56.7
     - 82.3
   * - detector
     - 4.2
     - 3.8
     - 3.7
   * - ring noise (four runs)
     - 339.0
     - 300.0
     - 468.8
   * - ring start
     - 2.6
     - 2.3
     - 3.2
   * - Python model
     - 23.7
     - 23.4
     - 23.3
   * - sum, in CPU minutes
     - 26.2
     - 25.0
     - 33.6

11.2 Python model
-----------------

The Python model takes about 24 CPU seconds a corner, of which the three long runs take
14 to 16 and the 576 cold starts 6 to 8. Every step of the model was run again on the
parameters that the bench measured at tt and at ss, before and after the changes below.
Each printed figure was the same to the last digit, and the table gives the CPU seconds
of these replays.

.. list-table::
   :header-rows: 1

   * - Model step
     - tt before
     - tt after
     - ss before
     - ss after
   * - lock time
     - 0.49
     - 0.40
     - 0.47
     - 0.55
   * - bandwidths
     - 1.17
     - 0.88
     - 1.14
     - 1.06
   * - supply ripple
     - 0.01
     - 0.00
     - 0.01
     - 0.01
   * - wander
     - 0.50
     - 0.33
     - 0.59
     - 0.47
   * - long runs
     - 13.53
     - 9.04
     - 15.56
     - 10.48
   * - noise budget
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - cold starts
     - 6.66
     - 3.84
     - 7.87
     - 4.03
   * - all
     - 22.36
     - 14.49
     - 25.64
     - 16.60

The model's tables at three temperatures were interpolated through numpy.searchsorted
on every cycle, and the ring's start-up factor through numpy.interp, also after the
start-up had ended. The lookup now uses the bisect module, and the start-up factor
returns the trajectory's last value once past it, which numpy.interp gives there as
well. A test holds the model's answers on fixed seeds, recorded before the change.

11.3 Other-temperature and supply ring runs
-------------------------------------------

The ring benches at -40 and 125 C and at the supply 5 % either way started from the
ring bench's first guess of 680 MHz with a spread of 1.3, so their first runs were long
and the run at band 0, code 0 was run three times at -40 C at tt. Each of these benches
now takes its guesses from the base table of the same bench run, scaled by the ratio
measured at its nearest setting, with a spread of 1.3 on the first temperature run and
1.1 on the supply runs. This is the sizing tried in section 10, without its
table-driven preset.

The table below gives the time points of these runs and of the whole bench, and the CPU
minutes that the bench printed (cpu_minutes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring runs before
     - Ring runs after
     - Bench before
     - Bench after
     - cpu_minutes before
     - cpu_minutes after
   * - tt
     - 17668
     - 12473
     - 198119
     - 192924
     - 26.2
     - 26.0
   * - ss
     - 17574
     - 13996
     - 197072
     - 193494
     - 25.1
     - 24.3
   * - ff
     - 16470
     - 12499
     - 198661
     - 194690
     - 33.7
     - 29.1

The ring runs lost 29 %, 20 % and 24 % of their time points at tt, ss and ff, and the bench
2.6 %, 1.8 % and 2.0 %. The CPU minutes moved more than that at ff because the load
changed during the runs. For the same time points the ff run after took 333 CPU seconds
in its ring table against 252 before, and 295 in its noise runs against 469.

Only figures of the other ring benches moved. Every other figure that the bench printed,
among them the strengths, the codes, the noise and every count of the model, was the same
before and after at every corner. The table below gives the figures that moved.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ring frequencies at the other temperatures (12 a corner)
     - -0.053 to +0.040 %
     - -0.067 to +0.003 %
     - -0.050 to +0.015 %
   * - band_4_step_pct at the other temperatures
     - 0.0488 to 0.0489, 0.0441 to 0.0442
     - 0.0462 to 0.0463
     - 0.0424 to 0.0425, 0.0405 to 0.0406
   * - kpush_mhz_per_v
     - -125.0 to -125.4
     - -72.5 to -72.8
     - -40.9 to -40.7
   * - supply_jitter_pp_ps
     - 116.4 to 116.7
     - 77.5 to 77.8
     - 43.1 to 43.0

The ring frequencies moved by as much as the ring bench's own change of run sizing moved
its figures (section 6, under 0.1 %), because a run's time step follows its guess. The
other-temperature runs are now sized as the base table's runs are. kpush_mhz_per_v
takes the difference of the two supply runs over 0.18 V, where 0.05 % of 800 MHz in
either run is 2.2 MHz/V, so its moves of 0.2 to 0.4 MHz/V lie inside that scatter.
supply_jitter_pp_ps follows kpush in proportion. Every row that these figures feed read
the same verdict before and after.

11.4 What is left
-----------------

At the load of these runs the bench printed 26.2, 25.1 and 33.7 CPU minutes at tt, ss and
ff before, against 41.6, 27.3 and 46.9 in the busier hour of section 6, so the load alone
moves the printed figure by up to 60 %. The changes above remove about 2.6 % of the time
points and 7 to 11 CPU seconds of the model, which keeps tt and ss near the 25 minutes allowed
and leaves ff above it.

Most of what is left lies in two runs whose step sets a figure. The strengths run holds
78k of the 198k time points at every corner, and at 50 steps a cycle or with a shorter
schedule its fits failed (section 10). The ring noise's kick run holds 29k, with its 40
kicks five cycles apart after some 60 cycles of settling. Its first part repeats the
free-running cycle run, whose period places the kicks, so the two could share one run
only if the kicks were placed without that period. Neither was tried here. The ring
benches are already sized as the ring bench sizes its own runs, at 810 to 1020 points a
run after the first. No clean .ci/run of this tree has been timed.

12 Ripple bench time at ff
==========================

The ripple bench of cc36d28 was run whole through `signoff sim` at tt and at ff, one run at
a time on this 8-core machine. The first six ngspice runs at tt met a load average under 1,
and every later run met a load of 4 to 9 from other benches, so the seconds of one run
can differ by a factor of two between the quiet and the loaded machine. The ff bench ran in
a copy of the tree that has ngspice print its own statistics (`rusage all`) after each
transient, which changes no figure, so its Newton iterations are known run by run. The
iterations at tt come from the run after (11.2), whose decks are the same except the
shortened pushing and ripple runs, and the ripple run's were not read. Seconds are the CPU
time of each ngspice process where it was read from the process table while it ran, and
otherwise the time between the run's deck and log files, which matched its CPU time within
5 % at ff.

The table below gives every ngspice run of both benches, in the order they ran. The
preset search takes 50 steps a ring cycle, the phase-step deck's centring, phase-step and
pushing runs take 100, the aim run takes 50, and the ripple deck's centring and ripple runs
take 40.

.. list-table::
   :header-rows: 1

   * - Run
     - tt time points
     - tt seconds
     - tt iterations a point
     - ff time points
     - ff seconds
     - ff iterations a point
     - ff rejected points
   * - preset search, 5 runs
     - 10148
     - 54.1
     - 4.77
     - 10606
     - 140.5
     - 7.22
     - 232
   * - phase-step deck centring, 2 runs
     - 10612
     - 74.5
     - 4.01
     - 10612
     - 103.2
     - 4.17
     - 0
   * - aim run
     - 2669
     - 25.0
     - 4.80
     - 2781
     - 36.7
     - 7.07
     - 55
   * - pulse timing
     - 1764
     - 13.1
     - 2.58
     - 1764
     - 11.1
     - 2.53
     - 0
   * - phase step
     - 27807
     - 219.9
     - 4.03
     - 27861
     - 259.5
     - 4.19
     - 0
   * - ripple deck centring, 2 runs
     - 4285
     - 54.4
     - 5.09
     - 4568
     - 81.6
     - 8.38
     - 157
   * - pushing, 2 runs
     - 11252
     - 122.2
     - 4.03
     - 11254
     - 111.0
     - 4.18
     - 0
   * - ripple run
     - 38751
     - 419.8
     - not read
     - 41128
     - 682.7
     - 8.29
     - 1405
   * - all runs
     - 107288
     - 983.0
     -
     - 110574
     - 1426.3
     -
     - 1849

The bench printed 16.4 CPU minutes at tt and 23.8 at ff. Both corners take nearly the same
time points, and at 100 steps a cycle they also need the same 4.0 to 4.2 Newton iterations
a point. At 40 and 50 steps a cycle ff needs 7.1 to 8.4 iterations a point against 4.8 to
5.1 at tt, and rejects 2 to 3 % of its points, which tt does not. The ring's edges at ff
(-40 C, 1.89 V) are fast against a 25 or 31 ps step, so Newton's method takes more
iterations to each point, and every rejection cuts the step and adds the points that grow
it back. The runs at 40 and 50 steps hold 69 % of ff's
688105 iterations and 66 % of its seconds, and the ripple run alone 50 % of the
iterations. The ff figure is not converged at 40 steps (weldclk design failures, section 9.4), so
any change of the ripple run's step moves it, and the step stays.

11.1 Cuts
---------

The run with fewer settling cycles is the run before cut short, since nothing before its
window changes, and the same holds for shorter pushing runs. Both cuts were therefore read
from the waves of the runs before, at tt and ff, before they were made. The table below
gives the ripple run's clk_out sideband (ripple_bench_amplitude_ps) for each count of
settling cycles before the window.

.. list-table::
   :header-rows: 1

   * - Settling cycles
     - tt (ps)
     - ff (ps)
   * - 6
     - 14.730
     - 23.652
   * - 5
     - 14.743
     - 23.626
   * - 4
     - 14.757
     - 23.597
   * - 3
     - 14.775
     - 23.571
   * - 2
     - 14.799
     - 23.555

The sideband moves by at most 0.5 % from six cycles down to two, upward at tt and downward
at ff. At four cycles it moved by 0.18 % at tt and -0.23 % at ff, and the ripple run now
settles for four cycles, 40 ns shorter. Kpush from the pushing runs' edges
after 35 ns moved by -0.23 % at tt and -0.07 % at ff when they end at 60 ns in place of
70 ns, and by up to 0.8 % at 55 ns, so the pushing runs end at 60 ns.

Two further cuts were left out. The aim run could be dropped by aiming the phase-step run
with the last centring run, as the model bench does, but the centring run's edges lie 116
to 140 ps earlier than the aim run's by the end of the run, so the phase-step run would
start at another error and beta could move, which was not run. The ripple deck's
centring needs two runs at every corner, because the ring runs about 0.3 % slower at 40
steps than in the phase-step deck and nothing in the bench measures that offset before the
first of them.

11.2 Runs after the cuts
------------------------

The bench was run again at every corner, one corner at a time, in the same copy that
prints ngspice's statistics. The tt run met a load average of 4 to 9 throughout, the ff
run 1 to 5 and the ss run about 1. The tt and ff runs are of 0eca215. The ss run of
0eca215 stopped in its ripple run's clk_out window after all its ngspice runs (weldclk
design failures, section 9.5), and the bench was run again at ss on 6864d4f, which reads
that window from half a ring cycle before its ends. The tt run's folder was overwritten by
the next corner's before it was read, so its ripple run's time points are counted in the
run before up to the new stop, which gives the pushing runs' count within one point. The
ss figures before are those of section 9, whose tt and ff runs took the same time points
as the runs before here.

The table below gives the CPU minutes that the bench printed (cpu_minutes), the time points
of all its ngspice runs and model_error_pct.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU minutes before
     - CPU minutes after
     - Time points before
     - Time points after
     - model_error_pct before
     - model_error_pct after
   * - tt
     - 16.4
     - 17.7
     - 107288
     - 104380
     - -2.4
     - -2.8
   * - ss
     - 19.8
     - 8.9
     - 107260
     - 104356
     - -8.8
     - -9.2
   * - ff
     - 23.8
     - 15.5
     - 110574
     - 107588
     - -18.9
     - -18.7

The cuts remove 2.7 % of the time points at every corner, and at ff 2.6 % of the Newton
iterations (688105 before, 669882 after). The printed CPU minutes moved far more than that
and both ways, because the load changed between the runs. At tt the sideband rose by
0.2 % with the shorter settling and the model fell by 0.2 % with Kpush (62.0 to
61.8 MHz/V), so model_error_pct moved by -0.4 points, and it moved by -0.4 at ss and +0.2
at ff. The ff run after used the window of 0eca215, and on its waves the window of 6864d4f
moves the sideband by -0.014 %, which leaves -18.7 %. About 3 % off the bench leaves ff
near 31 CPU minutes at the load of section 9, against its allowance of 17. Reaching it
needs fewer iterations in the ripple run at ff, which means another step or solver
setting there, and that moves the ff figure, which is not converged at 40 steps.

13 Run of 2f08093
=================

The clean .ci/run of 2f08093 (empty HOME, ../shared beside the clone, 2026-12-25) ended
with SIGNOFF OPEN and exit 0 after 3915 s (65.2 minutes) on this 8-core machine, with
nothing else running beside it. Measured around the whole .ci/run with /usr/bin/time, it
took 24243 s of user and 337 s of system time, 409.7 CPU minutes. Its spec section took
3825 s. The loop benches run the two runs started in lock (doc/failures.rst 10.11), the
model bench sizes its other-temperature runs from its own table (section 11) and the
ripple bench settles four cycles before its window (section 12). The table gives the CPU
minutes that each bench printed, against its allowance a corner in the weldclk
architecture, section 8 (Benches and sign-off).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Allowance a corner
   * - loop
     - 42.1
     - 35.9
     - 44.0
     - 23
   * - loop8
     - 25.2
     - 23.0
     - stopped in its phase-step fit
     - 11
   * - model
     - 27.8
     - 26.6
     - 33.0
     - 25
   * - ripple
     - 18.2
     - 17.3
     - 22.9
     - 17
   * - ring (-40, 27 and 125 C)
     - 8.5
     - 8.4
     - 11.2
     - 12.5

These benches printed 344.1 CPU minutes. The remaining 65.6 CPU minutes of the run went
to the deck benches (divider, pulse, buffer, header, dac_glitch, bias, and the dac and
detector samples at tt), the loop8 bench at ff up to its stop, the build, the self-check,
pytest, the logic and reset benches. Against the clean run of c10e26b (100 minutes, 632
CPU minutes) the run is 35 % shorter and takes 35 % less CPU, and against d66cb59 the loop
bench is 22 to 31 % cheaper a corner. It is still over the 50 minutes and 340 CPU minutes
that the budget sets, and well over the 200 CPU minutes that a 2-core machine needs. The
ring bench is the only one inside its allowance at every corner. The loop bench's
57-cycle tracking run alone is about 26 of its CPU minutes at tt, because the window must
hold a whole hunt of the fine gear (20 to 22 cycles) for two alternations and the first
turn comes as late as pulse 19.

The projected landing adds the parts not built yet. The figures below are estimates from
this run, not measurements.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU minutes, estimate
     - Basis
   * - This run
     - 410
     - measured above
   * - Circuit fault that moves a model row
     - 88
     - the model bench again at three corners
   * - Second circuit fault, on a deck bench
     - 5 to 20
     - one deck bench at three corners
   * - Logic fault
     - 2
     - the logic bench once
   * - Layout fault
     - 2 to 10
     - DRC and LVS of the drawn ring, or its ring_drawn bench
   * - Drawn ring's configuration
     - 10 to 15
     - DRC, LVS, capacitance extraction, ring_drawn at three corners and two temperatures
   * - Extracted ring in every bench
     - 35 to 70
     - 10 to 20 % more per step in the benches that hold the ring (344 CPU minutes today)
   * - Flow
     - 5 to 10
     - the stock ORFS flow on the logic, slow and fast corners
   * - Total
     - 560 to 610
     -

At this run's parallelism (409.7 CPU minutes in 65.2 minutes, 6.3 cores busy on average)
the projected landing would take 89 to 97 minutes, at or over the 90 that the budget
allows.

14 Run of 8b8fcfd
=================

The clean .ci/run of 8b8fcfd (empty HOME, ../shared beside the clone, 2026-12-25) ended
with SIGNOFF OPEN and exit 0 after 5091 s (84.9 minutes) on this 8-core machine, with
nothing else running beside it. Measured around the whole .ci/run with /usr/bin/time, it
took 32258 s of user and 412 s of system time, 544.5 CPU minutes. Its spec section took
4939 s. Since 2f08093 only documents and the loop bench's imports and preset gain fit
changed, and the failing rows are the same. The table gives the CPU minutes that each
bench printed, against its allowance a corner in the weldclk architecture, section 8
(Benches and sign-off).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Allowance a corner
   * - loop
     - 52.6
     - 49.0
     - 57.6
     - 23
   * - loop8
     - 29.5
     - 26.3
     - stopped in its phase-step fit
     - 11
   * - model
     - 37.3
     - 37.3
     - 45.1
     - 25
   * - ripple
     - 24.3
     - 23.0
     - 27.2
     - 17
   * - ring (-40, 27 and 125 C)
     - 13.2
     - 12.3
     - 19.2
     - 12.5

These benches printed 453.9 CPU minutes, and the other 90.6 went to the deck benches, the
loop8 bench at ff up to its stop, the build, the self-check, pytest, the logic and reset
benches. Every bench took 14 to 71 % more CPU time than in the run of 2f08093, the ring
bench most, although the model, ripple and ring benches have not changed. An earlier clean
run of 7dd9311, whose circuits and benches are the same as those of 8b8fcfd, took 78.7
minutes and 471.8 CPU minutes (bash's time around the whole .ci/run). Its clone was
removed before its bench times were read, so they are not given. The unchanged benches
slowed as much as the loop bench, so the spread comes from the machine's speed. The run is
over the 50 minutes and 340 CPU minutes of the budget and the 200 CPU minutes of a 2-core
machine, and no bench is inside its allowance at every corner.
