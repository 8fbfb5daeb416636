# ----------------------------------------------------------------------------
# ripplebench.py  supply-ripple sideband, transistors against the model
# ----------------------------------------------------------------------------

import math
import resource
import sys
import time

import numpy as np

from weldclk import measure, model, ringbench
from weldclk.decks import (
    F_REF, FREE_MINUTES, FREE_SKIP, PHASE_RUN, RUN_MINUTES, T_REF, BenchError, Environment, aimed_delay,
    core_blocks, deck_head, loads, pair_pulses, preset_codes, ref_edges, reference_source, ring_start, run_deck,
    static_controls, transient)
from weldclk.phasestep import STEPS as STEP_RUN_STEPS
from weldclk.phasestep import centred_codes, centred_run, code_slope, phase_step

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

RATIO          = 16
F_OUT          = RATIO * F_REF
RIPPLE_PP      = 10e-3
RIPPLE_HZ      = 1e6
RIPPLE_PERIODS = 1

# Four cycles of settling read the sideband within 0.2 % of six, at tt and ff.
SETTLE_CYCLES  = 4

# The ripple run takes fewer steps a ring cycle than the phase-step run, with interpolated
# edges, to hold down the bench's CPU time. At tt its sideband came within 1.3 % of a run
# at 100 steps, and at 32 steps the ring slipped. At ff it read 19 % below a run at 100
# steps, so the ff figure is not converged. One ripple period after the settling cycles
# read every line within 0.2 % of two periods at tt.
STEPS          = 40

# Static supply sweep of the free-running ring, at the phase-step run's step. At 40 steps a
# ring off 800 MHz walks across the time steps and its period wanders by 0.3 %, which read
# Kpush 10 % low at tt. Edges from 35 to 60 ns read Kpush within 0.25 % of those to 70 ns.
PUSH_STEP      = 10e-3
PUSH_RUN       = 60e-9

