# weldclk_ctrl

## 1 Design

weldclk_ctrl is the digital half of the frequency-tracking loop. It runs on the 50 MHz
reference clock (`clk`) and holds the ring's trim, band and 9-bit fine code, the start-up
sequencer with its trim, band and code searches, the band-offset calibration, the tracking
accumulator with band hop and hold, the lock and loss-of-lock detectors and an APB3
register block. The only other clock is `div_out`, which drives a 4-bit Gray counter of
divider edges.

The detector output `early` and the Gray count are sampled on the falling edge of `clk`,
half a period away from det_clk and from div_out in lock, and the code is updated on the
following rising edge. Every decision steps a 9.4 fixed-point accumulator, in a coarse gear
while lock is low and in a fine gear once lock is high. The code is the accumulator
rounded half up and saturated to 0 to 511. In the coarse gear the DAC receives the code
(`fine` = code[8:3], `sub` = code[2:0]), and in the fine gear a first-order sigma-delta
of the accumulator (4.4). The `settle` output bypasses the gate filter of the ring's current
source while the bias starts and the trim search runs, and `boost` turns on the bias's
start driver for the DAC's gate line during the bias wait alone. The searches count div_out edges over windows of reference cycles with
the injection off, so a window of W cycles reads W when the ring runs at exactly N fref.
All outputs to the analog blocks come straight from flops.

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
| settle | out | 1 | current source's filter bypass, high over the bias wait and the trim search |
| boost | out | 1 | bias start driver, high over the bias wait |
| trim | out | 3 | t2..t0 |
| band_sel | out | 7 | b6..b0, thermometer (b_i = 1 for every i >= band) |
| fine | out | 6 | d5..d0 |
| sub | out | 3 | s2..s0 |
| inj_en | out | 1 | pulse generator enable, and with it the divider's load |
| pw | out | 2 | pulse width select |
| ratio | out | 5 | r4..r0 |
| lock | out | 1 | lock flag |
| lol | out | 1 | sticky loss of lock |
| cal_fail | out | 1 | calibration or configuration failure |
| state | out | 3 | sequencer state |

Two parameters set the waits of the start-up, in reference cycles.

| Parameter | Default | Wait |
|---|---|---|
| BIAS_WAIT_CYCLES | 100 (2 us) | bias wait, settle high |
| SETTLE_WAIT_CYCLES | 64 | the filter's own settling after settle falls, 0 leaves it out |

## 3 Registers

Registers are 32 bits wide at word-aligned byte offsets. Reserved bits read 0 and are
ignored on write. Writes to STATUS other than the clear bits, and every write to ID, are
ignored. An access to an unaligned offset or an offset above 0x14 asserts `pslverr`.
The registers reset to the values below.

| Offset | Register | Reset value |
|---|---|---|
| 0x00 | CTRL | 0x0110_1000 |
| 0x04 | STATUS | 0x0000_0000 |
| 0x08 | CODES | 0x0004_407E |
| 0x0C | LOCKCFG | 0x0000_3A20 |
| 0x10 | ID | 0x5743_4B01 |
| 0x14 | SLOPE | 0x0000_0016 |

The fields are placed as follows.

| Register | Bits | Field | Access | Reset | Function |
|---|---|---|---|---|---|
| CTRL | 0 | en | RW | 0 | enable, a write of 0 stops the sequencer |
| CTRL | 1 | start | W, reads 0 | 0 | start the sequence when written 1 with en = 1 |
| CTRL | 2 | preset | RW | 0 | start from the CODES preset values, without the searches |
| CTRL | 3 | inj_en | RW | 0 | allow the injection once tracking begins |
| CTRL | 4 | hold | RW | 0 | hold mode once locked |
| CTRL | 12:8 | ratio | RW | 16 | N, legal values 8 to 16 |
| CTRL | 17:16 | pw | RW | 0 | pulse width select |
| CTRL | 21:20 | track_shift | RW | 1 | coarse step, 2^-track_shift codes a decision |
| CTRL | 24:22 | lock_shift | RW | 4 | fine step, 2^-lock_shift codes a decision, values above 4 act as 4 |
| STATUS | 0 | lock | RO | 0 | lock flag |
| STATUS | 1 | lol | RW1C | 0 | sticky loss of lock |
| STATUS | 2 | cal_fail | RW1C | 0 | sticky failure flag |
| STATUS | 6:4 | state | RO | 0 | sequencer state |
| CODES | 8:0 | code | RW | 126 | preset code on write, live code on read |
| CODES | 14:12 | band | RW | 4 | preset band on write, live band on read |
| CODES | 18:16 | trim | RW | 4 | preset trim on write, live trim on read |
| LOCKCFG | 7:0 | lock_cycles | RW | 32 | good cycles needed for lock |
| LOCKCFG | 11:8 | recheck | RW | 10 | a hold re-checks after 2^recheck parked cycles |
| LOCKCFG | 16:12 | reach | RW | 3 | codes that one run of equal decisions may move with lock high (twice that after a hop) |
| ID | 31:0 | id | RO | 0x5743_4B01 | fixed identifier |
| SLOPE | 7:0 | slope | RW | see below | landing slope of the selected pair, signed, in 1/1024 code a code of travel |
| SLOPE | 10:8 | pair | RW | 0 | band pair b (bands b and b + 1) that the register selects, 7 selects none and reads slope 0 |
| SLOPE | 11 | down | RW | 0 | 0 selects the hop up from band b, 1 the hop down from band b + 1 |
| SLOPE | 15 | load | W, reads 0 | 0 | store the slope field in the selected pair |

