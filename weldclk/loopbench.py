# ----------------------------------------------------------------------------
# loopbench.py  settling run and transistor run of the closed loop
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weldclk import measure
from weldclk.phasestep import phase_step
from weldclk.decks import (
    COSIM_REVERSAL, CORE_WAVES, F_REF, PULSE_SELECT, RATIO, REF_DELAY, ROOT, RUN_MINUTES, SKIP_CYCLES, T_REF, WAVES,
    BenchError, Codes, Environment, Waves, bridges, core, core_blocks, deck_head, free_run, loads, ref_edges,
    reference_source, run_deck, transient, transistor_run)

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_OUT           = F_REF * RATIO
T_OUT           = 1.0 / F_OUT

BAND_STEP       = 1.12
FINE_RANGE      = 1.25
TRACK_SHIFT     = 1
BIAS_WAIT       = 40
START_CYCLES    = 9

# ----------------------------------------------------------------------------
# Run lengths, all counts
# ----------------------------------------------------------------------------

SETTLE_CYCLES   = 110
FULL_CYCLES     = 160
SETTLE_WINDOW   = 32
SETTLE_STEP     = 20e-12
SETTLE_SPAN     = 4
START_ERROR     = 200e-12
DIVIDER_SLIP    = 5
# reload decision after the load pulse ends, from the divider bench (reload_after_pulse_ps)
DIVIDER_RELOAD  = {"tt": 561e-12, "ss": 744e-12, "ff": 422e-12}

TRANSISTOR_CYCLES = 16
STEP_AFTER      = 8
PHASE_STEP      = 100e-12
FIXED_CYCLES    = 7
FIT_STEPS       = 100
FLIP_TRIES      = 4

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

    def strength(self):
        return -math.log(1 - min(self.beta, 0.95)) / (4 * math.pi * self.width)

    def params(self, th0, release):
        return (f"fnom={F_OUT:.7e} f0={self.f0:.7e} kf={self.kf:.7e} i0={self.i0:.7e} "
                f"g={self.strength():.7e} ttap={self.null:.7e} th0={th0:.6f} trel={release:.7e}")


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
    delays = []
    for edge in waves.div_out[SKIP_CYCLES:]:
        before = waves.tapp[waves.tapp <= edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise BenchError("no div_out edge to time the divider by")
    return float(np.median(delays))


def fit_models(env, codes, points):
    """The gain from the free runs; the frequency itself, with the injection running, from the fit run."""
    _, kf, _ = fit_gain(points, codes.code)
    beta, null, waves, f0, i0 = phase_step(env, codes)
    return RingFit(f0, kf, i0, beta, drive_time(waves, 0.5), null, divider_delay(waves)), waves


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def compile_logic(folder, codes, top, delay_ps=1, corner="tt"):
    (folder / "preset.svh").write_text(
        f"`define PRESET_TRIM {codes.trim}\n`define PRESET_BAND {codes.band}\n"
        f"`define PRESET_CODE {codes.code}\n`define RATIO {RATIO}\n`define PW {PULSE_SELECT}\n"
        f"`define TRACK_SHIFT {TRACK_SHIFT}\n`define BIAS_WAIT_CYCLES {BIAS_WAIT}\n"
        f"`define DIVIDER_DELAY_PS {delay_ps}\n`define DIVIDER_START {DIVIDER_SLIP}\n"
        f"`define DIVIDER_RELOAD_PS {round(DIVIDER_RELOAD.get(corner, DIVIDER_RELOAD['tt']) * 1e12)}\n")
    sources = [ROOT / "benches/loop/settle_top.sv", ROOT / "benches/loop/cosim_top.sv",
               ROOT / "benches/loop/divider_model.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-o", "logic.vvp", "-s", top, "-I", "."]
                           + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("iverilog failed on the loop's logic: " + built.stderr.strip()[:400])




def settle_run(env, codes, fit, centre_offset):
    """The loop from preset codes with the behavioural ring and divider and the logic acting."""
    folder = env.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)

    # Hold the ring's phase until just before the first pulse, aimed so that its natural
    # edge comes START_ERROR late there.
    first = REF_DELAY + T_REF * (START_CYCLES + BIAS_WAIT) + centre_offset
    release = first - T_OUT
    th0 = -F_OUT * (first + START_ERROR) % 1.0
    th0 = th0 - 1.0 if th0 > 0.5 else th0

    # Bridges take about 16 ps, so the model's own delay is that much shorter.
    compile_logic(folder, codes, "weldclk_settle", max(1, round(fit.divider_delay * 1e12) - 16), env.corner)

    edges = ref_edges(SETTLE_CYCLES)
    lines = deck_head(env, "weldclk loop settling run with behavioural ring and divider",
                      [ROOT / "benches/loop/ring_behav.spice"])
    lines += reference_source(env, edges)
    lines += core_blocks("weldclk_ring_behav", fit.params(th0, release))
    # The behavioural ring's outputs are sources, so the buffer and clock tree are left out here.
    lines += loads()[:2]
    lines += bridges(env, ("inj", "tapp", "early", "ref"), ("div_out",))
    lines += [f".ic v(xring.th)={th0:.6f}"]
    stop = edges[-1] + T_REF / 4
    run_deck(env, "settle", lines + transient(stop, SETTLE_STEP, WAVES[:6] + ("v(xring.free)",)), minutes=RUN_MINUTES,
             tolerated=(COSIM_REVERSAL,))
    return folder


