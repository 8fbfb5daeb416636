# ----------------------------------------------------------------------------
# test_modelbench.py  run sizing and step timing of the model bench
# ----------------------------------------------------------------------------

import pytest

from weldclk import modelbench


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
