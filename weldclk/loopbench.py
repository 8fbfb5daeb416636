# ----------------------------------------------------------------------------
# loopbench.py  settling run and tracking runs of the closed loop
# ----------------------------------------------------------------------------

import argparse
import math
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weldclk import measure
from weldclk.phasestep import STEP_AFTER as STEP_BEFORE, phase_step
from weldclk.decks import (
    COSIM_REVERSAL, CORE_WAVES, F_REF, FREE_MINUTES, FREE_SKIP, REF_DELAY, ROOT, RUN_MINUTES, SETTLE_RELEASE,
    SKIP_CYCLES, T_REF, WAVES, AIM_AFTER, BenchError, Codes, Environment, Waves, bridges, core, core_blocks,
    deck_head, free_run, loads, preset_codes, ref_edges, reference_source, run_deck, transient)

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

TRACK_SHIFT     = 1

# ----------------------------------------------------------------------------
# Run lengths, all counts
# ----------------------------------------------------------------------------

# Lock rises after 32 good decisions (cycle 38 to 50), and the settling run must end
# with the logic in the fine gear and its last SETTLE_WINDOW cycles settled. The window
# is two periods of the fine gear's sigma-delta, because the fine gear hunts about a code
# over 20 to 22 cycles and a 16-cycle window read that hunt as a drift of 11 ps.
SETTLE_CYCLES   = 84
FULL_CYCLES     = 120
FULL_WINDOW     = 32
SETTLE_WINDOW   = 32
SETTLE_STEP     = 20e-12
SETTLE_SPAN     = 4
START_ERROR     = 200e-12
DIVIDER_SLIP    = 5
GAIN_STEP       = 32

# The tracking run starts in lock from the settling run's state. Its decisions must
# first alternate by pulse FIRST_TURN, and the window of WINDOW pulses from there ends at
# the reference step. The DAC's mirror follows a code change over about ten cycles, so
# the fine gear hunts about a code over 20 to 22 cycles, and a start a code off needs about
# one hunt to turn. The window holds a hunt and a half, as the settling window does, so
# that two alternations fit in it.
BOOT_PERIOD     = 100e-12
TRACK_WAIT      = 2
TRACK_STEPS     = 100
AIM_PROBE       = 2e-9
AIM_SPAN        = 2
PHASE_STEP      = 100e-12
FIRST_TURN      = 20
WINDOW          = 32
AFTER_STEP      = 5
STEP_AFTER      = FIRST_TURN + WINDOW

# limits of the lock verdict
STATIONARY      = 10e-12
RESPONSE_LOW    = 0.5
RESPONSE_HIGH   = 1.5
ALTERNATIONS    = 2
UNDOING_MOVES   = 3

# reload search on the transistor divider
RELOAD_RATIO    = 8
RELOAD_HALVINGS = 8
RELOAD_FIRST    = 3

# the logic's registers that a loaded start deposits, as the state dump names them
STATE_FIELDS = ("state", "bias_en", "settle", "boost", "inj_en", "lock", "lol", "trim", "band", "band_sel",
                "code", "accumulator", "residue", "dither_code", "early_sample", "early_last", "equal_run",
                "run_moved", "relearn", "relearn_down", "blank", "lock_count", "lock_base", "swing_end",
                "swing_seen", "track_cycle", "track_edges", "lock_seen", "parked", "hold_samples", "hold_sum",
                "recheck_count", "travel_base")
STATE_TRACK     = 2
FRACTION        = 16


# ----------------------------------------------------------------------------
# Fit of the behavioural ring and divider at this corner
# ----------------------------------------------------------------------------

@dataclass
class RingFit:
    f0: float
    kf: float
    i0: float
    beta: float
    width: float
    null: float
    divider_delay: float
    f_out: float
    band: int

    def strength(self):
        return -math.log(1 - min(self.beta, 0.95)) / (4 * math.pi * self.width)

    def params(self, th0, release):
        return (f"fnom={self.f_out:.7e} f0={self.f0:.7e} kf={self.kf:.7e} i0={self.i0:.7e} band0={self.band} "
                f"g={self.strength():.7e} ttap={self.null:.7e} th0={th0:.6f} trel={release:.7e}")


def gain_points(env, codes, points):
    """The search's free runs near the preset, with one more run where it needed only one."""
    if len({point[2] for point in points}) >= 2:
        return points
    other = codes.with_code(codes.code + GAIN_STEP if codes.code + GAIN_STEP <= 511 else codes.code - GAIN_STEP)
    value, current, _ = free_run(env, f"gain_{other.code}", other)
    return points + [(other.code, value, current)]


def fit_gain(points, code):
    """Frequency against starving current near the preset code, from the search's free runs."""
    nearest = sorted(points, key=lambda point: abs(point[0] - code))[:3]
    currents = [point[2] for point in nearest]
    frequencies = [point[1] for point in nearest]
    if len(set(currents)) < 2:
        raise BenchError("the search left fewer than two currents to fit the ring's gain")
    slope, intercept = np.polyfit(currents, frequencies, 1)
    if slope <= 0:
        raise BenchError("ring frequency does not rise with its current")
    current = float(np.interp(code, *zip(*sorted((point[0], point[2]) for point in points))))
    return intercept + slope * current, slope, current


def drive_time(waves, vth):
    """Time integral of the switch's normalised gate drive over one pulse."""
    drive = np.clip((waves.v["v(inj)"] - vth) / (waves.vdd - vth), 0, 1)
    start, stop = waves.ref[SKIP_CYCLES], waves.ref[SKIP_CYCLES + 2]
    inside = (waves.time >= start) & (waves.time <= stop)
    return np.trapezoid(drive[inside], waves.time[inside]) / 2


