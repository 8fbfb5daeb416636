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

All figures are from the transistor schematics. The bias and the detector were run on
2026-12-22, the bias with the matched DAC as its load and the detector as committed. The
ring, DAC, pulse generator, divider and buffer were run on 2026-12-22 at commit a930a8f.
The detector and divider, unchanged since, were run again on 2026-12-23 at commit 73d7775 and gave the same figures. That commit's injection switch had its nfet at 1 um, which was reverted to 2 um afterwards
(doc/failures.rst, 6.16). The switch is off in the ring bench and only loads inj in the
pulse bench, and the DAC, divider and buffer do not contain it.
benches/crossings.toml includes only the locked limits, so signoff judges only their rows
at these corners. The project's own rows (signoff/weldclk.toml) are not judged there, and
their figures are compared with the limits by hand in section 2.8.

2.1 Bias and detector
---------------------

The bias bench sets its own temperatures (-40 and 125 C) at each corner, as its row does.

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

2.2 Ring
--------

The ring bench runs at -40, 27 and 125 C at each corner, as its rows do, in place of the
corner's own temperature. kpush_mhz_per_v and header_margin_low_mv are taken at the
setting nearest 800 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - fmin_mhz
     - fmax_mhz
     - overlap_min_pct
     - lsb_max_pct
     - kpush_mhz_per_v
     - header_margin_low_mv
   * - ss_cold
     - -40 C
     - 317.68
     - 1015.83
     - 14.78
     - 0.0682
     - 144.3
     - -57.6
   * - ss_cold
     - 27 C
     - 305.20
     - 937.38
     - 12.68
     - 0.0635
     - 136.6
     - -56.6
   * - ss_cold
     - 125 C
     - 338.80
     - 897.16
     - 5.48
     - 0.0460
     - 315.1
     - -227.4
   * - ff_hot_low
     - -40 C
     - 306.64
     - 913.09
     - 20.27
     - 0.0703
     - 101.4
     - 207.9
   * - ff_hot_low
     - 27 C
     - 349.27
     - 972.61
     - 19.30
     - 0.0671
     - 99.6
     - 25.4
   * - ff_hot_low
     - 125 C
     - 324.63
     - 875.15
     - 18.32
     - 0.0630
     - 131.3
     - -74.0
   * - ss_fastrc
     - -40 C
     - 323.97
     - 879.51
     - 21.45
     - 0.0695
     - 93.0
     - 19.7
   * - ss_fastrc
     - 27 C
     - 315.21
     - 831.07
     - 19.72
     - 0.0661
     - 141.1
     - -91.9
   * - ss_fastrc
     - 125 C
     - 360.53
     - 841.89
     - 13.29
     - 0.0532
     - 316.5
     - -255.9
   * - ff_slowrc
     - -40 C
     - 276.32
     - 1116.98
     - 12.06
     - 0.0724
     - 81.2
     - 282.8
   * - ff_slowrc
     - 27 C
     - 289.03
     - 1093.97
     - 12.11
     - 0.0681
     - 74.8
     - 170.5
   * - ff_slowrc
     - 125 C
     - 296.22
     - 1035.92
     - 11.81
     - 0.0612
     - 92.6
     - -34.2

signoff judged the rows below from these twelve runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Verdict
   * - range_low
     - at most 400 MHz
     - 360.53 MHz
     - ss_fastrc, 125 C
     - met
   * - range_high
     - at least 800 MHz
     - 831.07 MHz
     - ss_fastrc, 27 C
     - met
   * - band_overlap
     - at least 5 %
     - 5.48 %
     - ss_cold, 125 C
     - met
   * - dac_step
     - none (stretch)
     - 0.0682 %
     - ss_cold, -40 C
     - measured

The table predates the present current source. On the present schematics the whole core,
free-running at its lowest setting (trim 0, band 0, code 0) at ss_fastrc and 125 C, runs
above 400 MHz, so range_low fails there and N = 8 does not lock at that crossing. No bench
of this section has been run on the present design (doc/failures.rst 2.20). In the runs
above, the least band overlap, 5.48 % at ss_cold and 125 C, is 0.48 points above its limit.

