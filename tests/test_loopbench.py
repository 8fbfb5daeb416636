# ----------------------------------------------------------------------------
# test_loopbench.py  lock verdict of the loop bench on known rings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from weldclk import loopbench
from weldclk.decks import BenchError

T_REF = 20e-9
N = 16
PS = 1e-12
BETA = 0.6
NULL = 180 * PS
CENTRE = 300 * PS
STEP_AFTER = loopbench.STEP_AFTER
AFTER = loopbench.AFTER_STEP
WINDOW = loopbench.WINDOW
CYCLES = STEP_AFTER + AFTER


# ----------------------------------------------------------------------------
# Ring and logic builders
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


def tracking_record(turn=2, after_step=(1, 1, 1, 1, 1), frozen=False, lock=1):
    """Decisions that alternate from pulse turn on, then after_step for the step's pulses,
    each moving the accumulator a sixteenth of a code, or not at all when frozen."""
    early = [0] * turn + [(pulse - turn + 1) % 2 for pulse in range(turn, STEP_AFTER)] + list(after_step)
    early = np.array(early)
    moves = np.zeros(early.size, dtype=int) if frozen else np.where(early == 1, -1, 1)
    return loopbench.Decisions(early, moves, np.full(early.size, lock))


def verdict(tapp, ref, centres, record=None, settled=True, beta=BETA):
    record = tracking_record() if record is None else record
    return loopbench.judge(tapp, ref, centres, N, STEP_AFTER, 100 * PS, WINDOW, beta, record, settled)


def locked_case(**record):
    ref = reference()
    tapp, centres = injected_ring(ref)
    return verdict(tapp, ref, centres, tracking_record(**record))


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
    assert result.turn == 2 and result.alternations == WINDOW and result.undoing == AFTER
    assert result.locked(N), result.failures(N)


def test_drifting_ring_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref, beta=0.0, slow=20 * PS)
    result = verdict(tapp, ref, centres)
    assert not result.stationary
    assert not result.locked(N)


def test_frozen_code_reads_unlocked():
    result = locked_case(frozen=True)
    assert result.undoing == 0
    assert not result.locked(N)
    assert any("undoing way" in reason for reason in result.failures(N))


def test_wrong_decision_reads_unlocked():
    result = locked_case(after_step=(0, 1, 1, 1, 1))
    assert result.stationary and result.response_right
    assert not result.decision_right
    assert not result.locked(N)


def test_two_alternations_needed():
    # the run from the loaded start turns at pulse 4, and once more inside the window
    early = np.array([0] * 4 + [1] * (STEP_AFTER - 14) + [0] * 10 + [1] * AFTER)
    ref = reference()
    tapp, centres = injected_ring(ref)
    one = verdict(tapp, ref, centres, loopbench.Decisions(early, np.where(early == 1, -1, 1), np.ones(early.size)))
    assert one.turn == 4 and one.alternations == 1
    assert not one.locked(N)

    early[STEP_AFTER - 20] = 0
    two = verdict(tapp, ref, centres, loopbench.Decisions(early, np.where(early == 1, -1, 1), np.ones(early.size)))
    assert two.alternations == 3
    assert two.locked(N), two.failures(N)


def test_three_of_five_undoing_moves_needed():
    assert not locked_case(after_step=(1, 0, 1, 0, 0)).locked(N)
    assert locked_case(after_step=(1, 0, 1, 0, 1)).locked(N)


def test_late_first_turn_reads_unlocked():
    result = locked_case(turn=loopbench.FIRST_TURN + 1)
    assert result.turn == loopbench.FIRST_TURN + 1
    assert not result.locked(N)


def test_lock_flag_fall_reads_unlocked():
    assert not locked_case(lock=0).locked(N)


def test_unsettled_settling_run_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref)
    assert not verdict(tapp, ref, centres, settled=False).locked(N)


def test_weak_response_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref, beta=0.2)
    result = verdict(tapp, ref, centres)
    assert result.response_share == pytest.approx(0.2 / 0.6, abs=0.02)
    assert not result.locked(N)