def divider_delay(waves):
    """Median delay from a rising tapp edge to the div_out edge that it clocks."""
    delays = []
    for edge in waves.div_out[SKIP_CYCLES:]:
        before = waves.tapp[waves.tapp <= edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise BenchError("no div_out edge to time the divider by")
    return float(np.median(delays))


# ----------------------------------------------------------------------------
# Reload decision of the transistor divider
# ----------------------------------------------------------------------------

def reload_trial(env, name, period, offset):
    """Clock edges from the edge after the load pulse to the div_out edge that follows it."""
    edge = period / 5
    first = RELOAD_FIRST * period
    start = first - offset - 230e-12
    stop = first + (RELOAD_RATIO + 2.5) * period
    lines = deck_head(env, f"weldclk loop {name} divider reload")
    lines += [f"Vcp  clkp_src  0  PULSE(0 {env.vdd} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
              f"Vcn  clkn_src  0  PULSE({env.vdd} 0 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})",
              "Xclk   clkn_src  0 0 vdrv vdrv  clk   sky130_fd_sc_hd__inv_2",
              "Xclkb  clkp_src  0 0 vdrv vdrv  clkb  sky130_fd_sc_hd__inv_2",
              f"Vld  load_src  0  PULSE(0 {env.vdd} {start:.4e} 30p 30p 170p 1)",
              "Xload  load_src  0 0 vdrv vdrv  load  sky130_fd_sc_hd__buf_2"]
    for bit in range(5):
        level = env.vdd if (RELOAD_RATIO >> bit) & 1 else 0
        lines += [f"Vr{bit}  r{bit}_src  0  {level}",
                  f"Xr{bit}  r{bit}_src  0 0 vdrv vdrv  r{bit}  sky130_fd_sc_hd__buf_1"]
    lines += ["Xdiv     vdd 0 clk clkb load r0 r1 r2 r3 r4 div_out  weldclk_divider",
              "Xdiv_in  div_out 0 0 vdrv vdrv div_in  sky130_fd_sc_hd__buf_1"]
    vectors = ["v(clk)", "v(load)", "v(div_out)"]
    folder = run_deck(env, name, lines + transient(stop, period / 100, vectors), minutes=FREE_MINUTES)
    times, wave = measure.read_wrdata(folder / "wave.txt", vectors)
    half = env.vdd / 2
    clock = measure.crossings(times, wave["v(clk)"], half, "rise")
    load_end = measure.crossings(times, wave["v(load)"], half, "fall")
    outputs = measure.crossings(times, wave["v(div_out)"], half, "rise")
    if not load_end.size:
        raise BenchError(f"run {name}: no load pulse")
    edge_a = clock[clock > load_end[0]]
    if not edge_a.size:
        raise BenchError(f"run {name}: no clock edge after the load pulse")
    after = outputs[outputs > edge_a[0] + period / 2]
    if not after.size:
        raise BenchError(f"run {name}: no div_out edge after the reload")
    cause = clock[clock < after[0]][-1]
    return edge_a[0] - load_end[0], (cause - edge_a[0]) / period


def reload_time(env, period):
    """How long after the load pulse ends the divider decides its reload edge.

    An edge soon after the pulse is the injected edge and div_out follows it by the full
    ratio; an edge after the decision is the reload edge and div_out follows it by one less.
    """
    # The clock source's edge takes a fifth of a period, so at N = 8 an offset of zero
    # already puts the crossing about 310 ps after the pulse, past the decision. The
    # search therefore starts half an edge earlier.
    low, high = -period / 10, 0.96 * period
    early_side, late_side = None, None
    for halving in range(RELOAD_HALVINGS):
        offset = (low + high) / 2
        gap, cycles = reload_trial(env, f"reload_{halving}", period, offset)
        if abs(cycles - RELOAD_RATIO) < 0.25:
            low, early_side = offset, gap
        elif abs(cycles - (RELOAD_RATIO - 1)) < 0.25:
            high, late_side = offset, gap
        else:
            raise BenchError(f"edge {gap * 1e12:.0f} ps after the load pulse: div_out follows it by "
                             f"{cycles:.2f} periods, neither {RELOAD_RATIO} nor {RELOAD_RATIO - 1}")
    if early_side is None or late_side is None:
        raise BenchError("the reload decision lies outside the searched range")
    return (early_side + late_side) / 2


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def compile_logic(folder, codes, top, delay_ps=1, reload_ps=0, state=None):
    """Build the logic for d_cosim; state, a dump line of read_state, starts it loaded."""
    lines = [f"`define PRESET_TRIM {codes.trim}", f"`define PRESET_BAND {codes.band}",
             f"`define PRESET_CODE {codes.code}", f"`define RATIO {codes.ratio}", f"`define PW {codes.pw}",
             f"`define TRACK_SHIFT {TRACK_SHIFT}", f"`define BIAS_WAIT_CYCLES {TRACK_WAIT}",
             f"`define BOOT_PERIOD_PS {round(BOOT_PERIOD * 1e12)}",
             f"`define DIVIDER_DELAY_PS {delay_ps}", f"`define DIVIDER_START {DIVIDER_SLIP}",
             f"`define DIVIDER_RELOAD_PS {round(reload_ps * 1e12)}",
             f"`define SETTLE_RELEASE_PS {round(SETTLE_RELEASE * 1e12)}",
             f"`define COUNT_GATE_PS {round(0.75 * T_REF * 1e12)}"]
    if state is not None:
        lines += ["`define LOADED"] + [f"`define LOAD_{name.upper()} {state[name]}" for name in STATE_FIELDS]
    (folder / "preset.svh").write_text("\n".join(lines) + "\n")
    sources = [ROOT / "benches/loop/settle_top.sv", ROOT / "benches/loop/cosim_top.sv",
               ROOT / "benches/loop/divider_model.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-o", "logic.vvp", "-s", top, "-I", "."]
                           + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("iverilog failed on the loop's logic: " + built.stderr.strip()[:400])


def read_trace(path, minimum=SETTLE_WINDOW + 4):
    """The logic's trace, a row a reference edge: time (ps), DAC code, band, decision, lock,
    missed edges so far and accumulator (1/16 code)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no trace from the logic: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 7:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, not 7")
        try:
            rows.append([int(value) for value in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of whole numbers") from None
    if len(rows) < minimum:
        raise BenchError(f"{path}: {len(rows)} cycles traced, fewer than {minimum}")
    return np.array(rows)


def parse_state(line):
    """One line of the logic's state dump as a dict of whole numbers, every field present."""
    state = {}
    for item in line.split():
        name, _, value = item.partition("=")
        if not value.removeprefix("-").isdigit():
            raise BenchError(f"state dump: {item!r} is not name=number")
        state[name] = int(value)
    missing = [name for name in ("time",) + STATE_FIELDS if name not in state]
    if missing:
        raise BenchError("state dump lacks " + " ".join(missing))
    return state


def read_state(path, before=None):
    """The last complete state line of the logic's dump, or the last one before time before (s).

    Each line is written on a falling reference edge and flushed on the next rising one,
    so the final line can be cut short; only lines that end in a newline are read.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no state dump from the logic: {error}") from None
    lines = text.split("\n")[:-1]
    states = [parse_state(line) for line in lines if line.strip()]
    if before is not None:
        states = [state for state in states if state["time"] * 1e-12 < before]
    if not states:
        raise BenchError(f"{path}: no complete state line")
    return states[-1]


def settling(trace, window=SETTLE_WINDOW):
    """Settled flag, settled code and dither from the logic's trace of the last window cycles."""
    last = trace[-window:]
    span = int(last[:, 1].max() - last[:, 1].min())
    misses = int(trace[-1, 5] - trace[-window - 1, 5])
    held = bool(np.all(last[-8:, 4] == 1)) and bool(np.all(last[:, 2] == last[0, 2]))
    settled = held and span <= SETTLE_SPAN and misses == 0
    return settled, int(round(float(np.mean(last[:, 1])))), float(np.std(last[:, 1])), span, misses


def fine_gear(state):
    """True when the logic tracks with lock high in the fine gear, not parked."""
    return (state["state"] == STATE_TRACK and state["lock"] == 1 and state["relearn"] == 0
            and state["parked"] == 0 and state["lol"] == 0)


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def settle_run(env, name, codes, fit, centre_offset, reload, turn=0.0):
    """The loop from preset codes with the behavioural ring and divider and the logic acting.

    turn moves the ring's start phase by that share of a cycle, so 0.5 starts it with its
    falling crossing at the null.
    """
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)

    # Hold the ring's phase until just before the first pulse, aimed so that its natural
    # edge comes START_ERROR late there.
    t_out = codes.t_out
    first = REF_DELAY + centre_offset
    release = first - t_out
    th0 = (-fit.f_out * (first + START_ERROR) + turn) % 1.0
    th0 = th0 - 1.0 if th0 > 0.5 else th0

    # Bridges take about 16 ps, so the model's own delay is that much shorter.
    compile_logic(folder, codes, "weldclk_settle", max(1, round(fit.divider_delay * 1e12) - 16), reload)

    edges = ref_edges(SETTLE_CYCLES)
    lines = deck_head(env, "weldclk loop settling run with behavioural ring and divider",
                      [ROOT / "benches/loop/ring_behav.spice"])
    lines += reference_source(env, edges)
    lines += core_blocks(behavioural=fit.params(th0, release))
    # The behavioural ring's outputs are sources, so the buffer and clock tree are left out here.
    lines += loads()[:2]
    lines += bridges(env, ("inj", "tapp", "early", "ref"), ("div_out",), held=codes.bits(inj_en=1))
    lines += [f".ic v(xring.th)={th0:.6f}"]
    stop = edges[-1] + T_REF / 4
    run_deck(env, name, lines + transient(stop, SETTLE_STEP, WAVES[:6] + ("v(xring.free)",)),
             minutes=RUN_MINUTES, tolerated=(COSIM_REVERSAL,))
    return folder


