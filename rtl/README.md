# weldclk_ctrl

## 1 Design

weldclk_ctrl is the digital half of the frequency-tracking loop. It runs on the 50 MHz
reference clock (`clk`) and holds the ring's trim, band and 9-bit fine code, the start-up
sequencer, the lock detector and an APB3 register block. The only other clock is `div_out`,
which drives a 4-bit Gray counter of divider edges.

The detector output `early` and the Gray count are sampled on the falling edge of `clk`,
half a period away from det_clk and from div_out in lock, and the code is updated on the
following rising edge. Every decision steps a 9.4 fixed-point accumulator, and the DAC
receives the accumulator rounded half up and saturated to 0 to 511 (`fine` = code[8:3],
`sub` = code[2:0]). All outputs to the analog blocks come straight from flops.

## 2 Ports

The module has the ports below. The APB3 slave has no wait states, so `pready` is tied high.

| Port | Dir | Width | Description |
|---|---|---|---|
| clk | in | 1 | 50 MHz reference clock |
| rst_n | in | 1 | asynchronous reset, active low |
| psel, penable, pwrite | in | 1 each | APB3 control |
| paddr | in | 5 | byte offset |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | access to an offset that is not a register |
| early | in | 1 | detector decision, 1 when the ring runs fast |
| div_out | in | 1 | divider output |
| bias_en | out | 1 | bias enable |
| trim | out | 3 | t2..t0 |
| band_sel | out | 7 | b6..b0, thermometer (b_i = 1 for every i >= band) |
| fine | out | 6 | d5..d0 |
| sub | out | 3 | s2..s0 |
| inj_en | out | 1 | pulse generator enable |
| pw | out | 2 | pulse width select |
| ratio | out | 5 | r4..r0 |
| lock | out | 1 | lock flag |
| lol | out | 1 | sticky loss of lock |
| cal_fail | out | 1 | calibration or configuration failure |
| state | out | 3 | sequencer state |

The parameter BIAS_WAIT_CYCLES (default 500, which is 10 us) sets the bias wait.

## 3 Registers

Registers are 32 bits wide at word-aligned byte offsets. Reserved bits read 0 and are
ignored on write. Writes to STATUS other than the clear bits, and every write to ID, are
ignored. An access to an unaligned offset or an offset above 0x10 asserts `pslverr`.

| Offset | Register | Reset value |
|---|---|---|
| 0x00 | CTRL | 0x0010_1000 |
| 0x04 | STATUS | 0x0000_0000 |
| 0x08 | CODES | 0x0004_407E |
| 0x0C | LOCKCFG | 0x0000_0A20 |
| 0x10 | ID | 0x5743_4B01 |

The fields are placed as follows.

| Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|
| CTRL | 0 | en | RW | 0 | enable, a write of 0 stops the sequencer |
| CTRL | 1 | start | W, reads 0 | 0 | start the sequence when written 1 with en = 1 |
| CTRL | 2 | preset | RW | 0 | start from the CODES preset values |
| CTRL | 3 | inj_en | RW | 0 | allow the injection once tracking begins |
| CTRL | 4 | hold | RW | 0 | hold mode, no function yet |
| CTRL | 12:8 | ratio | RW | 16 | N, legal values 8 to 16 |
| CTRL | 17:16 | pw | RW | 0 | pulse width select |
| CTRL | 21:20 | track_shift | RW | 1 | step of 2^-track_shift codes a decision |
| STATUS | 0 | lock | RO | 0 | lock flag |
| STATUS | 1 | lol | RW1C | 0 | sticky loss of lock |
| STATUS | 2 | cal_fail | RW1C | 0 | sticky failure flag |
| STATUS | 6:4 | state | RO | 0 | sequencer state |
| CODES | 8:0 | code | RW | 126 | preset code on write, live code on read |
| CODES | 14:12 | band | RW | 4 | preset band on write, live band on read |
| CODES | 18:16 | trim | RW | 4 | preset trim on write, live trim on read |
| LOCKCFG | 7:0 | lock_cycles | RW | 32 | good cycles needed for lock |
| LOCKCFG | 11:8 | recheck | RW | 10 | hold-mode recheck interval, no function yet |
| ID | 31:0 | id | RO | 0x5743_4B01 | fixed identifier |

