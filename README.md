# weldclk

weldclk is an injection-locked ring clock multiplier for SKY130 microcontroller SoCs. It takes
a 50 MHz reference and gives 400 to 800 MHz at integer ratios of 8 to 16 from a 1.8 V
supply (5 % either way) over -40 to 125 C. A four-stage pseudo-differential ring is
shorted across its first stage by a narrow pulse at every reference edge, which resets its
phase once every N cycles. A frequency-tracking loop in the logic holds the ring's
free-running frequency at N x fref, so that the injection needs almost no correction.

## 1 Block diagram

The analog blocks are hand-written SPICE subcircuits on the PDK's devices (spice/), and the
logic is SystemVerilog (rtl/).

```
 ref ──► pulse ── inj, injb ───────────────┐
           │ det_clk   └── load ──┐         ▼
           ▼                      ▼     ┌─ ring ───────► buffer ──► clk_out (clock tree)
      detector ◄── div_out ── divider ◄─┤  ▲   ▲
           │ early                      │  │   └─ b0..b6 (band, thermometer)
           ▼                            │ rail
       logic (reference clock) ─────────┤  │
            │ settle, boost             │ current source ◄── idac ◄── dac ◄── d0..d5, s0..s2
            └───────────────────────────┘  ▲        │ rail_det
                                           └─ ib_ring ◄── bias ◄── t0..t2, en
```

The table below counts devices with their multipliers.

| Block | Subcircuit | Devices |
|---|---|---|
| Bias | weldclk_bias | 486 |
| DAC | weldclk_dac | 744 |
| Ring current source | weldclk_header | 90 |
| Ring | weldclk_ring | 126 |
| Pulse generator | weldclk_pulse | 108 |
| Detector | weldclk_detector | 25 |
| Divider | weldclk_divider | 281 |
| Buffer | weldclk_buffer | 14 |

The ring runs on a rail of its own, fed by the current source (weldclk_header). It
mirrors ib_ring and idac into the rail, low-passes the ib_ring mirror's gate line at 5 to
7 kHz with a kit poly resistor and a MOS capacitor to vdd, and feeds rail_det from a
scaled copy of its output devices held at the rail's voltage by a small amplifier, for
the replica stage that det_clk will take from it (not connected yet). The logic's settle
bypasses the filter through the bias wait and the trim search, and its boost turns on the
bias's start driver for the DAC's gate line during the bias wait.

The logic holds the cold start (bias wait, trim, band and code searches, band-offset
calibration), the tracking accumulator with band hop and hold mode, lock and loss of lock,
and the APB3 registers. rtl/README.md describes it.

## 2 Results

The figures below are from transistor schematics (no layout is drawn yet), N = 16 unless
the row says otherwise. The loop and model rows come from the clean CI run of commit
2f08093 (`signoff run`, started by `.ci/run` on 2026-12-25, verdict SIGNOFF OPEN, exit 0),
and the block rows from the clean CI run of 6097c96, whose circuits are the same; the Run
column names the bench. Each corner is at its own temperature (tt 27 C, ss 125 C, ff
-40 C) unless the row names more.

