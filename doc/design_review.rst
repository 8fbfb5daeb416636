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
       ``reload_ok``. Model cold starts from a random divider phase: not built yet.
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
       ``code_dither_rms`` and ``code_span`` from the settling run. The model's wander
       term is not built yet.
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
       tracking_bandwidth: not built yet.
   * - R7
     - An absolute code reloaded at a band hop is off by the drift that caused the hop,
       so the ring slips and can hop straight back.
     - serious
     - Reload by the measured band offset (up: code - offset, down: code + offset) and
       ignore the rails for 64 cycles.
     - RTL band hop with the relative reload (tests/rtl). Model long run with a
       temperature ramp and the logic bench's band-hop case: not built yet.
   * - m1
     - The hold-mode budget left out 1 / beta.
     - minor
     - Budget carries e = d / beta.
     - Hold mode is not built yet.
   * - m2
     - The goal added the detector's mean offset twice.
     - minor
     - Goal = abs(loop static error) + 3 sigma of the detector's mismatch.
     - Locked goal static_phase_error_ps.
   * - m3
     - A floor comparison in the band search leaves the top 2 % of each band out of reach.
     - minor
     - Compare each count with the target times the square root of one band step.
     - Band search not built yet.
   * - m4
     - A 128-cycle count resolves 0.78 %, so injection starts with about 400 ps of error.
     - minor
     - 256-cycle counts for the last two code steps.
     - Code search not built yet.
   * - m5
     - A first trim trial could run the ring at 1.12 GHz, above the divider's row.
     - minor
     - Trim search upward from trim 0; no step above 1.25 N fref.
     - Divider row divider_speed; trim search not built yet.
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
     - Model row supply_jitter and the ripple bench: not built yet.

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
       (doc/failures.rst, 6.1); the settling run counts misses. The model is not built yet.
   * - S2
     - A ring held fast outside the injection range in hold mode still gives one div_out
       edge a period, so a count of div_out edges never sees it.
     - serious
     - Lock and loss of lock must follow a per-reload check of exactly N ring edges.
     - Not built yet (hold mode and loss of lock); rule in rtl/README.md, listed as
       lol_fast_ring.
   * - S3
     - One stored band offset is up to 29 codes wrong in one direction, and a 128-cycle
       count adds 16 more, so a hop lands beyond the injection's hold range.
     - serious
     - Calibration measures landing codes for every adjacent band pair, up and down
       separately, over 2048 cycles.
     - Not built yet (calibration); listed as band_hop_landing.
   * - S4
     - The transistor run's static error ignored where the real detector flips, so a
       60 ps skew between det_clk and the divider could pass as 5 ps.
     - serious
     - static_error_ps is the natural-edge error at which `early` changes state, from
       fixed-code transistor runs around the settled code.
     - Loop bench (``static_error_ps``, ``detector_skew_ps``). The first such run found
       det_clk 387 ps early against the real divider, fixed in the pulse generator
       (doc/failures.rst, 4.6).
   * - S5
     - A bang-bang loop is fastest at small amplitude, so a bandwidth measured at 16 codes
       hides 1.56 MHz at the ripple's 2.55 codes.
     - serious
     - Step by 1/8 code once locked; measure the bandwidth at 2.55 codes.
     - Not built yet (the model); rule in rtl/README.md, listed as ftl_bandwidth_small.
   * - S6
     - The DAC row looks only at 6-bit steps, so a heavy MSB can leave a 5.8-code gap in
       the 9-bit code and park the loop 57 ps off.
     - serious
     - The DAC bench reports the largest 9-bit step in every mismatch sample, held to a
       project row of two codes.
     - Project row dac_gap (dac bench, 20 samples). Its first run gave up to 2.36 codes,
       so the row is open and listed.
