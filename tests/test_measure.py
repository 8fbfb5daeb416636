# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from weldclk import measure

CASES = Path(__file__).parent / "cases"
F_REF = 50e6
F_OUT = 800e6
T_REF = 1 / F_REF
N = 16
PS = 1e-12


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def modulated_edges(amplitude, f_mod, period=1 / F_OUT, cycles=N * 40):
    k = np.arange(cycles + 1)
    return 2e-9 + k * period + amplitude * np.sin(2 * np.pi * f_mod * k * period + 0.3)


def locked_ring(error, beta=0.6, periods=12, kick=0.0):
    """Edges of an injected ring whose natural edge lands error after the next null."""
    nulls = 5e-9 + np.arange(periods) * T_REF
    injected = (1 - beta) * error
    step = (T_REF + error - injected) / N
    edges = []
    for null in nulls[:-1]:
        period_edges = null + injected + np.arange(N) * step
        period_edges[1] += kick
        edges.extend(period_edges)
    edges.append(nulls[-1] + injected)
    return np.array(edges), nulls


def sawtooth_spur(drift, n=N):
    return 20 * math.log10(math.pi * F_OUT * drift / (n * math.sin(math.pi / n)))


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def test_read_wrdata_case():
    names = ["v(in)", "V(XRC.MID)", "v(out)"]
    time, vectors = measure.read_wrdata(CASES / "wrdata_pulse.txt", names)
    assert time.size == 104
    assert time[0] == 0 and time[-1] == pytest.approx(7e-9)
    assert list(vectors) == names
    assert vectors["v(in)"].max() == pytest.approx(1.8)
    assert 0 < vectors["v(out)"][30] < vectors["V(XRC.MID)"][30] < 1.8


def test_read_wrdata_single_name():
    time, vectors = measure.read_wrdata(str(CASES / "wrdata_pulse.txt"), "v(out)")
    assert list(vectors) == ["v(out)"] and vectors["v(out)"].size == time.size


def test_crossings_of_ngspice_pulse():
    time, vectors = measure.read_wrdata(CASES / "wrdata_pulse.txt", ["v(in)"])
    rise = measure.crossings(time, vectors["v(in)"], 0.9, "rise")
    fall = measure.crossings(time, vectors["v(in)"], 0.9, "fall")
    np.testing.assert_allclose(rise, [1.05e-9, 6.05e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, [3.15e-9], rtol=0, atol=1e-15)


def rewrite(tmp_path, change):
    lines = (CASES / "wrdata_pulse.txt").read_text().splitlines()
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace(index, text):
    def change(lines):
        lines[index] = text
        return lines
    return change


def edit(index, fields):
    def change(lines):
        lines[index] = "  ".join(fields(lines[index].split()))
        return lines
    return change


def test_read_wrdata_copy(tmp_path):
    time, _ = measure.read_wrdata(rewrite(tmp_path, lambda lines: lines), ["v(in)"])
    assert time.size == 104


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "empty file"),
    (lambda lines: lines[:1], "no data"),
    (lambda lines: lines[1:], "not a header"),
    (edit(10, lambda fields: fields[:1] + ["0.0.0"] + fields[2:]), "not a row of numbers"),
    (edit(10, lambda fields: fields[:-1]), "3 columns"),
    (edit(10, lambda fields: fields + ["0.0"]), "5 columns"),
    (edit(10, lambda fields: fields[:1] + ["nan"] + fields[2:]), "non-finite"),
    (edit(10, lambda fields: fields[:1] + ["inf"] + fields[2:]), "non-finite"),
    (edit(10, lambda fields: ["5.0e-11"] + fields[1:]), "does not increase"),
    (replace(0, " time  v(in)  time  v(xrc.mid)"), "wr_singlescale"),
    (replace(0, " time  v(in)  v(in)  v(out)"), "repeated"),
], ids=["empty", "header only", "no header", "garbled number", "short row", "long row",
        "nan", "inf", "time backwards", "no singlescale", "repeated name"])
