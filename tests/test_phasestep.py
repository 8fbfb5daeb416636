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


# ----------------------------------------------------------------------------
# Strengths of several pulse widths from one run
# ----------------------------------------------------------------------------

def switched_waves(widths, betas, nulls, drift=4e-12, n=16, slip_at=None, start_error=30e-12):
    """Waves of a linear injected ring run through the strength schedule, beta and null set by each pulse's pw.

    Every pulse pulls the natural edge beta of the way to its pw's null. slip_at adds one
    ring edge to that period.
    """
    starts, steps, last = phasestep.strength_schedule(len(widths))
    centres = phasestep.schedule_edges(2e-9, steps, last)
    owner = np.searchsorted(starts, np.arange(last + 1), side="right") - 1
    period = (T_OUT * n + drift) / n
    injected = centres[0] + nulls[widths[0]] + start_error
    edges = []
    for k in range(last + 1):
        if k:
            natural = injected + n * period
            pw = widths[owner[k]]
            injected = natural - betas[pw] * (natural - centres[k] - nulls[pw])
        count = n + 1 if k == slip_at else n
        edges += list(injected + np.arange(count) * period * n / count)
    waves = object.__new__(decks.Waves)
    waves.ratio, waves.t_out = n, T_OUT
    waves.tapp, waves.centre = np.array(edges), centres
    waves.ref = centres - 100e-12
    return waves, starts, steps


def test_strength_schedule_of_one_width_is_the_step_run():
    starts, steps, last = phasestep.strength_schedule(1)
    assert (starts, steps, last) == ([0], [phasestep.STEP_AFTER], phasestep.STEP_CYCLES)


def test_strength_schedule_keeps_each_recovery_at_its_own_width():
    starts, steps, last = phasestep.strength_schedule(4, settle=5)
    assert starts == [0, 15, 25, 35] and steps == [10, 20, 30, 40] and last == 44
    for step, following in zip(steps, starts[1:]):
        assert following == step + phasestep.RECOVERY


def test_schedule_edges_add_every_step():
    edges = phasestep.schedule_edges(2e-9, [2, 4], 5, step=10e-12)
    assert (edges - 2e-9 - decks.T_REF * np.arange(6)) * 1e12 == pytest.approx([0, 0, 10, 10, 20, 20])


@pytest.mark.parametrize("betas", [{3: 0.45, 2: 0.3, 1: 0.6, 0: 0.25}, {3: 0.25, 2: 0.6, 1: 0.3, 0: 0.45}])
def test_window_strengths_read_each_width_in_either_order(betas):
    widths = [3, 2, 1, 0]
    nulls = {3: 150e-12, 2: 125e-12, 1: 100e-12, 0: 75e-12}
    waves, starts, steps = switched_waves(widths, betas, nulls)
    found, failed = phasestep.window_strengths(waves, widths, starts, steps)
    assert failed == {}
    for pw in widths:
        beta, null = found[pw]
        assert beta == pytest.approx(betas[pw], abs=1e-6)
        assert null == pytest.approx(nulls[pw], abs=0.05e-12)


def test_window_strengths_fail_from_a_slip_on():
    widths = [3, 2, 1, 0]
    betas = {pw: 0.4 for pw in widths}
    nulls = {pw: 100e-12 for pw in widths}
    waves, starts, steps = switched_waves(widths, betas, nulls, slip_at=27)
    found, failed = phasestep.window_strengths(waves, widths, starts, steps)
    assert sorted(found) == [2, 3] and sorted(failed) == [0, 1]
    assert "ring edges a period" in failed[1]


def test_window_strengths_refuse_a_run_cut_short():
    widths = [3, 2]
    waves, starts, steps = switched_waves(widths, {3: 0.4, 2: 0.4}, {3: 100e-12, 2: 100e-12})
    cut = waves.centre[steps[1] + 2]
    waves.tapp = waves.tapp[waves.tapp < cut]
    waves.centre = waves.centre[:steps[1] + 3]
    waves.ref = waves.ref[:steps[1] + 3]
    found, failed = phasestep.window_strengths(waves, widths, starts, steps)
    assert sorted(found) == [3] and sorted(failed) == [2]


def test_window_strengths_refuse_a_recovery_of_the_wrong_sign():
    widths = [1]
    waves, starts, steps = switched_waves(widths, {1: 0.4}, {1: 100e-12})
    waves.centre = waves.centre.copy()
    waves.centre[steps[0]:] -= 2 * phasestep.PHASE_STEP
    found, failed = phasestep.window_strengths(waves, widths, starts, steps)
    assert found == {} and "moved the error" in failed[1]


