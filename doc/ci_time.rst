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