def test_read_wrdata_rejects(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(rewrite(tmp_path, change), ["v(in)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(in)"])


@pytest.mark.parametrize("names", [["v(nothere)"], ["v(in)", "v(xrc.y)"], [], ["time"]])
def test_read_wrdata_missing_vector(names):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_pulse.txt", names)


# ----------------------------------------------------------------------------
# Crossings, periods and frequency
# ----------------------------------------------------------------------------

def test_crossings_rise_and_fall_differ():
    period = 2e-9
    time = np.linspace(0, 3 * period, 6001)
    value = np.sin(2 * np.pi * time / period)
    rise = measure.crossings(time, value, 0.5, "rise")
    fall = measure.crossings(time, value, 0.5, "fall")
    cycles = np.arange(3) * period
    np.testing.assert_allclose(rise, cycles + period / 12, rtol=0, atol=1e-6 * period)
    np.testing.assert_allclose(fall, cycles + 5 * period / 12, rtol=0, atol=1e-6 * period)


def test_crossings_sample_on_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(time, value, 1.0, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(time, value, 1.0, "fall"), [2.0])


def test_crossings_none():
    time = np.linspace(0, 1, 11)
    assert measure.crossings(time, np.zeros(11), 0.5, "rise").size == 0


@pytest.mark.parametrize("time, value, level, direction", [
    ([], [], 0.5, "rise"),
    ([0.0], [1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], math.nan, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rising"),
], ids=["empty", "one point", "nan", "unsorted", "repeated time", "lengths", "nan level",
        "direction"])
def test_crossings_rejects(time, value, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(time, value, level, direction)


def test_periods_and_frequency():
    edges = 3e-9 + np.arange(41) * 1.25e-9
    np.testing.assert_allclose(measure.periods(edges), np.full(40, 1.25e-9), rtol=1e-9)
    assert measure.frequency(edges) == pytest.approx(800e6, rel=1e-9)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 3e-9, 2e-9], [1e-9, math.nan, 3e-9]],
                         ids=["empty", "one edge", "unsorted", "nan"])
def test_periods_rejects(edges):
    with pytest.raises(ValueError):
        measure.periods(edges)
    with pytest.raises(ValueError):
        measure.frequency(edges)


# ----------------------------------------------------------------------------
# Phase error and natural edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [20 * PS, -20 * PS], ids=["slow", "fast"])
def test_phase_error_sawtooth(error):
    beta = 0.6
    edges, nulls = locked_ring(error, beta)
    sawtooth = measure.phase_error(edges, nulls, N)
    assert sawtooth.shape == (nulls.size - 1, N)
    expected = (1 - beta) * error + np.arange(N) * beta * error / N
    np.testing.assert_allclose(sawtooth, np.tile(expected, (nulls.size - 1, 1)), rtol=0, atol=1e-17)
    assert np.ptp(sawtooth) == pytest.approx((N - 1) / N * beta * abs(error), rel=1e-6)


def test_phase_error_delay():
    edges, nulls = locked_ring(20 * PS)
    delay = 0.7e-9
    shifted = measure.phase_error(edges, nulls - delay, N, delay=delay)
    np.testing.assert_allclose(shifted, measure.phase_error(edges, nulls, N), rtol=0, atol=1e-17)