Every CTRL write carries the ratio field, so software must write CTRL with read-modify-write.
A ratio outside 8 to 16 is refused. The write then leaves the ratio unchanged, sets
cal_fail and drops a start bit in the same write, while its other fields take effect. A
legal ratio that differs from the current one restarts the sequence if the sequencer is in
SETTLE or TRACK.

## 4 Operation

### 4.1 Sequencer

The state field takes the values below. Codes 3 to 6 are kept for the cold-start searches.

| state | Name | bias_en | inj_en |
|---|---|---|---|
| 0 | IDLE | 0 | 0 |
| 1 | SETTLE | 1 | 0 |
| 2 | TRACK | 1 | CTRL.inj_en |
| 7 | FAIL | 0 | 0 |

A start with preset = 1 loads trim, band and code from CODES, sets the band offset to its
nominal 260 codes, raises bias_en and waits BIAS_WAIT_CYCLES reference cycles in SETTLE.
The sequencer then enters TRACK, where inj_en follows CTRL.inj_en, so the divider's load is
active from the first decision. A restart caused by a ratio change repeats the same
sequence from the preset values. A CTRL write with en = 0 returns to IDLE from any state
and leaves the codes where they are.

### 4.2 Tracking

Each reference cycle in TRACK makes one decision. `early` = 1 (ring fast) steps the
accumulator down and `early` = 0 steps it up, by the amount below.

| track_shift | Step (codes) |
|---|---|
| 0 | 1 |
| 1 | 1/2 |
| 2 | 1/4 |
| 3 | 1/8 |

The accumulator saturates at 0 and at 511 + 15/16.

### 4.3 Band hop

When the rounded code is 511 and `early` = 0, the band rises by one and 260 codes are
subtracted from the accumulator. When the code is 0 and `early` = 1, the band falls by one
and 260 codes are added. The rails are then ignored for the next 64 decisions, which keeps
a reload from hopping straight back. A rail reached with no band left (band 7 at the top,
band 0 at the bottom) sets lol and clears lock, and tracking goes on at the rail. A hop
clears lock as well.

### 4.4 Divider edges and misses

The div_out counter crosses to the reference domain in Gray code and is differenced once a
reference cycle. A cycle in TRACK with no div_out edge is a miss. A miss clears lock and
the lock count and steps the accumulator up by 8 codes in place of the decision. A miss
occurs when the divider's reload takes precedence over a late N-th ring edge, and the ring
can then sit N - 1/2 cycles per reference period because the injection locks rising and
falling crossings alike. The upward step pulls it out. Two or more edges in one cycle
clear the lock count.

### 4.5 Lock

A good cycle has exactly one div_out edge, no rail and a change of `early` within the last
16 decisions. lock is asserted after lock_cycles consecutive good cycles (at least one)
and is cleared by a miss, a rail, a restart or en = 0. A run of 16 equal decisions clears
the lock count but does not clear lock.

### 4.6 Not built yet

The following have their ports and register fields but no function yet.

- The cold-start searches (trim, band and code). A start with preset = 0 ends in FAIL with
  cal_fail set and the bias and injection off. It never reports success.
- Band-offset calibration. The offset stays at its nominal 260 codes.
- Hold mode (CTRL.hold) and its recheck interval (LOCKCFG.recheck). Both can be written
  and read back and have no effect.
- Loss of lock from a div_out count off by more than one edge in 128 cycles, and the
  restart of the cold start after loss of lock. Loss of lock is flagged only at a rail
  with no band left.

These parts must keep to the rules below when they are built.

- Loss of lock must not rest on the number of div_out edges. A ring held fast outside the
  injection range (for example 836 MHz at N = 16 after the supply rises in hold mode) gives
  16 or 17 ring edges a period, but the reload still leaves one div_out edge a period. Each
  reload must latch whether exactly N ring edges passed since the previous one, and lock
  and loss of lock must follow those mismatches.