def test_missing_edge_reads_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref)
    result = verdict(np.delete(tapp, 3 * N + 5), ref, centres)
    assert result.counts.min() == N - 1
    assert not result.locked(N)


def test_short_record_fails():
    ref = reference()
    tapp, centres = injected_ring(ref)
    record = tracking_record()
    short = loopbench.Decisions(record.early[:-1], record.moves[:-1], record.lock[:-1])
    with pytest.raises(BenchError):
        verdict(tapp, ref, centres, short)


def test_missed_edges_count_whole_window():
    trace = np.zeros((40, 7), dtype=int)
    trace[:, 1] = 200
    trace[:, 4] = 1
    trace[-loopbench.SETTLE_WINDOW:, 5] = 1
    assert loopbench.settling(trace)[4] == 1


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_alternations_and_first_turn():
    assert loopbench.alternations([0, 0, 1, 1, 0, 1]) == 3
    assert loopbench.alternations([1, 1, 1]) == 0
    assert loopbench.first_turn([1, 1, 1, 0, 0]) == 3
    assert loopbench.first_turn([0, 1]) == 1
    assert loopbench.first_turn([0, 0, 0]) == -1


def test_undoing_moves_follow_the_step_sign():
    moves = [-1, -1, 1, -1, 0]
    assert loopbench.undoing_moves(moves, 100 * PS) == 3
    assert loopbench.undoing_moves(moves, -100 * PS) == 1


def test_logic_record_reads_the_row_after_each_falling_edge():
    ref = 2e-9 + np.arange(4) * T_REF
    # rows at each rising edge: time (ps), code, band, decision, lock, misses, accumulator
    trace = np.array([[round(edge * 1e12), 200, 4, early, 1, 0, acc]
                      for edge, early, acc in zip(ref, (0, 1, 1, 0), (3200, 3199, 3198, 3199))])
    record = loopbench.logic_record(trace, ref, 3)
    assert record.early.tolist() == [1, 1, 0]
    assert record.moves.tolist() == [-1, -1, 1]
    assert record.lock.tolist() == [1, 1, 1]
    with pytest.raises(BenchError):
        loopbench.logic_record(trace, ref, 4)


# ----------------------------------------------------------------------------
# Logic trace and state dump
# ----------------------------------------------------------------------------

def state_line(time=1000, **values):
    fields = {name: 0 for name in loopbench.STATE_FIELDS}
    fields.update(state=loopbench.STATE_TRACK, lock=1, accumulator=3205, trim=5, band=4)
    fields.update(values)
    return f"time={time} " + " ".join(f"{name}={value}" for name, value in fields.items())


def test_read_state_takes_the_last_complete_line(tmp_path):
    path = tmp_path / "ctrl_state.txt"
    path.write_text(state_line(1000, accumulator=3000) + "\n" + state_line(2000, accumulator=3100) + "\n"
                    + "time=3000 state=2 lock=")
    assert loopbench.read_state(path)["accumulator"] == 3100
    assert loopbench.read_state(path, before=1.5e-9)["accumulator"] == 3000


def test_read_state_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(BenchError):
        loopbench.read_state(tmp_path / "absent.txt")
    path = tmp_path / "ctrl_state.txt"
    path.write_text("")
    with pytest.raises(BenchError):
        loopbench.read_state(path)
    path.write_text(state_line().replace("residue=0 ", "") + "\n")
    with pytest.raises(BenchError, match="residue"):
        loopbench.read_state(path)
    path.write_text(state_line().replace("residue=0", "residue=x") + "\n")
    with pytest.raises(BenchError):
        loopbench.read_state(path)


def test_read_trace_refuses_garbled_rows(tmp_path):
    path = tmp_path / "ctrl_trace.txt"
    path.write_text("1000 200 4 1 1 0 3200\n" * 3)
    assert loopbench.read_trace(path, minimum=3)[:, 6].tolist() == [3200] * 3
    path.write_text("1000 200 4 1 1 0\n" * 3)
    with pytest.raises(BenchError):
        loopbench.read_trace(path, minimum=3)
    path.write_text("1000 200 4 1 1 0 3200\n1000 200 4 x 1 0 3200\n")
    with pytest.raises(BenchError):
        loopbench.read_trace(path, minimum=1)


