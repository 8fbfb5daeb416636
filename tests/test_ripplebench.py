# ----------------------------------------------------------------------------
# test_ripplebench.py  ripple sideband measurement on known rings
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from weldclk import model, ripplebench
from weldclk.decks import BenchError, Codes, Environment

T_REF = 20e-9
N = 16
T_OUT = T_REF / N
PS = 1e-12
SETTLE = 500
LENGTH = 100


# ----------------------------------------------------------------------------
# Ring builders
# ----------------------------------------------------------------------------

def held_ring(beta=0.5, kpush=120e6, static=0.0):
    """Edges of the held loop as the model describes it, and the pulse nulls they lock to.

    static adds a constant free drift a period, as a ring a little off its code would show.
    """
    error, drift = model.ripple_errors(beta, kpush, N, 10e-3, 1e6, SETTLE + LENGTH + 1)
    error, drift = error[SETTLE:], drift[SETTLE:] + static
    error = error + static * (1 - beta) / beta
    nulls = 3e-9 + SETTLE * T_REF + np.arange(LENGTH + 1) * T_REF
    steps = np.arange(N)
    edges = np.concatenate([null + e + steps * (T_OUT + d / N) for null, e, d in zip(nulls, error, drift)])
    return edges, nulls


def expected(beta=0.5, kpush=120e6):
    return model.ripple_lines(beta, kpush, N, 10e-3, 1e6)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("beta, kpush", [(0.5, 120e6), (0.3, 60e6), (0.6, -200e6)])
def test_tapp_lines_read_the_model_ring(beta, kpush):
    edges, nulls = held_ring(beta, kpush)
    lines = ripplebench.tapp_lines(edges, nulls, N, 1e6)
    for name, value in expected(beta, kpush).items():
        assert lines[name] == pytest.approx(value, rel=1e-6), name
    assert lines["every"] != pytest.approx(lines["corrected"], rel=0.1)


def test_output_line_reads_every_edge_through_a_delay():
    edges, nulls = held_ring()
    output = ripplebench.line_amplitude(edges + 0.6e-9, T_OUT, nulls[0], nulls[-1], 1e6)
    assert output == pytest.approx(expected()["every"], rel=1e-3)


def test_static_drift_leaves_the_lines_alone():
    edges, nulls = held_ring(static=8 * PS)
    lines = ripplebench.tapp_lines(edges, nulls, N, 1e6)
    output = ripplebench.line_amplitude(edges, T_OUT, nulls[0], nulls[-1], 1e6)
    assert output == pytest.approx(expected()["every"], rel=1e-3)
    for name, value in expected().items():
        assert lines[name] == pytest.approx(value, rel=1e-3), name


def test_a_slipped_edge_is_refused():
    edges, nulls = held_ring()
    with pytest.raises(BenchError):
        ripplebench.tapp_lines(np.delete(edges, 800), nulls, N, 1e6)
    with pytest.raises(BenchError):
        ripplebench.line_amplitude(np.delete(edges, 800), T_OUT, nulls[0], nulls[-1], 1e6)


def test_a_short_record_is_refused():
    edges, nulls = held_ring()
    with pytest.raises(BenchError, match="cover"):
        ripplebench.line_amplitude(edges[:800], T_OUT, nulls[0], nulls[-1], 1e6)
    with pytest.raises(BenchError, match="cover"):
        ripplebench.line_amplitude(edges[40:], T_OUT, nulls[0], nulls[-1], 1e6)
    with pytest.raises(BenchError):
        ripplebench.tapp_lines(edges[:800], nulls, N, 1e6)


def test_one_ripple_period_of_measured_nulls_is_read():
    # nulls measured a few parts in 1e7 short of the reference's grid
    edges, nulls = held_ring()
    nulls = nulls[0] + (nulls - nulls[0]) * (1 - 5e-7)
    window = nulls[20:71]
    lines = ripplebench.tapp_lines(edges, window, N, 1e6)
    output = ripplebench.line_amplitude(edges, T_OUT, window[0], window[-1], 1e6)
    single = model.ripple_lines(0.5, 120e6, N, 10e-3, 1e6, periods=1)
    assert output == pytest.approx(single["every"], rel=1e-3)
    for name, value in single.items():
        assert lines[name] == pytest.approx(value, rel=1e-3), name


def test_edges_a_few_ps_off_the_window_ends_are_read():
    # early at the first pulse and late at the last, as the ss ripple run met them
    edges, nulls = held_ring()
    window = nulls[20:71]
    for end, shift in ((window[0], -3 * PS), (window[-1], 7 * PS)):
        edges[np.argmin(np.abs(edges - end))] = end + shift
    output = ripplebench.line_amplitude(edges, T_OUT, window[0], window[-1], 1e6)
    single = model.ripple_lines(0.5, 120e6, N, 10e-3, 1e6, periods=1)
    assert output == pytest.approx(single["every"], rel=1e-2)