RIPPLE_WAVES   = ("v(tapp)", "v(inj)", "v(clk_out)")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def line_amplitude(edges, period, start, stop, frequency):
    """Amplitude of the line at frequency in the edges' error against an even grid, start to stop, s.

    The edges must cover the window to within one and a half periods at both ends. Each
    error is placed at its edge's point of the grid, as the model places it.

    The window is read from half a period before start to half a period before stop. A
    locked ring's edges fall within a few ps of the pulse centres that bound it, so an edge
    3 ps early at start left one period out and the series short of a ripple period.
    """
    times = np.asarray(edges, dtype=float)
    inside = times[(times >= start - period / 2) & (times < stop - period / 2)]
    if inside.size < 2 or inside[0] - start > 1.5 * period or stop - inside[-1] > 1.5 * period:
        raise BenchError(f"the edges do not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    try:
        errors = measure.grid_error(inside, period)
        amplitude, _ = measure.sine_fit(inside[0] + np.arange(inside.size) * period, errors, frequency)
    except ValueError as error:
        raise BenchError(f"ripple run: {error}") from None
    return amplitude


def tapp_lines(tapp, targets, ratio, frequency):
    """Amplitude of the line at frequency in the ring's edges against the pulse nulls, s.

    Every edge is taken against ratio even steps between targets (the nulls). The line
    through each period's free-running edges gives the drift a period, the natural edge
    and the corrected edge, as the phase-step run defines them. A period that does not
    hold exactly ratio edges is refused.

    The values are placed on the reference's own grid, as the model places them. The
    measured nulls can span a few parts in 1e7 less than the whole ripple period that they
    stand for, and sine_fit refuses a window short of one period.
    """
    try:
        rows = measure.phase_error(tapp, targets, ratio)
        starts, drifts = measure.free_line(tapp, targets, ratio)
        times = targets[0] + np.arange(len(targets) - 1) * T_REF
        steps = np.arange(ratio) * T_REF / ratio
        return {"every": measure.sine_fit((times[:, None] + steps).ravel(), rows.ravel(), frequency)[0],
                "drift": measure.sine_fit(times, drifts, frequency)[0],
                "natural": measure.sine_fit(times, starts + drifts, frequency)[0],
                "corrected": measure.sine_fit(times, starts, frequency)[0]}
    except ValueError as error:
        raise BenchError(f"ripple run: {error}") from None


def edge_counts(tapp, nulls, t_out):
    """Ring edges in each period between nulls, counted from half a ring cycle before each null."""
    edges = np.asarray(tapp, dtype=float)
    return np.diff(np.searchsorted(edges, np.asarray(nulls, dtype=float) - t_out / 2))


def slip_report(tapp, nulls, counts, ratio):
    """Where the ring first slipped, and the largest natural-edge error before it."""
    bad = np.flatnonzero(counts != ratio)
    first = int(bad[0])
    text = (f"the ring slipped in {bad.size} of {counts.size} periods, {counts.min()} to {counts.max()} "
            f"edges a period, first after {first} periods")
    if first >= 2:
        starts, drifts = measure.free_line(tapp, nulls[:first + 1], ratio)
        text += f", with the natural edge reaching {np.max(np.abs(starts + drifts)) * 1e12:.0f} ps from its null"
    return text


def error_pct(model_value, bench_value):
    """Model against bench, in percent of the bench."""
    for name, value in (("model", model_value), ("bench", bench_value)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BenchError(f"the {name} amplitude is not a number: {value!r}")
    if bench_value <= 0:
        raise BenchError(f"the bench amplitude {bench_value!r} is not positive")
    return 100 * (model_value - bench_value) / bench_value


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ripple_deck(env, name, codes, edges, supply, inj_en=1):
    """The loop's blocks with the code held and a source in series with the ring's own supply.

    Only the ring and its current source carry the ripple: the mirrors that set the ring's
    current, the filter's capacitor, the stages and the taps, so the bench sees the pushing
    that the model's Kpush describes. The bias, DAC, pulse generator, divider, detector and buffer stay on the quiet
    supply, because the model has no term for their own supply sensitivity.
    """
    lines = deck_head(env, f"weldclk ripple {name}")
    lines += reference_source(env, edges)
    lines += static_controls(codes.bits(inj_en))
    lines += [f"Vring  vring  vdd  {supply}"]
    lines += core_blocks(ring_supply="vring")
    lines += ["Xdiv  vdd 0 tapp tapn inj r0 r1 r2 r3 r4 div_out  weldclk_divider"]
    lines += loads(tree=False)
    return lines + ring_start(env)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def free_edges(env, name, codes, offset=0.0, inj_en=1, length=PHASE_RUN, steps=None):
    """Rising tapp edges of the ring with no reference edge before length, its supply offset by offset.

    The run takes steps time steps a ring cycle, the ripple run's STEPS if none.
    """
    lines = ripple_deck(env, name, codes, ref_edges(0, delay=length), f"{offset:.4e}", inj_en)
    folder = run_deck(env, name, lines + transient(length, codes.t_out / (steps or STEPS), ["v(tapp)"]),
                      minutes=FREE_MINUTES)
    times, wave = measure.read_wrdata(folder / "wave.txt", ["v(tapp)"])
    edges = measure.crossings(times, wave["v(tapp)"], env.vdd / 2, "rise")
    if np.count_nonzero(edges > FREE_SKIP) < 8:
        raise BenchError(f"run {name}: the ring gave fewer than 8 edges after {FREE_SKIP * 1e9:.0f} ns")
    return edges


def centre(env, codes, slope=None):
    """Codes centred on the injection's null in the ripple deck at its own time step, and the aimed first edge.

    The ring runs about 0.3 % slower at STEPS than at the phase-step run's step, so the
    fine code is centred again here, its first step taken on slope (MHz a code). The
    centring runs are the ripple run up to its first reference edge, so the last one also
    shows where the ring's rising edges fall.
    """
    runs = {}

    def natural(env, codes):
        runs[codes.code] = free_edges(env, f"centre_ripple_{codes.code}", codes)
        return measure.frequency(runs[codes.code][runs[codes.code] > FREE_SKIP]) / 1e6

    codes, frequency = centred_codes(env, codes, natural, slope)
    return codes, frequency * 1e6, aimed_delay(env, codes, runs[codes.code], f"run centre_ripple_{codes.code}")


def push(env, codes):
    """Supply pushing of the free-running ring, injection off, from its supply PUSH_STEP either way, MHz/V."""
    points = []
    for offset in (-PUSH_STEP, PUSH_STEP):
        name = f"push_{'up' if offset > 0 else 'down'}"
        edges = free_edges(env, name, codes, offset, inj_en=0, length=PUSH_RUN, steps=STEP_RUN_STEPS)
        points.append((env.vdd + offset, measure.frequency(edges[edges > FREE_SKIP]) / 1e6))
    return ringbench.kpush_mhz_per_v(*points)


def ripple_run(env, codes, first):
    """The locked ring with the ripple on its supply from the first reference edge.

    Up to that edge the run is the last centring run, so its aim holds. It gives the
    ripple's line in clk_out against the 800 MHz grid (output) and in the ring's tapp edges
    against the pulse nulls, s. The run stops a quarter period after the last pulse that
    the window reads.
    """
    length = round(RIPPLE_PERIODS / (RIPPLE_HZ * T_REF))
    edges = ref_edges(SETTLE_CYCLES + length, delay=first)
    supply = f"SIN(0 {RIPPLE_PP / 2:.4e} {RIPPLE_HZ:.4e} {first:.7e} 0 0)"
    lines = ripple_deck(env, "ripple", codes, edges, supply)
    stop = edges[-1] + T_REF / 4
    folder = run_deck(env, "ripple", lines + transient(stop, codes.t_out / STEPS, RIPPLE_WAVES),
                      minutes=RUN_MINUTES)
    times, wave = measure.read_wrdata(folder / "wave.txt", RIPPLE_WAVES)
    half = env.vdd / 2
    tapp = measure.crossings(times, wave["v(tapp)"], half, "rise")
    out = measure.crossings(times, wave["v(clk_out)"], half, "rise")
    rise = measure.crossings(times, wave["v(inj)"], half, "rise")
    fall = measure.crossings(times, wave["v(inj)"], half, "fall")
    starts, ends = pair_pulses(rise, fall)
    centres = (starts + ends) / 2
    if centres.size < SETTLE_CYCLES + length + 1:
        raise BenchError(f"ripple run: {centres.size} injection pulses, fewer than {SETTLE_CYCLES + length + 1}")

    window = centres[SETTLE_CYCLES:SETTLE_CYCLES + length + 1]
    counts = edge_counts(tapp, window + env.null, codes.t_out)
    show("ripple_edges_per_period_min", counts.min(), 0, "schematic, ripple run")
    show("ripple_edges_per_period_max", counts.max(), 0, "schematic, ripple run")
    if np.any(counts != codes.ratio):
        raise BenchError("ripple run: " + slip_report(tapp, window + env.null, counts, codes.ratio))
    lines = tapp_lines(tapp, window + env.null, codes.ratio, RIPPLE_HZ)
    lines["output"] = line_amplitude(out, codes.t_out, window[0], window[-1], RIPPLE_HZ)
    return lines


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def show(name, value, digits, run):
    print(f"{name} = {value:.{digits}f}   {run}", flush=True)


def main():
    env = Environment.from_signoff()
    started = time.time()

    # codes for 800 MHz, centred on the injection's null
    # Both centrings take their first step on the slope that the preset search measured
    # near its code, which lands within a code or two of the centre in one run.
    codes, points = preset_codes(env, F_OUT, RATIO)
    show("preset_code", codes.code, 0, f"search on the transistor ring, trim {codes.trim} band {codes.band}")
    slope = code_slope([(code, value / 1e6) for code, value, _ in points], codes.code)
    codes, centred = centred_run(env, codes, slope)
    beta, null, _, _, _, codes = phase_step(env, codes, centred)
    env.null = null
    show("phase_step_code", codes.code, 0, "phase-step run, fine code centred in its own deck")
    show("injection_beta", beta, 3, f"phase-step run, pw {codes.pw}")
    show("null_after_pulse_centre_ps", null * 1e12, 1, "phase-step run")
    codes, frequency, first = centre(env, codes, slope)
    setting = f"trim {codes.trim} band {codes.band} code {codes.code}"
    free = f"free runs of the ripple deck, {STEPS} steps a cycle"
    show("ripple_code", codes.code, 0, free + ", fine code centred")
    show("free_mhz", frequency / 1e6, 3, free + ", " + setting)
    show("free_drift_ps", RATIO * (1 / frequency - 1 / F_OUT) * 1e12, 1, free + ", a reference period")

    # supply pushing at the same codes
    kpush = push(env, codes)
    show("kpush_mhz_per_v", kpush, 1, f"free runs of the ripple deck, {STEP_RUN_STEPS} steps a cycle, injection off, "
         f"ring supply {PUSH_STEP * 1e3:.0f} mV either way, {setting}")

    # transistors
    bench = ripple_run(env, codes, first)
    run = (f"schematic, ripple run, {RIPPLE_PP * 1e3:.0f} mV pp at {RIPPLE_HZ / 1e6:.0f} MHz on the ring's "
           f"supply, code held, {RIPPLE_PERIODS} ripple period" + ("s" if RIPPLE_PERIODS > 1 else ""))
    show("ripple_bench_amplitude_ps", bench["output"] * 1e12, 2, run + ", clk_out against the 800 MHz grid")
    show("ripple_sideband_dbc", 20 * math.log10(math.pi * F_OUT * bench["output"]), 2, run + ", clk_out")
    show("ripple_bench_tapp_ps", bench["every"] * 1e12, 2, run + ", every tapp edge against the nulls")
    show("ripple_bench_drift_ps", bench["drift"] * 1e12, 2, run + ", free-running drift a period")
    show("ripple_bench_natural_ps", bench["natural"] * 1e12, 2, run + ", natural edge")
    show("ripple_bench_corrected_ps", bench["corrected"] * 1e12, 2, run + ", corrected edge")

    # model
    lines = model.ripple_lines(beta, kpush * 1e6, RATIO, RIPPLE_PP, RIPPLE_HZ, RIPPLE_PERIODS)
    about = f"model, beta {beta:.3f} from the phase-step run, Kpush {kpush:.1f} MHz/V from the free runs"
    show("ripple_model_amplitude_ps", lines["every"] * 1e12, 2, about + ", every edge")
    show("ripple_model_drift_ps", lines["drift"] * 1e12, 2, about + ", drift a period")
    show("ripple_model_natural_ps", lines["natural"] * 1e12, 2, about + ", natural edge")
    show("ripple_model_corrected_ps", lines["corrected"] * 1e12, 2, about + ", corrected edge")
    show("model_error_pct", error_pct(lines["every"], bench["output"]), 1,
         "model against the ripple run, every edge, sideband amplitude")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60, 1, "ngspice, all runs of this bench")
    show("wall_minutes", (time.time() - started) / 60, 1, "all runs of this bench")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
