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

RESULT
