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