- One stored band offset cannot serve both directions, because the fine current is linear
  (a hop up from 511 lands on about 237, a hop down from 0 on about 245). The calibration
  must measure the landing code of every adjacent band pair, up from 511 and down from 0
  separately, with counts over 2048 reference cycles.
- Once locked, tracking must step by 1/8 code (track_shift 3), and the tracking bandwidth
  must be measured at the amplitude of the supply ripple (2.55 codes), where a bang-bang
  loop is fastest. The larger step serves acquisition only.

## 5 Implementation notes

The paths from the falling-edge samples (early_sample, gray_sample) to the rising-edge
logic are half-cycle paths of 10 ns. The path from edge_gray (div_out domain) to
gray_sample is an asynchronous crossing. It should get a max-delay constraint of one
div_out period rather than a false path, to keep the skew between the Gray bits small.
rst_n is not synchronised to div_out. A release next to a div_out edge can upset the
first count, which is harmless because tracking starts only after the bias wait.

## 6 Verification

The checks below are run from the project root.

| Command | What it checks |
|---|---|
| `make -C rtl lint` | `verilator --lint-only -Wall` and a yosys read_slang synthesis |
| `make -C rtl test` | directed Icarus self-check in tests/rtl, prints failures and cases |
| `make -C benches/reset` | reset test, prints `unknown_outputs = N` |

The reset test resets the logic twice, once with every input driven and once with
`early` and `div_out` unknown, and checks every output for x or z in reset, just after the
release and five clocks later. It exits non-zero if it cannot run. The last runs here gave
the results below (Icarus 13, register-transfer level).

| Run | Result |
|---|---|
| lint | no Verilator warning, yosys synthesis clean |
| self-check | failures = 0, cases = 16 |
| reset test | unknown_outputs = 0 |

The lint has one waiver, on the reserved bits of `pwdata`, which are ignored by design.

## 7 Co-simulation wrapper

benches/loop/cosim_top.sv wraps the logic for ngspice's d_cosim with Icarus. Module
weldclk_cosim has one input vector, in = {div_out, early, ref_clk}, and one 30-bit output
vector. After four reference cycles of power-on reset it writes CODES and then CTRL (en,
start, preset and inj_en set). bias_en rises on the 10th rising reference edge and inj_en
BIAS_WAIT_CYCLES edges later, so the first injection pulse comes from rising edge
11 + BIAS_WAIT_CYCLES. The values come from `preset.svh` in an include directory given to
iverilog, which must define the macros below. BIAS_WAIT_CYCLES may also be defined there
to shorten the bias wait.

| Macro | Field |
|---|---|
| PRESET_TRIM | CODES.trim |
| PRESET_BAND | CODES.band |
| PRESET_CODE | CODES.code |
| RATIO | CTRL.ratio |
| PW | CTRL.pw |
| TRACK_SHIFT | CTRL.track_shift |

The output bits are assigned as follows.

| Bits | Signal |
|---|---|
| 0 | bias_en |
| 3:1 | trim (t0 in bit 1) |
| 10:4 | band_sel (b0 in bit 4) |
| 16:11 | fine (d0 in bit 11) |
| 19:17 | sub (s0 in bit 17) |
| 20 | inj_en |
| 22:21 | pw |
| 27:23 | ratio (r0 in bit 23) |
| 28 | lock |
| 29 | lol |

d_cosim maps the first node of an instance's bracket list to the most significant bit of
the vector, so both lists are written MSB first:

```
.model ctrl d_cosim simulation="ivlng" sim_args=["cosim.vvp"]
actrl [div_d early_d ref_d]
+ [lol lock r4 r3 r2 r1 r0 pw1 pw0 inj_en s2 s1 s0 d5 d4 d3 d2 d1 d0
+  b6 b5 b4 b3 b2 b1 b0 t2 t1 t0 bias_en] ctrl
```

The wrapper writes `ctrl_trace.txt` in the working directory, one line on every rising
reference edge with six space-separated integers: time (ps), code, band, the `early`
decision applied at that edge, lock, and the running count of misses.
