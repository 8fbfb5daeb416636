# ----------------------------------------------------------------------------
# phasestep.py  injection strength from a reference phase step
# ----------------------------------------------------------------------------

import math

import numpy as np

from weldclk import measure
from weldclk.decks import (
    FREE_MINUTES, FREE_SKIP, PHASE_RUN, REF_DELAY, SKIP_CYCLES, T_REF, BenchError, core_blocks, deck_head,
    free_run, loads, ref_edges, reference_source, run_deck, static_controls, transient, transistor_deck,
    transistor_run)

# The step is small so that the decay shows the injection's slope at the operating
# point, not the limit of its reach.
PHASE_STEP   = 25e-12
STEPS        = 100
STEP_AFTER   = 10
STEP_CYCLES  = 14
RECOVERY     = 5
LINEAR       = 0.15

# code search for a ring at N fref, on the plan's fine range
FINE_RANGE   = 1.25
CODE_MAX     = 511
CENTRE_RUNS  = 5
CENTRE_DRIFT = 10e-12


def pulse_offset(env, codes):
    """Delay from the reference source's edge to the centre of the injection pulse at the codes' pw.

    The ring's switch, the divider and the detector load the pulse generator here, so the
    width is the one that the step run sees.
    """
    lines = deck_head(env, f"weldclk phase step pulse timing, pw {codes.pw}")
    lines += reference_source(env, ref_edges(1))
    lines += static_controls(codes.bits())
    lines += core_blocks()
    lines += ["Xdiv  vdd 0 tapp tapn inj r0 r1 r2 r3 r4 div_out  weldclk_divider"]
    lines += loads(tree=False)
    folder = run_deck(env, f"pulse_pw{codes.pw}", lines + transient(REF_DELAY + 1.5e-9, 2e-12, ["v(inj)"]),
                      minutes=FREE_MINUTES)
    time, wave = measure.read_wrdata(folder / "wave.txt", ["v(inj)"])
    rise = measure.crossings(time, wave["v(inj)"], env.vdd / 2, "rise")
    fall = measure.crossings(time, wave["v(inj)"], env.vdd / 2, "fall")
    rise = rise[rise > REF_DELAY]
    if not (rise.size and np.any(fall > rise[0])):
        raise BenchError(f"no injection pulse after the reference edge at pw {codes.pw}")
    return float((rise[0] + fall[fall > rise[0]][0]) / 2 - REF_DELAY)


def natural_mhz(env, codes):
    """Frequency of the ring in the step run's own deck and time step, with no reference edge."""
    name = f"centre_{codes.code}"
    lines = transistor_deck(env, name, codes, ref_edges(0, delay=PHASE_RUN), tree=False)
    folder = run_deck(env, name, lines + transient(PHASE_RUN, codes.t_out / STEPS, ["v(xcore.tapp)"]),
                      minutes=FREE_MINUTES)
    time, wave = measure.read_wrdata(folder / "wave.txt", ["v(xcore.tapp)"])
    edges = measure.crossings(time, wave["v(xcore.tapp)"], env.vdd / 2, "rise")
    late = edges[edges > FREE_SKIP]
    if late.size < 4:
        raise BenchError(f"run {name}: the ring gave {late.size} edges after {FREE_SKIP * 1e9:.0f} ns")
    return measure.frequency(late) / 1e6


def centred_codes(env, codes):
    """The codes with the fine code moved until the ring's drift is under CENTRE_DRIFT a reference period.

    The search's free runs take 50 steps a cycle, which put the ring about 0.2 % slow at
    tt against the step run's 100, and a drift of 40 ps a period leaves the injection at
    the end of its range. The first move uses the plan's code step, later ones the secant.
    """
    target = codes.ratio * 1e-6 / T_REF
    points = {}
    for _ in range(CENTRE_RUNS):
        frequency = natural_mhz(env, codes)
        points[codes.code] = frequency
        drift = codes.ratio * (1 / frequency - 1 / target) * 1e-6
        if abs(drift) <= CENTRE_DRIFT:
            return codes, frequency

        # The DAC's steps are uneven, so the secant takes the two runs nearest the target.
        near = sorted(points, key=lambda code: abs(points[code] - target))[:2]
        if len(near) == 2 and points[near[0]] != points[near[1]]:
            slope = (points[near[0]] - points[near[1]]) / (near[0] - near[1])
        else:
            slope = frequency * math.log(FINE_RANGE) / CODE_MAX
        code = int(min(CODE_MAX, max(0, round(near[0] + (target - points[near[0]]) / slope))))
        if code in points:
            break
        codes = codes.with_code(code)
    raise BenchError(f"no fine code puts the ring within {CENTRE_DRIFT * 1e12:.0f} ps a period of "
                     f"{target:.1f} MHz: {', '.join(f'{code} at {value:.2f} MHz' for code, value in points.items())}")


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


def phase_step(env, codes):
    """Injection strength from the decay after a reference step, and the null from the settled error.

    The ring, pulse generator, divider and detector run as transistors at the codes' trim,
    band, code, ratio and pw, with the buffer and the clock tree's load on the ring.
    """
    _, current, _ = free_run(env, f"fit_free_pw{codes.pw}", codes)

    # aim at this pw's pulse centre, then leave the loop's own offset as it was
    kept = env.pulse_offset
    env.pulse_offset = pulse_offset(env, codes)
    try:
        waves = transistor_run(env, f"phase_step_pw{codes.pw}", codes, STEP_CYCLES, STEP_AFTER, PHASE_STEP, STEPS)
    finally:
        env.pulse_offset = kept

    frequency = waves.natural_frequency(SKIP_CYCLES, STEP_AFTER - 1)
    counts = waves.edges_per_period()[SKIP_CYCLES:-1]
    if not np.all(counts == codes.ratio):
        raise BenchError(f"run phase_step: ring edges a period {counts.tolist()}, not {codes.ratio}")

    # natural()[j] belongs to pulse SKIP_CYCLES + 1 + j; the step moves pulses STEP_AFTER on
    beta, null = step_strength(waves.natural(), STEP_AFTER - SKIP_CYCLES - 1, codes.ratio / frequency - T_REF)
    return beta, null, waves, frequency, current
