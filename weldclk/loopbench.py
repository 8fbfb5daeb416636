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
from weldclk.phasestep import phase_step
from weldclk.decks import (
    COSIM_REVERSAL, CORE_WAVES, F_REF, FREE_MINUTES, REF_DELAY, ROOT, RUN_MINUTES, SKIP_CYCLES,
    T_REF, WAVES, AIM_AFTER, BenchError, Environment, Waves, bridges, core, core_blocks, deck_head,
    free_run, loads, preset_codes, ref_edges, reference_source, run_deck, transient)

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

TRACK_SHIFT     = 1

# ----------------------------------------------------------------------------
# Run lengths, all counts
# ----------------------------------------------------------------------------

# Lock needs a window of 32 decisions in which the code holds still, and the verdict
# reads the last 32 cycles, which must all lie in the fine gear once lock is high.
SETTLE_CYCLES   = 104
FULL_CYCLES     = 120
SETTLE_WINDOW   = 32
SETTLE_STEP     = 20e-12
SETTLE_SPAN     = 4
START_ERROR     = 200e-12
DIVIDER_SLIP    = 5
GAIN_STEP       = 32

# pulses 0 and 1 come from the held preset word, and the logic decides from cycle 2
BOOT_PERIOD     = 100e-12
TRACK_WAIT      = 2
TRACK_STEPS     = 100
AIM_STEPS       = 50
AIM_PROBE       = 2e-9
PHASE_STEP      = 100e-12
WINDOW          = 32
AFTER_STEP      = 5
# At N = 16 lock rises near cycle 36 of the tracking run (CI run of 7207dde at tt), and
# the window before the step must lie after it, in the gear that the logic runs once
# locked, and after the fine gear has walked from its landing in the middle of the last
# coarse swing to where the ring settles: about 1.2 codes at tt, 19 decisions of 1/16 code.
LEAD_CYCLES     = {16: 64, 8: 64}

# limits of the lock verdict
STATIONARY      = 10e-12
RESPONSE_LOW    = 0.5
RESPONSE_HIGH   = 1.5

# reload search on the transistor divider
RELOAD_RATIO    = 8
RELOAD_HALVINGS = 8
RELOAD_FIRST    = 3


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
    low, high = 0.0, 0.96 * period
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

def compile_logic(folder, codes, top, delay_ps=1, reload_ps=0):
    lines = [f"`define PRESET_TRIM {codes.trim}", f"`define PRESET_BAND {codes.band}",
             f"`define PRESET_CODE {codes.code}", f"`define RATIO {codes.ratio}", f"`define PW {codes.pw}",
             f"`define TRACK_SHIFT {TRACK_SHIFT}", f"`define BIAS_WAIT_CYCLES {TRACK_WAIT}",
             f"`define BOOT_PERIOD_PS {round(BOOT_PERIOD * 1e12)}",
             f"`define DIVIDER_DELAY_PS {delay_ps}", f"`define DIVIDER_START {DIVIDER_SLIP}",
             f"`define DIVIDER_RELOAD_PS {round(reload_ps * 1e12)}"]
    (folder / "preset.svh").write_text("\n".join(lines) + "\n")
    sources = [ROOT / "benches/loop/settle_top.sv", ROOT / "benches/loop/cosim_top.sv",
               ROOT / "benches/loop/divider_model.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-o", "logic.vvp", "-s", top, "-I", "."]
                           + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("iverilog failed on the loop's logic: " + built.stderr.strip()[:400])


