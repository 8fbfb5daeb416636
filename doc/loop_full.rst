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

The run below was made on 2026-12-22 from commit d0a0c9c, on the development machine
while other simulations shared it, for 160 reference cycles. All figures are from the
transistor schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Preset trim, band, code (search on the transistor ring)
     - 7, 4, 211
   * - Reference cycle at which the logic's lock flag rose
     - 81 (tracking began at cycle 49)
   * - Lock flag after that
     - high to the end of the run (cycle 160)
   * - Ring edges in each of the last 31 reference periods
     - 16 in every period
   * - Missed div_out edges in the last 32 cycles
     - 0
   * - Code over the last 32 cycles
     - mean 213, 1.58 codes rms, span 6 codes (210 to 216)
   * - settled and locked as the bench judges them
     - 0 and 0
   * - CPU time (ngspice and Icarus)
     - 41.1 minutes
   * - Wall time
     - 46.2 minutes

The ring stayed injection-locked for the last 80 cycles, with the logic's lock flag high,
16 edges in every period and no missed edge. The code did not settle into the dither of
at most 4 codes that the bench asks for. From cycle 70 on it follows a steady triangle
between codes 210 and 216 with a period of 22 reference cycles: early stays at one value
for 10 or 11 decisions at half a code each, then at the other. The settling run with the
behavioural ring dithers over 2 codes, so the transistor loop has about 5 cycles more delay
or a dead band between the natural edge and the detector that the behavioural ring lacks.
One candidate is a dead band of the injection itself: the divider counts the corrected
edge, and a shorting pulse that removes nearly all of a small error would hide natural-edge
errors of a few tens of picoseconds from the detector. This was not tried, so the bench's
locked = 0 stands and the whole transistor loop is listed as open in signoff/pending.

The previous run of this bench (2026-12-21, 110 cycles, 51.4 CPU minutes while shared)
gave the same lock cycle and a span of 6 codes over its last 32 cycles.