Every SLOPE write selects a pair and a direction, and a write with load set also stores
the slope. A read returns the selected pair's slope. The slopes reset to the values
below, each the middle of the slopes that the ring tables of the model bench at tt, ss and
ff give for that pair from -40 to 125 C (model.ring_slopes on the tables of the model
bench runs of 8f30803).

| Pair | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| up | 22 | 24 | 27 | 29 | 84 | 95 | 110 |
| down | 24 | 26 | 27 | 31 | 77 | 91 | 108 |

Software sets CTRL.pw from the ratio, pw 1 for N = 13 to 16 and pw 2 for N = 8 to 12,
which keeps the injection strength near 0.5 to 0.65 (phase-step runs in
doc/failures.rst, 6.17). pw 0 and pw 3 are not used.

The reset value of reach is the smallest reach of the injection over the corners, its
peak correction of 28 to 33 ps over the largest code step, about 3 to 5 codes.

Every CTRL write carries the ratio field, so software must write CTRL with read-modify-write.
A ratio outside 8 to 16 is refused. The write then leaves the ratio unchanged, sets
cal_fail and drops a start bit in the same write, while its other fields take effect. A
legal ratio that differs from the current one restarts the cold start whenever the
sequencer is neither in IDLE nor in FAIL. In SETTLE the bias wait begins again with settle
high, also when the filter's wait had begun, and the searches follow it. In every later
state the trim search begins at once with settle high, because the bias has started.

## 4 Operation

### 4.1 Sequencer

The state field takes the values below.

| state | Name | bias_en | settle | boost | inj_en | Activity |
|---|---|---|---|---|---|---|
| 0 | IDLE | 0 | 0 | 0 | 0 | stopped |
| 1 | SETTLE | 1 | 1, then 0 | 1, then 0 | 0 | bias wait, then the filter's wait of a preset start |
| 2 | TRACK | 1 | 0 | 0 | CTRL.inj_en | tracking and hold |
| 3 | TRIM | 1 | 1, then 0 | 0 | 0 | trim search, then the filter's wait |
| 4 | BAND | 1 | 0 | 0 | 0 | band search |
| 5 | CODE | 1 | 0 | 0 | 0 | code search and its check |
| 6 | OFFSET | 1 | 0 | 0 | 0 | band-offset calibration |
| 7 | FAIL | 0 | 0 | 0 | 0 | check count outside 250 to 262 |

boost falls at the end of the bias wait, a trim search ahead of settle, so the DAC line's
own recovery from the start driver is over before the filter's wait begins.

A start with preset = 1 loads trim, band and code from CODES, sets every band offset to
its nominal value, raises bias_en and settle and waits BIAS_WAIT_CYCLES reference cycles in
SETTLE. settle then falls, and SETTLE_WAIT_CYCLES later the sequencer enters TRACK, where
inj_en follows CTRL.inj_en, so the divider's load is active from the first decision. A
start with preset = 0 runs the cold start of 4.2 after the bias wait, with settle still
high. A CTRL write with en = 0 returns to IDLE from any state, clears settle and leaves
the codes where they are.

### 4.2 Cold start

The cold start runs with the injection off. Every trial sets the ring, waits 8 cycles for
the setting to take and then counts div_out edges over its window, so a 128-cycle trial
takes 137 cycles. The steps are listed below in the order they run.

| Step | Setting | Window | Rule |
|---|---|---|---|
| trim search | trim 0 upward, band 4, code 126 | 128 | stop at the first count of 128 or more, or at trim 7 |
| filter's wait | the trim search's last setting | | settle low for SETTLE_WAIT_CYCLES |
| band search | band 0 upward, code 256 | 128 | take the highest band before the first count above 135 |
| code search | binary from code 256, 9 steps | 128, last two 256 | keep a bit while the count is at most the window |
| check | the code found | 256 | 250 to 262, else FAIL |
| calibration | see 4.3 | 512 N for references and last two trials, 2048 otherwise | landing codes of adjacent bands |