def read_trace(path, minimum=SETTLE_WINDOW + 4):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no trace from the logic: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 6:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, not 6")
        try:
            rows.append([int(value) for value in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of whole numbers") from None
    if len(rows) < minimum:
        raise BenchError(f"{path}: {len(rows)} cycles traced, fewer than {minimum}")
    return np.array(rows)


def settling(trace):
    """Settled flag, settled code and dither from the logic's trace of the last cycles."""
    last = trace[-SETTLE_WINDOW:]
    span = int(last[:, 1].max() - last[:, 1].min())
    misses = int(trace[-1, 5] - trace[-SETTLE_WINDOW - 1, 5])
    held = bool(np.all(last[-8:, 4] == 1)) and bool(np.all(last[:, 2] == last[0, 2]))
    settled = held and span <= SETTLE_SPAN and misses == 0
    return settled, int(round(float(np.mean(last[:, 1])))), float(np.std(last[:, 1])), span, misses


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
    """Ring edges a period and natural-edge error against the null over the last cycles.

    A ring held half a cycle off has its falling tapp crossing at the null, so the
    crossing nearer the null is the one measured.
    """
    vectors = ["v(ref)", "v(tapp)", "v(inj)"]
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
    if not np.all(counts == ratio):
        return counts, None
    errors = measure.natural_edge_error(tapp, centres[-SETTLE_WINDOW - 1:-1], ratio) - null
    return counts, errors


def settle_verdict(trace, counts, errors):
    settled, code, dither, span, misses = settling(trace)
    phase_held = errors is not None and bool(np.all(counts == counts[0]))
    if phase_held:
        halves = np.array_split(errors, 2)
        phase_held = abs(np.mean(halves[1]) - np.mean(halves[0])) <= STATIONARY
    return settled and phase_held, code, dither, span, misses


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


def aim(env, codes, null):
    """First reference edge that puts the first pulse's null on a rising tapp edge.

    The same deck with one late reference edge shows where the ring's rising edges fall
    once it has started, and where that edge's pulse lands; the logic holds the preset
    word until the first edge, so the decks agree up to it.
    """
    folder = env.folder / "aim"
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, codes, "weldclk_cosim")
    probe = AIM_AFTER + AIM_PROBE + codes.t_out
    lines = tracking_deck(env, codes, [probe])
    vectors = ["v(xcore.tapp)", "v(xcore.inj)"]
    run_deck(env, "aim", lines + transient(probe + AIM_PROBE, codes.t_out / AIM_STEPS, vectors),
             minutes=FREE_MINUTES, tolerated=(COSIM_REVERSAL,))
    times, wave = measure.read_wrdata(folder / "wave.txt", vectors)
    half = env.vdd / 2
    edges = measure.crossings(times, wave["v(xcore.tapp)"], half, "rise")
    rise = measure.crossings(times, wave["v(xcore.inj)"], half, "rise")
    fall = measure.crossings(times, wave["v(xcore.inj)"], half, "fall")
    rise = rise[rise > probe]
    if not (rise.size and np.any(fall > rise[0])):
        raise BenchError("run aim: no injection pulse after the probe edge")
    offset = (rise[0] + fall[fall > rise[0]][0]) / 2 - probe
    usable = edges[(edges > AIM_AFTER) & (edges < probe)]
    if not usable.size:
        raise BenchError(f"run aim: the ring gave no edge after {AIM_AFTER * 1e9:.0f} ns to aim at")
    return float(usable[0] - null - offset)


def tracking_run(env, codes, cycles, step_after, null):
    """The loop on transistors with the logic tracking from codes, and a reference step."""
    delay = aim(env, codes, null)
    folder = env.folder / "tracking"
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, codes, "weldclk_cosim")
    edges = ref_edges(cycles, step_after, PHASE_STEP, delay)
    stop = edges[-1] + T_REF / 4
    run_deck(env, "tracking", tracking_deck(env, codes, edges) + transient(stop, codes.t_out / TRACK_STEPS, CORE_WAVES),
             minutes=RUN_MINUTES, tolerated=(COSIM_REVERSAL,))
    waves = Waves(folder / "wave.txt", env.vdd, step_after, PHASE_STEP, CORE_WAVES, codes.ratio)
    return waves, read_trace(folder / "ctrl_trace.txt", minimum=cycles)


# ----------------------------------------------------------------------------
# Lock verdict
# ----------------------------------------------------------------------------

@dataclass
class Verdict:
    counts: np.ndarray
    errors: np.ndarray
    drift: float
    response: np.ndarray
    response_share: float
    decision_right: bool

    @property
    def edges_held(self):
        return bool(self.counts.size) and bool(np.all(self.counts == self.counts[0]))

    @property
    def stationary(self):
        return abs(self.drift) <= STATIONARY

    @property
    def response_right(self):
        return RESPONSE_LOW <= self.response_share <= RESPONSE_HIGH

    def locked(self, ratio):
        return (self.edges_held and int(self.counts[0]) == ratio and self.stationary
                and self.response_right and self.decision_right)


def nearest_edges(ring, targets):
    index = np.clip(np.searchsorted(ring, targets), 1, ring.size - 1)
    nearer = np.where(targets - ring[index - 1] < ring[index] - targets, index - 1, index)
    return ring[nearer]