2.3 DAC
-------

The DAC bench was run with ``--samples 0``, so each figure is from the nominal devices.
It prints its figures once for trim 0 and once for trim 7. The step figures count in mean
steps of the 9-bit code (codes) or in fine LSB, and the code named is the lower one of the
step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - min_step_lsb
     - max_step_codes
     - trim_{trim}_max_step_from_code
     - min_step_codes
     - trim_{trim}_min_step_from_code
     - trim_{trim}_idac_full_ua
   * - ss_cold
     - 0
     - 0.9994
     - 1.033
     - 0
     - 0.9472
     - 7
     - 4.51
   * - ss_cold
     - 7
     - 0.9774
     - 1.612
     - 0
     - 0.365
     - 7
     - 13.22
   * - ff_hot_low
     - 0
     - 0.9976
     - 1.027
     - 0
     - 0.9732
     - 255
     - 9.661
   * - ff_hot_low
     - 7
     - 0.9943
     - 1.033
     - 0
     - 0.9614
     - 255
     - 27.95
   * - ss_fastrc
     - 0
     - 0.9976
     - 1.028
     - 0
     - 0.9836
     - 255
     - 11.63
   * - ss_fastrc
     - 7
     - 0.4856
     - 4.951
     - 0
     - -3.787
     - 255
     - 29.64
   * - ff_slowrc
     - 0
     - 0.9996
     - 1.027
     - 0
     - 0.9576
     - 7
     - 3.902
   * - ff_slowrc
     - 7
     - 0.9991
     - 1.029
     - 0
     - 0.9463
     - 7
     - 11.65

signoff judged no row from this run. Its one locked row, dac_monotonic (at least 0.25 LSB),
judges mismatch samples, and no sample was run. The least min_step_lsb is 0.4856 LSB.

At ss_fastrc and trim 7 the 9-bit code is not monotonic. The step from code 255 to 256,
where the most significant bit takes over, falls by 3.787 mean steps, and the step from
code 0 to 1 is 4.951 mean steps. Every other corner and trim keeps its steps between
0.365 and 1.612 mean steps.

2.4 Pulse generator
-------------------

The pulse bench prints the injection width and the det_clk delay at each width setting
(pw 0 to 3). The table holds the extreme settings and the disabled run.

.. list-table::
   :header-rows: 1

   * - Corner
     - width_pw0_ps
     - width_pw3_ps
     - det_delay_pw0_ps
     - det_track_pw3_ps
     - inj_lead_skew_ps
     - inj_trail_skew_ps
     - disabled_inj_max_v
   * - ss_cold
     - 211
     - 413.9
     - 598.4
     - -7.145
     - 7.13
     - -6.32
     - 8.946e-05
   * - ff_hot_low
     - 139.8
     - 239.8
     - 441
     - -9.07
     - -2.99
     - 0.82
     - 0.0002111
   * - ss_fastrc
     - 212.5
     - 330.8
     - 608.6
     - -7.645
     - -4.78
     - 1.86
     - 0.0001315
   * - ff_slowrc
     - 134.7
     - 351
     - 361.8
     - -7.065
     - -3.26
     - -4.14
     - 3.051e-05

No locked row reads the pulse bench, so signoff judged nothing here.

2.5 Divider
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - fmax_mhz
     - clk_to_out_ps
     - polarity_margin_ps
     - reload_ok
   * - ss_cold
     - 1500
     - 367.9
     - 48.83
     - 1
   * - ff_hot_low
     - 2375
     - 272.5
     - 130.9
     - 1
   * - ss_fastrc
     - 1500
     - 386.5
     - 87.89
     - 1
   * - ff_slowrc
     - 3000
     - 219.8
     - 130.9
     - 1

signoff judged divider_speed (at least 1000 MHz) as met, with 1500 MHz at ss_cold and
ss_fastrc.

2.6 Buffer
----------