settle stays high through the trim search, so the bias reaches its current quickly while
the trim is chosen. It falls when the trim search ends, and the band search begins
SETTLE_WAIT_CYCLES later, once the filter has settled, so every later count sees the
filtered bias. A restart after loss of lock or a ratio write raises settle again for the
trim search.

The band limit of 135 is 128 times the square root of one band step (1.12), so the band
chosen holds N fref within half a band step of its code 256, with the code range to spare
on both sides. The trim search climbs from the slowest trim, and the band search from the
slowest band, so no trial runs the ring more than one trim or band step above N fref. With
the plan's steps that is at most 1.19 N fref, as long as trim 0 at band 4, code 126 runs
below 1.25 N fref, which the plan's trim span gives at N = 8. The searches leave the code
more than 2.3 % off N fref only where the ring's range ends, at the top of trim 7 or the
bottom of trim 0. FAIL is entered only when the check count lies outside 250 to 262, and
the sequencer then sets cal_fail and turns the bias and the injection off. Otherwise the
calibration runs, the band and code found are restored and tracking begins with inj_en
set from CTRL.inj_en. A ring whose range ends short of N fref by less than 2.3 % passes
the check and begins tracking at the rail of the last band. That rail is a loss of lock
with lol set (4.7), so the cold start repeats with cal_fail low.

### 4.3 Band-offset calibration

A hop up from code 511 of band b reloads the code that matches it in band b + 1, and a hop
down from code 0 of band b + 1 reloads the code that matches it in band b. The fine
current is linear, so the two landing codes differ (about 237 up and 245 down with the
plan's steps), and each is measured. For every pair, a reference window counts the
setting the hop leaves, and a search in the other band finds the highest code whose count
does not exceed it. Every search begins at code 256. Down searches, and up searches whose
code 256 counts above the reference, go on as a 9-step binary search. An up search whose
code 256 is kept climbs in steps of 16 codes until a count exceeds the reference and then
halves the step four times.

The climb keeps the up searches below 1.25 N fref. Code 256 of the upper band runs at most
one band step (1.12) above code 256 of the band found, which is 1.18 N fref. Every later
trial runs at most 16 codes above a code whose count did not exceed the reference, and with
a fine range of 1.25 that is 0.8 %. The reference, code 511 of the band found or a lower
one, runs at most 1.17 N fref, so no calibration trial goes above 1.19 N fref with the
plan's steps. A binary search would try code 384 after a kept code 256, and with the ring
bench's wider fine range at the typical corner that trial reaches 1.27 N fref.

Up pairs are measured from band 0 to the band found (at most 6), and down pairs from band
1 to one band above it (at most 7), the up pairs first. The settings of the higher pairs
would run the ring above 1.25 N fref, so those pairs take the landing code of the highest
pair measured. A div_out count resolves N times less than a ring-edge count. The
reference and the last two trials of every search count over 512 N cycles, as finely as a
ring-edge count over 512 cycles, so one edge is 0.25 to 0.55 codes at every ratio. Over
128 ring-edge cycles an edge was 1.0 to 1.5 codes at N = 12 to 16, and a landing from two
such counts could lie 2.9 codes off. The earlier trials count over 2048 cycles, and a
trial's count is compared with the reference scaled to its window (count x N against
4 x reference). A pair takes 10 windows when its landing code lies below 256, and 7
windows plus one for every 16 codes above 256 otherwise, three of them of 512 N cycles.
The calibration takes about 259,000 cycles (5.2 ms) at N = 12 with eight pairs in the
self-check. A preset start skips it and uses 251 up and 260 down for every pair.

### 4.4 Tracking

Each reference cycle in TRACK makes one decision. `early` = 1 (ring fast) steps the
accumulator down and `early` = 0 steps it up. The step is 2^-track_shift codes (the coarse
gear) while lock is low and 2^-lock_shift codes (the fine gear) while lock is high, as
below. After a band hop with lock high the hop gear, twice the fine step but never more
than the coarse one, is used until the landing code is learned (4.5). At the reset values
it steps 1/8 code.

| track_shift or lock_shift | Step (codes) |
|---|---|
| 0 | 1 |
| 1 | 1/2 |
| 2 | 1/4 |
| 3 | 1/8 |
| 4 | 1/16 (lock_shift only) |

