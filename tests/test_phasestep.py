# ----------------------------------------------------------------------------
# test_phasestep.py  centring and aim of the phase-step run
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from weldclk import decks, phasestep
from weldclk.decks import AIM_AFTER, BenchError, Codes, Environment

T_OUT = 1.25e-9
OFFSET = 400e-12


def environment(tmp_path):
    env = Environment(Path("header.spice"), Path("netlist.spice"), tmp_path, "tt", 1.8, Path("cells.spice"))
    env.pulse_offsets = {pw: OFFSET for pw in range(4)}
    return env


def ring_edges(frequency_hz, start=2e-9, stop=66e-9):
    return np.arange(start, stop, 1 / frequency_hz)


class Stop(Exception):
    """Raised by a stand-in run to end phase_step at the step run."""


# ----------------------------------------------------------------------------
# Aim
# ----------------------------------------------------------------------------

def test_aimed_delay_puts_the_null_on_the_first_edge_after_the_aim(tmp_path):
    env = environment(tmp_path)
    edges = ring_edges(800e6)
    delay = decks.aimed_delay(env, Codes(7, 4, 126), edges, "run phase_126_load")
    usable = edges[edges > AIM_AFTER + OFFSET + env.null][0]
    assert delay + OFFSET + env.null == pytest.approx(usable, abs=1e-15)
    assert delay > AIM_AFTER - T_OUT


def test_aimed_delay_refuses_a_ring_that_stopped(tmp_path):
    with pytest.raises(BenchError, match="no edge"):
        decks.aimed_delay(environment(tmp_path), Codes(7, 4, 126), ring_edges(800e6, stop=50e-9), "run phase_126_load")


# ----------------------------------------------------------------------------
# Centring
# ----------------------------------------------------------------------------

def test_centred_run_aims_from_the_chosen_code(tmp_path, monkeypatch):
    seen = []

    def aim_edges(env, codes, tree):
        seen.append((codes.code, tree))
        return ring_edges(800e6)

    monkeypatch.setattr(phasestep, "centred_codes", lambda env, codes: (codes.with_code(130), 800.0))
    monkeypatch.setattr(phasestep, "aim_edges", aim_edges)
    codes, edges = phasestep.centred_run(environment(tmp_path), Codes(7, 4, 124, 16, 0))
    assert codes.code == 130 and codes.pw == 0
    assert seen == [(130, False)]
    assert edges == pytest.approx(ring_edges(800e6))


def test_centred_step_run_skips_the_centring_and_the_free_run(tmp_path, monkeypatch):
    env = environment(tmp_path)
    edges = ring_edges(800e6)
    seen = {}

    def refused(*args, **kwargs):
        raise AssertionError("a run that the centred step does not need")

    def step_run(env, name, codes, cycles, step_after=None, step=0.0, steps=0, tree=False, delay=None):
        seen.update(name=name, delay=delay, steps=steps)
        raise Stop

    monkeypatch.setattr(phasestep, "centred_codes", refused)
    monkeypatch.setattr(phasestep, "free_run", refused)
    monkeypatch.setattr(phasestep, "transistor_run", step_run)
    codes = Codes(7, 4, 130, 16, 2)
    with pytest.raises(Stop):
        phasestep.phase_step(env, codes, edges)
    assert seen == {"name": "phase_step_pw2", "delay": decks.aimed_delay(env, codes, edges, "run"),
                    "steps": phasestep.STEPS}


def test_step_run_centres_and_aims_itself_without_edges(tmp_path, monkeypatch):
    seen = {}

    def step_run(env, name, codes, cycles, step_after=None, step=0.0, steps=0, tree=False, delay=None):
        seen.update(code=codes.code, delay=delay)
        raise Stop

    def free_run(env, name, codes):
        seen["free"] = name
        return 800e6, 1e-3, None

    monkeypatch.setattr(phasestep, "centred_codes", lambda env, codes: (codes.with_code(130), 800.0))
    monkeypatch.setattr(phasestep, "free_run", free_run)
    monkeypatch.setattr(phasestep, "transistor_run", step_run)
    with pytest.raises(Stop):
        phasestep.phase_step(environment(tmp_path), Codes(7, 4, 124, 16, 1))
    assert seen == {"free": "fit_free_pw1", "code": 130, "delay": None}


# ----------------------------------------------------------------------------
# Correction curve
# ----------------------------------------------------------------------------

def dead_early(error):
    """Edge move of a pulse that pulls a late edge back by 0.4 of its error and an early one not at all."""
    return np.where(error > 0, -0.4 * error, 0.0)


def injected_ring(offsets, move, null=150e-12, drift=3e-12, n=16):
    """Rising edges of a ring whose injected edge each pulse moves by move(error), and the pulse centres."""
    centres = 2e-9 + np.arange(offsets.size) * T_OUT * n + offsets
    period = T_OUT + drift / n
    start, edges, errors, moves = 0.0, [], [], []
    for k, centre in enumerate(centres):
        if k:
            error = start + drift - (centre - centres[k - 1] - T_OUT * n)
            errors.append(error)
            moves.append(float(move(error)))
            start = error + moves[-1]
        edges += list(centre + null + start + np.arange(n) * period)
    return np.array(edges), centres, np.array(errors[:-1]), np.array(moves[:-1])


def test_probe_offsets_take_and_undo_every_step():
    offsets = phasestep.probe_offsets((25e-12, 60e-12), settle=3, hold=2)
    assert offsets * 1e12 == pytest.approx([0, 0, 0, 25, 25, 0, 0, 60, 60, 0, 0, 0])
    jumps = np.diff(offsets)
    assert sorted(jumps[jumps != 0] * 1e12) == pytest.approx([-60, -25, 25, 60])


def test_correction_curve_reads_a_dead_side():
    offsets = phasestep.probe_offsets(settle=4)
    edges, centres, errors, moves = injected_ring(offsets, dead_early, null=150e-12)
    measured, moved = phasestep.correction_curve(edges, centres, 16)
    measured -= 150e-12
    assert measured == pytest.approx(errors, abs=1e-15)
    assert moved == pytest.approx(moves, abs=1e-15)
    early = measured < -20e-12
    assert np.any(early) and moved[early] == pytest.approx(0.0, abs=1e-15)
    late = measured > 20e-12
    assert moved[late] == pytest.approx(-0.4 * measured[late], abs=1e-15)