def judge(tapp, ref, centres, ratio, step_after, step, window, beta, decision):
    """Lock verdict from the ring's rising edges, the reference edges and the pulse centres.

    window pulses before pulse step_after give the natural-edge error and its drift, the
    corrected phase of the pulses from step_after on the response against the old grid,
    and decision is the detector's first decision after the step (1 for early).
    """
    first = step_after - window
    counts = np.diff(np.searchsorted(tapp, ref[first:]))
    try:
        errors = measure.natural_edge_error(tapp, centres[first - 1:step_after], ratio)
    except ValueError:
        errors = np.array([math.nan])
    halves = np.array_split(errors, 2)
    drift = float(np.mean(halves[1]) - np.mean(halves[0])) if errors.size > 1 else math.inf
    # The response is read on each period's free-running line, as beta is, because the
    # injected edge itself carries only about 0.6 of the phase that the pulse moved.
    grid = centres - np.where(np.arange(centres.size) >= step_after, step, 0.0)
    try:
        moved, _ = measure.free_line(tapp, grid[first:], ratio)
        response = moved[step_after - first:] - float(np.mean(moved[:step_after - first]))
    except ValueError:
        response = np.array([math.nan])
    share = float(response[0] / (beta * step)) if response.size else math.nan
    right = decision == (1 if step > 0 else 0)
    if not np.isfinite(drift):
        drift = math.inf
    return Verdict(counts, errors, drift, response, share, right)


def first_decision(trace, ref, step_after):
    """The logic's decision on the first pulse after the step, from its trace.

    The decision on pulse k is sampled on the falling edge after it and shown in the row
    of reference edge k + 1.
    """
    times = trace[:, 0] * 1e-12
    rows = np.flatnonzero(times > ref[step_after] + T_REF / 2)
    if not rows.size:
        raise BenchError("the logic's trace ends before the first decision after the step")
    return int(trace[rows[0], 3])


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


def step_mismatch(response, beta):
    """Largest difference from the model's step response, in percent of the step."""
    try:
        from weldclk.model import step_response
    except ImportError:
        return None
    expected = np.asarray(step_response(beta, PHASE_STEP, response.size), dtype=float)
    return float(np.max(np.abs(response - expected)) / PHASE_STEP * 100)