The coarse gear serves acquisition. The fine gear keeps the limit cycle's wander small
once locked. A bang-bang loop's bandwidth grows as its amplitude falls, about
2 s fref / (pi^2 0.707 A) for a step of s codes at an amplitude of A codes. At 1/16 code
the fine gear therefore keeps the tracking bandwidth at or below 500 kHz for disturbances
of about 1.8 codes peak or more, the reset reach of 3 codes among them, and a smaller
disturbance sees a faster loop. 2.55 codes is the 10 mV ripple at 200 MHz/V of pushing,
about twice the ripple at the ring bench's pushing near 800 MHz (52 to 95 MHz/V, CI run
of 6097c96, schematic). There a step of 1/8 code gives about 700 kHz and 1/16 code about
350 kHz, so the fine gear's reset value is 1/16 code, the accumulator's LSB. The
accumulator saturates at 0 and at 511 + 15/16.

Lock rises only where the decisions turn, which is an end of the coarse gear's limit
cycle, up to two codes from where the ring settles. At lock's rise the accumulator
therefore takes the middle of this turn and the turn before it, when the two lie within
twice the reach, so the fine gear starts near the ring's own setting.

A step of 1/16 code moves the ring only when the rounded code changes. With the rounded
code on the DAC, the loop on transistors held one code for 16 to 22 equal decisions and
hunted a code either side of where it settled, with a period of about 44 reference cycles
(doc/failures.rst 8.21). In the fine gear the DAC therefore takes a first-order
sigma-delta of the accumulator: the four fraction bits are added to a residue each cycle,
and the carry adds one to the accumulator's integer part, saturated at 511. The DAC's mean
over 16 cycles is the accumulator, and each cycle it takes one of the two codes either
side of it. The sigma-delta runs one cycle behind the accumulator, so the DAC's input is a
register. Band hops, rails, the hold mean and CODES use the rounded code.

### 4.5 Band hop

When the rounded code is 511 and `early` = 0, the band rises by one and the accumulator
drops by 511 minus the pair's up landing code. When the code is 0 and `early` = 1, the band
falls by one and the pair's down landing code is added. The rails are then ignored for
the next 64 decisions, which keeps a reload from hopping straight back. A hop keeps lock
and restarts the count of equal decisions and of the code they moved. A rail reached with
no band left (band 7 at the top, band 0 at the bottom) is a loss of lock (4.7). A miss is
not a decision, so it never takes a rail.

The code step and the band ratio move with temperature, and with them the landing codes.
The model bench's ring tables move a landing by 7 to 37 codes from -40 to 125 C, most for
the pairs above band 4, while the code travels 300 to 420 codes, so a landing
measured at calibration reloads past the reach at the first hop of a ramp. The code's own
travel since tracking began follows the temperature, so each reload moves by the pair's
slope (SLOPE, 3) times that travel: down for a hop up and up for a hop down. travel
counts the tracking steps alone, because every hop's reload is taken into its base. The
tables hold landings at zero travel. The slopes differ by pair and corner, and they are
not constant over temperature, because the ring tables bend at 27 C, so a slope is the
chord from -40 to 125 C, and the reset value is the middle of the three corners' chords.
Even the best slope a pair leaves some first hops about 5 codes off for the pairs below
band 4 and up to 13 codes off above it, at some corner and temperature, past the reach
(doc/failures.rst 11.6).

After a hop with lock high the logic steps in the hop gear until its decisions alternate
again, that is until the first decision after the 64 blanked decisions that differs from
the one before it. At that decision the accumulator takes the middle of this turn and the
one before it, when the two lie within twice the reach, as at lock's rise, and the fine
gear resumes. That middle, with the slope times its travel taken off, replaces the
landing code of the pair in the hop's direction (land_up[b] after a hop up from band b,
land_down[b] after a hop down from band b + 1). The next hop between the same pair in the
same direction reloads by the learned value moved by the travel since. A hop before the
decisions alternate drops the pending learning and starts its own.

The hop gear's runs are held to twice the reach (4.7), because a landing up to a few
codes off is walked in while the ring settles. The coarse gear served after a hop before
and followed the supply ripple itself, with runs of up to 13 half-code decisions, past
twice the reach even after a landing 0.05 codes off. At 1/8 code the gear lags the ripple
as the fine gear does, and a half period of the 1 MHz ripple moves it about 3.1 codes.
In the hop gear the DAC takes the rounded code, because the sigma-delta runs one cycle
behind the accumulator and would give the DAC the old band's top code for a cycle.

### 4.6 Divider edges and misses

The div_out counter crosses to the reference domain in Gray code and is differenced once a
reference cycle. A cycle in TRACK with no div_out edge is a miss. A miss clears lock and
the lock count and steps the accumulator up by 8 codes in place of the decision. A miss
occurs when the divider's reload takes precedence over a late N-th ring edge, and the ring
can then sit N - 1/2 cycles per reference period because the injection locks rising and
falling crossings alike. The upward step pulls it out. Two or more edges in one cycle
clear the lock count.