def full_run(env, codes, cycles):
    """The whole loop on transistors from preset codes, with the logic acting."""
    folder = env.folder / "full"
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, codes, "weldclk_cosim")
    edges = ref_edges(cycles)
    lines = deck_head(env, "weldclk whole loop on transistors")
    lines += reference_source(env, edges)
    lines += core(env)
    lines += loads(tree=True)[:2] + loads(tree=True)[3:]
    lines += bridges(env, ("div_out", "early", "ref"), ())
    stop = edges[-1] + T_REF / 4
    run_deck(env, "full", lines + transient(stop, T_OUT / 50, CORE_WAVES), minutes=600, tolerated=(COSIM_REVERSAL,))
    return folder


def read_trace(path):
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
    if len(rows) < SETTLE_WINDOW + 4:
        raise BenchError(f"{path}: {len(rows)} cycles traced, fewer than {SETTLE_WINDOW + 4}")
    return np.array(rows)


# ----------------------------------------------------------------------------
# Static error at the detector's flip
# ----------------------------------------------------------------------------

def fixed_code_point(env, codes, name, fit):
    waves = transistor_run(env, name, codes, FIXED_CYCLES, steps=FIT_STEPS)
    counts = waves.edges_per_period()[SKIP_CYCLES:-1]
    if not np.all(counts == RATIO):
        raise BenchError(f"run {name}: ring edges a period {counts.tolist()}, not {RATIO}")
    error = float(np.mean(waves.natural())) - fit.null
    early = float(np.mean(waves.decisions()))
    return error, early


def flip_error(env, codes, fit, settled_point):
    """Natural-edge error at which early changes state, from fixed codes around the settled one."""
    points = {codes.code: settled_point}
    for step in (-1, 1):
        points[codes.code + step] = fixed_code_point(env, codes.with_code(codes.code + step),
                                                     f"fixed_{codes.code + step}", fit)
    for _ in range(FLIP_TRIES):
        ordered = sorted(points)
        for low, high in zip(ordered, ordered[1:]):
            (error_low, early_low), (error_high, early_high) = points[low], points[high]
            if (early_low - 0.5) * (early_high - 0.5) < 0:
                share = (early_low - 0.5) / (early_low - early_high)
                return error_low + share * (error_high - error_low), points
        # A higher code runs faster, so it reads early more often; widen towards the flip.
        edge = ordered[-1] + 1 if points[ordered[-1]][1] < 0.5 else ordered[0] - 1
        if not 0 <= edge <= 511:
            break
        points[edge] = fixed_code_point(env, codes.with_code(edge), f"fixed_{edge}", fit)
    raise BenchError("early did not change state over codes " + ", ".join(str(code) for code in sorted(points)))


# ----------------------------------------------------------------------------
# Preset codes
# ----------------------------------------------------------------------------

