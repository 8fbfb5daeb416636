# ----------------------------------------------------------------------------
# phasestep.py  injection strength from a reference phase step
# ----------------------------------------------------------------------------

import math

import numpy as np

from weldclk import measure
from weldclk.decks import (
    CORE_WAVES, FINE_RANGE, FREE_MINUTES, FREE_SKIP, PHASE_RUN, RUN_MINUTES, SKIP_CYCLES, T_REF,
    BenchError, Waves, aim_edges, aimed_delay, free_run, ref_edges, run_deck, transient, transistor_deck,
    transistor_run)

# The step is small so that the decay shows the injection's slope at the operating
# point, not the limit of its reach.
PHASE_STEP   = 25e-12
STEPS        = 100
STEP_AFTER   = 10
STEP_CYCLES  = 14
RECOVERY     = 5
LINEAR       = 0.15

# correction curve: each probe step taken and undone, PROBE_HOLD pulses apart
PROBE_STEPS  = (25e-12, 60e-12, 100e-12, 150e-12)
PROBE_SETTLE = 10
PROBE_HOLD   = 6

# fine code search in the step run's own deck
CODE_MAX     = 511
CENTRE_RUNS  = 5
CENTRE_DRIFT = 6e-12


def natural_edges(env, codes):
    """Rising tapp edges of the ring in the step run's own deck and time step, with no reference edge."""
    name = f"centre_{codes.code}"
    lines = transistor_deck(env, name, codes, ref_edges(0, delay=PHASE_RUN), tree=False)
    folder = run_deck(env, name, lines + transient(PHASE_RUN, codes.t_out / STEPS, ["v(xcore.tapp)"]),
                      minutes=FREE_MINUTES)
    time, wave = measure.read_wrdata(folder / "wave.txt", ["v(xcore.tapp)"])
    edges = measure.crossings(time, wave["v(xcore.tapp)"], env.vdd / 2, "rise")
    late = edges[edges > FREE_SKIP]
    if late.size < 4:
        raise BenchError(f"run {name}: the ring gave {late.size} edges after {FREE_SKIP * 1e9:.0f} ns")
    return edges


def natural_mhz(env, codes):
    """Frequency of the ring in the step run's own deck and time step, with no reference edge."""
    edges = natural_edges(env, codes)
    return measure.frequency(edges[edges > FREE_SKIP]) / 1e6


def centred_codes(env, codes, natural=natural_mhz, slope=None):
    """The codes with the fine code moved until the ring's drift is under CENTRE_DRIFT a reference period.

    The preset search's free runs take 50 steps a cycle, which put the ring about 0.2 %
    slow at tt against the step run's 100. A drift of 40 ps a period holds the ring far
    from the injection's null, where the correction is weak on one side, and the step
    then reads the wrong strength. The secant takes the two runs nearest the target,
    because the DAC's steps are uneven. natural gives the ring's frequency in MHz in the
    deck and time step of the run that the codes are for.
    """
    target = codes.ratio * 1e-6 / T_REF
    points = {}
    for _ in range(CENTRE_RUNS):
        points[codes.code] = natural(env, codes)
        near = sorted(points, key=lambda code: abs(points[code] - target))
        if abs(drift(points[near[0]], target, codes.ratio)) <= CENTRE_DRIFT:
            break
        if len(near) > 1 and points[near[0]] != points[near[1]]:
            step = (points[near[0]] - points[near[1]]) / (near[0] - near[1])
        else:
            step = slope or points[near[0]] * math.log(FINE_RANGE) / CODE_MAX
        code = int(min(CODE_MAX, max(0, round(near[0] + (target - points[near[0]]) / step))))
        if code in points:
            break
        codes = codes.with_code(code)
    best = min(points, key=lambda code: abs(points[code] - target))
    if abs(drift(points[best], target, codes.ratio)) > 2 * CENTRE_DRIFT:
        raise BenchError(f"no fine code puts the ring within {2 * CENTRE_DRIFT * 1e12:.0f} ps a period of "
                         f"{target:.1f} MHz: {', '.join(f'{code} at {value:.2f} MHz' for code, value in points.items())}")
    return codes.with_code(best), points[best]