### 4.7 Lock and loss of lock

A good cycle has exactly one div_out edge, no hop, a change of `early` within the last 16
decisions, a run of equal decisions that has moved the code by no more than the reach, and
CTRL.inj_en set. lock is asserted after lock_cycles consecutive good cycles (at least one),
at a decision whose sign differs from the one before, and only if the code is then within
reach codes of the code at the first good cycle of the window. Otherwise the count starts
again. A ring outside the injection range slips, the divider's reload still gives one
edge a period, and its decisions form a sawtooth of short runs that each qualify, while
the code walks one way; the window's span keeps lock low on such a ring. A run of 16 equal
decisions clears the lock count but leaves lock as it is.

The injection holds a ring only while its drift a period stays under the peak of its
correction, a few codes of drift, and a ring outside that range still gives one div_out
edge a period, so only the decisions show it. The logic therefore sums the steps of the
current run of equal decisions, in either gear, and compares the sum with LOCKCFG.reach
(twice the reach in the coarse gear after a hop, 4.5). A decision of the other sign starts
a new run with its own step, a hop restarts the sum at zero, a miss leaves it and the rise
of lock clears it. The sum stays at zero while the code is parked. At the reset values a
locked ring in the fine gear may run 48 equal decisions (3 codes), and the 49th drops
lock. lock falls when:

- a cycle misses its div_out edge,
- CTRL.inj_en is cleared,
- the code moved by the run of equal decisions exceeds reach codes while lock is high,
  outside a park,
- a rail of the last band is reached,
- the sequence restarts or en is cleared.

Loss of lock sets the sticky lol and restarts the cold start from the trim search with the
bias on and the injection off. It is any of the following:

- a rail of the last band, locked or not,
- a run of equal decisions past the reach while lock is high,
- a count of div_out edges outside 127 to 129 over one of the 128-cycle windows that TRACK
  runs back to back, when lock was high at some time in that window.

The count's window restarts at lock's rise, so a window judged in lock never holds the
edges that the ring slipped during acquisition. Model cold starts at ss had lost lock
within 12 cycles of its rise on such a window (doc/failures.rst 10.6).

A single miss therefore drops lock without a loss of lock, and the loop locks again.

### 4.8 Hold

With CTRL.hold set and lock high, the logic keeps tracking for 64 more decisions, sums
their codes and then parks the accumulator at their mean (the DAC takes its
sigma-delta). While
parked, decisions do not move the code and the lock count goes on. The park ends, and
tracking resumes without a drop of lock, on a run of 16 equal decisions, after 2^recheck
parked cycles (1024 at reset), on a miss or when CTRL.hold is cleared. While CTRL.hold
stays set and lock stays high, the logic parks again at the mean of the next 64 codes.
A band hop while the codes are summed starts the sum again, so a park always takes the
mean of 64 codes of the band it parks in. So does a run of 16 or more equal decisions,
so the logic never parks while the code slews, and a ring pushed out of the injection
range while parked leaves the park after 16 decisions and drops lock with lol once its
run passes the reach (4.7).

A code parked at the mean of a dither usually lies between two neighbours, so the ring's
residual error keeps one sign and most parks end in a run of 16 decisions well before the
recheck. The cocotb bench shows parks of at most 59 cycles at recheck 10 with the
model's nominal ring, and parks that last the whole recheck once the ring is trimmed
onto the parked code.

### 4.9 Not built

The rules below are not in the logic.

- A per-reload count of exactly N ring edges is not built, because the divider has no
  port for it. A ring held fast outside the injection range in hold mode still gives one
  div_out edge a period, and the logic sees it from its decisions instead. 16 equal
  decisions end the park, no park starts during the run that follows (4.8), and the run
  past the reach drops lock and sets lol (4.7).

## 5 Implementation notes

The paths from the falling-edge samples (early_sample, gray_sample) to the rising-edge
logic are half-cycle paths of 10 ns. The path from edge_gray (div_out domain) to
gray_sample is an asynchronous crossing. It should get a max-delay constraint of one
div_out period rather than a false path, to keep the skew between the Gray bits small.
rst_n is not synchronised to div_out. A release next to a div_out edge can upset the
first count, which is harmless because the searches and tracking start after the bias wait.

The landing tables are 14 registers of 9 bits and the slopes 14 of 8 bits. travel_base is
an 18-bit signed register, and the two slope products are 18 by 8 bits. A hop reload
saturates at 0 and at 511 + 15/16, so a measured landing code can never wrap the
accumulator.