def settle_phase(folder, env, ratio, null):
    """Ring edges a period, natural-edge error against the null and the ring's mean natural
    frequency over the last cycles.

    A ring held half a cycle off has its falling tapp crossing at the null, so the
    crossing nearer the null is the one measured.
    """
    vectors = ["v(ref)", "v(tapp)", "v(inj)", "v(xring.free)"]
    times, wave = measure.read_wrdata(folder / "wave.txt", vectors)
    half = env.vdd / 2
    ref = measure.crossings(times, wave["v(ref)"], half, "rise")
    rise = measure.crossings(times, wave["v(inj)"], half, "rise")
    fall = measure.crossings(times, wave["v(inj)"], half, "fall")
    starts = [start for start in rise if np.any(fall > start)]
    centres = np.array([(start + fall[fall > start][0]) / 2 for start in starts])
    if centres.size < SETTLE_WINDOW + 2 or ref.size < SETTLE_WINDOW + 2:
        raise BenchError(f"settling run: {centres.size} injection pulses, fewer than {SETTLE_WINDOW + 2}")
    last = centres[-SETTLE_WINDOW:] + null
    tapp = min((measure.crossings(times, wave["v(tapp)"], half, direction) for direction in ("rise", "fall")),
               key=lambda edges: np.median(np.abs(nearest_edges(edges, last) - last)))
    counts = np.diff(np.searchsorted(tapp, ref[-SETTLE_WINDOW - 1:]))
    frequency = mean_level(times, wave["v(xring.free)"], ref[-SETTLE_WINDOW - 1], ref[-1]) * 1e9
    if not np.all(counts == ratio):
        return counts, None, frequency
    errors = measure.natural_edge_error(tapp, centres[-SETTLE_WINDOW - 1:-1], ratio) - null
    return counts, errors, frequency