def centred_run(env, codes):
    """Codes centred as centred_codes gives them, and the rising tapp edges that aim the step run.

    The pw bits only select the pulse width, and no pulse fires in the centring or aiming
    runs, so one of each serves every pw of the same trim, band and code (a centring run's
    edges agreed within 1e-7 ps at pw 0, 1 and 3).
    """
    codes, _ = centred_codes(env, codes)
    return codes, aim_edges(env, codes, tree=False)


def drift(frequency_mhz, target_mhz, ratio):
    """Free drift of the ring against the reference over one reference period, s."""
    return ratio * (1 / frequency_mhz - 1 / target_mhz) * 1e-6


def step_strength(natural, first_after, drift, step=PHASE_STEP):
    """Injection strength and null from natural-edge errors (s), the step coming before entry first_after.

    drift is the ring's free drift a reference period, N / f - T_REF. Successive changes
    after the step shrink by 1 - beta, whatever is left of the start-up transient, so
    the ring need not have settled before the step. The null is the settled error less
    drift / beta.
    """
    natural = np.asarray(natural, dtype=float)
    after = natural[first_after:first_after + RECOVERY]
    if first_after < 1 or after.size < RECOVERY or not np.all(np.isfinite(natural[first_after - 1:])):
        raise BenchError(f"need {RECOVERY} finite errors from the step on, and one before it")
    jump = after[0] - natural[first_after - 1]
    if jump > -0.5 * step:
        raise BenchError(f"the reference step moved the error by {jump * 1e12:.1f} ps, not about "
                         f"{-step * 1e12:.0f} ps")
    changes = np.diff(after)
    if not (np.all(changes > 0) or np.all(changes < 0)):
        raise BenchError(f"no steady recovery after the step: {np.round(after * 1e12, 1).tolist()} ps")
    ratios = changes[1:] / changes[:-1]
    remaining = float(np.median(ratios))
    beta = 1 - remaining
    if not 0.05 < beta < 1.0 or np.max(np.abs(ratios - remaining)) > LINEAR:
        raise BenchError(f"the recovery is not geometric: ratios {np.round(ratios, 3).tolist()}")
    settled = after[-1] + changes[-1] * remaining / beta
    return beta, settled - drift / beta


def phase_step(env, codes, centred=None):
    """Injection strength from the decay after a reference step, and the null from the settled error.

    The ring, pulse generator, divider and detector run as transistors at the codes' trim,
    band and pw, with the fine code centred for the ratio, and the buffer and the clock
    tree's load on the ring. The codes used are returned with the figures, and the ring's
    starving current from a free run with the injection off.

    centred, the aiming edges of centred_run at these codes, skips the centring, the free
    run (the current is then None) and the aiming run.
    """
    if centred is None:
        codes, _ = centred_codes(env, codes)
        _, current, _ = free_run(env, f"fit_free_pw{codes.pw}", codes)
        delay = None
    else:
        current = None
        delay = aimed_delay(env, codes, centred, f"run phase_{codes.code}_load")

    waves = transistor_run(env, f"phase_step_pw{codes.pw}", codes, STEP_CYCLES, STEP_AFTER, PHASE_STEP, STEPS,
                           delay=delay)

    frequency = waves.natural_frequency(SKIP_CYCLES, STEP_AFTER - 1)
    counts = waves.edges_per_period()[SKIP_CYCLES:-1]
    if not np.all(counts == codes.ratio):
        raise BenchError(f"run phase_step: ring edges a period {counts.tolist()}, not {codes.ratio}")

    # natural()[j] belongs to pulse SKIP_CYCLES + 1 + j; the step moves pulses STEP_AFTER on
    beta, null = step_strength(waves.natural(), STEP_AFTER - SKIP_CYCLES - 1, codes.ratio / frequency - T_REF)
    return beta, null, waves, frequency, current, codes