A run that starts the logic in lock by loading its state, as the loop bench's run started
in lock does, must also set travel_base to the loaded accumulator, or every hop in that
run moves its landing by the slope times a travel that never took place.

## 6 Verification

The checks below are run from the project root.

| Command | What it checks |
|---|---|
| `make -C rtl lint` | `verilator --lint-only -Wall` and a yosys read_slang synthesis |
| `make -C rtl test` | directed Icarus self-check in tests/rtl, prints failures and cases |
| `make -C benches/reset` | reset test, prints `unknown_outputs = N` |
| `make -C tests/cocotb` | cocotb bench around the Python loop model, prints failures, missed_checks and cases |

### 6.1 Self-check

The self-check drives `early` and `div_out` directly. For the cold start it runs a ring
model whose frequency is a trim step of 1.17, band steps of 1.10 to 1.14 and a linear fine
range of 1.25 (1.40 in one case), with free-running divider edges while the injection is off and a first-order
phase error once it is on. Its cases, and the review findings that each one shows, are
listed below.

| Case | Shows |
|---|---|
| reset values, ID, SLOPE of every pair and direction, address errors; CTRL (lock_shift too), LOCKCFG (reach too) and ID read back | register block |
| SLOPE stores a slope only with load set, reads back the selected pair, holds nothing at pair 7 | register block |
| ratio outside 8 to 16 refused, start with a refused ratio ignored | m7 |
| preset start: settle and boost high for the 100-cycle bias wait, boost low after it, settle low for 64 cycles, then the injection; step size and rounding | C2, C5 |
| missed edge steps up 8 codes; double edge restarts the lock count | |
| no lock without a change of `early` in 16 decisions, no loss of lock either | L1 |
| hop up and down by the nominal offsets, rails blanked for 64 decisions | R7 |
| the landing is learned at the first alternation after the 64 blanked decisions, never in them, and is the middle of the last swing, where the accumulator moves | V3 |
| lock after lock_cycles, dropped by a miss without lol | L1 |
| clearing inj_en drops lock, which returns with the injection | L1 |
| fine gear once locked: 48 equal decisions move 3 codes and keep lock | C3, V2 |
| lock lands in the middle of the coarse gear's last swing | C3 |
| the DAC takes the code before lock, and in the fine gear only the two codes either side of the accumulator, with their mean within 1/16 code of it over 32 cycles | C3 |
| the 49th equal decision in the fine gear drops lock, sets lol and restarts with settle high | L1, V2 |
| at lock_shift 1 and reach 7 the 15th half-code decision drops lock | V2 |
| hop while locked keeps lock, steps 1/8 code in the hop gear and restarts the run (lock falls exactly 241 decisions after the hop at reach 15, twice the reach) | P1, V3 |
| the 49th hop-gear decision after a hop with lock high drops lock at the reset reach (twice the reach) | V2 |
| an equal run before lock is no loss of lock, and no lock while it moves the code past the reach | |
| a slipping ring's sawtooth (five equal decisions, then one opposite) never raises lock in 240 decisions; alternating decisions then do | |
| rail of band 7 and of band 0 drops lock, sets lol, restarts at trim 0, band 4, code 126 | L1, P1 |
| a miss at code 0 (band 4 and band 0) and at code 511 of band 7 takes no rail | l1 |
| two extra edges in 128 cycles while locked set lol; one miss does not | loss of lock |
| two extra edges in the acquisition before lock's rise: the count restarts at the rise and no lol follows; two extra edges in lock still set lol | R2 |
| hold parks at the mean of 64 climbing codes, stays for 1024 cycles, parks again | P2 |
| 16 equal decisions in hold resume tracking with lock held, 6 half-code decisions after them stay inside the reach; recheck = 4 re-checks after 16 | P2 |
| a hop up while the mean is taken starts it again, the park lies within 20 codes above the landing code | P2 |
| `early` held at 1 from a park: tracking resumes after 16 decisions, lock falls 49 decisions later with lol and a restart | S2 |
| ratio write while locked restarts the searches; during the bias wait, and during the filter's wait, it restarts the bias wait with settle high | m7 |
| cold start at N = 12: settle high to the end of the trim search, band search 64 cycles after it falls; trim, band, code, window lengths (137 and 265 cycles), result within 1.5 % | C2, m3, m4, m5 |
| calibration: every reference and last trial counts over 6144 cycles at N = 12, the other trials over 2048 | S3 |
| calibration: every reachable landing code within 1.8 codes below and 0.8 above the ring model, the rest copied | S3 |
| lock after the cold start; a slow drift hops up onto the calibrated landing code with lock kept | P1, S3 |
| a down landing set 28 codes off: the hop learns the ring's landing within 2 codes, and the second hop down lands within 2 codes of it, lock kept at reach 31 | V3 |
| cold start at N = 8 with 4096-cycle landing references | S3 |
| band search takes band 3 where code 256 of band 3 runs 3 % above N fref | m3 |
| a fine range of 1.40 with the up landing near code 291 keeps every trial below 1.25 N fref | m5 |
| cold starts at -40 C and at 125 C on a ring that moves as the plan's (18 % faster hot, code step and band ratio smaller hot), the pair's own slope loaded, then a ramp to the other end: the first hop lands within 3 codes of the ring and keeps lock | R2 |
| 10 mV of ripple at 1 MHz at 200 MHz/V (2.8 codes) keeps lock in the fine gear for 3000 cycles | S4 |
| a ring pushed one code past the reach (4 codes) loses lock within 80 cycles, with lol and a restart | V2, S4 |
| with slope 0 the first hop after the ramp from -40 C lands more than 3 codes off | R2 |
| a ring too slow at trim 7 and one too fast at trim 0 end in FAIL with cal_fail | |

