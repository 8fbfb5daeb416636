.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

==========================
weldclk design review
==========================

1 Findings of the first review
==============================

The plan was reviewed before design work, and each finding below was fixed in revision 2 of
the architecture. The last column names the project's test or run that shows the fix, or
says that the part is not built yet (then the finding also stands in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A cold start at N = 16 leaves the divider's terminal count k of 16 ring cycles from
       det_clk, so the detector reads a settled level, the code runs to a rail and about
       3 in 16 starts fail.
     - serious
     - `load` reloads the divider on the first ring edge after each injection pulse,
       retimed by the ring clock, and the divider counts the injected stage's edges.
     - Loop bench settling run, started with the divider 5 ring cycles off
       (``DIVIDER_SLIP``), must settle for ``locked = 1``. Divider bench prints
       ``reload_ok``. Model bench cold starts from a random divider and ring phase, 64 at every ratio (row cold_start).
   * - R2
     - Band step 1.095 and fine range 1.15 leave N = 16 at 796 MHz and 5.02 % overlap,
       2.0 % with equal units.
     - serious
     - Band step 1.12 with graded capacitors, fine range 1.25, trim of about x1.17
       centred on band 4 code 126.
     - Ring bench rows range_low, range_high and band_overlap at three corners and three
       temperatures; it prints the trim chosen and each measured trim's centre.
   * - R3
     - A 6-bit code drifts 48 ps a period, so dither, static error and ripple exceed
       their limits.
     - serious
     - 3-bit sub-LSB extension of the DAC, a 9-bit code in the DAC and the logic.
     - DAC bench (``min_step_lsb`` and the largest 9-bit step); loop bench prints
       ``code_dither_rms`` and ``code_span`` from the settling run. The model bench prints the tracking loop's wander apart in its jitter estimate.
   * - R4
     - det_clk matched only the retiming flop, so the loop parked the ring half a pulse
       width from the null: spur -30 to -20 dBc.
     - serious
     - det_clk from the switch driver, delayed by a half-width replica for each pw and a
       replica of the divider's clock input and retiming flop.
     - Pulse bench prints ``null_skew_pwK_ps``; loop bench prints ``detector_skew_ps``,
       ``spur_dbc`` and ``static_error_ps`` from transistor runs.
   * - R5
     - A whole transistor loop at 200 steps a cycle takes about two hours a corner.
     - serious
     - Two runs in CI (a settling run with behavioural ring and divider fitted at that
       corner, and 16 transistor cycles started in lock); ``make loop-full`` outside CI.
     - Loop bench (CI); the recorded ``make loop-full`` in doc/loop_full.rst.
   * - R6
     - Acquisition at one LSB a decision follows disturbances up to 8 MHz.
     - serious
     - Acquisition by counting with the FTL off; tracking steps at most one 9-bit code a
       decision; bandwidth measured at a 16-code disturbance.
     - The step is at most one code in the logic (``track_shift``). Model row
       tracking_bandwidth (model bench).
   * - R7
     - An absolute code reloaded at a band hop is off by the drift that caused the hop,
       so the ring slips and can hop straight back.
     - serious
     - Reload by the measured band offset (up: code - offset, down: code + offset) and
       ignore the rails for 64 cycles.
     - RTL band hop with the relative reload (tests/rtl). Model long run with a
       -40 to 125 C ramp (row long_run); the logic bench's band hop under a drifting ring.
   * - m1
     - The hold-mode budget left out 1 / beta.
     - minor
     - Budget carries e = d / beta.
     - Hold mode is built (logic self-check); no loop run in hold mode yet.
   * - m2
     - The goal added the detector's mean offset twice.
     - minor
     - Goal = abs(loop static error) + 3 sigma of the detector's mismatch.
     - Locked goal static_phase_error_ps.
   * - m3
     - A floor comparison in the band search leaves the top 2 % of each band out of reach.
     - minor
     - Compare each count with the target times the square root of one band step.
     - Logic self-check case with a target 3 % below band 3's code 256.
   * - m4
     - A 128-cycle count resolves 0.78 %, so injection starts with about 400 ps of error.
     - minor
     - 256-cycle counts for the last two code steps.
     - Logic self-check: windows of 137 and 265 cycles.
   * - m5
     - A first trim trial could run the ring at 1.12 GHz, above the divider's row.
     - minor
     - Trim search upward from trim 0; no step above 1.25 N fref.
     - Divider row divider_speed; logic self-check of every search trial and row search_ceiling (logic bench).
   * - m6
     - clk_out runs ungated through calibration and loss of lock.
     - minor
     - The SoC switches to clk_out only while lock is high.
     - Datasheet, lock behaviour: not written yet.
   * - m7
     - A ratio write while locked, and an illegal ratio, were undefined.
     - minor
     - A write restarts; a ratio outside 8 to 16 is refused and sets cal_fail.
     - RTL self-check in tests/rtl.
   * - m8
     - Registering `early` a whole cycle late doubles the dither.
     - minor
     - `early` is sampled on the falling reference edge.
     - RTL self-check in tests/rtl; settling run.
   * - m9
     - A current trim spans less frequency than its current ratio.
     - minor
     - Trim steps are stated in frequency and measured.
     - Ring bench prints each measured trim's centre frequency.
   * - m10
     - The supply figure used beta = 0.6.
     - minor
     - Budget at beta = 0.5.
     - Model row supply_jitter (model bench), checked by row ripple_check (ripple bench).

2 Findings of the second review
===============================

A second reading of the plan found the cases below. Each was checked by the shortest run
that shows it where its part is built; the rest are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Shorting a stage pulls rising and falling crossings alike, so the ring can hold at
       N - 1/2 cycles a period, or at N with its falling crossing at the null, and the
       tracking loop's steps then cancel or drive it the wrong way.
     - serious
     - The divider's reload wins over a terminal count on the same edge, so a late N-th
       edge leaves a period with no div_out edge. The logic counts such a miss, clears
       lock and steps the code up by 8 codes. The behavioural ring has two nulls a cycle.
       Transistor runs aim their first pulse at a rising tapp edge.
     - Loop bench: fixed-code transistor runs held the falling crossing until aimed
       (doc/failures.rst, 6.1); the settling run counts misses. The model holds at either
       crossing with the divider aligned from a random phase (tests/test_model.py).
   * - S2
     - A ring held fast outside the injection range in hold mode still gives one div_out
       edge a period, so a count of div_out edges never sees it.
     - serious
     - The logic sees such a ring from its decisions. In hold, 16 equal decisions resume
       tracking, a run of 16 or more equal decisions restarts the 64-code mean so that no
       park starts while the code slews, and the equal run past the injection range (40 x
       2^track_shift decisions) drops lock, sets lol and restarts the cold start. A
       per-reload count of ring edges is not built, because the divider has no port for
       it.
     - Logic bench case "ring held fast in hold mode" (5 % fast, lock lost 79 cycles after
       the park ended) and logic self-check case "a ring held fast in hold resumes
       tracking, drops lock and sets lol (S2)", both at track_shift 1.
   * - S3
     - One stored band offset is up to 29 codes wrong in one direction, and a 128-cycle
       count adds 16 more, so a hop lands beyond the injection's hold range.
     - serious
     - Calibration measures landing codes for every adjacent band pair, up and down
       separately, over 2048 cycles.
     - Logic self-check: landing codes within -1 to +2 codes of the ring model at N = 12,
       and a hop under drift; each landing count runs 2048 cycles at N = 12 and above and
       4096 below.
   * - S4
     - The transistor run's static error ignored where the real detector flips, so a
       60 ps skew between det_clk and the divider could pass as 5 ps.
     - serious
     - static_error_ps was the natural-edge error at which `early` changes state, from
       fixed-code transistor runs. That search was replaced after L14 by the mean
       natural-edge error while the logic tracks, and the skew is measured apart (L4).
     - Loop bench (``static_error_ps``, ``detector_skew_ps``). The first flip search found
       det_clk 387 ps early against the real divider, fixed in the pulse generator
       (doc/failures.rst, 4.6).
   * - S5
     - A bang-bang loop is fastest at small amplitude, so a bandwidth measured at 16 codes
       hides 1.56 MHz at the ripple's 2.55 codes.
     - serious
     - Measure the bandwidth at 2.55 codes. A finer step once locked was modelled and not
       built, because it raised the supply jitter by 40 to 85 % (doc/failures.rst, 8.9).
     - Model bench figure ftl_bandwidth_ripple_khz (700 to 708 kHz at 2.55 codes with
       track_shift 3 at 379c1a9), open and listed.
   * - S6
     - The DAC row looks only at 6-bit steps, so a heavy MSB can leave a 5.8-code gap in
       the 9-bit code and park the loop 57 ps off.
     - serious
     - The DAC bench reports the largest 9-bit step in every mismatch sample, held to a
       project row of two codes.
     - Project row dac_gap (dac bench, 20 samples). Its first run gave up to 2.36 codes,
       so the row is open and listed.

3 Findings of the review of the first loop
==========================================

The landed netlists, benches, logic and loop bench were read block by block, and the plan
was revised where they showed a fault. Each row below gives the project's fix and the test
or run that shows it. Rows whose part is not built, or whose figure is still unmet, are
also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A ring pushed out of the injection range still gives one div_out edge a period, so
       lock stayed high for 600 of 700 decisions while the code fell from 300 to 20;
       clearing inj_en left lock high too.
     - serious
     - lock falls on a miss, at the last band's rail, when inj_en is cleared and when a run
       of equal decisions passes the injection range (now the reach of V2, section 4).
     - Logic self-check (tests/rtl) cases for each way of losing lock; cocotb case with the
       model's ring pushed 10 codes out of lock (lock falls after 48 decisions, relock
       after the restart).
   * - L2
     - The loop bench's locked figure passed a ring with no injection: a ring drifting 20 ps
       a period also shows a positive, growing step response.
     - serious
     - locked also needs a stationary natural-edge error before the step, a first response
       within 0.5 to 1.5 of beta x step with beta from the phase-step bench, and the first
       decisions after the step with the undoing sign.
     - Loop bench judge(); pytest cases in tests/test_loopbench.py (a ring drifting 20 ps a
       period with no injection gives locked = 0, a locked ring 1, a wrong decision, a weak
       response and a missing edge 0).
   * - L3
     - The logic did not act in the transistor run, so a detector or divider of the wrong
       sense would still print locked = 1.
     - serious
     - The transistor run has the logic in d_cosim, started in tracking at the settled
       codes.
     - Loop bench tracking run (loop and loop8), 38 cycles with the logic acting before a
       100 ps step and 5 after.
   * - L4
     - detector_skew_ps was the static error printed under a second name.
     - serious
     - The skew is measured apart from edge times, or not printed.
     - Loop bench prints detector_skew_ps from edge times, held by project rows
       detector_skew and detector_skew_n8 (open: +31 ps at ss and -42 ps at ff at N = 16,
       -166 to -220 ps at N = 8).
   * - L5
     - The divider's reload time per corner was typed into the loop bench, and the pulse
       bench subtracted a null typed in from a loop run.
     - serious
     - Both are measured in the script that uses them; an unknown corner is an error;
       project row divider_reload holds the reload alignment.
     - Divider bench, project row divider_reload (reload_ok = 1 at tt, ss and ff). The loop
       bench times the transistor divider's reload at its own corner (8 halvings), and every
       deck refuses an unknown corner. The pulse bench prints only figures measured in its
       own deck.
   * - L6
     - The 9-bit code's largest step was 2.66 to 2.91 mean steps under mismatch, and one
       sample at trim 7 was not monotonic; lsb_max_pct is a mean step.
     - serious
     - Unit drains that follow each other and four devices in series a unit; the DAC bench
       runs trims 0 and 7; the ring bench names lsb_max_pct as the largest of the bands'
       mean steps.
     - DAC bench, 20 samples at trims 0 and 7: rows dac_gap (1.04 to 1.66 codes) and
       dac_monotonic9 (0.33 to 0.96 codes) met at tt.
   * - L7
     - At ss, high trim, the ring's header and the bias sink leave saturation, so the ring
       follows its supply, and nothing measured it.
     - serious
     - The ring bench sweeps the ring's supply by 5 % and prints Kpush and the header's
       margin.
     - Ring bench: Kpush 58, 291 and 74 MHz/V at tt, ss and ff (header 166 mV into triode at
       ss); rows supply_pushing_ring and header_headroom, open and listed. The header is not
       mended yet.
   * - L8
     - The buffer's duty was measured with a 0.1 to 1.7 V sine, and the real ring's swing
       gave 55.5 %.
     - serious
     - The buffer bench drives the buffer from the real ring into the clock-tree cells at
       both band ends; the buffer's inputs were rebalanced.
     - Buffer bench, row duty_cycle: 49.4 to 53.7 % at tt, ss, ff and at -40 and 125 C,
       with the input stage rebuilt for the low-Vt ring's lower rail (doc/failures.rst
       5.8).
   * - L9
     - det_clk's replica copies a full-swing edge, so the skew to the starved ring edge
       moves with N, band and corner, and the detector term reaches the natural edge times 1
       / (1 - beta).
     - serious
     - The N = 8 loop bench measures the skew. A replica stage on the ring's rail was tried
       and not kept, because its charge draw after each pulse cut beta at ss to 0.39
       (doc/failures.rst, 4.10); a replica with its own rail or a calibration trim is not
       built yet.
     - Bench loop8 and rows loop_static_error_n8 and detector_skew_n8, open: det_clk comes
       166 to 220 ps early at N = 8 and the ring slips (doc/failures.rst, 4.9).
   * - L10
     - The ring can hold half a cycle off, with its falling edge at the null, and the
       divider counted tapp only.
     - serious
     - At each reload the divider counts the tap whose half-cycle follows the null.
     - Divider bench cases with the pulse at both crossings (reload_ok = 1 at tt, ss, ff).
       Loop bench second settling run started half a ring cycle off, with the behavioural
       divider's tap choice.
   * - L11
     - The pulse bench drove ib_pulse from an ideal source and loaded inj with a larger
       switch on an ideal mid-rail.
     - serious
     - The pulse bench takes ib_pulse from the bias and loads inj/injb with the ring's own
       switch.
     - Pulse bench with the bias, the running ring, divider, detector and buffer (tt: widths
       162 to 293 ps).
   * - L12
     - The ring is 185 devices once multipliers are counted, above the 150 that may be
       drawn.
     - serious
     - The header outputs become a few multi-finger devices (with the drawing of the ring).
     - Not done yet: comes with the ring's layout, listed as ring_layout.
   * - L13
     - The goal added three detector sigmas as they are, but they act through 1 / (1 -
       beta).
     - serious
     - The goal divides the detector term by 1 - beta.
     - Locked goal static_phase_error_ps (needs injection_strength from the model bench).
   * - L14
     - The static error in the README was the error at the settling run's code, which the
       transistor detector would leave; the flip search failed on a mean of exactly 0.5.
     - serious
     - The static error is the mean natural-edge error against the null while the logic
       dithers the code, over stationary cycles; no flip search.
     - Loop bench static_error_ps, printed only for a window whose halves agree within 10
       ps; rows loop_static_error and loop_static_error_n8, open.
   * - L15
     - The clean CI run at ff was not locked on transistors: 16 and 17 edges a period and a
       spur of -27.3 dBc.
     - serious
     - With the logic acting from the settling run's code the ff ring holds 16 edges a
       period, but the logic walks the code about 10 codes down, because the behavioural
       loop settles with the natural edge 178 ps before the null.
     - Loop bench at ff (row lock, open).
   * - l1
     - A miss at code 0 with early set hopped the band down, the wrong way.
     - minor
     - A miss never takes a rail.
     - Logic self-check cases at code 0 (bands 4 and 0) and code 511 of band 7.
   * - l2
     - The settling run's waves were written and never read.
     - minor
     - settled also needs the ring's edges and phase from the waves.
     - Loop bench settled needs the edges a period and a stationary phase from the waves.
   * - l3
     - The README's device counts were instances.
     - minor
     - Count devices with their multipliers.
     - README device table.
   * - l4
     - Pulse, detector and divider benches had no ruled banner, and the detector bench timed
       a rising d only.
     - minor
     - Banners added; both edges timed where the logic samples both.
     - Divider and pulse bench banners. The detector bench still times a rising d only
       (open).
   * - l5
     - The missed-edge figure spanned 31 cycles and said 32.
     - minor
     - Count the 32 it names.
     - Loop bench missed_edges over the full 32 cycles; pytest case.
   * - P1
     - Lock falling at any rail drops it at every band hop, and 16 equal decisions trip on a
       16-code disturbance.
     - serious
     - lock falls only at the last band's rail or past the injection range; a hop restarts
       the count and keeps lock.
     - Logic self-check: a hop keeps lock and lock falls exactly 80 decisions after it; 32
       half-code decisions keep lock.
   * - P2
     - In hold mode a parked code drifts one way, so 16 equal decisions would restart the
       cold start.
     - serious
     - Hold parks the mean of the last 64 codes of its band; an equal run in hold resumes
       tracking and keeps lock.
     - Logic self-check hold cases (park, recheck at 1024, resume, mean restarted at a hop);
       cocotb hold case; model long run.
   * - P3
     - The first tap to rise after the pulse races the locked edge.
     - serious
     - A sense-amplifier sample of the first stage's polarity a fixed delay after the pulse
       ends.
     - Divider bench: decision 162 to 225 ps after the pulse end, 88 to 131 ps inside a
       quarter of the 800 MHz period (row divider_polarity_window).
   * - P4
     - With beta up to 0.8 the detector-side gain breaks the static-error budget; ff
       measured 0.72.
     - serious
     - beta 0.5 to 0.65 at every corner and pw, from a phase-step block bench. Each ratio
       range takes its own pw (pw 1 for N = 13 to 16, pw 2 for N = 8 to 12), because a
       fixed width covers half the share of a 400 MHz period (doc/failures.rst, 6.17).
     - Phase-step bench (weldclk/phasestep.py, 25 ps step) in the model bench at every pw,
       rows injection_strength and injection_strength_low, open: at N = 16, pw 1, 0.554,
       0.496 and 0.498 at tt, ss and ff; pw 2 at N = 8 0.511 to 0.640 and at N = 12 0.488 to
       0.637 (scratch runs); pw 0 and pw 3 miss at N = 16 and have no ratio range.
   * - P5
     - Four pulses before the step cannot show a mean over the code's dither.
     - serious
     - About 40 tracking cycles before the step, 100 steps a cycle with interpolated edges.
     - Loop bench tracking run (38 cycles before the step, 100 steps a ring cycle).