# ----------------------------------------------------------------------------
# Correction curve
# ----------------------------------------------------------------------------

def probe_offsets(steps=PROBE_STEPS, settle=PROBE_SETTLE, hold=PROBE_HOLD):
    """Shift of every reference edge, s: each step held for hold pulses and then undone.

    Taking a step makes the edge early by the step, and undoing it makes the edge late by
    as much, so every step gives one point on each side of the null.
    """
    offsets = [0.0] * settle
    for step in steps:
        offsets += [step] * hold + [0.0] * hold
    return np.array(offsets + [0.0])


def correction_curve(tapp, centres, ratio):
    """Error that every pulse met and how far it moved the edge, s, pulse by pulse.

    The error is the natural edge against the pulse centre (positive when late), and the
    move is the corrected edge less the natural edge (positive when later), both taken
    from the free-running line of each period, so a restoring pulse moves the edge
    against its error. The first entries belong to the second pulse of centres.
    """
    starts, drifts = measure.free_line(tapp, centres, ratio)
    errors = starts[:-1] + drifts[:-1]
    return errors, starts[1:] - errors


def correction_run(env, codes, centred, steps=PROBE_STEPS, settle=PROBE_SETTLE, hold=PROBE_HOLD, points=STEPS):
    """Errors met and edge moves of every pulse of a fixed-code run stepped by probe_offsets, s.

    centred, the aiming edges of centred_run at these codes, puts the first pulse's null on
    a rising tapp edge. The errors are against the pulse centre, not the null.
    """
    delay = aimed_delay(env, codes, centred, f"run phase_{codes.code}_load")
    offsets = probe_offsets(steps, settle, hold)
    edges = delay + T_REF * np.arange(offsets.size) + offsets
    name = f"correction_pw{codes.pw}"
    lines = transistor_deck(env, name, codes, edges, tree=False)
    folder = run_deck(env, name, lines + transient(edges[-1] + T_REF / 4, codes.t_out / points, CORE_WAVES),
                      minutes=RUN_MINUTES)
    waves = Waves(folder / "wave.txt", env.vdd, names=CORE_WAVES, ratio=codes.ratio)
    counts = waves.edges_per_period()[SKIP_CYCLES:-1]
    if not np.all(counts == codes.ratio):
        raise BenchError(f"run {name}: ring edges a period {counts.tolist()}, not {codes.ratio}")
    errors, moves = correction_curve(waves.tapp, waves.centre[SKIP_CYCLES:], codes.ratio)
    return errors, moves, waves


# ----------------------------------------------------------------------------
# Strengths of several pulse widths from one run
# ----------------------------------------------------------------------------

import dataclasses

from weldclk.decks import core, deck_head, loads, reference_source, scheduled_controls

# Pulses from a pw switch to that pw's step. One pw step moves the pulse centre by about
# 22 ps, and five pulses at beta 0.31 leave about 2.5 ps of that when the step comes.
SWITCH_SETTLE = 5

# pw bits change a quarter period after the reference edge, clear of the pulse and det_clk
SWITCH_AT     = T_REF / 4


def code_slope(points, code):
    """MHz a code from the two measured codes nearest code, or None; points holds (code, MHz) pairs.

    The fine DAC's steps are uneven, so a slope read near the code beats the plan's mean
    step, and it carries from one deck or time step to another.
    """
    near = sorted(dict(points).items(), key=lambda point: abs(point[0] - code))[:2]
    if len(near) < 2:
        return None
    (code_a, mhz_a), (code_b, mhz_b) = near
    slope = (mhz_a - mhz_b) / (code_a - code_b)
    return slope if math.isfinite(slope) and slope > 0 else None


def centred_aim(env, codes, slope=None):
    """Codes centred as centred_codes gives them with slope, and the rising tapp edges of their centring run.

    The centring runs are the step run's own deck and time step up to its first reference
    edge, so the chosen code's run also aims the step run.
    """
    runs = {}

    def natural(env, codes):
        edges = natural_edges(env, codes)
        runs[codes.code] = edges
        return measure.frequency(edges[edges > FREE_SKIP]) / 1e6

    codes, _ = centred_codes(env, codes, natural, slope)
    return codes, runs[codes.code]


