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
      detector ◄── div_out ── divider ◄─┤  ▲   ▲   ▲
           │ early                      │  │   │   └─ b0..b6 (band, thermometer)
           ▼                            │  │   └───── idac ◄── dac ◄── d0..d5, s0..s2
       logic (reference clock) ─────────┘  └───────── ib_ring ◄── bias ◄── t0..t2, en
```

| Block | Subcircuit | Devices |
|---|---|---|
| Bias | weldclk_bias | 45 |
| DAC | weldclk_dac | 37 |
| Ring | weldclk_ring | 135 |
| Pulse generator | weldclk_pulse | 112 |
| Detector | weldclk_detector | 25 |
| Divider | weldclk_divider | 218 |
| Buffer | weldclk_buffer | 14 |

## 2 Results

The figures below are from transistor schematics (no layout is drawn yet) at the typical
corner (tt, 1.8 V, 27 C), N = 16 unless the row says otherwise. The loop figures come from
one run of the loop bench outside CI on 2026-12-21 (`python3 -m weldclk.loopbench` with
signoff's tt header and netlist; CI runs the same bench through `signoff run`), the block
figures from the CI sign-off run of the same day. No figure here is from the model, which
is not built yet.

| Figure | Value | Run | Source |
|---|---|---|---|
| Closed loop locks (lock_typical) | 1 | loop bench: settling run and transistor run | schematic |
| Injection strength beta | 0.62 | loop bench, fit on transistors | schematic |
| Settled code and its dither | 211, 0.77 codes rms, span 2 | loop bench, settling run | schematic |
| Edges per reference period | 16 in every period | loop bench, transistor run | schematic |
| Response to a 100 ps reference step | 53.5 ps after one cycle, 102.9 ps after four | loop bench, transistor run | schematic |
| Power at 800 MHz | 2.34 mW | loop bench, transistor run | schematic |
| Reference spur | -47.0 dBc | loop bench, transistor run, clk_out | schematic |
| Spur at half the reference offset | -44.4 dBc | loop bench, transistor run, clk_out | schematic |
| Static error at the settled code | 1.9 ps | loop bench, transistor run | schematic |
| Lowest frequency, band 0 code 0 | 305 to 359 MHz | ring bench, tt ss ff at -40, 27, 125 C | schematic |
| Highest frequency, band 7 code 511 | 888 to 1026 MHz | ring bench, tt ss ff at -40, 27, 125 C | schematic |
| Least band overlap | 8.1 % | ring bench, ss at 125 C | schematic |
| Largest step of one 9-bit code | 0.053 to 0.067 % | ring bench | schematic |
| Detector offset, sigma of 30 samples | 0.77 ps | detector bench | schematic |
| Divider, highest input frequency | 1500 MHz at ss | divider bench | schematic |
| Output duty cycle | 47.2 to 53.2 % | buffer bench, tt ss ff | schematic |
| DAC smallest 6-bit step, 20 samples | 0.81 LSB | dac bench | schematic |
| DAC largest 9-bit step, 20 samples | 2.91 codes (row dac_gap, open) | dac bench | schematic |

Open items, with their reasons, are listed in signoff/pending, which CI prints.

## 3 Running

The main job is the loop bench at the typical corner, and the tests are the build, the
logic's self-check, pytest and the whole sign-off run.

```
make loop     # loop bench at tt: settling run and transistor run
make test     # lint, logic self-check, pytest, then signoff run signoff/weldclk.toml
```

`make loop-full` runs the whole loop on transistors at tt outside CI (about 80 minutes; its record is
doc/loop_full.rst), and
`make bench BENCH=ring CORNER=ss` runs one bench at one corner.

## 4 Tools

The project needs the tools below on the PATH, and the sky130A PDK under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off tool; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with XSPICE d_cosim running Icarus (ivlng) for the logic |
| Icarus Verilog 13 | the logic's self-check, reset test and co-simulation |
| Verilator, Yosys | lint and a synthesis check of the logic |
| Python 3.11, numpy, pytest | bench scripts, measurement code and its tests |

`.ci/run` installs the Python packages into build/venv and calls `make test`. A verdict of
SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints;
it is not a sign-off.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and weldclk_core.spice which wires them |
| rtl/ | tracking logic and register block, with its own README |
| benches/ | block benches (ngspice decks), the reset bench and the loop's co-simulation parts |
| weldclk/ | bench scripts (ring, loop) and the measurement code |
| tests/ | pytest tests, the logic's self-check and the test inputs in tests/cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures and recorded runs |
