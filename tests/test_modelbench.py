# ----------------------------------------------------------------------------
# test_modelbench.py  run sizing and step timing of the model bench
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from weldclk import decks, model, modelbench, phasestep
from weldclk.decks import Environment


def test_lap_prints_the_step_and_restarts_the_clock(capsys, monkeypatch):
    clock = iter([10.0, 12.5, 20.0])
    monkeypatch.setattr(modelbench, "cpu_seconds", lambda: next(clock))
    figures = modelbench.Figures()
    figures.lap("ring_table")
    figures.lap("supply")
    assert figures["ring_table_cpu_s"] == pytest.approx(2.5)
    assert figures["supply_cpu_s"] == pytest.approx(7.5)
    assert "ring_table_cpu_s = 2.5" in capsys.readouterr().out


def test_cpu_seconds_rises():
    before = modelbench.cpu_seconds()
    sum(index * index for index in range(200000))
    assert modelbench.cpu_seconds() > before


# ----------------------------------------------------------------------------
# Preset and centring from the ring table
# ----------------------------------------------------------------------------

# ring bench at tt: trim centres, band ends at trim 2, and the fine curve of band 4
TABLE = model.RingTable(
    {0: 428.98, 1: 505.01, 2: 576.43, 3: 643.57, 4: 706.6, 7: 874.97}, 2,
    [345.81, 386.28, 431.44, 481.74, 538.17, 600.9, 671.3, 751.48],
    [450.15, 500.2, 555.29, 615.66, 681.83, 754.59, 833.73, 921.51],
    {0: 538.17, 126: 576.43, 320: 631.24, 511: 681.83})


def environment(tmp_path):
    return Environment(Path("header.spice"), Path("netlist.spice"), tmp_path, "tt", 1.8, Path("cells.spice"))


@pytest.mark.parametrize("scale", [0.8, 0.93, 0.992, 1.0, 1.04])
@pytest.mark.parametrize("target", [400.0, 550.0, 650.0, 800.0])
def test_table_preset_picks_the_setting_of_the_preset_search(tmp_path, monkeypatch, scale, target):
    def free_run(env, name, codes, *args, **kwargs):
        return scale * TABLE.mhz(codes.trim, codes.band, codes.code) * 1e6, 1e-4, None

    monkeypatch.setattr(decks, "free_run", free_run)
    searched, _ = decks.preset_codes(environment(tmp_path), target * 1e6, 16)
    found = modelbench.table_preset(TABLE, target, scale)
    assert (found.trim, found.band, found.pw) == (searched.trim, searched.band, searched.pw)
    assert abs(found.code - searched.code) <= 1


@pytest.mark.parametrize("scale", [0.96, 0.9927, 1.03])
def test_table_centring_takes_the_preset_setting_and_centres_it(tmp_path, monkeypatch, scale):
    free, centring = [], []

    def free_run(env, name, codes, *args, **kwargs):
        free.append(name)
        return scale * TABLE.mhz(codes.trim, codes.band, codes.code) * 1e6, 1e-4, None

    # The step run's deck runs 0.2 % faster than the free runs, and trim 5 is 1 % off the table.
    def natural_edges(env, codes, points=phasestep.STEPS):
        centring.append(codes.code)
        frequency = 1.002 * scale * TABLE.mhz(codes.trim, codes.band, codes.code) * 1e6
        if codes.trim == 5:
            frequency *= 0.99
        return 30e-9 + np.arange(40) / frequency

    monkeypatch.setattr(modelbench, "free_run", free_run)
    monkeypatch.setattr(phasestep, "natural_edges", natural_edges)
    codes, edges = modelbench.table_centring(environment(tmp_path), TABLE, 800.0)
    expected = modelbench.table_preset(TABLE, 800.0, scale)
    assert (codes.trim, codes.band) == (expected.trim, expected.band)
    assert len(free) <= 2 and free[0] == "preset_0"
    assert len(centring) == len(set(centring)) <= 3
    frequency = (edges.size - 1) / (edges[-1] - edges[0]) / 1e6
    assert abs(phasestep.drift(frequency, 800.0, 16)) <= 2 * phasestep.CENTRE_DRIFT


# ----------------------------------------------------------------------------
# Ring benches sized from the base bench
# ----------------------------------------------------------------------------

def bench_with(cls, results, **attributes):
    bench = cls.__new__(cls)
    bench.results, bench.supplies = dict(results), {}
    for name, value in attributes.items():
        setattr(bench, name, value)
    return bench


def test_scaled_bench_sizes_its_first_run_wide_and_the_rest_from_the_measured_ratio():
    base = bench_with(modelbench.ringbench.Bench, {(2, 0, 0): (345.81,), (2, 0, 511): (450.15,),
                                                   (2, 4, 0): (538.17,), (2, 7, 0): (751.48,)})
    other = bench_with(modelbench.ScaledBench, {}, base=base, first_spread=1.3)
    assert other.guess(2, 0, 0) == (pytest.approx(345.81), 1.3)

    other.results[2, 0, 0] = (302.31,)
    other.results[2, 4, 0] = (484.56,)
    estimate, spread = other.guess(2, 0, 511)
    assert estimate == pytest.approx(450.15 * 302.31 / 345.81) and spread == modelbench.ringbench.MEASURED_SPREAD
    assert other.guess(2, 7, 0)[0] == pytest.approx(751.48 * 484.56 / 538.17)