def strength_schedule(count, first=STEP_AFTER, settle=SWITCH_SETTLE, recovery=RECOVERY):
    """First pulse of each pw, the first pulse that its step moves, and the run's last pulse.

    A pw keeps its last recovery pulse, because the error is taken against the centre of
    the pulse that meets it, and that centre moves with the width.
    """
    if count < 1 or first <= SKIP_CYCLES or settle < 2:
        raise BenchError(f"no schedule for {count} pulse widths, first step {first}, settle {settle}")
    starts, steps = [0], [first]
    for _ in range(count - 1):
        starts.append(steps[-1] + recovery)
        steps.append(starts[-1] + settle)
    return starts, steps, steps[-1] + recovery - 1


def schedule_edges(delay, steps, last, step=PHASE_STEP):
    """Reference edges 0 to last, each step moving every edge from its pulse on by step."""
    edges = delay + T_REF * np.arange(last + 1)
    for first in steps:
        edges[first:] += step
    return edges


def window_strengths(waves, widths, starts, steps):
    """Strength and null of each pw from its own window, and the reason for each that failed.

    A slip fails its own window and every later one, and never an earlier one.
    """
    found, failed = {}, {}
    counts = waves.edges_per_period()
    for pw, start, step in zip(widths, starts, steps):
        try:
            held = counts[SKIP_CYCLES:step + RECOVERY - 1]
            if held.size < step + RECOVERY - 1 - SKIP_CYCLES or np.any(held != waves.ratio):
                raise BenchError(f"ring edges a period {held.tolist()}, not {waves.ratio}")
            frequency = waves.natural_frequency(max(start, SKIP_CYCLES), step - 1)
            try:
                natural = measure.natural_edge_error(waves.tapp, waves.centre[SKIP_CYCLES:step + RECOVERY],
                                                     waves.ratio)
            except ValueError as error:
                raise BenchError(str(error)) from None
            found[pw] = step_strength(natural, step - SKIP_CYCLES - 1, waves.ratio / frequency - T_REF)
        except BenchError as error:
            failed[pw] = str(error)
    return found, failed


def strengths_run(env, codes, aim, widths, settle=SWITCH_SETTLE):
    """Strength and null of every pw in widths from one run at fixed codes, pw switched in that order.

    aim holds the rising tapp edges of the centring run at these codes. Each pw settles,
    takes a reference step of PHASE_STEP and recovers before the next pw takes over.
    Returns the (beta, null) pairs and the failed fits by pw, and the run's waves.
    """
    widths = list(widths)
    if not widths or len(set(widths)) != len(widths) or not set(widths) <= {0, 1, 2, 3}:
        raise BenchError(f"pulse widths {widths} are not distinct settings 0 to 3")
    starts, steps, last = strength_schedule(len(widths), settle=settle)
    first = dataclasses.replace(codes, pw=widths[0])
    delay = aimed_delay(env, first, aim, f"run centre_{codes.code}")
    edges = schedule_edges(delay, steps, last)
    changes = [(edges[start - 1] + SWITCH_AT, {"pw0": pw & 1, "pw1": pw >> 1})
               for pw, start in zip(widths[1:], starts[1:])]

    name = "strengths_pw" + "".join(map(str, widths))
    lines = deck_head(env, f"weldclk loop {name} on transistors")
    lines += reference_source(env, edges)
    lines += scheduled_controls(first.bits(), changes, env.vdd)
    lines += core(env)
    lines += loads(False)[:2] + loads(False)[3:]
    folder = run_deck(env, name, lines + transient(edges[-1] + T_REF / 4, codes.t_out / STEPS, CORE_WAVES),
                      minutes=RUN_MINUTES)
    waves = Waves(folder / "wave.txt", env.vdd, names=CORE_WAVES, ratio=codes.ratio)
    found, failed = window_strengths(waves, widths, starts, steps)
    return found, failed, waves