def test_phase_error_rejects_miscount():
    edges, nulls = locked_ring(20 * PS)
    with pytest.raises(ValueError):
        measure.phase_error(np.delete(edges, 40), nulls, N)
    with pytest.raises(ValueError):
        measure.phase_error(edges, nulls, N // 2)
    with pytest.raises(ValueError, match="outside"):
        measure.phase_error(edges, nulls + 1e-6, N)
    with pytest.raises(ValueError, match="outside"):
        measure.phase_error(edges, np.r_[nulls, nulls[-1] + T_REF], N)


@pytest.mark.parametrize("error", [20 * PS, -20 * PS], ids=["late", "early"])
def test_natural_edge_error(error):
    edges, nulls = locked_ring(error, kick=30 * PS)
    values = measure.natural_edge_error(edges, nulls, N)
    assert values.size == nulls.size - 1
    np.testing.assert_allclose(values, error, rtol=0, atol=0.01 * PS)


def test_natural_edge_error_strong_injection():
    edges, nulls = locked_ring(35 * PS, beta=1.0)
    values = measure.natural_edge_error(edges, nulls, N)
    assert np.mean(values) == pytest.approx(35 * PS, abs=0.01 * PS)


def test_natural_edge_error_rejects():
    edges, nulls = locked_ring(20 * PS)
    with pytest.raises(ValueError):
        measure.natural_edge_error(edges, nulls, N, settle=N - 1)
    with pytest.raises(ValueError):
        measure.natural_edge_error(np.delete(edges, 40), nulls, N)
    with pytest.raises(ValueError):
        measure.natural_edge_error(edges, nulls[::-1], N)
    with pytest.raises(ValueError):
        measure.natural_edge_error(edges, [], N)
    with pytest.raises(ValueError, match="outside"):
        measure.natural_edge_error(edges, np.r_[nulls[0] - T_REF, nulls], N)


@pytest.mark.parametrize("error", [20 * PS, -20 * PS], ids=["late", "early"])
def test_free_line_splits_the_natural_edge(error):
    beta = 0.6
    edges, nulls = locked_ring(error, beta, kick=30 * PS)
    starts, drifts = measure.free_line(edges, nulls, N)
    np.testing.assert_allclose(starts, (1 - beta) * error, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(drifts, beta * error, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(starts + drifts, measure.natural_edge_error(edges, nulls, N), rtol=0, atol=1e-18)


def test_free_line_rejects():
    edges, nulls = locked_ring(20 * PS)
    with pytest.raises(ValueError):
        measure.free_line(np.delete(edges, 40), nulls, N)
    with pytest.raises(ValueError):
        measure.free_line(edges, nulls, N, settle=N - 1)
    with pytest.raises(ValueError):
        measure.free_line(edges, nulls[::-1], N)
    with pytest.raises(ValueError, match="outside"):
        measure.free_line(edges, np.r_[nulls, nulls[-1] + T_REF], N)

# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def test_spur_of_sinusoidal_timing():
    amplitude = 2 * PS
    expected = 20 * math.log10(math.pi * F_OUT * amplitude)
    single = measure.spur_dbc(modulated_edges(amplitude, F_REF), F_REF, F_OUT)
    double = measure.spur_dbc(modulated_edges(2 * amplitude, F_REF), F_REF, F_OUT)
    assert single == pytest.approx(expected, abs=0.2)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_of_ngspice_phase_modulation(tmp_path):
    deck = shutil.copy(CASES / "wrdata_fm.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    time, vectors = measure.read_wrdata(tmp_path / "wrdata_fm.txt", ["v(fm)"])
    edges = measure.crossings(time, vectors["v(fm)"], 0.0, "rise")
    assert measure.frequency(edges) == pytest.approx(F_OUT, rel=1e-4)
    expected = 20 * math.log10(0.01 / 2)
    assert measure.spur_dbc(edges, F_REF, F_OUT) == pytest.approx(expected, abs=0.05)
    assert measure.spur_half_dbc(edges, F_REF, F_OUT) < -100


def test_spur_with_offset_carrier():
    amplitude = 2 * PS
    edges = modulated_edges(amplitude, F_REF * (1 - 2e-4), period=(1 + 2e-4) / F_OUT)
    expected = 20 * math.log10(math.pi * F_OUT * amplitude)
    assert measure.spur_dbc(edges, F_REF, F_OUT) == pytest.approx(expected, abs=0.2)


def test_half_spur_picks_its_own_line():
    amplitude = 3 * PS
    expected = 20 * math.log10(math.pi * F_OUT * amplitude)
    half = modulated_edges(amplitude, F_REF / 2)
    full = modulated_edges(amplitude, F_REF)
    assert measure.spur_half_dbc(half, F_REF, F_OUT) == pytest.approx(expected, abs=0.2)
    assert measure.spur_dbc(half, F_REF, F_OUT) < expected - 60
    assert measure.spur_half_dbc(full, F_REF, F_OUT) < expected - 60


def test_spur_of_locked_sawtooth():
    beta = 0.6
    edges, _ = locked_ring(20 * PS, beta)
    drift = beta * 20 * PS
    spur = measure.spur_dbc(edges, F_REF, F_OUT)
    assert spur == pytest.approx(sawtooth_spur(drift), abs=0.01)
    assert spur == pytest.approx(20 * math.log10(F_OUT * drift), abs=0.2)
    assert measure.spur_half_dbc(edges, F_REF, F_OUT) < spur - 60


def test_spur_of_clean_train():
    edges = 1e-9 + np.arange(N * 4 + 1) / F_OUT
    assert measure.spur_dbc(edges, F_REF, F_OUT) < -150


@pytest.mark.parametrize("edges, f_ref, f_out", [
    (modulated_edges(PS, F_REF), F_OUT, F_REF),
    (modulated_edges(PS, F_REF), F_REF, F_OUT / 2),
    (modulated_edges(PS, F_REF), F_REF, 810e6),
    (modulated_edges(PS, F_REF)[:N], F_REF, F_OUT),
    (np.array([]), F_REF, F_OUT),
    (np.r_[modulated_edges(PS, F_REF)[:20], math.nan], F_REF, F_OUT),
    (modulated_edges(PS, F_REF)[::-1], F_REF, F_OUT),
    (modulated_edges(PS, F_REF), 0.0, F_OUT),
], ids=["swapped", "half carrier", "not whole", "short", "empty", "nan", "reversed", "zero"])
def test_spur_rejects(edges, f_ref, f_out):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref, f_out)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, key, expected", [
    ([-42.0, -31.0], lambda value: value, -31.0),
    ([-31.0, -42.0], lambda value: value, -31.0),
    ([12.0, -25.0], abs, -25.0),
    ([-25.0, 12.0], abs, -25.0),
    ([("ss", 610e6), ("ff", 930e6)], lambda pair: -pair[1], ("ss", 610e6)),
    ([("ff", 930e6), ("ss", 610e6)], lambda pair: -pair[1], ("ss", 610e6)),
])
def test_worst_either_order(values, key, expected):
    assert measure.worst(values, key) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan]], ids=["empty", "nan"])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        measure.worst(values, lambda value: value)