def preset_codes(env, target):
    """Trim, band and code for the target, as a stored calibration would hold them.

    The trim is the first whose centre (band 4, code 126) reaches the target, or the last;
    the trims' centres in between are interpolated from trims 4 and 7 and then checked.
    """
    measured = []

    def frequency(codes):
        value, current, _ = free_run(env, f"preset_{len(measured)}", codes)
        measured.append((codes, value, current))
        return value

    centres = {4: frequency(Codes(4, 4, 126)), 7: frequency(Codes(7, 4, 126))}
    step = (centres[7] / centres[4]) ** (1 / 3)
    trim = next((trim for trim in range(8) if centres[4] * step ** (trim - 4) >= target), 7)
    if trim not in centres:
        centres[trim] = frequency(Codes(trim, 4, 126))
    while trim > 0 and centres[trim] > target * BAND_STEP and trim - 1 not in centres:
        centres[trim - 1] = frequency(Codes(trim - 1, 4, 126))
        if centres[trim - 1] < target:
            break
        trim -= 1
    centre = centres[trim]

    # band and code from the plan's band step and fine range, then two secant steps
    band = int(min(7, max(0, 4 + round(math.log(target / centre) / math.log(BAND_STEP)))))
    guess = centre * BAND_STEP ** (band - 4)
    code = 126 + (target / guess - 1) * 511 / (FINE_RANGE - 1)
    points = []
    for _ in range(3):
        code = int(min(511, max(0, round(code))))
        if any(code == point[0] for point in points):
            break
        points.append((code, frequency(Codes(trim, band, code))))
        if len(points) == 1:
            slope = guess * (FINE_RANGE - 1) / 511
        else:
            (code_a, f_a), (code_b, f_b) = points[-2], points[-1]
            slope = (f_b - f_a) / (code_b - code_a) if code_b != code_a else slope
        code = code + (target - points[-1][1]) / slope
    final = [(codes.code, value, current) for codes, value, current in measured
             if codes.trim == trim and codes.band == band]
    return Codes(trim, band, int(min(511, max(0, round(code))))), final


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def show(name, value, digits, run):
    print(f"{name} = {value:.{digits}f}   {run}")


def settling(trace):
    """Settled flag, settled code and dither from the logic's trace of the last cycles."""
    last = trace[-SETTLE_WINDOW:]
    span = int(last[:, 1].max() - last[:, 1].min())
    misses = int(last[-1, 5] - last[0, 5])
    held = bool(np.all(last[-8:, 4] == 1)) and bool(np.all(last[:, 2] == last[0, 2]))
    settled = held and span <= SETTLE_SPAN and misses == 0
    return settled, int(round(float(np.mean(last[:, 1])))), float(np.std(last[:, 1])), span, misses


def step_response(waves):
    """Movement of the injected edge after the reference phase step, against the old grid."""
    injected = waves.injected_edges()
    grid = waves.centre - np.where(np.arange(waves.centre.size) >= STEP_AFTER, PHASE_STEP, 0.0)
    moved = injected - grid
    before = float(np.mean(moved[SKIP_CYCLES:STEP_AFTER]))
    return moved[STEP_AFTER:STEP_AFTER + 4] - before


