# ----------------------------------------------------------------------------
# test_modelbench.py  run sizing of the model bench's ring benches
# ----------------------------------------------------------------------------

import pytest

from weldclk import modelbench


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


def test_scaled_bench_keeps_the_ring_bench_sizing_at_another_supply():
    base = bench_with(modelbench.ringbench.Bench, {(6, 3, 275): (801.2,)})
    other = bench_with(modelbench.ScaledBench, {}, base=base, first_spread=1.1)
    assert other.guess(6, 3, 275, vdd=1.71) == modelbench.ringbench.Bench.guess(other, 6, 3, 275, vdd=1.71)
    assert other.guess(6, 3, 275) == (pytest.approx(801.2), 1.1)
