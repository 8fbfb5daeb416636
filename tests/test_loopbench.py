# ----------------------------------------------------------------------------
# test_loopbench.py  lock verdict of the loop bench on known rings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from weldclk import loopbench

T_REF = 20e-9
N = 16
PS = 1e-12
BETA = 0.6
NULL = 180 * PS
CENTRE = 300 * PS
STEP_AFTER = 44
CYCLES = 50


# ----------------------------------------------------------------------------
# Ring builders
# ----------------------------------------------------------------------------

def reference(step=100 * PS):
    edges = 2e-9 + np.arange(CYCLES + 1) * T_REF
    edges[STEP_AFTER:] += step
    return edges


def injected_ring(ref, beta=BETA, slow=0.0):
    """A ring pulled by beta of its error at each null, drifting slow a period between pulses."""
    nulls = ref + CENTRE + NULL
    edges = []
    injected = nulls[0]
    for null in nulls[1:]:
        period = (T_REF + slow) / N
        natural = injected + N * period
        edges.extend(injected + np.arange(N) * period)
        injected = natural - beta * (natural - null)
    edges.append(injected)
    edges.extend(injected + np.arange(1, N) * (T_REF + slow) / N)
    return np.array(edges), ref + CENTRE


def verdict(tapp, ref, centres, decision=1):
    return loopbench.judge(tapp, ref, centres, N, STEP_AFTER, 100 * PS, 32, BETA, decision)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_locked_ring_reads_locked():
    ref = reference()
    tapp, centres = injected_ring(ref)
    result = verdict(tapp, ref, centres)
    assert np.all(result.counts == N)
    assert np.mean(result.errors) == pytest.approx(NULL, abs=0.1 * PS)
    assert result.response_share == pytest.approx(1.0, abs=0.02)
    assert result.locked(N)


def test_drifting_ring_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref, beta=0.0, slow=20 * PS)
    result = verdict(tapp, ref, centres)
    assert not result.stationary
    assert not result.locked(N)


def test_wrong_decision_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref)
    result = verdict(tapp, ref, centres, decision=0)
    assert result.stationary and result.response_right
    assert not result.locked(N)


def test_weak_response_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref, beta=0.2)
    result = loopbench.judge(tapp, ref, centres, N, STEP_AFTER, 100 * PS, 32, 0.6, 1)
    assert result.response_share == pytest.approx(0.2 / 0.6, abs=0.02)
    assert not result.locked(N)


def test_missing_edge_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref)
    result = verdict(np.delete(tapp, 30 * N + 5), ref, centres)
    assert result.counts.min() == N - 1
    assert not result.locked(N)


def test_missed_edges_count_whole_window():
    trace = np.zeros((40, 6), dtype=int)
    trace[:, 1] = 200
    trace[:, 4] = 1
    trace[-loopbench.SETTLE_WINDOW:, 5] = 1
    assert loopbench.settling(trace)[4] == 1


# ----------------------------------------------------------------------------
# Ring gain points
# ----------------------------------------------------------------------------

def test_gain_points_kept_when_two_currents():
    points = [(120, 790e6, 1.0e-3), (130, 800e6, 1.1e-3)]
    assert loopbench.gain_points(None, None, points) is points


def test_gain_points_add_one_run_beside_a_single_point(monkeypatch):
    from weldclk.decks import Codes
    runs = []

    def fake_free_run(env, name, codes):
        runs.append(codes.code)
        return 810e6, 1.2e-3, None

    monkeypatch.setattr(loopbench, "free_run", fake_free_run)
    codes = Codes(7, 4, 126, 16, 1)
    points = loopbench.gain_points(None, codes, [(126, 800e6, 1.1e-3)])
    assert runs == [126 + loopbench.GAIN_STEP]
    assert points[-1] == (126 + loopbench.GAIN_STEP, 810e6, 1.2e-3)
    _, slope, _ = loopbench.fit_gain(points, 126)
    assert slope > 0


def test_gain_points_step_down_from_the_top(monkeypatch):
    from weldclk.decks import Codes
    seen = []
    monkeypatch.setattr(loopbench, "free_run",
                        lambda env, name, codes: (seen.append(codes.code), (810e6, 1.2e-3, None))[1])
    loopbench.gain_points(None, Codes(7, 4, 500, 16, 1), [(500, 800e6, 1.1e-3)])
    assert seen == [500 - loopbench.GAIN_STEP]