def mean_level(times, values, start, stop):
    """Time average of a sampled signal between start and stop."""
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("too few points to average a signal over")
    return float(np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def settle_verdict(trace, counts, errors):
    settled, code, dither, span, misses = settling(trace)
    phase_held = errors is not None and bool(np.all(counts == counts[0]))
    if phase_held:
        halves = np.array_split(errors, 2)
        phase_held = abs(np.mean(halves[1]) - np.mean(halves[0])) <= STATIONARY
    return settled and phase_held, code, dither, span, misses


# ----------------------------------------------------------------------------
# Loaded state
# ----------------------------------------------------------------------------

def code_gain(points, code):
    """Ring frequency a code near code, Hz, from the preset search's free runs (code, f, current)."""
    nearest = sorted(points, key=lambda point: abs(point[0] - code))[:3]
    if len({point[0] for point in nearest}) < 2:
        raise BenchError("the search left fewer than two codes to fit the ring's gain a code")
    slope = float(np.polyfit([point[0] for point in nearest], [point[1] for point in nearest], 1)[0])
    if slope <= 0:
        raise BenchError("ring frequency does not rise with its code")
    return slope


def balance_point(skew, beta, ratio):
    """Natural-edge error after the null (s) and ring frequency (Hz) at which the tracking
    loop balances a det_clk that comes skew late.

    The loop holds the corrected edge where div_out meets det_clk, so the natural edge
    settles at skew / (1 - beta) after the null and the ring runs slow by beta times that
    a period.
    """
    error = skew / (1 - beta)
    return error, ratio / (T_REF + beta * error)


def local_gain(low, high):
    """Ring frequency a code, Hz, between two aim runs given as (code, frequency)."""
    if high[0] == low[0]:
        raise BenchError("the two aim runs share one code, so they give no gain")
    gain = (high[1] - low[1]) / (high[0] - low[0])
    if gain <= 0:
        raise BenchError(f"ring frequency does not rise from code {low[0]} to {high[0]} in the aim runs")
    return gain


def loaded_state(state, code, target, measured, gain):
    """The settled state with the DAC at code and the accumulator moved to the code that puts
    a ring running at measured (Hz) on code onto target (Hz), gain Hz a code."""
    fraction = code + (target - measured) / gain
    accumulator = int(min(511 * FRACTION, max(0, round(fraction * FRACTION))))
    loaded = dict(state)
    loaded["accumulator"] = accumulator
    loaded["code"] = min(511, (accumulator + FRACTION // 2) // FRACTION)
    loaded["dither_code"] = int(code)
    return loaded


# ----------------------------------------------------------------------------
# Tracking run on transistors
# ----------------------------------------------------------------------------

def tracking_deck(env, codes, edges):
    lines = deck_head(env, "weldclk loop tracking run on transistors")
    lines += reference_source(env, edges)
    lines += core(env)
    lines += loads(tree=True)[:2] + loads(tree=True)[3:]
    lines += bridges(env, ("div_out", "early", "ref"), (), held=codes.bits(inj_en=1))
    return lines


def aim(env, name, codes, state, after_centre):
    """First reference edge that puts a rising tapp edge after_centre after the first pulse's
    centre, and the ring's frequency before it.

    The same deck with one late reference edge shows where the ring's rising edges fall
    once it has started, and where that edge's pulse lands; the logic holds the preset
    word until the first edge, so the decks agree up to it. The run takes the tracking
    run's time step, because a coarser step moves the ring's period by a code or more.
    """
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, codes, "weldclk_cosim", state=state)
    probe = AIM_AFTER + AIM_PROBE + codes.t_out
    lines = tracking_deck(env, codes, [probe])
    vectors = ["v(xcore.tapp)", "v(xcore.inj)"]
    run_deck(env, name, lines + transient(probe + AIM_PROBE, codes.t_out / TRACK_STEPS, vectors),
             minutes=FREE_MINUTES, tolerated=(COSIM_REVERSAL,))
    times, wave = measure.read_wrdata(folder / "wave.txt", vectors)
    half = env.vdd / 2
    edges = measure.crossings(times, wave["v(xcore.tapp)"], half, "rise")
    rise = measure.crossings(times, wave["v(xcore.inj)"], half, "rise")
    fall = measure.crossings(times, wave["v(xcore.inj)"], half, "fall")
    rise = rise[rise > probe]
    if not (rise.size and np.any(fall > rise[0])):
        raise BenchError(f"run {name}: no injection pulse after the probe edge")
    offset = (rise[0] + fall[fall > rise[0]][0]) / 2 - probe
    usable = edges[(edges > AIM_AFTER) & (edges < probe)]
    if not usable.size:
        raise BenchError(f"run {name}: the ring gave no edge after {AIM_AFTER * 1e9:.0f} ns to aim at")
    running = edges[(edges > FREE_SKIP) & (edges < probe)]
    if running.size < 8:
        raise BenchError(f"run {name}: {running.size} ring edges between {FREE_SKIP * 1e9:.0f} ns and the probe")
    return float(usable[0] - after_centre - offset), measure.frequency(running)


def tracking_run(env, codes, state, cycles, step_after, delay):
    """The loop on transistors, the logic started from state, with a reference step."""
    folder = env.folder / "tracking"
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, codes, "weldclk_cosim", state=state)
    edges = ref_edges(cycles, step_after, PHASE_STEP, delay)
    stop = edges[-1] + T_REF / 4
    run_deck(env, "tracking", tracking_deck(env, codes, edges) + transient(stop, codes.t_out / TRACK_STEPS, CORE_WAVES),
             minutes=RUN_MINUTES, tolerated=(COSIM_REVERSAL,))
    waves = Waves(folder / "wave.txt", env.vdd, step_after, PHASE_STEP, CORE_WAVES, codes.ratio)
    return waves, read_trace(folder / "ctrl_trace.txt", minimum=cycles + 1)


# ----------------------------------------------------------------------------
# Lock verdict
# ----------------------------------------------------------------------------

@dataclass
class Decisions:
    """The logic's record of each pulse: its decision (1 early), the accumulator's move that
    the decision made (1/16 code), and lock at that edge."""
    early: np.ndarray
    moves: np.ndarray
    lock: np.ndarray


def logic_record(trace, ref, pulses):
    """Decisions, moves and lock for pulses 0 to pulses - 1 from the logic's trace.

    The decision on pulse k is sampled on the falling edge after it, and the rising edge
    after that steps the accumulator and writes both into its row.
    """
    times = trace[:, 0] * 1e-12
    early, moves, lock = [], [], []
    for pulse in range(pulses):
        rows = np.flatnonzero(times > ref[pulse] + T_REF / 2)
        if not rows.size or rows[0] == 0:
            raise BenchError(f"the logic's trace holds no row for the decision on pulse {pulse}")
        row = rows[0]
        early.append(int(trace[row, 3]))
        moves.append(int(trace[row, 6] - trace[row - 1, 6]))
        lock.append(int(trace[row, 4]))
    return Decisions(np.array(early), np.array(moves), np.array(lock))


def alternations(early):
    """Changes between successive decisions."""
    early = np.asarray(early)
    return int(np.count_nonzero(early[1:] != early[:-1]))


def first_turn(early):
    """Pulse whose decision first differs from the one before it, or -1."""
    changes = np.flatnonzero(np.diff(np.asarray(early)) != 0)
    return int(changes[0] + 1) if changes.size else -1


def undoing_moves(moves, step):
    """Moves that undo a reference step: down for a later reference (the ring reads early)."""
    moves = np.asarray(moves)
    return int(np.count_nonzero(moves < 0 if step > 0 else moves > 0))


@dataclass
class Verdict:
    counts: np.ndarray
    errors: np.ndarray
    drift: float
    response: np.ndarray
    response_share: float
    decision_right: bool
    turn: int
    alternations: int
    undoing: int
    lock_held: bool
    settled: bool

    @property
    def edges_held(self):
        return bool(self.counts.size) and bool(np.all(self.counts == self.counts[0]))

    @property
    def stationary(self):
        return abs(self.drift) <= STATIONARY

    @property
    def response_right(self):
        return RESPONSE_LOW <= self.response_share <= RESPONSE_HIGH

    def failures(self, ratio):
        """Every lock condition missed, each as a short reason."""
        reasons = []
        if not self.settled:
            reasons.append("the settling run did not settle in the fine gear")
        if not (self.edges_held and int(self.counts[0]) == ratio):
            reasons.append(f"ring edges a period {self.counts.min()} to {self.counts.max()}, not {ratio}")
        if not 1 <= self.turn <= FIRST_TURN:
            reasons.append(f"decisions first alternate at pulse {self.turn}, not by {FIRST_TURN}")
        if not self.stationary:
            reasons.append(f"natural-edge error moves {self.drift * 1e12:.1f} ps over the window")
        if self.alternations < ALTERNATIONS:
            reasons.append(f"{self.alternations} alternations in the window, fewer than {ALTERNATIONS}")
        if not self.response_right:
            reasons.append(f"first response {self.response_share:.3f} of beta x step")
        if not self.decision_right:
            reasons.append("first decision after the step does not undo it")
        if self.undoing < UNDOING_MOVES:
            reasons.append(f"code moved the undoing way on {self.undoing} of {AFTER_STEP} decisions after the step")
        if not self.lock_held:
            reasons.append("the logic's lock flag fell")
        return reasons

    def locked(self, ratio):
        return not self.failures(ratio)


def nearest_edges(ring, targets):
    index = np.clip(np.searchsorted(ring, targets), 1, ring.size - 1)
    nearer = np.where(targets - ring[index - 1] < ring[index] - targets, index - 1, index)
    return ring[nearer]


def judge(tapp, ref, centres, ratio, step_after, step, window, beta, record, settled=True):
    """Lock verdict from the ring's rising edges, the reference edges, the pulse centres and
    the logic's record of each pulse (Decisions).

    The ring's edges are counted over every period of the run. window pulses before pulse
    step_after give the natural-edge error, its drift and the decisions' alternations, the
    corrected phase of the pulses from step_after on the response against the old grid,
    and the decisions on the pulses from step_after on the step's undoing.
    """
    first = step_after - window
    counts = np.diff(np.searchsorted(tapp, ref))
    try:
        errors = measure.natural_edge_error(tapp, centres[first - 1:step_after], ratio)
    except ValueError:
        errors = np.array([math.nan])
    halves = np.array_split(errors, 2)
    drift = float(np.mean(halves[1]) - np.mean(halves[0])) if errors.size > 1 else math.inf
    if not np.isfinite(drift):
        drift = math.inf

    # The response is read on each period's free-running line, as beta is, because the
    # injected edge itself carries only about 0.6 of the phase that the pulse moved.
    grid = centres - np.where(np.arange(centres.size) >= step_after, step, 0.0)
    try:
        moved, _ = measure.free_line(tapp, grid[first:], ratio)
        response = moved[step_after - first:] - float(np.mean(moved[:step_after - first]))
    except ValueError:
        response = np.array([])

    # A run whose pulses stop before the step has no response to read.
    if not response.size:
        response = np.array([math.nan])
    share = float(response[0] / (beta * step))

    early = np.asarray(record.early)
    after = slice(step_after, step_after + AFTER_STEP)
    if early.size < step_after + AFTER_STEP:
        raise BenchError(f"the logic's record holds {early.size} decisions, fewer than {step_after + AFTER_STEP}")
    right = int(early[step_after]) == (1 if step > 0 else 0)
    turn = first_turn(early[:step_after])
    turns = alternations(early[max(first - 1, 0):step_after])
    return Verdict(counts, errors, drift, response, share, right, turn, turns,
                   undoing_moves(record.moves[after], step), bool(np.all(np.asarray(record.lock) == 1)), settled)


def detector_skew(waves, null, delay, first, last):
    """det_clk against the time div_out leaves the divider for a ring edge at the null."""
    skews = []
    for centre in waves.centre[first:last]:
        clocks = waves.det_clk[waves.det_clk > centre]
        if clocks.size:
            skews.append(clocks[0] - (centre + null + delay))
    if not skews:
        raise BenchError("no det_clk edge after a pulse")
    return float(np.median(skews))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def show(name, value, digits, run):
    print(f"{name} = {value:.{digits}f}   {run}")


def withheld(name, run, reasons):
    print(f"{name} not printed: {run} not locked ({'; '.join(reasons)})")


def step_mismatch(response, beta):
    """Largest difference from the model's step response, in percent of the step."""
    try:
        from weldclk.model import step_response
    except ImportError:
        return None
    expected = np.asarray(step_response(beta, PHASE_STEP, response.size), dtype=float)
    return float(np.max(np.abs(response - expected)) / PHASE_STEP * 100)


def fitted_ring(env, codes, points, beta, null, step_waves, f0, i0):
    """Behavioural ring fitted to this corner's runs, and its first pulse's offset from the reference."""
    _, kf, _ = fit_gain(points, codes.code)
    fit = RingFit(f0, kf, i0, beta, drive_time(step_waves, 0.5), null, divider_delay(step_waves),
                  F_REF * codes.ratio, codes.band)
    count = step_waves.centre.size - 1 - SKIP_CYCLES
    centre_offset = float(np.mean(step_waves.centre[SKIP_CYCLES:SKIP_CYCLES + count]
                                  - step_waves.ref[SKIP_CYCLES:SKIP_CYCLES + count]))
    show("ring_gain_mhz_per_ua", fit.kf * 1e-12, 4, "free runs of the preset search")
    show("divider_delay_ps", fit.divider_delay * 1e12, 1, "phase-step run, tapp to div_out")
    return fit, centre_offset


def blocks_and_fit(env, ratio):
    """Preset codes, phase step, behavioural fit and divider reload, as both runs need them."""
    f_out = F_REF * ratio
    codes, points = preset_codes(env, f_out, ratio)
    show("preset_trim", codes.trim, 0, "search on the transistor ring")
    show("preset_band", codes.band, 0, "search on the transistor ring")
    show("preset_code", codes.code, 0, "search on the transistor ring")

    beta, null, step_waves, f0, i0, centred = phase_step(env, codes)
    env.null = null
    show("phase_step_code", centred.code, 0, "phase-step run, fine code centred in its own deck")
    show("injection_beta", beta, 3, "phase-step run, fixed codes")
    show("null_after_pulse_centre_ps", null * 1e12, 1, "phase-step run")

    points = gain_points(env, codes, points)
    fit, centre_offset = fitted_ring(env, codes, points, beta, null, step_waves, f0, i0)
    reload = reload_time(env, codes.t_out)
    show("divider_reload_ps", reload * 1e12, 1, "transistor divider alone, reload decision after the load pulse")

    skew = detector_skew(step_waves, null, divider_delay(step_waves), SKIP_CYCLES, STEP_BEFORE)
    show("phase_step_skew_ps", skew * 1e12, 1, "phase-step run, det_clk against the null plus tapp to div_out")
    return codes, points, beta, null, fit, centre_offset, reload, skew, (centred.code, f0)


def main(ratio):
    env = Environment.from_signoff()
    codes, points, beta, null, fit, centre_offset, reload, skew, centred = blocks_and_fit(env, ratio)

    # Settling run
    folder = settle_run(env, "settle", codes, fit, centre_offset, reload)
    trace = read_trace(folder / "ctrl_trace.txt")
    counts, errors, settled_frequency = settle_phase(folder, env, ratio, null)
    settled, settled_code, dither, span, misses = settle_verdict(trace, counts, errors)
    edges = ref_edges(SETTLE_CYCLES)
    state = read_state(folder / "ctrl_state.txt", before=edges[-1])
    settled = settled and fine_gear(state)
    window = f"settling run, last {SETTLE_WINDOW} cycles"
    lock_rise = np.flatnonzero(trace[:, 4] == 1)
    show("settled", settled, 0, "settling run, trace, waves and the logic's final state")
    show("settle_lock_cycle", lock_rise[0] if lock_rise.size else -1, 0, "settling run, reference cycles from its start")
    show("settled_code", settled_code, 0, window)
    show("code_dither_rms", dither, 2, window)
    show("code_span", span, 0, window)
    show("missed_edges", misses, 0, window)
    show("settle_edges_per_period_min", counts.min(), 0, window)
    show("settle_edges_per_period_max", counts.max(), 0, window)
    show("settled_ring_mhz", settled_frequency * 1e-6, 4, window + ", behavioural ring's natural frequency")
    if errors is not None:
        halves = np.array_split(errors, 2)
        show("settle_phase_error_ps", np.mean(errors) * 1e12, 1, window + ", natural edge against the null")
        show("settle_phase_drift_ps", (np.mean(halves[1]) - np.mean(halves[0])) * 1e12, 1,
             window + ", second half less first half")

    # Aim and loaded code
    # The behavioural ring settles up to three codes from the transistor ring (N = 8, tt),
    # so the aim code comes from the phase-step run's centred code moved by the estimate's
    # drift. The gain a code is then taken from the transistor ring's own aim runs two
    # codes either side, because the preset search's free runs lie tens of codes apart.
    if state["band"] != codes.band:
        raise BenchError(f"the settling run left band {codes.band} for band {state['band']}")
    estimate, target = balance_point(skew, beta, ratio)
    centred_code, centred_frequency = centred
    preset_gain = code_gain(points, centred_code)
    shift = (target - centred_frequency) / preset_gain
    aim_code = int(min(511 - AIM_SPAN, max(AIM_SPAN, round(centred_code + shift))))
    start = Codes(codes.trim, codes.band, aim_code, ratio, codes.pw)
    aims = {}
    for code in (aim_code - AIM_SPAN, aim_code + AIM_SPAN):
        aims[code] = aim(env, f"aim_{code}", start.with_code(code), state, null + estimate)
    low, high = sorted(aims)
    gain = local_gain((low, aims[low][1]), (high, aims[high][1]))
    fraction = low + (target - aims[low][1]) / gain

    # The held code must be the loaded one, since the mirror would take about ten cycles
    # to follow a change, and the ring is aimed from a run at that code.
    held = int(min(511, max(0, round(fraction))))
    if held not in aims:
        aims[held] = aim(env, f"aim_{held}", start.with_code(held), state, null + estimate)
    start = start.with_code(held)
    delay, aim_frequency = aims[held]
    loaded = loaded_state(state, held, target, aim_frequency, gain)
    show("balance_estimate_ps", estimate * 1e12, 1, "phase-step run's skew over 1 - beta")
    show("aim_code", held, 0, "DAC code held until the first reference edge")
    for code in sorted(aims):
        show(f"aim_ring_mhz_{code}", aims[code][1] * 1e-6, 4, f"aim run on transistors at code {code}")
    show("target_ring_mhz", target * 1e-6, 4, "N fref with the drift that holds the balance estimate")
    show("ring_gain_khz_per_code", gain * 1e-3, 1, f"aim runs on transistors at codes {low} and {high}")
    show("preset_gain_khz_per_code", preset_gain * 1e-3, 1, "free runs of the preset search")
    show("loaded_code", loaded["accumulator"] / FRACTION, 4, "held code moved by the target less its aim run")

    # Tracking run
    cycles = STEP_AFTER + AFTER_STEP
    waves, trace = tracking_run(env, start, loaded, cycles, STEP_AFTER, delay)
    record = logic_record(trace, waves.ref, cycles)
    verdict = judge(waves.tapp, waves.ref, waves.centre, ratio, STEP_AFTER, PHASE_STEP, WINDOW, beta, record,
                    settled)
    run = "tracking run on transistors, started in lock"
    before = f"{run}, {WINDOW} cycles before the step"
    show("edges_per_period_min", verdict.counts.min(), 0, run)
    show("edges_per_period_max", verdict.counts.max(), 0, run)
    show("first_turn_pulse", verdict.turn, 0, f"{run}, first pulse whose decision differs from the last")
    show("alternations", verdict.alternations, 0, before)
    if np.isfinite(verdict.drift):
        show("natural_error_drift_ps", verdict.drift * 1e12, 2, before + ", second half less first half")
    codes_before = trace[STEP_AFTER - WINDOW + 1:STEP_AFTER + 1, 6] / FRACTION
    show("code_span_tracking", codes_before.max() - codes_before.min(), 4, before + ", accumulator")
    show("code_mean_tracking", np.mean(codes_before), 4, before + ", accumulator")
    travel = np.cumsum(record.moves[:STEP_AFTER]) / FRACTION
    show("code_travel_to_turn", travel[max(verdict.turn, 0)], 4, f"{run}, accumulator moves up to the first turn")
    show("code_travel_to_step", travel[-1], 4, f"{run}, accumulator moves up to the step")
    show("code_travel_span", travel.max() - min(travel.min(), 0), 4, f"{run}, accumulator from the start to the step")
    show("step_response_first_ps", verdict.response[0] * 1e12, 1, f"{run}, 100 ps reference step")
    show("step_response_share", verdict.response_share, 3, f"{run}, first response over beta x step")
    show("first_decision_early", record.early[STEP_AFTER], 0, f"{run}, first decision after the step")
    show("undoing_moves", verdict.undoing, 0, f"{run}, accumulator moves against the step, {AFTER_STEP} decisions")
    show("lock_high_run", verdict.lock_held, 0, f"{run}, the logic's lock flag at every edge")
    reasons = verdict.failures(ratio)
    locked = not reasons
    show("locked", locked, 0, "settling and tracking runs")
    for reason in reasons:
        print(f"not locked: {reason}")

    # Figures of the locked window
    span = (waves.ref[STEP_AFTER - WINDOW], waves.ref[STEP_AFTER])
    figures = ("static_error_ps", "step_mismatch_pct", "power_mw", "spur_dbc", "spur_half_dbc", "detector_skew_ps")
    if locked:
        spur_edges = waves.out[(waves.out > span[0]) & (waves.out < span[1])]
        show("static_error_ps", (float(np.mean(verdict.errors)) - null) * 1e12, 2,
             before + ", natural edge against the null")
        mismatch = step_mismatch(verdict.response[:AFTER_STEP - 1], beta)
        if mismatch is None:
            print("step_mismatch_pct not printed: the model carries no step response")
        else:
            show("step_mismatch_pct", mismatch, 1, f"{run} against the model, share of the step")
        show("power_mw", waves.power(*span) * 1e3, 3, before)
        show("spur_dbc", measure.spur_dbc(spur_edges, F_REF, F_REF * ratio), 2, before + ", clk_out")
        show("spur_half_dbc", measure.spur_half_dbc(spur_edges, F_REF, F_REF * ratio), 2, before + ", clk_out")
        skew = detector_skew(waves, null, divider_delay(waves), STEP_AFTER - WINDOW, STEP_AFTER)
        show("detector_skew_ps", skew * 1e12, 1, f"{run}, det_clk against the null plus tapp to div_out")
    else:
        for name in figures:
            withheld(name, run, reasons)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60, 1, "ngspice and Icarus, all runs of this bench")


