# ----------------------------------------------------------------------------
# phasestep.py  injection strength from a reference phase step
# ----------------------------------------------------------------------------

import numpy as np

from weldclk.decks import SKIP_CYCLES, T_REF, BenchError, free_run, transistor_run

# The step is small so that the decay shows the injection's slope at the operating
# point, not the limit of its reach.
PHASE_STEP   = 25e-12
STEPS        = 100
STEP_AFTER   = 10
STEP_CYCLES  = 14
RECOVERY     = 5
LINEAR       = 0.15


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

    waves = transistor_run(env, f"phase_step_pw{codes.pw}", codes, STEP_CYCLES, STEP_AFTER, PHASE_STEP, STEPS)

    frequency = waves.natural_frequency(SKIP_CYCLES, STEP_AFTER - 1)
    counts = waves.edges_per_period()[SKIP_CYCLES:-1]
    if not np.all(counts == codes.ratio):
        raise BenchError(f"run phase_step: ring edges a period {counts.tolist()}, not {codes.ratio}")

    # natural()[j] belongs to pulse SKIP_CYCLES + 1 + j; the step moves pulses STEP_AFTER on
    beta, null = step_strength(waves.natural(), STEP_AFTER - SKIP_CYCLES - 1, codes.ratio / frequency - T_REF)
    return beta, null, waves, frequency, current