The cold-start cases check every search trial against 1.25 N fref (m5), except the ring
that is too fast at trim 0. Copies of the logic with one slip each were run once, and each
failed at least one case. The slips were a miss allowed to take a rail, a run limit of 16,
a hop that keeps the run, inj_en left out of the lock, the mean left out of the park, no
return from a park, no divider count, a floor band comparison, a short calibration window
and no check after the code search. The same was done for the second gear, the reach and
the learned landing, with the slips below, on the rules as they were before the fine gear
became 1/16 code, the coarse period after a hop was held to twice the reach and lock's
qualification took in the reach. These slips were not run again on the present rules.

| Slip | Failed checks |
|---|---|
| no landing stored after a hop | 2 |
| landing learned within the 64 blanked decisions | 1 |
| fine gear right after a hop with lock high | 3 |
| a hop that keeps the run and its moved code | 3 |
| steps taken with lock low counted toward the reach | 4 |
| a run that reaches the reach, rather than passes it, drops lock | 14 |
| settle left low on a restart after loss of lock | 2 |
| no filter's wait | 7 |

The rules of the landing slopes and the hop gear were checked the same way on the
present logic.

| Slip | Failed checks |
|---|---|
| no slope applied to the reload | 4 |
| landing learned at the turn rather than the swing's middle | 1 |
| coarse gear after a hop rather than the hop gear | 3 |
| hop reload counted as travel | 3 |

The hop in hold and the fine range of 1.40 were also
run against the logic without the restart of the sum and without the climb, and each case
failed (a park at code 392 after a landing on 251, and a trial at 1.297 N fref).

### 6.2 Cocotb bench

tests/cocotb closes the logic around the `Plant` of the loop model (Parameters.nominal()),
which gives `early` and the div_out edge times once a reference period. The nominal ring
moves by one factor over temperature, so its landings stay put and the bench loads every
slope at 0, except in the two first-hop cases, whose ring moves as the plan's
(model.plan_tables) and which load that ring's own slopes (model.ring_slopes). A Verilog wrapper
places the edges at their times, so the logic's own falling-edge sampling decides which
period counts them. The cases are listed below.

| Case | Shows |
|---|---|
| preset start at N = 16: settle high for 100 cycles, low for 64, then tracking and lock | C2, C5 |
| hold mode with its recheck, and a 2-code drift, inside the reach, that resumes tracking with lock held | P2, V2 |
| a ring pushed 5 % fast while parked: lock falls and the cold start locks again | S2 |
| cold starts at N = 16, 12 and 8, each with settle high to the end of the trim search and the band search 64 cycles after it falls | C2 |
| a band hop under a drifting ring | P1 |
| a 2-code push, inside the reach, keeps lock in the fine gear | V2 |
| lock held through a -40 to 125 C ramp with band hops, the ring first pushed 130 codes fast so that the ramp crosses band edges | C3, V3 |
| 10 mV of ripple at 1 MHz at the nominal ring's 200 MHz/V keeps lock in the fine gear for 3000 cycles | S4 |
| a ring pushed 4 codes, one past the reach: lock falls, lol is set and the cold start locks again | V2, S4 |
| a ring pushed 10 codes, past the reach in the fine gear: lock falls, lol is set and the cold start, with settle high, locks again | V2 |
| a ratio write from 16 to 12 while locked | m7 |
| a band hop 28 codes off at the reset reach: lock falls in the hop gear, with lol and a restart | V2 |
| the same hop at reach 31 learns its landing, and the next hop between the pair lands within 2 codes of it | V3 |
| cold starts at -40 C and at 125 C on the nominal ring moved as the plan's, its own slopes loaded, then a ramp to the other end: the first hop lands within 3 codes of the ring's landing and lock holds | R2 |
| a calibration that cannot succeed (the ring 50 % slow) | |