def main(ratio):
    env = Environment.from_signoff()
    f_out = F_REF * ratio
    codes, points = preset_codes(env, f_out, ratio)
    show("preset_trim", codes.trim, 0, "search on the transistor ring")
    show("preset_band", codes.band, 0, "search on the transistor ring")
    show("preset_code", codes.code, 0, "search on the transistor ring")

    # Phase-step run
    beta, null, step_waves, f0, i0, centred = phase_step(env, codes)
    env.null = null
    show("phase_step_code", centred.code, 0, "phase-step run, fine code centred in its own deck")
    show("injection_beta", beta, 3, "phase-step run, fixed codes")
    show("null_after_pulse_centre_ps", null * 1e12, 1, "phase-step run")

    # Settling run
    settled = True
    start = codes
    if ratio == 16:
        _, kf, _ = fit_gain(gain_points(env, codes, points), codes.code)
        fit = RingFit(f0, kf, i0, beta, drive_time(step_waves, 0.5), null, divider_delay(step_waves), f_out,
                      codes.band)
        count = step_waves.centre.size - 1 - SKIP_CYCLES
        centre_offset = float(np.mean(step_waves.centre[SKIP_CYCLES:SKIP_CYCLES + count]
                                      - step_waves.ref[SKIP_CYCLES:SKIP_CYCLES + count]))
        show("ring_gain_mhz_per_ua", fit.kf * 1e-12, 4, "free runs of the preset search")
        show("divider_delay_ps", fit.divider_delay * 1e12, 1, "phase-step run, tapp to div_out")
        reload = reload_time(env, codes.t_out)
        show("divider_reload_ps", reload * 1e12, 1, "transistor divider alone, reload decision after the load pulse")

        folder = settle_run(env, "settle", codes, fit, centre_offset, reload)
        trace = read_trace(folder / "ctrl_trace.txt")
        counts, errors = settle_phase(folder, env, ratio, null)
        settled, settled_code, dither, span, misses = settle_verdict(trace, counts, errors)
        window = f"settling run, last {SETTLE_WINDOW} cycles"
        show("settled", settled, 0, "settling run, trace and waves")
        show("settled_code", settled_code, 0, window)
        show("code_dither_rms", dither, 2, window)
        show("code_span", span, 0, window)
        show("missed_edges", misses, 0, window)
        show("settle_edges_per_period_min", counts.min(), 0, window)
        show("settle_edges_per_period_max", counts.max(), 0, window)
        if errors is not None:
            halves = np.array_split(errors, 2)
            show("settle_phase_error_ps", np.mean(errors) * 1e12, 1, window + ", natural edge against the null")
            show("settle_phase_drift_ps", (np.mean(halves[1]) - np.mean(halves[0])) * 1e12, 1,
                 window + ", second half less first half")

        folder = settle_run(env, "settle_half", codes, fit, centre_offset, reload, turn=0.5)
        counts, errors = settle_phase(folder, env, ratio, null)
        half_settled = settle_verdict(read_trace(folder / "ctrl_trace.txt"), counts, errors)[0]
        show("settled_half_cycle_off", half_settled, 0, "settling run started with the falling crossing at the null")
        start = codes.with_code(settled_code)

    # Tracking run
    step_after = LEAD_CYCLES[ratio] + WINDOW
    cycles = step_after + AFTER_STEP
    waves, trace = tracking_run(env, start, cycles, step_after, null)
    decision = first_decision(trace, waves.ref, step_after)
    verdict = judge(waves.tapp, waves.ref, waves.centre, ratio, step_after, PHASE_STEP, WINDOW, beta, decision)
    run = "tracking run on transistors, logic acting"
    before = f"{run}, {WINDOW} cycles before the step"
    show("edges_per_period_min", verdict.counts.min(), 0, run)
    show("edges_per_period_max", verdict.counts.max(), 0, run)
    # The mean is a static error only over cycles that hold N edges and stay within STATIONARY.
    static = float(np.mean(verdict.errors)) - null
    if np.isfinite(verdict.drift):
        show("natural_error_drift_ps", verdict.drift * 1e12, 2, before + ", second half less first half")
    if np.isfinite(static) and verdict.stationary:
        show("static_error_ps", static * 1e12, 2, before + ", natural edge against the null")
    else:
        print(f"static_error_ps not measured: ring edges a period {verdict.counts.min()} to {verdict.counts.max()}, "
              f"natural-edge error {static * 1e12:.1f} ps moving {verdict.drift * 1e12:.1f} ps over the window")
    codes_before = trace[step_after - WINDOW + 1:step_after + 1, 1]
    show("code_span_tracking", codes_before.max() - codes_before.min(), 0, before)
    show("code_mean_tracking", np.mean(codes_before), 2, before)
    show("step_response_first_ps", verdict.response[0] * 1e12, 1, f"{run}, 100 ps reference step")
    show("step_response_share", verdict.response_share, 3, f"{run}, first response over beta x step")
    show("first_decision_early", decision, 0, f"{run}, first decision after the step")
    mismatch = step_mismatch(verdict.response[:AFTER_STEP - 1], beta)
    if mismatch is not None:
        show("step_mismatch_pct", mismatch, 1, f"{run} against the model, share of the step")
    lock_rows = trace[step_after - WINDOW + 1:step_after + 1, 4]
    lock_rise = np.flatnonzero(trace[:, 4] == 1)
    show("lock_cycle_tracking", lock_rise[0] if lock_rise.size else -1, 0, f"{run}, reference cycles from its start")
    lock_held = bool(lock_rows.size == WINDOW and np.all(lock_rows == 1))
    show("lock_high_window", lock_held, 0, before + ", the logic's lock flag")
    locked = verdict.locked(ratio) and settled and lock_held
    show("locked", locked, 0, "settling and tracking runs" if ratio == 16 else run)

    span = (waves.ref[step_after - WINDOW], waves.ref[step_after])
    spur_edges = waves.out[(waves.out > span[0]) & (waves.out < span[1])]
    show("power_mw", waves.power(*span) * 1e3, 3, before)
    show("spur_dbc", measure.spur_dbc(spur_edges, F_REF, f_out), 2, before + ", clk_out")
    show("spur_half_dbc", measure.spur_half_dbc(spur_edges, F_REF, f_out), 2, before + ", clk_out")
    delay = divider_delay(waves)
    skew = detector_skew(waves, null, delay, step_after - WINDOW, step_after)
    show("detector_skew_ps", skew * 1e12, 1, f"{run}, det_clk against the null plus tapp to div_out")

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
    settled, settled_code, dither, span, misses = settling(trace)
    lock_cycles = np.flatnonzero(trace[:, 4] == 1)
    waves = Waves(folder / "wave.txt", env.vdd, names=CORE_WAVES)
    counts = waves.edges_per_period()[-SETTLE_WINDOW - 1:-1]
    show("settled", settled, 0, "whole loop on transistors")
    show("settled_code", settled_code, 0, "whole loop on transistors")
    show("code_dither_rms", dither, 2, f"whole loop, codes over the last {SETTLE_WINDOW} cycles")
    show("code_span", span, 0, f"whole loop, codes over the last {SETTLE_WINDOW} cycles")
    show("missed_edges", misses, 0, f"whole loop, last {SETTLE_WINDOW} cycles")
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
    options = parser.parse_args()
    try:
        main_full() if options.full else main(options.ratio)
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