def main_half(ratio):
    """make loop-half: the settling run started with the ring's falling crossing at the null."""
    env = Environment.from_signoff()
    codes, _, _, null, fit, centre_offset, reload, _, _ = blocks_and_fit(env, ratio)
    folder = settle_run(env, "settle_half", codes, fit, centre_offset, reload, turn=0.5)
    trace = read_trace(folder / "ctrl_trace.txt")
    counts, errors, _ = settle_phase(folder, env, ratio, null)
    settled, settled_code, _, span, misses = settle_verdict(trace, counts, errors)
    state = read_state(folder / "ctrl_state.txt", before=ref_edges(SETTLE_CYCLES)[-1])
    run = "settling run started with the falling crossing at the null"
    lock_rise = np.flatnonzero(trace[:, 4] == 1)
    show("settled_half_cycle_off", settled and fine_gear(state), 0, run)
    show("settle_lock_cycle", lock_rise[0] if lock_rise.size else -1, 0, run)
    show("settled_code", settled_code, 0, run)
    show("code_span", span, 0, run)
    show("missed_edges", misses, 0, run)
    show("settle_edges_per_period_min", counts.min(), 0, run)
    show("settle_edges_per_period_max", counts.max(), 0, run)
    if errors is not None:
        show("settle_phase_error_ps", np.mean(errors) * 1e12, 1, run + ", natural edge against the null")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60, 1, "ngspice and Icarus, all runs of this bench")