The loop bench runs the specification's two runs, a settling run with a behavioural ring
and divider and then 57 cycles on transistors started in lock. It reads locked when every
period holds N ring edges, the decisions first turn by pulse 20, the natural-edge error is
stationary over the 32 cycles before a 100 ps reference step and the decisions alternate
at least twice in them, the first response lies within 0.5 to 1.5 of beta x step, the
first decision after the step undoes it, the code moves the undoing way on three of the
five decisions after it, and the logic's lock flag stays high. A figure of the window is
printed only from a locked run. At ss one period of the tracking run holds 15 edges, so
its figures are withheld (doc/failures.rst 10.11).

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| Locked, as the loop bench judges it | 1 | 0 | 1 | loop bench, CI run of 2f08093 | schematic |
| Settling run settled, lock at settling cycle | 1, 48 | 1, 50 | 1, 38 | loop bench, CI run of 2f08093, settling run | behavioural ring and divider, schematic |
| Ring edges a reference period, tracking run | 16 | 15 to 16 | 16 | loop bench, CI run of 2f08093, tracking run | schematic |
| First turn of the decisions, tracking run pulse | 19 | 2 | 6 | loop bench, CI run of 2f08093, tracking run | schematic |
| Natural-edge drift over the 32 cycles before the step | -3.45 ps | 531.83 ps (slips) | -5.49 ps | loop bench, CI run of 2f08093, tracking run | schematic |
| Static error, mean natural-edge error | 35.68 ps | withheld (not locked) | -8.24 ps | loop bench, CI run of 2f08093, tracking run | schematic |
| Code span over the 32 cycles before the step | 0.75 | 0.875 | 0.875 | loop bench, CI run of 2f08093, tracking run | schematic |
| First response to the step over beta x step | 1.098 | 11.119 (slips) | 0.636 | loop bench, CI run of 2f08093, tracking run | schematic |
| Step response against the model, largest difference | 7.9 % | withheld (not locked) | 15.0 % | loop bench, CI run of 2f08093, tracking run | schematic and model |
| Injection strength beta, pw 1 | 0.409 | 0.425 | 0.345 | loop bench, CI run of 2f08093, phase-step run | schematic |
| det_clk skew against the null and the divider's path | 9.8 ps | withheld (not locked) | -6.9 ps | loop bench, CI run of 2f08093, tracking run | schematic |
| N = 8: locked, static error, det_clk skew | 0 (first response 0.376), withheld, withheld | 1, -108.63 ps, -78.6 ps | bench stopped on its phase-step fit | loop8 bench, CI run of 2f08093, tracking run | schematic |
| Power at 800 MHz | 2.549 mW | withheld (not locked) | 2.676 mW | loop bench, CI run of 2f08093, tracking run | schematic |
| Reference spur | -38.69 dBc | withheld (not locked) | -53.00 dBc | loop bench, CI run of 2f08093, tracking run, clk_out | schematic |
| Lowest frequency, band 0 code 0 (-40, 27, 125 C) | 335 to 346 MHz | 321 to 358 MHz | 351 to 382 MHz | ring bench, CI run of 6097c96 | schematic |
| Highest frequency, band 7 code 511 (-40, 27, 125 C) | 845 to 957 MHz | 876 to 953 MHz | 851 to 928 MHz | ring bench, CI run of 6097c96 | schematic |
| Least band overlap (-40, 27, 125 C) | 10.96 % | 9.99 % | 12.94 % | ring bench, CI run of 6097c96 | schematic |
| Largest of the bands' mean steps of one 9-bit code | 0.046 to 0.054 % | 0.051 to 0.053 % | 0.043 to 0.046 % | ring bench, CI run of 6097c96 | schematic |
| Supply pushing near 800 MHz (-40, 27, 125 C) | 59 to 87 MHz/V | 52 to 95 MHz/V | 58 to 75 MHz/V | ring bench, CI run of 6097c96 | schematic |
| Header margin, supply 5 % low, 1.2 times the current (-40, 27, 125 C) | 344 to 449 mV | 142 to 262 mV | 522 to 686 mV | ring bench, CI run of 6097c96 | schematic |
| Ripple run against the model, sideband amplitude | -2.8 % | -9.2 % | -18.7 % | ripple bench, CI run of 2f08093 | schematic and model |
| Divider, least highest input frequency, ratios 8 to 16 | 2125 MHz | 1500 MHz | 3000 MHz (search top) | divider bench | schematic |
| Divider tap decision, margin inside a quarter period | 107 ps | 88 ps | 131 ps | divider bench | schematic |
| Output duty cycle, band 0 code 0 and band 7 code 511 | 51.0, 51.2 % | 51.8, 53.0 % | 50.8, 50.8 % | buffer bench, CI run of 6097c96 | schematic |

The block figures below come from the block benches, at tt with mismatch where a row
samples it.

| Figure | Value | Run | Source |
|---|---|---|---|
| DAC, 9-bit steps over 20 samples, trims 0 and 7 | 0.45 to 1.69 mean steps | dac bench, CI run of 6097c96 | schematic |
| DAC code-change charge, tt, ss, ff (largest) | 2.32 fC at ss | dac_glitch bench, CI run of 6097c96 | schematic |
| Bias start to idac within 5 %, tt, ss, ff at -40 and 125 C | 1.08 to 1.68 us | bias bench, CI run of 6097c96 | schematic |
| Logic bench around the model | 18 cases, 0 failures, no listed miss | logic bench (cocotb), CI run of 2f08093 | model |
| Logic self-check | 54 cases, 0 failures | make -C rtl test, CI run of 2f08093 | RTL |

