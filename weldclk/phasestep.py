# ----------------------------------------------------------------------------
# phasestep.py  injection strength from a reference phase step
# ----------------------------------------------------------------------------

import numpy as np

from weldclk.decks import SKIP_CYCLES, T_REF, BenchError, free_run, transistor_run

PHASE_STEP  = 100e-12
STEPS       = 100
STEP_AFTER  = 6
STEP_CYCLES = 10


def phase_step(env, codes):
    """Injection strength from the decay after a reference step, and the null from the settled error."""
    _, current, _ = free_run(env, "fit_free", codes)
    waves = transistor_run(env, "phase_step", codes, STEP_CYCLES, STEP_AFTER, PHASE_STEP, STEPS)
    frequency = waves.natural_frequency(SKIP_CYCLES, STEP_AFTER - 1)
    counts = waves.edges_per_period()[SKIP_CYCLES:-1]
    if not np.all(counts == codes.ratio):
        raise BenchError(f"run phase_step: ring edges a period {counts.tolist()}, not {codes.ratio}")

    # natural()[j] belongs to pulse SKIP_CYCLES + 1 + j; the step moves pulses STEP_AFTER on
    natural = waves.natural()
    first_after = STEP_AFTER - SKIP_CYCLES - 1
    settled = natural[first_after - 1]
    decay = settled - natural[first_after:first_after + 4]
    if decay[0] < 0.5 * PHASE_STEP:
        raise BenchError(f"the reference step moved the error by {decay[0] * 1e12:.1f} ps, not about "
                         f"{PHASE_STEP * 1e12:.0f} ps")
    ratios = decay[1:] / decay[:-1]
    beta = 1 - float(np.median(ratios))
    if not 0.05 < beta < 1.0:
        raise BenchError(f"injection strength {beta:.3f} is outside any plausible range")
    null = settled - (codes.ratio / frequency - T_REF) / beta
    return beta, null, waves, frequency, current
