.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossed corners
.. ----------------------------------------------------------------------------

=================================
weldclk blocks at crossed corners
=================================

1 Corners
=========

The sign-off corners pair slow devices with the low supply, high resistance and high
capacitance, and fast devices with the opposite. The crossed corners below pair them
differently. They are defined in benches/crossings.toml, which includes the locked limits
and adds the corners, and each block's shortest bench was run once at them, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_fastrc
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ff_slowrc
     - ff
     - 1.89 V
     - -40 C
     - high

The runs are made by ``make crossings``.

2 Results
=========

The bias bench sets its own temperatures (-40 and 125 C) at each corner, as its row does.
All figures are from the transistor schematics, run on 2026-12-22: the bias with the
matched DAC as its load, the detector as committed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias start_ok (-40 / 125 C)
     - Bias start_us (-40 / 125 C)
     - Detector offset
   * - ss_cold
     - 1 / 1
     - 9.37 / 7.91 us
     - 2.82 ps
   * - ff_hot_low
     - 1 / 1
     - 7.05 / 5.89 us
     - 2.72 ps
   * - ss_fastrc
     - 1 / 1
     - 6.67 / 5.68 us
     - 3.24 ps
   * - ff_slowrc
     - 1 / 1
     - 9.61 / 7.89 us
     - 5.48 ps

The bias starts at every crossed corner, and its ib_ring at trim 4 spans 24.8 uA (ff_slowrc,
-40 C) to 74.0 uA (ss_fastrc, 125 C). The start time misses the 2 us of the project row
bias_start_time here as at the sign-off corners, and is listed. The detector keeps an
offset of 2.7 to 5.5 ps.

The ring, DAC, pulse generator, divider and buffer changed while these runs were made and
have not been run at the crossed corners yet. They stay listed in signoff/pending.