4 Findings of the review of the loop at every corner
====================================================

The landed design was read again with every corner's figures, and the plan's fourth
revision took the ring's current source out of the ring, filtered the bias on its way to
the ring and put det_clk on the ring's own delay. The rows below give the project's fix
and the test or run that shows it. Figures come from the bench runs named, on schematics.
Rows whose part is not built or whose figure is still unmet stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The ring's header left saturation at ss: -227 mV of margin at 125 C with the supply
       5 % low, pushing of 315 MHz/V, and the ring slipped under 10 mV of ripple.
     - serious
     - weldclk_header, a block of its own: each mirror unit two equal long halves in
       series, gains of 10 (ib_ring) and 19 (idac); the ring's NMOS at low Vt, its PMOS
       wells on the rail and its main PMOS 7 um wide, so the rail sits lower for the same
       speed.
     - Ring bench (tt, ss, ff at -40, 27 and 125 C, on the units of doc/failures.rst
       2.17): header_headroom 147.5 to 643.6 mV with the supply 5 % low at 1.200 to 1.203
       times the current of the pushing setting, supply_pushing_ring 52 to 96 MHz/V. The
       sign-off run's figures are in the README, section 2.
   * - C2
     - ib_ring reached the header through two mirrors with no filter: -76 dBc/Hz at 1 MHz
       against -104 from the ring's own devices, jitter 21 to 35 ps.
     - serious
     - A kit poly resistor and a MOS capacitor to vdd on the output devices' gate line,
       pole 3.8 to 5.6 kHz, bypassed by settle through the bias wait and the trim search.
     - Header bench, row header_filter_pole (3.8 to 5.6 kHz at tt, ss and ff); the model
       bench's noise shares by source. A filtered line for the DAC's unit gates
       (doc/failures.rst 3.16) left the bias core's share about 19 dB above the ring's
       own, because the output devices' upper halves sit on the unfiltered ib_ring node.
       With both filtered, scratch noise runs put the share 24 to 26.5 dB under, but the
       benches' ring start is then held by the filters (2.14, 3.16), so neither is built
       and the share is open with the jitter row.
   * - C3
     - The FTL's limit cycle was 14.8 to 20.3 ps rms and its bandwidth at the ripple's
       2.55 codes 700 kHz.
     - serious
     - A fine gear once lock is high, lock_shift 4 (1/16 code): the model put a
       1/8-code gear at 702 kHz at 2.55 codes, and the slew-limited bandwidth halves with
       the step (doc/failures.rst, 8.12). The DAC takes a sigma-delta of the accumulator
       in the fine gear, without which a step under one code hunted a code either side
       (B7).
     - Logic self-check and cocotb cases in the fine gear; model rows ftl_bandwidth_small,
       jitter and supply_jitter in the sign-off run.
   * - C4
     - det_clk is a full-swing delay fitted at one point: skew 22, 58 and -3 ps at N = 16
       and -138 to -187 ps at N = 8.
     - serious
     - The current source now gives rail_det, a scaled copy held at the rail by an
       amplifier. The replica stage on it is not built yet.
     - Header bench rows rail_det_offset and rail_det_offset_loaded (within 5 mV, loaded
       by at least one replica stage's draw); detector_skew rows open.
   * - C5
     - idac needed 5.7 to 9.3 us to come within 5 %, while the model waited for ib_ring's
       2 % only.
     - serious
     - A start driver in the bias, on while boost is high over the bias wait, holds ib_dac
       at a fast replica of the DAC's input diode; the model counts the ring's frequency
       after enable from its own start-up run.
     - Bias bench row bias_start_time: 1.08 to 1.67 us at tt, ss and ff, -40 and 125 C;
       model row lock_time.
   * - C6
     - The model's injection is a constant beta.
     - serious
     - Not built yet.
     - Rows model_agreement and ripple_check, open.
   * - C7
     - The whole CI run took 383 CPU minutes.
     - serious
     - Not met yet.
     - doc/ci_time.rst; listed as ci_time.
   * - V1
     - At beta 0.65 the detector-side budget adds to 41 ps against 40.
     - serious
     - Skew budgeted at 7 ps; not built yet.
     - Rows detector_skew and detector_skew_n8, open.
   * - V2
     - The correction peaks at 3 to 5 codes of drift, but lock fell only after 40 codes of
       equal decisions.
     - serious
     - LOCKCFG.reach (reset 3 codes) holds the code moved by a run of equal decisions,
       counted in either gear; the coarse gear's runs, whose limit cycle swings 1.75 codes
       either side, are held to twice the reach; a decision qualifies lock only inside
       that bound.
     - Logic self-check (the 49th fine decision drops lock, the 13th coarse one after a
       hop); cocotb cases: a 2-code push keeps lock, a 10-code push loses it in 48 cycles,
       a hop 28 codes off loses it in the coarse gear.
   * - V3
     - A band offset counted once reloads 28 codes off late in a -40 to 125 C ramp.
     - serious
     - After each hop the landing code is learned at the first alternation after the
       blanking, and the next hop between that pair reloads by it.
     - Logic self-check (a landing 28 codes off learned within 2 codes); cocotb: a hop
       28 codes off learns 224 (ring 223) and the next hop lands on 224, listed as a miss
       because the second learning read 221; the -40 to 125 C ramp with two hops keeps
       lock; model long run.
   * - V4
     - The kept benches alone used about 211 CPU minutes.
     - serious
     - Not met yet.
     - doc/ci_time.rst; listed as ci_time.

5 Findings of the bring-up of the current source
================================================

The runs that brought the current source, the bias's start driver and the fine gear
together found the faults below. Model figures come from the model bench on the measured
parameters of the named run; transistor figures from the named bench, on schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The loop bench's settling run stalled at its first settle edge and passed its
       45-minute limit, so no loop row had a figure.
     - serious
     - The settling top sends 32 bits to d_cosim and leaves out boost, tied low in that
       deck (Icarus under d_cosim stalled on a change of bit 30 or 31 of a wider vector).
     - Loop bench at tt, settling runs of 104 cycles: the settling runs finish and settle
       (code span 1); doc/failures.rst 1.6.
   * - B2
     - Lock rose on a ring that was still slipping: its decisions formed a sawtooth of
       short runs, each inside the reach, while the code walked; 75 to 81 of 576 model
       cold starts then lost lock.
     - serious
     - Lock rises only at a turn of the decisions, with the code within the reach of the
       code at the start of the lock window.
     - Logic self-check case "a slipping ring's sawtooth of decisions never raises
       lock"; model test of the same rule; model cold starts on the measured parameters
       of the CI run of 4b9c0de: 0 failures at tt, ss and ff.
   * - B3
     - The model's ripple and wander figures started inside the ring's start-up, where
       the release of boost dips the ring's current by 1.4 %, and lost lock.
     - moderate
     - Figures of tracking start with the ring's current settled; the start-up stays in
       lock_time and the cold starts.
     - Model bench at tt (13ddfd9): supply_ripple_unlocks 0, ftl_wander_rms_ps 7.18.
   * - B4
     - The first band hop late in a temperature ramp lands about 11 codes off the learned
       landing, the ring slips and lock falls.
     - moderate
     - None yet: the landing is learned at each hop (V3), but not corrected for the
       temperature between hops.
     - Model row long_run (1 loss in 3 ramps at tt, model bench at 13ddfd9); open.
   * - B5
     - A pulse width whose phase-step recovery could not be fitted (pw 3 at ss) stopped
       the whole model bench, so every model row lost its figure at that corner.
     - minor
     - The count of unfitted pulse widths is a row of its own (injection_fit, at most 0),
       and the model runs on the measured widths.
     - Model bench, row injection_fit.
   * - B6
     - On the low-Vt ring det_clk came 64.8 ps late at tt and the static error reached
       66 ps; with det_clk moved 55 ps earlier the static error is 36.5 ps, but the first
       response to the 100 ps step still has the wrong sign (-0.34 of beta x step).
     - serious
     - det_clk's two set inverters removed (doc/failures.rst 2.19). The measured
       correction curve has no dead zone out to 150 ps at tt and ff (6.19); the wrong sign
       came from a tracking window that lay in the acquisition, before lock (6.20). The
       window now starts after lock, and the response is read on the free-running line,
       as beta is (6.21).
     - Correction-curve scratch runs at tt and ff; loop bench at tt, rows lock_typical
       and lock, in the sign-off run.
   * - B7
     - After lock the fine gear walked from the top of the coarse triangle (code 82) to
       near code 79, and then hunted a code either side in runs of 16 to 22 equal
       decisions, because the DAC took the rounded code; the window after lock moved
       22.9 ps (CI run of 7207dde at tt) and then 16.0 ps (scratch run on c81d314).
     - serious
     - Lock lands the accumulator in the middle of the last coarse swing, and in the fine
       gear the DAC takes a first-order sigma-delta of the accumulator (doc/failures.rst
       6.22, 8.21). The loop bench's window starts at cycle 64.
     - Logic self-check cases "lock lands in the middle of the coarse gear's last swing"
       and "the DAC takes the code in the coarse gear and a sigma-delta of the accumulator
       in the fine gear"; model tests of both; loop bench, rows lock_typical and lock (CI
       run of d66cb59: locked = 1 at tt and ff with drifts of -3.9 and -8.0 ps; ss slips
       on det_clk, C4).

