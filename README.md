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
the row says otherwise. They come from the clean sign-off run of commit 63aeaea (`signoff
run`, started by `.ci/run` on 2026-12-23), where the Run column names the bench. The loop,
ring, buffer, DAC and bias figures are the same as in the single bench runs of 379c1a9, as
those blocks did not change. Each corner is at its own temperature
(tt 27 C, ss 125 C, ff -40 C) unless the row names more. The loop bench's lock check
follows the review of the first loop: N ring edges every period, a stationary natural-edge
error before a 100 ps reference step, a first response within 0.5 to 1.5 of beta x step
with beta from the phase-step run, and a first decision that undoes the step. tt and ss
pass it, ff does not yet, so lock is listed as open.

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| Locked, as the loop bench judges it | 1 | 1 | 0 | loop bench, 63aeaea | schematic |
| Ring edges a reference period, tracking run | 16 | 16 | 16 | loop bench, 63aeaea, tracking run | schematic |
| Settling run settled (and started half a cycle off) | 1 (1) | 1 (1) | 1 (1) | loop bench, 63aeaea, settling runs | schematic |
| Natural-edge drift over the 32 cycles before the step | 1.96 ps | -9.74 ps | -8.84 ps | loop bench, 63aeaea, tracking run | schematic |
| Static error, mean natural-edge error | 55.2 ps | 106.0 ps | -21.7 ps | loop bench, 63aeaea, tracking run | schematic |
| Code span over the 32 cycles before the step | 4 | 5 | 3 | loop bench, 63aeaea, tracking run | schematic |
| First response to the step over beta x step | 1.23 | 1.08 | -0.34 | loop bench, 63aeaea, tracking run | schematic |
| Step response against the model, largest difference | 12.9 % | 16.6 % | 66.4 % | loop bench, 63aeaea, tracking run | schematic and model |
| Injection strength beta, pw 1 | 0.554 | 0.496 | 0.498 | loop bench, 63aeaea, phase-step run | schematic |
| det_clk skew against the null and the divider's path | 22.1 ps | 58.1 ps | -3.1 ps | loop bench, 63aeaea, tracking run | schematic |
| N = 8, pw 2: edges a period, det_clk skew | 8 to 9, -160.9 ps | 8 to 9, -138.0 ps | 8 to 9, -187.4 ps | loop8 bench, 63aeaea, tracking run | schematic |
| Power at 800 MHz | 2.44 mW | 2.18 mW | 2.57 mW | loop bench, 63aeaea, tracking run | schematic |
| Reference spur | -33.3 dBc | -30.5 dBc | -42.4 dBc | loop bench, 63aeaea, tracking run, clk_out | schematic |
| Lowest frequency, band 0 code 0 (-40, 27, 125 C) | 294 to 333 MHz | 305 to 339 MHz | 326 to 340 MHz | ring bench, 63aeaea | schematic |
| Highest frequency, band 7 code 511 (-40, 27, 125 C) | 945 to 977 MHz | 897 to 1016 MHz | 907 to 1059 MHz | ring bench, 63aeaea | schematic |
| Least band overlap (-40, 27, 125 C) | 13.6 % | 5.5 % | 17.7 % | ring bench, 63aeaea | schematic |
| Largest of the bands' mean steps of one 9-bit code | 0.062 to 0.073 % | 0.046 to 0.068 % | 0.057 to 0.068 % | ring bench, 63aeaea | schematic |
| Supply pushing near 800 MHz (-40, 27, 125 C) | 79 to 187 MHz/V | 137 to 315 MHz/V | 80 to 85 MHz/V | ring bench, 63aeaea | schematic |
| Divider, least highest input frequency, ratios 8 to 16 | 2125 MHz | 1500 MHz | 3000 MHz (search top) | divider bench | schematic |
| Divider tap decision, margin inside a quarter period | 107 ps | 88 ps | 131 ps | divider bench | schematic |
| Output duty cycle, band 0 code 0 and band 7 code 511 | 50.6, 50.8 % | 51.3, 52.6 % | 50.3, 49.8 % | buffer bench, 63aeaea | schematic |

The block figures below come from the block benches, at tt with mismatch where a row
samples it.

| Figure | Value | Run | Source |
|---|---|---|---|
| DAC, 9-bit steps over 20 samples, trims 0 and 7 | 0.31 to 1.66 mean steps | dac bench, 63aeaea | schematic |
| DAC, smallest 6-bit step over 20 samples | 0.92 LSB | dac bench, 63aeaea | schematic |
| DAC code-change charge, tt, ss, ff | 1.90, 3.15, 1.86 fC | dac_glitch bench, 63aeaea | schematic |
| Bias start to idac within 5 %, tt, ss, ff at -40 and 125 C | 5.7 to 9.3 us | bias bench, 63aeaea | schematic |
| Logic bench around the model | 10 cases, 0 failures, highest search trial 1.19 N fref | logic bench (cocotb) at 05effae | model |
| Logic self-check | 39 cases, 0 failures | make -C rtl test at 05effae | RTL |

The model bench measures its parameters at each corner from its own block runs and then
runs the model, so its figures are model estimates. The table below gives them from the
model bench in the sign-off run of 63aeaea.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock time from the start request, preset codes | 2.34 us | 2.40 us | 2.32 us | at most 10 us |
| Longest cold start to lock, 64 starts at every N | 6466 us | 6633 us | 6543 us | no limit (stretch) |
| Cold-start failures, 64 starts at every N | 0 | 0 | 0 | 0 |
| Losses of lock over the temperature ramps with ripple | 0 | 0 | 0 | 0 |
| Tracking bandwidth, 16 codes | 384.9 kHz | 433.6 kHz | 370.2 kHz | at most 500 kHz |
| Tracking bandwidth at the ripple's 2.55 codes | 700.2 kHz | 708.1 kHz | 702.5 kHz | at most 500 kHz (open) |
| Supply-induced jitter, 10 mV at 1 MHz | 136.0 ps | 384.3 ps | 161.9 ps | at most 150 ps (open) |
| Integrated jitter, 10 kHz to 25 MHz | 24.2 ps | 20.9 ps | 34.6 ps | at most 12 ps (open) |

The plots in doc/plots were made by `make plots` (weldclk/plots.py) from the model bench
folders of that sign-off run and are named in their titles: tuning_curves.png (the model's
ring table on the ring-bench points, schematic) and phase_noise.png (the locked phase
noise by source, an estimate, with the FTL's wander given apart). The CPU time of each
bench in that run is recorded in doc/ci_time.rst.

Software sets CTRL.pw from the ratio, pw 1 for N = 13 to 16 and pw 2 for N = 8 to 12
(rtl/README.md, section 3).

The whole loop on transistors at tt is recorded in doc/loop_full.rst. Open items, with
their reasons and measured figures, are listed in signoff/pending, which CI prints.

## 3 Running

The main job is the loop bench at the typical corner, and the tests are the build, the
logic's self-check, pytest and the whole sign-off run. Both commands set up the Python
environment of requirements.txt in build/venv first.

```
make loop     # loop bench at tt: settling runs and the tracking run on transistors
make test     # lint, logic self-check, pytest, then signoff run signoff/weldclk.toml
```

`make loop-full` runs the whole loop on transistors at tt outside CI (about 35 CPU minutes;
its record is doc/loop_full.rst), `make crossings` runs the block benches at the crossed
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
