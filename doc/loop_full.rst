.. ----------------------------------------------------------------------------
.. loop_full.rst  record of the whole transistor loop at tt
.. ----------------------------------------------------------------------------

==========================================
weldclk whole loop on transistors at tt
==========================================

1 Run
=====

The whole loop runs with every analog block on transistors and the logic acting in
d_cosim, from the same preset start as the loop bench's settling run, at 50 time steps a
ring cycle, for 110 reference cycles (reset and register writes, a 40-cycle bias wait, then
tracking). It is run outside CI by the command below, from the repository's root.

::

   make loop-full        # signoff sim signoff/weldclk.toml loopfull --corner tt

The ring's phase and the divider's count are not forced at the start of this run. Only the
behavioural ring of the settling run can be started with a chosen phase error (200 ps)
and the divider 5 cycles off, so this run prints the state it actually meets.

2 Result
========

The run below was made on 2026-12-22 from commit 379c1a9, on the development machine
while other simulations shared it, for 120 reference cycles. All figures are from the
transistor schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Preset trim, band, code (search on the transistor ring)
     - 7, 4, 126
   * - Reference cycle at which the logic's lock flag rose
     - 33
   * - Lock flag after that
     - high to the end of the run (cycle 120)
   * - Ring edges in each of the last reference periods
     - 16 in every period
   * - Missed div_out edges in the last 32 cycles
     - 0
   * - Code over the last 32 cycles
     - mean 122.7, 1.05 codes rms, span 3 codes (121 to 124)
   * - settled and locked as the bench judges them
     - 1 and 1
   * - CPU time (ngspice and Icarus)
     - 34.3 minutes
   * - Wall time
     - 37.9 minutes

The ring stayed injection-locked from cycle 33 to the end, with 16 edges in every period
and no missed edge, and the code dithers within the 4 codes that the bench asks for. This
meets the whole-loop check of the review of the first loop (L2) at the typical corner.

3 Earlier runs
==============

The same run from commit ec178dc, before the idac mirror's gain was raised to 23 and the
pedestal was moved into idac, also ended locked (preset 7, 4, 213, lock flag from cycle 33,
code span 4 codes, 1.03 codes rms, 37.2 CPU minutes).

Before the ring's idac mirror was made fast and the DAC was given its pedestal
(doc/failures.rst 6.8 and 7.2), the run from commit d0a0c9c (160 cycles) kept the ring
locked with its lock flag high from cycle 81, but the code followed a steady triangle of 6
codes (210 to 216, period 22 cycles), so the bench reported locked = 0. The code's 36 ns
lag to the ring's frequency was the cause. The run before that (2026-12-21, 110 cycles)
gave the same lock cycle and a span of 6 codes.