def test_fine_gear_needs_lock_and_no_relearn():
    state = loopbench.parse_state(state_line())
    assert loopbench.fine_gear(state)
    assert not loopbench.fine_gear(dict(state, relearn=1))
    assert not loopbench.fine_gear(dict(state, lock=0))
    assert not loopbench.fine_gear(dict(state, state=5))


# ----------------------------------------------------------------------------
# Loaded code
# ----------------------------------------------------------------------------

def test_loaded_state_moves_the_code_towards_the_target():
    state = loopbench.parse_state(state_line())
    gain = 400e3
    slow = loopbench.loaded_state(state, 200, 800e6, 800e6 - 2 * gain, gain)
    assert slow["accumulator"] == 202 * 16 and slow["code"] == 202 and slow["dither_code"] == 200
    fast = loopbench.loaded_state(state, 200, 800e6, 800e6 + 0.5 * gain, gain)
    assert fast["accumulator"] == 199 * 16 + 8 and fast["code"] == 200
    assert state["accumulator"] == 3205


def test_balance_point_of_a_late_det_clk():
    error, frequency = loopbench.balance_point(10 * PS, 0.5, N)
    assert error == pytest.approx(20 * PS)
    assert frequency == pytest.approx(N / (T_REF + 10 * PS))
    early, fast = loopbench.balance_point(-10 * PS, 0.5, N)
    assert early == pytest.approx(-20 * PS) and fast > 800e6 > frequency


def test_code_gain_from_the_nearest_points_in_either_order():
    points = [(100, 790e6, 1.0e-3), (120, 798e6, 1.1e-3), (140, 806e6, 1.2e-3), (400, 900e6, 2.0e-3)]
    assert loopbench.code_gain(points, 125) == pytest.approx(0.4e6)
    assert loopbench.code_gain(points[::-1], 125) == pytest.approx(0.4e6)


def test_code_gain_refuses_a_single_code_and_a_falling_ring():
    with pytest.raises(BenchError):
        loopbench.code_gain([(120, 798e6, 1.1e-3), (120, 798e6, 1.1e-3)], 120)
    with pytest.raises(BenchError):
        loopbench.code_gain([(100, 806e6, 1.0e-3), (140, 790e6, 1.2e-3)], 120)


def test_mean_level_of_a_ramp():
    times = np.linspace(0, 10e-9, 101)
    assert loopbench.mean_level(times, times * 1e8, 2e-9, 6e-9) == pytest.approx(0.4)
    with pytest.raises(BenchError):
        loopbench.mean_level(times, times, 20e-9, 30e-9)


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


def test_alternations_before_the_window_do_not_count():
    # the decisions hunt until pulse 12 and then hold one way up to the step
    early = np.array([(pulse // 3) % 2 for pulse in range(12)] + [1] * (STEP_AFTER - 12) + [1] * AFTER)
    ref = reference()
    tapp, centres = injected_ring(ref)
    result = verdict(tapp, ref, centres, loopbench.Decisions(early, np.where(early == 1, -1, 1), np.ones(early.size)))
    assert result.turn == 3 and result.alternations == 0
    assert any("alternations in the window" in reason for reason in result.failures(N))


def test_local_gain_between_two_aim_runs():
    assert loopbench.local_gain((198, 799.0e6), (202, 800.6e6)) == pytest.approx(0.4e6)
    assert loopbench.local_gain((202, 800.6e6), (198, 799.0e6)) == pytest.approx(0.4e6)
    with pytest.raises(BenchError):
        loopbench.local_gain((200, 800e6), (200, 801e6))
    with pytest.raises(BenchError):
        loopbench.local_gain((198, 801e6), (202, 800e6))


def test_pulses_that_stop_before_the_step_read_unlocked():
    ref = reference()
    tapp, centres = injected_ring(ref)
    result = verdict(tapp, ref, centres[:STEP_AFTER - 4])
    assert result.response.size == 1 and np.isnan(result.response_share)
    assert any("first response" in reason for reason in result.failures(N))
    assert not result.locked(N)