6 Review of the current source's landing
========================================

The review of the landed current source found the faults below, each with its failing
case. The tree holds the fixes of the ring, deck, mismatch and model benches' run cost, the
configuration's order, and the logic's 512-cycle landing counts, count restart at lock's
rise and landing slopes a band pair. The loop benches run the specification's two runs,
the transistor run started in lock (doc/failures.rst 10.11, 10.12). Their CPU time is still
over the allowance, so ``loop_bench_time`` and ``ci_time`` stay open. Figures marked scratch come
from single bench runs on this machine while other runs shared it, and are schematic
unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - CI took 101 minutes on 8 cores and 632 CPU minutes, the loop bench alone 52 to 62
       CPU minutes a corner, because its transistor run waited 101 cycles for lock and
       the fine gear.
     - serious
     - The transistor run starts in lock from the settling run's logic state (57
       cycles, with a 32-cycle window), the half-cycle start is the make target ``loop-half``, the model bench
       takes every pw's strength from one settled run, and the ring and deck benches
       bracket their searches with fewer and shorter runs. The loop benches are listed
       first in the configuration.
     - Open. The clean .ci/run of 2f08093 took 65.2 minutes and 409.7 CPU minutes, against
       100 minutes and 632 CPU minutes for c10e26b, with the loop bench at 42.1, 35.9 and
       44.0 CPU minutes at tt, ss and ff, loop8 at 25.2 and 23.0, the model bench at 27.8
       to 33.0, the ripple bench at 17.3 to 22.9 and the ring bench at 8.4 to 11.2
       (doc/ci_time.rst section 13). The loop run started in lock locked at tt and ff
       (doc/failures.rst 10.11). Every bench but the ring is still over its allowance,
       and the projected landing is 560 to 610 CPU minutes, so ``ci_time`` and
       ``loop_bench_time`` stay listed.
   * - R2
     - The first hop after calibration reloads about 11 codes off after a 165 C ramp,
       past a reach of 3 to 5 codes, so cold_start and long_run were missed again.
     - serious
     - Every reload moves by LOCKCFG.slope times the code's travel since tracking began;
       the fine gear starts from the middle of a wide post-hop swing; the divider count
       restarts at lock's rise (doc/failures.rst 10.6, 10.7).
     - Partly closed. The divider count restarts at lock's rise and the landing counts run
       512 N cycles, and each band pair and direction has its own landing slope
       (doc/failures.rst 11.1 to 11.5). Model bench runs of e56075f (scratch, model) gave
       cold_start 0 at tt, ss and ff, so cold_start left signoff/pending, and long_run 0 at
       tt and ff and 1 at ss, where no fixed slope lands every first hop inside the reach
       (11.6). long_run stays listed.
   * - R5
     - A figure from a tracking run that slipped was printed, and met the spur row at ss.
     - serious
     - The loop benches print a figure of the tracking window only when the run is
       locked, and otherwise a line saying why it was not printed.
     - Closed in the loop benches. The run started in lock is in the tree in its third
       form (doc/failures.rst 10.11). In its scratch run of b550d77 at ss (N = 16) one
       period held 15 edges, and static_error_ps, power_mw, spur_dbc, spur_half_dbc,
       step_mismatch_pct and detector_skew_ps were withheld with the reasons, so the spur
       row is listed again for ss. At tt and ff the run locked and printed them.
   * - S1
     - A short run started in lock passes with the code frozen.
     - serious
     - locked also needs two alternations of the decisions in the window and the code
       moving the undoing way on three of the five decisions after the step; the loaded
       fraction comes from the transistor ring's period in the aim run.
     - Closed at tt. The third form (b7f7265) also needs the first turn by pulse 20 and
       two alternations in the 32 cycles before the step, and loads the fraction with the
       gain a code from two aim runs on transistors. It locked at tt and ff (N = 16) in
       scratch runs, and the copy with the code held still read locked = 0 at tt, with no
       alternation, 0 of 5 undoing moves and lock dropped after 48 equal decisions
       (doc/failures.rst 10.11, 10.12).
   * - S2
     - The allowance of 298 CPU minutes rested on cuts that the measured runs did not
       give.
     - serious
     - Allowances from the measured runs, 336 CPU minutes in all, the longest benches
       first.
     - doc/ci_time.rst, once a clean run is recorded.
   * - S3
     - A 128-cycle band-offset count resolves 1.0 to 1.5 codes, so an offset can be 2.9
       codes off.
     - serious
     - The reference count and the last two steps of each band-offset search count over
       512 N cycles at every ratio.
     - Closed in the logic. The logic self-check (54 cases) shows calibrated landings
       within 0.6 code of the ring model, and the model bench's cold starts met cold_start at
       every corner (scratch runs of 8f30803 and e56075f, model).
   * - S4
     - At 1/8 code the fine gear's runs under 10 mV of ripple at 200 MHz/V move 3.1 codes,
       past the reach.
     - serious
     - The fine gear steps 1/16 code.
     - The fine gear of the tree steps 1/16 code. Self-check cases of 10 mV of ripple at
       1 MHz at 200 MHz/V (lock kept in the fine gear) and of a ring one code past the reach
       (lock lost) pass in the tree (54 cases, 0 failures).
   * - R6
     - The documents claimed the range at every crossed corner, and the bandwidth limit at
       every amplitude the injection holds.
     - moderate
     - Narrowed to what the present design holds.
     - Open. range_low at ss_fastrc stays in the crossings row of signoff/pending.