# ----------------------------------------------------------------------------
# Frequency lag
# ----------------------------------------------------------------------------

def lagging_edges(lag, f_start=790e6, f_end=800e6, change=60e-9):
    """Edges of a ring whose frequency moves from f_start to f_end with time constant lag."""
    time = np.linspace(0, change + 12 * lag + 60e-9, 400001)
    rate = np.where(time < change, f_start, f_end + (f_start - f_end) * np.exp(-(time - change) / max(lag, 1e-15)))
    phase = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))]) + 0.3
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, time)


@pytest.mark.parametrize("lag", [3e-9, 6e-9, 20e-9])
def test_frequency_lag_known(lag):
    assert measure.frequency_lag(lagging_edges(lag), 60e-9, 60e-9 + 8 * lag) == pytest.approx(lag, rel=0.03)


def test_frequency_lag_either_direction():
    down = lagging_edges(6e-9, f_start=800e6, f_end=790e6)
    assert measure.frequency_lag(down, 60e-9, 110e-9) == pytest.approx(6e-9, rel=0.03)


def test_frequency_lag_needs_a_change_and_edges():
    steady = lagging_edges(6e-9, f_start=800e6, f_end=800e6)
    with pytest.raises(ValueError):
        measure.frequency_lag(steady, 60e-9, 110e-9)
    with pytest.raises(ValueError):
        measure.frequency_lag(lagging_edges(6e-9)[:60], 60e-9, 110e-9)
    with pytest.raises(ValueError):
        measure.frequency_lag(lagging_edges(6e-9), 110e-9, 60e-9)
    with pytest.raises(ValueError):
        measure.frequency_lag([1e-9, float("nan"), 3e-9], 60e-9, 110e-9)