def test_strengths_run_switches_pw_between_windows(tmp_path, monkeypatch):
    env = environment(tmp_path)
    seen = {}

    def run_deck(env, name, lines, minutes):
        seen.update(name=name, lines=lines)
        raise Stop

    monkeypatch.setattr(phasestep, "run_deck", run_deck)
    monkeypatch.setattr(phasestep, "core", lambda env: [])
    with pytest.raises(Stop):
        phasestep.strengths_run(env, Codes(7, 4, 130, 16, 1), ring_edges(800e6), [3, 2, 1, 0])
    assert seen["name"] == "strengths_pw3210"
    sources = {line.split()[0]: line for line in seen["lines"] if line.startswith("Vc_")}
    starts, steps, _ = phasestep.strength_schedule(4)
    delay = decks.aimed_delay(env, Codes(7, 4, 130, 16, 3), ring_edges(800e6), "run")
    edges = phasestep.schedule_edges(delay, steps, 44)
    # pw 3, 2, 1, 0: bit 0 falls at the first and third switch, bit 1 at the second
    levels = [float(value) for value in sources["Vc_pw0"].split("PWL(")[1].rstrip(")").split()[1::2]]
    times = [float(value) for value in sources["Vc_pw0"].split("PWL(")[1].rstrip(")").split()[0::2]]
    assert levels == [0, 0, 1.8, 1.8, 0, 0, 1.8]
    assert times[1] == pytest.approx(edges[starts[1] - 1] + decks.T_REF / 4, abs=1e-15)
    assert "PWL(" not in sources["Vc_t0"]
    with pytest.raises(BenchError, match="distinct"):
        phasestep.strengths_run(env, Codes(7, 4, 130, 16, 1), ring_edges(800e6), [1, 1])


def test_scheduled_controls_refuse_settle_and_unordered_times():
    values = Codes(7, 4, 130).bits()
    with pytest.raises(BenchError, match="settle"):
        decks.scheduled_controls(values, [(1e-9, {"settle": 0})], 1.8)
    with pytest.raises(BenchError, match="rising order"):
        decks.scheduled_controls(values, [(2e-9, {"pw0": 1}), (1e-9, {"pw0": 0})], 1.8)
    with pytest.raises(BenchError, match="pwx"):
        decks.scheduled_controls(values, [(1e-9, {"pwx": 1})], 1.8)


# ----------------------------------------------------------------------------
# Centring from a measured slope
# ----------------------------------------------------------------------------

def test_code_slope_takes_the_two_codes_nearest():
    points = [(126, 815.0), (87, 800.8), (85, 800.0), (10, 700.0)]
    assert phasestep.code_slope(points, 84) == pytest.approx(0.4)
    assert phasestep.code_slope(list(reversed(points)), 84) == pytest.approx(0.4)
    assert phasestep.code_slope(points, 130) == pytest.approx(14.2 / 39)


def test_code_slope_refuses_one_point_and_a_falling_curve():
    assert phasestep.code_slope([(85, 800.0)], 85) is None
    assert phasestep.code_slope([(85, 800.0), (87, 799.0)], 85) is None
    assert phasestep.code_slope([(85, 800.0), (85, 801.0)], 85) is None


def uneven_ring(step_mhz=0.4, offset=-1.6):
    """Stand-in natural run of a ring at step_mhz a code, offset MHz from 800 at code 85."""
    seen = []

    def natural(env, codes):
        seen.append(codes.code)
        return 800.0 + offset + step_mhz * (codes.code - 85)

    return natural, seen


def test_centring_from_a_measured_slope_lands_in_one_step(tmp_path):
    natural, seen = uneven_ring()
    codes, value = phasestep.centred_codes(environment(tmp_path), Codes(6, 4, 85), natural, slope=0.4)
    assert seen == [85, 89] and codes.code == 89 and value == pytest.approx(800.0)


def test_centring_without_a_slope_steps_as_centred_codes(tmp_path):
    env = environment(tmp_path)
    natural, seen = uneven_ring()
    codes, _ = phasestep.centred_codes(env, Codes(6, 4, 85), natural)
    plain, plain_seen = uneven_ring()
    expected, _ = phasestep.centred_codes(env, Codes(6, 4, 85), plain)
    assert seen == plain_seen and codes.code == expected.code == 89
    assert len(seen) == 3


def test_centring_refuses_a_ring_out_of_reach(tmp_path):
    natural, _ = uneven_ring(step_mhz=0.001, offset=-20.0)
    with pytest.raises(BenchError, match="no fine code"):
        phasestep.centred_codes(environment(tmp_path), Codes(6, 4, 85), natural, slope=0.4)