The model bench measures its parameters at each corner from its own block runs and then
runs the model, so its figures are model estimates. The table below gives them from the
model bench in the CI run of 2f08093. The model steps the fine gear with the DAC's
sigma-delta, as the logic does. Both bandwidth rows are read with LOCKCFG.reach at 31,
which leaves the loss-of-lock rule idle. At the reset reach of 3 codes, a disturbance of
2.55 or 3 codes peak at a few hundred kHz drops lock with lol set, because near the -3 dB
point a run of equal decisions moves the code about 1.75 times the amplitude.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time from the start request, preset codes | 4.56 us | 4.60 us | 5.30 us | at most 10 us |
| Cold-start failures, 64 starts at every N | 0 | 0 | 0 | 0 |
| Losses of lock over the temperature ramps with ripple | 0 | 1 | 0 | 0 (open) |
| Tracking bandwidth at 3 codes, fine gear | 296.6 kHz | 296.4 kHz | 298.3 kHz | at most 500 kHz |
| Tracking bandwidth at 2.55 codes (10 mV ripple at 200 MHz/V), fine gear | 350.0 kHz | 349.5 kHz | 349.6 kHz | at most 500 kHz |
| Supply-induced jitter, 10 mV at 1 MHz, fine gear | 116.7 ps | 77.8 ps | 43.0 ps | at most 150 ps |
| FTL wander, noiseless, fine gear | 4.2 ps | 4.3 ps | 2.7 ps | |
| Integrated jitter, 10 kHz to 25 MHz | 18.3 ps | 16.9 ps | 18.1 ps | at most 12 ps (open) |
| Bias core's share at 1 MHz over the ring's own | +19.5 dB | +19.4 dB | +18.6 dB | at least 10 dB under |

The plots in doc/plots were made by `make plots` (weldclk/plots.py) from the model bench
folders of the CI run of 2f08093 and are named in their titles: tuning_curves.png (the
model's ring table on the ring-bench points, schematic) and phase_noise.png (the locked
phase noise by source, an estimate, with the FTL's wander given apart). The CPU time of each
bench in the run above is recorded in doc/ci_time.rst, section 13.

Software sets CTRL.pw from the ratio, pw 1 for N = 13 to 16 and pw 2 for N = 8 to 12
(rtl/README.md, section 3).

The whole loop on transistors at tt is recorded in doc/loop_full.rst. At the crossed
corner ss_fastrc (ss devices, 1.71 V, resistors and capacitors low) and 125 C the ring's
lowest setting runs above 400 MHz on the present schematics, so range_low fails there and
N = 8 does not lock (doc/crossings.rst section 2.2, doc/failures.rst 2.20). Open items,
with their reasons and measured figures, are listed in signoff/pending, which CI prints.
The loop's transistor run started in lock locks at tt and ff and slips at ss
(doc/failures.rst 10.11). The logic's band-hop landing moves with the code's travel by a
slope for each band pair (rtl/README.md), which met cold_start at every corner and
long_run at tt and ff in the CI run of 2f08093 and in scratch model bench runs
(doc/failures.rst section 11, doc/design_review.rst section 6).

## 3 Running

The main job is the loop bench at the typical corner, and the tests are the build, the
logic's self-check, pytest and the whole sign-off run. Both commands set up the Python
environment of requirements.txt in build/venv first.

```
make loop     # loop bench at tt: settling run, aim runs, tracking run started in lock
make test     # lint, logic self-check, pytest, then signoff run signoff/weldclk.toml
```

`make loop-full` runs the whole loop on transistors at tt outside CI (about 35 CPU minutes;
its record is doc/loop_full.rst), `make loop-half` runs the settling run started half a
cycle off, `make crossings` runs the block benches at the crossed
corners (doc/crossings.rst), and `make bench BENCH=ring CORNER=ss` runs one bench at one
corner.

## 4 Tools

The project needs the tools below on the PATH, and the sky130A PDK under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off tool; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with XSPICE d_cosim running Icarus (ivlng) for the logic |
| Icarus Verilog 13 | the logic's self-check, reset test and co-simulation |
| Verilator, Yosys | lint and a synthesis check of the logic |
| Python 3.11, numpy, pytest | bench scripts, the model, measurement code and its tests |
| cocotb 2.1 | the logic bench around the model, in Icarus |

`.ci/run` checks the tools and calls `make test`, which installs the Python packages into
build/venv. A verdict of
SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints;
it is not a sign-off.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and weldclk_core.spice which wires them |
| rtl/ | tracking logic and register block, with its own README |
| benches/ | block benches (ngspice decks), the reset bench, the loop's co-simulation parts and the crossed corners |
| weldclk/ | the model, the noise budget, the bench scripts (ring, loop, model, phase step, ripple), their shared deck pieces and the measurement code |
| tests/ | pytest tests, the logic's self-check, the cocotb logic bench and the test inputs in tests/cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures and recorded runs |
