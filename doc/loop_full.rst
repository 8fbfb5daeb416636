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

The run below was made on 2026-12-21 on this project's development machine, from the
committed netlists, with other simulations sharing the machine for most of its length.
All figures are from the transistor schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Preset trim, band, code (search on the transistor ring)
     - 7, 4, 211
   * - Reference cycle at which the logic's lock flag rose
     - 81 (tracking began at cycle 49)
   * - Lock flag after that
     - high to the end of the run (cycle 110)
   * - Ring edges in each of the last 31 reference periods
     - 16 in every period
   * - Missed div_out edges in the last 32 cycles
     - 0
   * - Code over the last 32 cycles
     - mean 213, 1.56 codes rms, span 6 codes
   * - settled and locked as the bench judges them
     - 0 and 0
   * - CPU time (ngspice and Icarus)
     - 51.4 minutes
   * - Wall time
     - 53.9 minutes

The loop acquired and held lock on transistors, with the right edge count in every
period and no missed edge. The bench still reports locked = 0, because it asks for a code
span of at most 4 codes over the last 32 cycles, and those cycles include the 3 cycles
before lock, when the code was still moving. The run was not repeated with more cycles in
this session, so the whole transistor loop is not yet shown settled by the bench's own
criterion.