def main():
    env = Environment.from_signoff()
    codes, points = preset_codes(env, F_OUT)
    show("preset_trim", codes.trim, 0, "search on the transistor ring")
    show("preset_band", codes.band, 0, "search on the transistor ring")
    show("preset_code", codes.code, 0, "search on the transistor ring")

    # Fit
    fit, fit_waves = fit_models(env, codes, points)
    env.null = fit.null
    count = fit_waves.centre.size - 1 - SKIP_CYCLES
    centre_offset = float(np.mean(fit_waves.centre[SKIP_CYCLES:SKIP_CYCLES + count]
                                  - fit_waves.ref[SKIP_CYCLES:SKIP_CYCLES + count]))
    show("ring_gain_mhz_per_ua", fit.kf * 1e-12, 4, "fit, free-running transistor ring")
    show("injection_beta", fit.beta, 3, "fit, one transistor run with a 100 ps reference step")
    show("null_after_pulse_centre_ps", fit.null * 1e12, 1, "fit, one transistor run with a 100 ps reference step")
    show("divider_delay_ps", fit.divider_delay * 1e12, 1, "fit, transistor divider")

    # Settling run
    folder = settle_run(env, codes, fit, centre_offset)
    settled, settled_code, dither, span, misses = settling(read_trace(folder / "ctrl_trace.txt"))
    show("settled", settled, 0, "settling run")
    show("settled_code", settled_code, 0, "settling run")
    show("code_dither_rms", dither, 2, f"settling run, codes over the last {SETTLE_WINDOW} cycles")
    show("code_span", span, 0, f"settling run, codes over the last {SETTLE_WINDOW} cycles")
    show("missed_edges", misses, 0, f"settling run, last {SETTLE_WINDOW} cycles")

    # Transistor run
    final = codes.with_code(settled_code)
    waves = transistor_run(env, "transistor", final, TRANSISTOR_CYCLES, STEP_AFTER, PHASE_STEP, tree=True)
    counts = waves.edges_per_period()[SKIP_CYCLES:-1]
    held = bool(np.all(counts == RATIO))
    show("edges_per_period_min", int(counts.min()), 0, "transistor run")
    show("edges_per_period_max", int(counts.max()), 0, "transistor run")
    response = step_response(waves)
    right_sign = bool(np.all(response > 0) and response[-1] > response[0])
    show("step_response_first_ps", response[0] * 1e12, 1, "transistor run, 100 ps reference step")
    show("step_response_fourth_ps", response[-1] * 1e12, 1, "transistor run, 100 ps reference step")

    locked = settled and held and right_sign
    show("locked", locked, 0, "settling and transistor runs")

    window = (waves.ref[SKIP_CYCLES], waves.ref[STEP_AFTER])
    spur_edges = waves.out[(waves.out > window[0]) & (waves.out < window[1])]
    show("power_mw", waves.power(*window) * 1e3, 3, "transistor run")
    show("spur_dbc", measure.spur_dbc(spur_edges, F_REF, F_OUT), 2, "transistor run, clk_out")
    show("spur_half_dbc", measure.spur_half_dbc(spur_edges, F_REF, F_OUT), 2, "transistor run, clk_out")

    # Static error at the detector's flip
    before = slice(0, STEP_AFTER - 1 - SKIP_CYCLES)
    settled_error = float(np.mean(waves.natural()[before])) - fit.null
    settled_early = float(np.mean(waves.decisions()[before]))
    show("static_error_settled_code_ps", settled_error * 1e12, 2, "transistor run at the settled code")
    # A flip that the fixed-code runs cannot bracket leaves static_error_ps unmeasured, which
    # fails its row, while the figures above still stand.
    try:
        flip, points = flip_error(env, final, fit, (settled_error, settled_early))
    except (BenchError, ValueError) as error:
        print(f"static_error_ps not measured: {error}")
        return
    for code in sorted(points):
        error, early = points[code]
        print(f"fixed code {code}: natural-edge error {error * 1e12:.1f} ps, early {early:.2f}")
    show("static_error_ps", flip * 1e12, 2, "transistor runs at fixed codes, error where early changes state")
    show("detector_skew_ps", flip * 1e12, 2, "transistor runs, det_clk against the injection null")


def main_full():
    """make loop-full: the whole loop on transistors from the settling run's start."""
    import resource
    import time

    env = Environment.from_signoff()
    started = time.time()
    codes, _ = preset_codes(env, F_OUT)
    show("preset_trim", codes.trim, 0, "search on the transistor ring")
    show("preset_band", codes.band, 0, "search on the transistor ring")
    show("preset_code", codes.code, 0, "search on the transistor ring")

    folder = full_run(env, codes, FULL_CYCLES)
    trace = read_trace(folder / "ctrl_trace.txt")
    settled, settled_code, dither, span, misses = settling(trace)
    lock_cycles = np.flatnonzero(trace[:, 4] == 1)
    waves = Waves(folder / "wave.txt", env.vdd, names=CORE_WAVES)
    counts = waves.edges_per_period()[-SETTLE_WINDOW:-1]
    show("settled", settled, 0, "whole loop on transistors")
    show("settled_code", settled_code, 0, "whole loop on transistors")
    show("code_dither_rms", dither, 2, f"whole loop, codes over the last {SETTLE_WINDOW} cycles")
    show("code_span", span, 0, f"whole loop, codes over the last {SETTLE_WINDOW} cycles")
    show("missed_edges", misses, 0, f"whole loop, last {SETTLE_WINDOW} cycles")
    show("lock_cycle", lock_cycles[0] if lock_cycles.size else -1, 0, "whole loop, reference cycles from reset")
    show("edges_per_period_min", counts.min(), 0, "whole loop, last cycles")
    show("edges_per_period_max", counts.max(), 0, "whole loop, last cycles")
    show("locked", settled and bool(np.all(counts == RATIO)), 0, "whole loop on transistors")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60, 1, "ngspice and Icarus, all runs of this bench")
    show("wall_minutes", (time.time() - started) / 60, 1, "all runs of this bench")


if __name__ == "__main__":
    try:
        main_full() if "--full" in sys.argv[1:] else main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