def full_run(env, codes, cycles):
    """The whole loop on transistors from preset codes, with the logic acting."""
    folder = env.folder / "full"
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, codes, "weldclk_cosim")
    edges = ref_edges(cycles)
    stop = edges[-1] + T_REF / 4
    run_deck(env, "full", tracking_deck(env, codes, edges) + transient(stop, codes.t_out / 50, CORE_WAVES),
             minutes=600, tolerated=(COSIM_REVERSAL,))
    return folder


def main_full():
    """make loop-full: the whole loop on transistors from the settling run's start, unaimed."""
    env = Environment.from_signoff()
    started = time.time()
    codes, _ = preset_codes(env, F_REF * 16, 16)
    show("preset_trim", codes.trim, 0, "search on the transistor ring")
    show("preset_band", codes.band, 0, "search on the transistor ring")
    show("preset_code", codes.code, 0, "search on the transistor ring")

    folder = full_run(env, codes, FULL_CYCLES)
    trace = read_trace(folder / "ctrl_trace.txt")
    settled, settled_code, dither, span, misses = settling(trace, FULL_WINDOW)
    lock_cycles = np.flatnonzero(trace[:, 4] == 1)
    waves = Waves(folder / "wave.txt", env.vdd, names=CORE_WAVES)
    counts = waves.edges_per_period()[-FULL_WINDOW - 1:-1]
    show("settled", settled, 0, "whole loop on transistors")
    show("settled_code", settled_code, 0, "whole loop on transistors")
    show("code_dither_rms", dither, 2, f"whole loop, codes over the last {FULL_WINDOW} cycles")
    show("code_span", span, 0, f"whole loop, codes over the last {FULL_WINDOW} cycles")
    show("missed_edges", misses, 0, f"whole loop, last {FULL_WINDOW} cycles")
    show("lock_cycle", lock_cycles[0] if lock_cycles.size else -1, 0, "whole loop, reference cycles from the first")
    show("edges_per_period_min", counts.min(), 0, "whole loop, last cycles")
    show("edges_per_period_max", counts.max(), 0, "whole loop, last cycles")
    show("locked", settled and bool(np.all(counts == 16)), 0, "whole loop on transistors")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60, 1, "ngspice and Icarus, all runs of this bench")
    show("wall_minutes", (time.time() - started) / 60, 1, "all runs of this bench")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--ratio", type=int, choices=(8, 16), default=16)
    parser.add_argument("--full", action="store_true")
    parser.add_argument("--half", action="store_true")
    options = parser.parse_args()
    try:
        if options.full:
            main_full()
        elif options.half:
            main_half(options.ratio)
        else:
            main(options.ratio)
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