# ----------------------------------------------------------------------------
# Sine at a known frequency
# ----------------------------------------------------------------------------

def rippled_ring(amplitude, f_mod=1e6, periods=2, sawtooth=20 * PS):
    """800 MHz edges carrying a sine of the given amplitude and a locked ring's sawtooth."""
    count = round(periods * F_OUT / f_mod)
    k = np.arange(count)
    grid = 3e-9 + k / F_OUT
    return grid + amplitude * np.sin(2 * np.pi * f_mod * grid + 0.4) + sawtooth * (k % N) / N + 7 * PS


def test_grid_error_known_offsets():
    edges = 1e-9 + np.arange(5) / F_OUT + np.array([0, 2, -3, 1, 0]) * PS
    np.testing.assert_allclose(measure.grid_error(edges, 1 / F_OUT), [0, 2 * PS, -3 * PS, 1 * PS, 0],
                               rtol=0, atol=1e-18)


def test_grid_error_refuses_a_missing_or_extra_edge():
    edges = 1e-9 + np.arange(40) / F_OUT
    with pytest.raises(ValueError, match="periods"):
        measure.grid_error(np.delete(edges, 20), 1 / F_OUT)
    with pytest.raises(ValueError, match="periods"):
        measure.grid_error(np.sort(np.r_[edges, edges[20] + 0.3 / F_OUT]), 1 / F_OUT)
    with pytest.raises(ValueError):
        measure.grid_error(edges[::-1], 1 / F_OUT)
    with pytest.raises(ValueError):
        measure.grid_error(edges, 0)


@pytest.mark.parametrize("amplitude", [3 * PS, 6 * PS])
def test_sine_fit_known_amplitude(amplitude):
    edges = rippled_ring(amplitude)
    value, phase = measure.sine_fit(edges, measure.grid_error(edges, 1 / F_OUT), 1e6)
    assert value == pytest.approx(amplitude, abs=0.01 * PS)
    assert phase == pytest.approx(0.4, abs=0.01)


def test_sine_fit_phase_tells_sine_from_cosine():
    times = np.linspace(0, 2e-6, 2001)
    assert measure.sine_fit(times, np.sin(2 * np.pi * 1e6 * times), 1e6)[1] == pytest.approx(0, abs=1e-9)
    assert measure.sine_fit(times, np.cos(2 * np.pi * 1e6 * times), 1e6)[1] == pytest.approx(np.pi / 2, abs=1e-9)
    assert abs(measure.sine_fit(times, -np.sin(2 * np.pi * 1e6 * times), 1e6)[1]) == pytest.approx(np.pi, abs=1e-9)


def test_sine_fit_ignores_an_offset_and_other_lines():
    times = np.arange(4000) * 0.5e-9
    values = 2.0 * np.sin(2 * np.pi * 1e6 * times) + 5.0 * np.sin(2 * np.pi * 3e6 * times) + 0.7
    assert measure.sine_fit(times, values, 1e6)[0] == pytest.approx(2.0, abs=1e-3)
    assert measure.sine_fit(times, values, 3e6)[0] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("times, values, frequency", [
    (np.linspace(0, 0.5e-6, 100), np.zeros(100), 1e6),
    (np.linspace(0, 2e-6, 100), np.zeros(99), 1e6),
    (np.linspace(0, 2e-6, 100), np.r_[np.zeros(99), np.nan], 1e6),
    (np.linspace(0, 2e-6, 100), np.zeros(100), 0),
    (np.linspace(0, 2e-6, 100), np.zeros(100), "1 MHz"),
    ([0, 1e-6, 2e-6], [0, 0, 0], 1e6),
], ids=["under a period", "unequal lengths", "nan", "zero frequency", "garbled frequency", "three points"])
def test_sine_fit_rejects(times, values, frequency):
    with pytest.raises(ValueError):
        measure.sine_fit(times, values, frequency)