The two hops 28 codes off run on a copy of the nominal ring whose fine range of 1.235
puts the up landing on code 223, 28 codes below the nominal 251 that a preset start loads,
as a 15 % change of the code step would. A case named in LISTED_MISSES in loop_cases.py
counts its failed checks in `missed_checks` rather than in `failures`. The bench prints
`failures`, `missed_checks`, `cases` and `search_peak`, the highest ring frequency of any
search trial over N fref. It needs cocotb (2.1.0 here) in build/venv.

### 6.3 Results

The runs below were made on the logic of e56075f with the cases of ac1a31f (Icarus 13,
register-transfer level, make -C rtl test, make -C tests/cocotb and make -C benches/reset,
scratch runs).

| Run | Result |
|---|---|
| lint | no Verilator warning, yosys synthesis clean |
| self-check | failures = 0, cases = 54 |
| reset test | unknown_outputs = 0 |
| cocotb bench | failures = 0, missed_checks = 0, cases = 18, search_peak = 1.1698 |

The cold starts in the cocotb bench locked after 237,645 cycles at N = 16, 266,337 at
N = 12 and 216,786 at N = 8, counted from the start write. The ring pushed 10 codes fast
lost lock 50 cycles after the push and locked again 315,664 cycles after the restart, and
the ring pushed 4 codes lost lock 49 cycles after the push. Under the ripple lock stayed
high for all 3000 cycles. The hop 28 codes off lost lock 49 cycles after the hop at the
reset reach. At reach 31 it landed on code 251 and learned 222, and the next hop between
the pair landed on 222 and learned 222. The -40 to 125 C ramp kept lock over a hop down at
-26.9 C and a hop up at 82.2 C. On the plan's ring the first hop after a cold start at
-40 C came at 68.9 C and landed on 241 against the ring's 239.7, and after a cold start at
125 C it came at 9.7 C and landed on 233 against 234.4, both with lock kept. The lint has
one waiver, on the reserved bits of `pwdata`, which are ignored by design.

The self-check's first hops on its own plan-like ring landed on 253 against 253.8 (from
-40 C, hop at 102.7 C) and on 244 against 244.1 (from 125 C, hop at 65.5 C). With slope 0
the hop from -40 C landed on 255 against 228.9.

## 7 Co-simulation wrapper

benches/loop/cosim_top.sv wraps the logic for ngspice's d_cosim with Icarus. Module
weldclk_cosim has one input vector, in = {div_out, early, ref_clk}, and one 31-bit output
vector. Reset and the writes of CODES and then CTRL (en, start, preset and inj_en set) run
on a boot clock of BOOT_PERIOD_PS before the first reference edge, and the output holds the
preset word, injection on, until the logic raises inj_en. That happens on rising reference
edge BIAS_WAIT_CYCLES + SETTLE_WAIT_CYCLES. The deck starts from an operating point with the
bias settled, so the wrapper sets SETTLE_WAIT_CYCLES to 0 unless `preset.svh` defines it,
and settle, which the logic drives low once it tracks, reads 0 throughout. The values come
from `preset.svh` in an include directory given to iverilog, which must define the first
six macros below.

| Macro | Field or parameter | Default |
|---|---|---|
| PRESET_TRIM | CODES.trim | |
| PRESET_BAND | CODES.band | |
| PRESET_CODE | CODES.code | |
| RATIO | CTRL.ratio | |
| PW | CTRL.pw | |
| TRACK_SHIFT | CTRL.track_shift | |
| LOCK_SHIFT | CTRL.lock_shift | 3 |
| BIAS_WAIT_CYCLES | BIAS_WAIT_CYCLES | 100 |
| SETTLE_WAIT_CYCLES | SETTLE_WAIT_CYCLES | 0 |
| BOOT_PERIOD_PS | boot clock period | 100 |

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
| 30 | settle |

d_cosim maps the first node of an instance's bracket list to the most significant bit of
the vector, so both lists are written MSB first:

```
.model ctrl d_cosim simulation="ivlng" sim_args=["cosim.vvp"]
actrl [div_d early_d ref_d]
+ [settle lol lock r4 r3 r2 r1 r0 pw1 pw0 inj_en s2 s1 s0 d5 d4 d3 d2 d1 d0
+  b6 b5 b4 b3 b2 b1 b0 t2 t1 t0 bias_en] ctrl
```

The wrapper writes `ctrl_trace.txt` in the working directory, one line on every rising
reference edge with six space-separated integers: time (ps), code, band, the `early`
decision applied at that edge, lock, and the running count of misses.
