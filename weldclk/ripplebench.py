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
    AIM_AFTER, F_REF, FREE_MINUTES, FREE_SKIP, PHASE_RUN, RUN_MINUTES, T_REF, BenchError, Environment,
    core_blocks, deck_head, loads, pair_pulses, preset_codes, pulse_centre_offset, ref_edges, reference_source,
    ring_start, run_deck, static_controls, transient)
from weldclk.phasestep import centred_codes, phase_step

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

RATIO          = 16
F_OUT          = RATIO * F_REF
RIPPLE_PP      = 10e-3
RIPPLE_HZ      = 1e6
RIPPLE_PERIODS = 2
SETTLE_CYCLES  = 8

# Fewer steps a ring cycle than the phase-step run, with interpolated edges, to hold the
# bench near 20 minutes a corner.
STEPS          = 40

# static supply sweep of the free-running ring
PUSH_STEP      = 10e-3
PUSH_RUN       = 70e-9

RIPPLE_WAVES   = ("v(ref)", "v(tapp)", "v(inj)", "v(clk_out)")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def line_amplitude(edges, period, start, stop, frequency):
    """Amplitude of the line at frequency in the edges' error against an even grid, start to stop, s.

    The edges must cover the window to within one and a half periods at both ends.
    """
    times = np.asarray(edges, dtype=float)
    inside = times[(times >= start) & (times < stop)]
    if inside.size < 2 or inside[0] - start > 1.5 * period or stop - inside[-1] > 1.5 * period:
        raise BenchError(f"the edges do not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    try:
        amplitude, _ = measure.sine_fit(inside, measure.grid_error(inside, period), frequency)
    except ValueError as error:
        raise BenchError(f"ripple run: {error}") from None
    return amplitude


def injected_line(tapp, targets, ratio, frequency):
    """Amplitude of the line at frequency in the injected edges and in every ring edge, s.

    The injected edge is the one nearest each target (the pulse's null), and every edge is
    taken against ratio even steps between targets. A period that does not hold exactly
    ratio edges is refused.
    """
    try:
        rows = measure.phase_error(tapp, targets, ratio)
        targets = np.asarray(targets, dtype=float)
        starts = targets[:-1]
        injected, _ = measure.sine_fit(starts, rows[:, 0], frequency)
        steps = np.diff(targets)[:, None] * np.arange(ratio) / ratio
        every, _ = measure.sine_fit((starts[:, None] + steps).ravel(), rows.ravel(), frequency)
    except ValueError as error:
        raise BenchError(f"ripple run: {error}") from None
    return injected, every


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

    Only the ring's vdd pin carries the ripple. It feeds the header, the mirrors that set the
    ring's current and the taps, so the bench sees the pushing that the model's Kpush
    describes. The bias, DAC, pulse generator, divider, detector and buffer stay on the quiet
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

def free_edges(env, name, codes, offset=0.0, inj_en=1, length=PHASE_RUN):
    """Rising tapp edges of the ring with no reference edge before length, its supply offset by offset."""
    lines = ripple_deck(env, name, codes, ref_edges(0, delay=length), f"{offset:.4e}", inj_en)
    folder = run_deck(env, name, lines + transient(length, codes.t_out / STEPS, ["v(tapp)"]),
                      minutes=FREE_MINUTES)
    times, wave = measure.read_wrdata(folder / "wave.txt", ["v(tapp)"])
    edges = measure.crossings(times, wave["v(tapp)"], env.vdd / 2, "rise")
    if np.count_nonzero(edges > FREE_SKIP) < 8:
        raise BenchError(f"run {name}: the ring gave fewer than 8 edges after {FREE_SKIP * 1e9:.0f} ns")
    return edges


def centre(env, codes):
    """Codes centred on the injection's null in the ripple deck at its own time step, and the aimed first edge.

    The ring runs about 0.2 % slower at STEPS than at the phase-step run's step, so the
    fine code is centred again here. The centring runs are the ripple run up to its first
    reference edge, so the last one also shows where the ring's rising edges fall.
    """
    runs = {}

    def natural(env, codes):
        runs[codes.code] = free_edges(env, f"centre_ripple_{codes.code}", codes)
        return measure.frequency(runs[codes.code][runs[codes.code] > FREE_SKIP]) / 1e6

    codes, frequency = centred_codes(env, codes, natural)
    offset = pulse_centre_offset(env, codes)
    edges = runs[codes.code]
    usable = edges[edges > AIM_AFTER + offset + env.null]
    if not usable.size:
        raise BenchError(f"the ring gave no edge after {AIM_AFTER * 1e9:.0f} ns to aim at")
    return codes, frequency * 1e6, float(usable[0] - env.null - offset)


def push(env, codes):
    """Supply pushing of the free-running ring, injection off, from its supply PUSH_STEP either way, MHz/V."""
    points = []
    for offset in (-PUSH_STEP, PUSH_STEP):
        name = f"push_{'up' if offset > 0 else 'down'}"
        edges = free_edges(env, name, codes, offset, inj_en=0, length=PUSH_RUN)
        points.append((env.vdd + offset, measure.frequency(edges[edges > FREE_SKIP]) / 1e6))
    return ringbench.kpush_mhz_per_v(*points)


def ripple_run(env, codes, first):
    """The locked ring with the ripple on its supply from the first reference edge.

    Gives the ripple's line in clk_out against the 800 MHz grid, in the injected tapp edge
    and in every tapp edge, s.
    """
    length = round(RIPPLE_PERIODS / (RIPPLE_HZ * T_REF))
    edges = ref_edges(SETTLE_CYCLES + length + 1, delay=first)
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
    output = line_amplitude(out, codes.t_out, window[0], window[-1], RIPPLE_HZ)
    injected, every = injected_line(tapp, window + env.null, codes.ratio, RIPPLE_HZ)
    return output, injected, every


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def show(name, value, digits, run):
    print(f"{name} = {value:.{digits}f}   {run}", flush=True)


def main():
    env = Environment.from_signoff()
    started = time.time()

    # codes for 800 MHz, centred on the injection's null
    codes, _ = preset_codes(env, F_OUT, RATIO)
    show("preset_code", codes.code, 0, f"search on the transistor ring, trim {codes.trim} band {codes.band}")
    beta, null, _, _, _, codes = phase_step(env, codes)
    env.null = null
    show("phase_step_code", codes.code, 0, "phase-step run, fine code centred in its own deck")
    show("injection_beta", beta, 3, f"phase-step run, pw {codes.pw}")
    show("null_after_pulse_centre_ps", null * 1e12, 1, "phase-step run")
    codes, frequency, first = centre(env, codes)
    setting = f"trim {codes.trim} band {codes.band} code {codes.code}"
    free = f"free runs of the ripple deck, {STEPS} steps a cycle"
    show("ripple_code", codes.code, 0, free + ", fine code centred")
    show("free_mhz", frequency / 1e6, 3, free + ", " + setting)
    show("free_drift_ps", RATIO * (1 / frequency - 1 / F_OUT) * 1e12, 1, free + ", a reference period")

    # supply pushing at the same codes
    kpush = push(env, codes)
    show("kpush_mhz_per_v", kpush, 1, free + f", injection off, ring supply {PUSH_STEP * 1e3:.0f} mV either way")

    # transistors
    output, injected, every = ripple_run(env, codes, first)
    run = (f"schematic, ripple run, {RIPPLE_PP * 1e3:.0f} mV pp at {RIPPLE_HZ / 1e6:.0f} MHz on the ring's "
           f"supply, code held, {RIPPLE_PERIODS} ripple periods")
    show("ripple_bench_amplitude_ps", output * 1e12, 2, run + ", clk_out against the 800 MHz grid")
    show("ripple_bench_tapp_ps", every * 1e12, 2, run + ", every tapp edge against the pulse nulls")
    show("ripple_bench_injected_ps", injected * 1e12, 2, run + ", injected tapp edge against its null")
    show("ripple_sideband_dbc", 20 * math.log10(math.pi * F_OUT * output), 2,
         run + ", clk_out, each sideband")

    # model
    model_injected, model_every = model.ripple_amplitude(beta, kpush * 1e6, RATIO, RIPPLE_PP, RIPPLE_HZ,
                                                         RIPPLE_PERIODS)
    about = f"model, beta {beta:.3f} from the phase-step run, Kpush {kpush:.1f} MHz/V from the free runs"
    show("ripple_model_amplitude_ps", model_every * 1e12, 2, about + ", every edge")
    show("ripple_model_injected_ps", model_injected * 1e12, 2, about + ", injected edge")
    show("injected_error_pct", error_pct(model_injected, injected), 1,
         "model against the ripple run, injected edge")
    show("model_error_pct", error_pct(model_every, output), 1,
         "model against the ripple run, every edge, clk_out's sideband amplitude")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60, 1, "ngspice, all runs of this bench")
    show("wall_minutes", (time.time() - started) / 60, 1, "all runs of this bench")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