def test_under_one_ripple_period_is_refused():
    edges, nulls = held_ring()
    with pytest.raises(BenchError):
        ripplebench.line_amplitude(edges, T_OUT, nulls[0], nulls[40], 1e6)
    with pytest.raises(BenchError):
        ripplebench.tapp_lines(edges, nulls[:40], N, 1e6)


# ----------------------------------------------------------------------------
# Model against bench
# ----------------------------------------------------------------------------

def test_error_pct_known_values_both_ways():
    assert ripplebench.error_pct(12.0, 10.0) == pytest.approx(20.0)
    assert ripplebench.error_pct(10.0, 12.0) == pytest.approx(-100 / 6)


@pytest.mark.parametrize("model_value, bench_value", [
    (10.0, 0.0), (10.0, -5.0), (float("nan"), 10.0), (10.0, float("inf")), ("10", 10.0), (10.0, None),
], ids=["zero bench", "negative bench", "nan model", "infinite bench", "garbled model", "missing bench"])
def test_error_pct_refuses(model_value, bench_value):
    with pytest.raises(BenchError):
        ripplebench.error_pct(model_value, bench_value)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def environment(tmp_path):
    return Environment(Path("header.spice"), Path("netlist.spice"), tmp_path, "tt", 1.8, Path("cells.spice"))


def test_only_the_ring_and_its_current_source_sit_on_the_rippled_supply(tmp_path):
    lines = ripplebench.ripple_deck(environment(tmp_path), "ripple", Codes(7, 4, 208), [2e-9, 22e-9],
                                    "SIN(0 5m 1MEG 0 0 0)")
    supplies = {line.split()[0]: line.split()[1] for line in lines if line.startswith("X") and "weldclk_" in line}
    assert supplies.pop("Xring") == "vring"
    assert supplies.pop("Xheader") == "vring"
    assert set(supplies.values()) == {"vdd"}
    assert {"Xbias", "Xdac", "Xpulse", "Xdet", "Xdiv", "Xbuf"} <= set(supplies)
    assert "Vring  vring  vdd  SIN(0 5m 1MEG 0 0 0)" in lines


def test_free_deck_holds_the_injection_off(tmp_path):
    lines = ripplebench.ripple_deck(environment(tmp_path), "push", Codes(7, 4, 208), [], "1.0000e-02", inj_en=0)
    assert "Vc_inj_en  c_inj_en  0  {vdd}" in lines
    assert "Vring  vring  vdd  1.0000e-02" in lines


class Stop(Exception):
    pass


def test_ripple_run_ends_a_quarter_period_after_the_last_window_pulse(tmp_path, monkeypatch):
    seen = {}

    def run_deck(env, name, lines, minutes):
        seen["lines"] = lines
        raise Stop

    monkeypatch.setattr(ripplebench, "run_deck", run_deck)
    first = 61e-9
    with pytest.raises(Stop):
        ripplebench.ripple_run(environment(tmp_path), Codes(7, 4, 208), first)
    last = first + (ripplebench.SETTLE_CYCLES + round(1 / (ripplebench.RIPPLE_HZ * T_REF))) * T_REF
    tran = next(line for line in seen["lines"] if line.startswith(".tran")).split()
    assert float(tran[2]) == pytest.approx(last + T_REF / 4, abs=1e-15)
    reference = next(line for line in seen["lines"] if line.startswith("Vref_src"))
    assert f"{last:.7e} 0" in reference
    assert f"{last + T_REF:.7e} 0" not in reference


# ----------------------------------------------------------------------------
# Slips
# ----------------------------------------------------------------------------

def test_edge_counts_of_a_held_ring():
    edges, nulls = held_ring()
    assert set(ripplebench.edge_counts(edges, nulls, T_OUT)) == {N}


def test_a_slip_is_counted_and_reported():
    edges, nulls = held_ring()
    slipped = np.delete(edges, 40 * N + 7)
    counts = ripplebench.edge_counts(slipped, nulls, T_OUT)
    assert counts[40] == N - 1 and np.count_nonzero(counts != N) == 1
    report = ripplebench.slip_report(slipped, nulls, counts, N)
    assert "1 of 100 periods" in report and "first after 40 periods" in report
    error, drift = model.ripple_errors(0.5, 120e6, N, 10e-3, 1e6, SETTLE + 40)
    peak = np.max(np.abs(error[SETTLE:] + drift[SETTLE:]))
    assert f"natural edge reaching {peak * 1e12:.0f} ps" in report