The buffer bench picks the trim that brings band 4, code 126 nearest 566 MHz, as the ring
bench does, and measures the duty cycle at the lowest and the highest setting.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_chosen
     - band_0_code_0_mhz
     - duty_pct (band 0, code 0)
     - band_7_code_511_mhz
     - duty_pct (band 7, code 511)
     - band_7_code_511_power_uw
   * - ss_cold
     - 6
     - 319.1
     - 49.4
     - 1035
     - 45.34
     - 714.5
   * - ff_hot_low
     - 0
     - 322.9
     - 51.47
     - 852.5
     - 52.8
     - 722.1
   * - ss_fastrc
     - 0
     - 359.1
     - 51.6
     - 834.3
     - 52.66
     - 628.5
   * - ff_slowrc
     - 6
     - 276.6
     - 50.2
     - 1114
     - 49.59
     - 1068

signoff judged duty_cycle (40 to 60 %) as met, with 45.34 % at ss_cold, band 7, code 511.

2.7 Current source
------------------

The current source's bench (benches/header.sp, with the bias, DAC, ring and buffer) ran on
2026-12-23 at commit 7207dde, after the current source and the DAC's gate filter were
built, so it is the only bench of this section on the present current source. The table
below gives the figures of its project rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_step_pct
     - settle_late_pct
     - filter_pole_khz
     - rail_det_offset_mv (free / loaded)
     - rail_det_load_ratio
   * - ss_cold
     - -0.0018
     - 0.0058
     - 5.04
     - 2.80 / 2.52
     - 1.26
   * - ff_hot_low
     - -0.0533
     - 0.0040
     - 4.57
     - -0.43 / -0.71
     - 1.22
   * - ss_fastrc
     - -0.0272
     - -0.0020
     - 4.58
     - -0.58 / -0.91
     - 1.36
   * - ff_slowrc
     - -0.0608
     - 0.0046
     - 4.80
     - 2.50 / 2.24
     - 1.13

Every row of the current source is met at the crossed corners: the settle edge moves the
ring by at most 0.061 % (limit 0.14 %), the filter's pole stays under 10 kHz, rail_det
stays within 5 mV of the rail, and the copy carries at least one replica stage's draw.

2.8 Rows missed
---------------

Every row that signoff judged in the runs of this section is met, though range_low fails
at ss_fastrc on the present design (section 2.2). The project's own rows were compared with
the same figures by hand, and those below are missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Figure
   * - header_headroom
     - at least 0 mV
     - ss_cold
     - header_margin_low_mv -57.6 mV at -40 C, -56.6 mV at 27 C, -227.4 mV at 125 C
   * - header_headroom
     - at least 0 mV
     - ff_hot_low
     - header_margin_low_mv -74.0 mV at 125 C
   * - header_headroom
     - at least 0 mV
     - ss_fastrc
     - header_margin_low_mv -91.9 mV at 27 C, -255.9 mV at 125 C
   * - header_headroom
     - at least 0 mV
     - ff_slowrc
     - header_margin_low_mv -34.2 mV at 125 C
   * - supply_pushing_ring
     - at most 200 MHz/V
     - ss_cold
     - kpush_mhz_per_v 315.1 MHz/V at 125 C
   * - supply_pushing_ring
     - at most 200 MHz/V
     - ss_fastrc
     - kpush_mhz_per_v 316.5 MHz/V at 125 C
   * - dac_gap
     - at most 2 codes
     - ss_fastrc
     - max_step_codes 4.951 at trim 7, nominal devices
   * - dac_monotonic9
     - at least 0.01 codes
     - ss_fastrc
     - min_step_codes -3.787 at trim 7, nominal devices

The header leaves saturation with the ring's supply 5 % low at some temperature of every
crossed corner, and at all three temperatures of ss_cold. dac_gap and dac_monotonic9 judge
mismatch samples, while these figures are from the nominal devices.
The other project rows that these benches feed are met: divider_reload (reload_ok 1),
divider_polarity_window (polarity_margin_ps at least 48.83 ps) and pulse_disabled
(disabled_inj_max_v at most 0.211 mV, against 0.1 V).
