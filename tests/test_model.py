# ----------------------------------------------------------------------------
# test_model.py  known-answer tests of the loop model and its bench
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from weldclk import decks, model, modelbench
from weldclk.model import F_REF, T_REF, Loop, ModelError, Parameters, Plant


def nominal(**changes):
    changes.setdefault("ring_jitter", 0.0)
    return Parameters.nominal(**changes)


def on_frequency(params, ratio, df_over_f=0.0):
    """Preset codes and the push that puts them at N fref (1 + df_over_f)."""
    trim, band, code = modelbench.preset(params, ratio)
    exact = params.table.mhz(trim, band, code) * 1e6
    return (trim, band, code), ratio * F_REF * (1 + df_over_f) / exact - 1


def run_open(params, ratio, df_over_f, cycles, seed=3):
    """The plant alone at fixed codes with the injection on; its errors."""
    codes, push = on_frequency(params, ratio, df_over_f)
    plant = Plant(params, seed, ratio)
    plant.push(push)
    errors, earlies, edges = [], [], []
    for _ in range(cycles):
        early, times = plant.cycle(*codes, 1, ratio)
        errors.append(plant.error)
        earlies.append(early)
        edges.append(times)
    return np.array(errors), np.array(earlies), edges, plant


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def test_step_response_known_values():
    moved = model.step_response(0.6, 100e-12, 4)
    assert moved == pytest.approx([60e-12, 84e-12, 93.6e-12, 97.44e-12], rel=1e-9)


def test_step_response_follows_the_sign_of_the_step():
    assert model.step_response(0.5, -40e-12, 2) == pytest.approx([-20e-12, -30e-12])


def test_drift_settles_at_drift_over_beta():
    # 1e-3 fast at 800 MHz drifts 19.98 ps a period; beta 0.6 leaves 33.3 ps early
    params = nominal(beta={1: 0.6})
    errors, earlies, _, plant = run_open(params, 16, 1e-3, 60)
    drift = T_REF - 16 / (800e6 * 1.001)
    assert plant.drift == pytest.approx(drift, rel=1e-6)
    assert errors[-1] == pytest.approx(drift / 0.6, rel=1e-3)
    assert np.all(earlies[-10:] == 1)


def test_slow_ring_reads_late():
    errors, earlies, _, _ = run_open(nominal(), 16, -1e-3, 60)
    assert errors[-1] < 0
    assert np.all(earlies[-10:] == 0)


def test_phase_error_decays_by_one_less_beta():
    params = nominal(beta={1: 0.5})
    codes, push = on_frequency(params, 16)
    plant = Plant(params, 0, 16)
    plant.push(push)
    plant.phase = 40.1
    errors = []
    for _ in range(4):
        plant.cycle(*codes, 1, 16)
        errors.append(plant.error * 800e6)
    assert errors == pytest.approx([0.1, 0.05, 0.025, 0.0125], rel=1e-6)


def test_ring_holds_at_either_crossing_with_the_divider_aligned():
    # R1 and L10: a random divider phase, and a ring started at its falling crossing
    params = nominal()
    codes, push = on_frequency(params, 16)
    for seed in range(8):
        plant = Plant(params, seed, 16)
        plant.push(push)
        plant.phase = 20.5 + 0.1 * (seed % 3 - 1)
        for _ in range(3):
            plant.cycle(*codes, 1, 16)
        for _ in range(10):
            _, times = plant.cycle(*codes, 1, 16)
            assert len(times) == 1
            # an edge at the null may fall at the end of one period or the start of the next
            assert abs((times[0] + T_REF / 2) % T_REF - T_REF / 2) < 20e-12
        assert abs(plant.phase % 1 - 0.5) < 0.05


def test_plant_gives_one_edge_a_period_without_injection():
    params = nominal()
    codes, push = on_frequency(params, 12)
    plant = Plant(params, 5, 12)
    plant.push(push)
    counts = [len(plant.cycle(*codes, 0, 12)[1]) for _ in range(50)]
    assert sum(counts) in (49, 50, 51)


def test_push_moves_the_frequency():
    params = nominal()
    plant = Plant(params, 0)
    before = plant.frequency_hz(4, 4, 126)
    plant.push(0.01)
    assert plant.frequency_hz(4, 4, 126) == pytest.approx(1.01 * before)
    plant.supply = 0.01
    assert plant.frequency_hz(4, 4, 126) == pytest.approx(1.01 * before * (1 + 0.01 * params.kpush_per_volt))


def test_code_lag_first_cycle():
    lag = 10e-9
    plant = Plant(nominal(code_lag=lag), 0)
    old, new = plant.mean_frequency(4, 4, 100), plant.frequency_hz(4, 4, 140)
    share = lag / T_REF * (1 - math.exp(-T_REF / lag))
    assert plant.mean_frequency(4, 4, 140) == pytest.approx(new + (old - new) * share, rel=1e-9)
    assert share == pytest.approx(0.4323, abs=1e-4)
    later = [plant.mean_frequency(4, 4, 140) for _ in range(8)]
    assert abs(later[-1] - new) < 1e-3 * abs(old - new)
    assert np.all(np.diff(later) > 0) == (new > old)


def test_no_code_lag_is_at_once():
    plant = Plant(nominal(), 0)
    plant.mean_frequency(4, 4, 100)
    assert plant.mean_frequency(4, 4, 140) == plant.frequency_hz(4, 4, 140)


# ----------------------------------------------------------------------------
# Ring table and parameter readers
# ----------------------------------------------------------------------------

def test_table_reproduces_the_plan():
    table = nominal().table
    assert table.mhz(4, 4, 126) == pytest.approx(566.0)
    assert table.mhz(4, 5, 0) / table.mhz(4, 4, 0) == pytest.approx(1.12)
    assert table.mhz(5, 4, 126) / table.mhz(4, 4, 126) == pytest.approx(1.17)
    assert table.mhz(4, 2, 511) / table.mhz(4, 2, 0) == pytest.approx(1.25)


def test_table_interpolates_missing_trims():
    base = nominal().table
    table = model.RingTable({2: 400.0, 4: 600.0}, 4, base.band_low_mhz, base.band_high_mhz, base.fine_mhz)
    assert table.centre_mhz(3) == pytest.approx(math.sqrt(400 * 600))
    assert table.centre_mhz(6) == pytest.approx(600 * 1.5)


def test_table_refuses_garbled_input():
    base = nominal().table
    with pytest.raises(ModelError):
        model.RingTable({4: float("nan")}, 4, base.band_low_mhz, base.band_high_mhz, base.fine_mhz)
    with pytest.raises(ModelError):
        model.RingTable({3: 600.0, 4: 500.0}, 4, base.band_low_mhz, base.band_high_mhz, base.fine_mhz)
    with pytest.raises(ModelError):
        model.RingTable({4: 600.0}, 4, base.band_low_mhz[:7], base.band_high_mhz, base.fine_mhz)
    with pytest.raises(ModelError):
        model.RingTable({4: 600.0}, 4, base.band_low_mhz, base.band_high_mhz, {0: 500.0, 200: 520.0})


def test_parameters_refuse_garbled_input():
    with pytest.raises(ModelError):
        nominal(beta={1: "0.6"})
    with pytest.raises(ModelError):
        nominal(kpush_per_volt=float("inf"))
    with pytest.raises(ModelError):
        nominal(beta={0: 0.6}, pw=1)


FIGURES = """\
table_reference_trim = 4   ring bench
trim_3_centre_mhz = 500.0
trim_4_centre_mhz = 566.0
band_4_code_126_mhz = 566.0
kpush_per_volt = 0.25
table_temp_c = 27
temp_factor_at_125_c = 0.9
temp_factor_at_m40_c = 1.06
injection_beta_pw1 = 0.6
detector_offset_ps = -3.0
ring_jitter_ps = 3.0
code_lag_ns = 6.0
"""


def bands_text():
    lows = nominal().table.band_low_mhz
    return "".join(f"band_{band}_code_0_mhz = {low}\nband_{band}_code_511_mhz = {1.25 * low}\n"
                   for band, low in enumerate(lows))


def test_figures_read_back_into_parameters():
    params = Parameters.from_figures(model.read_figures(FIGURES + bands_text()))
    assert params.beta == {1: 0.6}
    assert params.detector_offset == pytest.approx(-3e-12)
    assert params.temperature_factor(-40) == pytest.approx(1.06)
    assert params.temperature_factor(76) == pytest.approx(0.95)
    assert params.table.mhz(4, 4, 126) == pytest.approx(566.0)
    assert params.code_lag == pytest.approx(6e-9)


def test_missing_figure_fails():
    text = FIGURES.replace("kpush_per_volt = 0.25\n", "") + bands_text()
    with pytest.raises(ModelError, match="kpush_per_volt"):
        Parameters.from_figures(model.read_figures(text))


def test_garbled_figure_fails():
    with pytest.raises(ModelError):
        model.read_figures("kpush_per_volt = 0.2.5\n")
    with pytest.raises(ModelError):
        model.read_figures("kpush_per_volt = nan\n")
    with pytest.raises(ModelError):
        model.read_figures("kpush_per_volt =\n")


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def test_lock_time_from_preset_is_bias_wait_and_lock_cycles():
    params = nominal(bias_wait_cycles=100)
    codes, push = on_frequency(params, 16)
    loop = Loop(params, 2, 16, preset=codes)
    loop.plant.push(push)
    loop.plant.phase = loop.plant.counted = 0.0
    # 100 + 64 + 32 cycles, and about 20 more while the first run of equal decisions turns
    assert 196 <= loop.run_until_lock(1000) <= 224


def test_lock_from_a_random_phase_waits_for_the_error_to_decay():
    params = nominal(bias_wait_cycles=100)
    codes, push = on_frequency(params, 16)
    times = []
    for seed in range(8):
        loop = Loop(params, seed, 16, preset=codes)
        loop.plant.push(push)
        times.append(loop.run_until_lock(1000))
    assert all(196 <= cycles < 314 for cycles in times)


def test_lock_time_helper_counts_the_bias_wait():
    short = modelbench.lock_time(nominal(bias_wait_cycles=100), 16, range(4))
    long = modelbench.lock_time(nominal(bias_wait_cycles=200), 16, range(4))
    assert long - short == pytest.approx(100 * T_REF, abs=4 * T_REF)


def test_tracking_removes_a_frequency_error_in_the_right_direction():
    params = nominal()
    codes, push = on_frequency(params, 16, 4e-3)
    loop = Loop(params, 1, 16, preset=codes, record=True)
    loop.plant.push(push)
    for _ in range(params.bias_wait_cycles + 200):
        loop.step()
    assert loop.logic.lock == 1
    # 0.4 % fast is about 8 codes at this setting, so the code falls by that much
    step = params.table.code_step(*codes)
    assert codes[2] - loop.logic.code == pytest.approx(4e-3 / step, abs=1.5)


def test_band_hop_keeps_lock():
    params = nominal()
    trim, band, _ = modelbench.preset(params, 16)
    exact = params.table.mhz(trim, band, 505) * 1e6
    loop = Loop(params, 4, 16, preset=(trim, band, 505))
    loop.plant.push(16 * F_REF / exact - 1)
    for _ in range(params.bias_wait_cycles + 100):
        loop.step()
    assert loop.logic.lock
    # a slow ring needs a higher code, so a slow drift past code 511 hops up
    locks = []
    for _ in range(3000):
        loop.plant.push(-1e-5)
        loop.step()
        locks.append(loop.logic.lock)
    assert loop.logic.band == band + 1
    assert all(locks)


def test_bandwidth_of_a_slew_limited_loop():
    # A slew-limited code follows a sine of A codes in a triangle whose fundamental is
    # 8 / pi^2 of s fref / (4 f), so the -3 dB point is f = 2 s fref / (pi^2 0.707 A).
    params = nominal(reach=31)
    assert modelbench.tracking_bandwidth(params, 16, 2.55) == (pytest.approx(351e3, rel=0.1), [])
    assert modelbench.tracking_bandwidth(params, 16, 3.0)[0] == pytest.approx(298e3, rel=0.1)
    eighth = dataclasses.replace(params, lock_shift=3)
    assert modelbench.tracking_bandwidth(eighth, 16, 2.55)[0] == pytest.approx(702e3, rel=0.1)
    coarse = dataclasses.replace(params, lock_shift=1)
    assert modelbench.tracking_bandwidth(coarse, 16, 12)[0] == pytest.approx(597e3, rel=0.1)


def test_disturbance_past_the_reach_drops_lock_and_counts_as_lost():
    # At 400 kHz the fine gear's equal runs move about 4 codes, past the reach of 3.
    _, lost = modelbench.tracking_bandwidth(nominal(), 16, 3.0)
    assert lost and min(lost) < 400e3


def test_supply_jitter_with_the_code_held():
    # 5 mV peak at 0.25 /V drifts 25 ps a period; beta 0.5 gives 2 x 25 / 0.5 = 100 ps
    params = nominal(beta={1: 0.5}, reach=31)
    value = modelbench.supply_jitter(params, 16, 10e-3, 1e6)
    assert value == pytest.approx(100e-12, rel=0.15)


def test_ripple_runs_past_a_reach_of_three_codes_only_in_a_gear_of_an_eighth_code():
    # Half a 1 MHz period is 25 equal decisions, 3.125 codes of 1/8 and 1.56 codes of 1/16.
    with pytest.raises(modelbench.LostLock):
        modelbench.supply_jitter(nominal(beta={1: 0.5}, lock_shift=3), 16, 10e-3, 1e6)
    assert modelbench.supply_jitter(nominal(beta={1: 0.5}), 16, 10e-3, 1e6) > 50e-12


def held_ripple_closed_form(beta, kpush, ratio, ripple_pp, ripple_hz):
    """Drift and corrected-edge amplitude of the held loop, small-signal, from its transfer function."""
    theta = 2 * math.pi * ripple_hz * T_REF
    mean = math.sin(theta / 2) / (theta / 2)
    drift = ratio * kpush * ripple_pp / 2 * mean / (ratio * F_REF) ** 2
    z = np.exp(1j * theta)
    return drift, abs((1 - beta) / (z - (1 - beta))) * drift, abs(z / (z - (1 - beta))) * drift


@pytest.mark.parametrize("beta", [0.3, 0.6])
def test_ripple_lines_follow_the_transfer_function(beta):
    lines = model.ripple_lines(beta, 70e6, 16, 10e-3, 1e6)
    drift, corrected, natural = held_ripple_closed_form(beta, 70e6, 16, 10e-3, 1e6)
    assert lines["drift"] == pytest.approx(drift, rel=2e-3)
    assert lines["corrected"] == pytest.approx(corrected, rel=2e-3)
    assert lines["natural"] == pytest.approx(natural, rel=2e-3)
    assert lines["corrected"] < lines["every"] < lines["natural"]


def test_ripple_lines_at_low_frequency():
    # 200 MHz/V and 5 mV peak drift 25 ps a period at 800 MHz; beta 0.5 leaves 25 ps
    lines = model.ripple_lines(0.5, 200e6, 16, 10e-3, 20e3, periods=1)
    assert lines["drift"] == pytest.approx(25e-12, rel=0.01)
    assert lines["corrected"] == pytest.approx(25e-12, rel=0.01)
    assert lines["natural"] == pytest.approx(50e-12, rel=0.01)
    # every edge adds on average 15/32 of the drift
    assert lines["every"] == pytest.approx(25e-12 + 25e-12 * 15 / 32, rel=0.01)


def test_ripple_errors_follow_the_sign_of_the_pushing():
    up, drift_up = model.ripple_errors(0.5, 100e6, 16, 10e-3, 1e6, 60)
    down, drift_down = model.ripple_errors(0.5, -100e6, 16, 10e-3, 1e6, 60)
    # a supply above nominal speeds a ring with positive pushing, so its edges come early
    rising = np.arange(1, 10)
    assert np.all(drift_up[rising] < 0) and np.all(drift_down[rising] > 0)
    assert np.all(up[rising + 1] < 0) and np.all(down[rising + 1] > 0)
    assert model.ripple_lines(0.5, 100e6, 16, 10e-3, 1e6) == pytest.approx(
        model.ripple_lines(0.5, -100e6, 16, 10e-3, 1e6), rel=1e-3)


def test_ripple_lines_are_zero_without_ripple():
    assert set(model.ripple_lines(0.5, 100e6, 16, 0.0, 1e6).values()) == {0.0}


@pytest.mark.parametrize("arguments", [
    (0.0, 100e6, 16, 10e-3, 1e6),
    (1.0, 100e6, 16, 10e-3, 1e6),
    (float("nan"), 100e6, 16, 10e-3, 1e6),
    ("0.5", 100e6, 16, 10e-3, 1e6),
    (0.5, 100e6, 0, 10e-3, 1e6),
    (0.5, 100e6, 16.0, 10e-3, 1e6),
    (0.5, 100e6, 16, -1e-3, 1e6),
    (0.5, 100e6, 16, 10e-3, 40e6),
], ids=["no injection", "whole injection", "nan beta", "garbled beta", "no ratio", "ratio not a count",
        "negative ripple", "ripple above half the reference"])
def test_ripple_lines_refuse_garbled_input(arguments):
    with pytest.raises(ModelError):
        model.ripple_lines(*arguments)


def test_cold_start_locks_at_every_ratio():
    params = nominal(bias_wait_cycles=10)
    failures, longest, highest = modelbench.cold_starts(params, model.RATIOS, 2)
    assert failures == []
    # the band-offset calibration takes about three windows of 512 N and seven of 2048 cycles a band pair
    assert 1e-3 < longest < 10e-3
    assert highest < 1.25


def test_cold_start_out_of_reach_fails():
    base = nominal().table
    slow = model.RingTable({trim: 100.0 + trim for trim in model.TRIMS}, 4,
                           [low / 5 for low in base.band_low_mhz], [high / 5 for high in base.band_high_mhz],
                           base.fine_mhz)
    params = nominal(table=slow, bias_wait_cycles=10)
    loop = Loop(params, 0, 16)
    assert loop.run_until_lock(20000) is None
    assert loop.logic.state == model.FAIL and loop.logic.cal_fail == 1
    assert loop.logic.settle == 0


# ----------------------------------------------------------------------------
# Bench arithmetic
# ----------------------------------------------------------------------------

def test_integrated_rms_of_a_sine():
    k = np.arange(50000)
    tone = 3.0 * np.sin(2 * np.pi * 1e6 * k / F_REF)
    assert modelbench.integrated_rms(tone, F_REF, 10e3, 25e6) == pytest.approx(3 / math.sqrt(2), rel=1e-3)
    assert modelbench.integrated_rms(tone, F_REF, 2e6, 25e6) < 0.01


def test_integrated_rms_refuses_short_or_broken_series():
    with pytest.raises(ModelError):
        modelbench.integrated_rms([1.0, 2.0], F_REF, 10e3, 25e6)
    with pytest.raises(ModelError):
        modelbench.integrated_rms([float("nan")] * 64, F_REF, 10e3, 25e6)


def test_settle_time_known_answer():
    times = np.linspace(0, 10e-6, 1001)
    values = 1 - np.exp(-times / 1e-6)
    # 2 % of the final value is reached at ln(50) = 3.9 time constants
    assert modelbench.settle_time(times, values, 0.0, 1.0) == pytest.approx(3.91e-6, abs=0.02e-6)
    assert modelbench.settle_time(times, 2 - values, 0.0, 1.0) == pytest.approx(3.91e-6, abs=0.02e-6)


def test_settle_time_refuses_an_unsettled_run():
    times = np.linspace(0, 10e-6, 1001)
    with pytest.raises(Exception, match="settled"):
        modelbench.settle_time(times, times / 20e-6, 0.0, 1.0)
    with pytest.raises(Exception, match="operating"):
        modelbench.settle_time(times, times, 0.0, float("nan"))


HEADER = """* tt
.include /pdk/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /pdk/libs.tech/combined/continuous/parameters_res_nom.spice
.include /pdk/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /pdk/libs.tech/combined/corners/tt.spice
.include /pdk/libs.tech/combined/corners/tt/specialized_cells.spice
.include /pdk/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /pdk/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
"""


def test_header_variant_to_the_slow_corner():
    text = modelbench.header_variant(HEADER, temp=-40, vdd=1.71, process="ss", res="high", cap="high")
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "corners/ss/specialized_cells" in text
    assert "rescap/res_high__cap_high.spice" in text and "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp -40" in text and ".param vdd=1.7100" in text
    assert "tt" not in text.split("\n", 1)[1]


def test_header_variant_fails_on_a_header_without_the_line():
    with pytest.raises(Exception, match="temp"):
        modelbench.header_variant(HEADER.replace(".temp 27\n", ""), temp=125)


def test_hold_parks_at_the_mean_and_keeps_lock():
    # In the gear of 1/16 code the plan's loop runs 16 equal decisions and more between
    # code changes, which restart the mean, so the park is shown in the gear of 1/8 code.
    params = nominal(hold=True, lock_shift=3)
    codes, push = on_frequency(params, 16)
    loop = Loop(params, 6, 16, preset=codes, record=True)
    loop.plant.push(push)
    while not loop.logic.parked and loop.cycles < params.bias_wait_cycles + 2000:
        loop.step()
    assert loop.logic.parked and loop.logic.lock
    recent = loop.trace.code[-65:-1]
    assert loop.logic.code == math.floor(sum(recent) / 64 + 0.5)

    # A parked neighbour of the dither leaves a drift of one sign, so runs of 16
    # equal decisions resume tracking, and the code parks again, with lock kept.
    parks, locks, was = 0, [], 1
    for _ in range(600):
        loop.step()
        parks += loop.logic.parked and not was
        was = loop.logic.parked
        locks.append(loop.logic.lock)
    assert parks >= 2 and all(locks)

    # 0.05 % slow is about 1.1 codes, inside the reach, which tracking follows with lock kept
    loop.plant.push(-5e-4)
    for _ in range(200):
        loop.step()
        locks.append(loop.logic.lock)
    assert all(locks) and loop.logic.code >= codes[2] + 1


def test_ring_pushed_out_of_the_injection_range_loses_lock():
    params = nominal()
    codes, push = on_frequency(params, 16)
    loop = Loop(params, 7, 16, preset=codes)
    loop.plant.push(push)
    loop.run_until_lock(2000)
    loop.plant.push(0.03)
    for _ in range(80):
        loop.step()
        if loop.logic.lol:
            break
    assert loop.logic.lol == 1 and loop.logic.lock == 0
    assert loop.logic.state == model.TRIM


def test_preset_codes_aim_a_ring_that_runs_apart_from_the_table(monkeypatch):
    table = nominal().table
    runs = []

    def slow_ring(env, name, codes):
        runs.append(name)
        return table.mhz(codes.trim, codes.band, codes.code) * 0.975e6 * (1 + 2e-4 * math.sin(codes.code)), 0, []

    monkeypatch.setattr(decks, "free_run", slow_ring)
    codes, points = decks.preset_codes(None, 800e6, 16)
    assert table.mhz(codes.trim, codes.band, codes.code) * 0.975 == pytest.approx(800, rel=1e-3)
    assert any(code == codes.code for code, _, _ in points)
    assert len(runs) <= 8


def test_preset_codes_end_on_a_rail_when_the_ring_cannot_reach(monkeypatch):
    monkeypatch.setattr(decks, "free_run", lambda env, name, codes: (700e6, 0, []))
    codes, _ = decks.preset_codes(None, 800e6, 16)
    assert (codes.trim, codes.code) == (7, 511)


# ----------------------------------------------------------------------------
# Logic repairs
# ----------------------------------------------------------------------------

def preset_logic(code=300, band=3, **changes):
    """A logic started from preset codes, past its bias wait and filter wait."""
    logic = model.Logic(nominal(**changes), 16)
    logic.start(preset=(3, band, code))
    logic.settled()
    logic.filtered()
    return logic


def test_hold_mean_starts_again_after_a_band_hop():
    logic = preset_logic(code=510)
    for cycle in range(40):
        logic.clock(cycle % 2, 1)
    assert logic.lock and logic.band == 3

    # Codes climb an eighth of a code every four decisions in the fine gear, hop up near
    # the start of the mean and go on climbing in band 4.
    logic.hold = True
    hop, cycle = None, 0
    while not logic.parked and cycle < 400:
        logic.clock(int(cycle % 4 == 3), 1)
        cycle += 1
        if hop is None and logic.band == 4:
            hop, landed = cycle, logic.code
    assert logic.parked and logic.lock and logic.band == 4
    assert cycle - hop >= 64
    # the coarse gear climbs half a code a late decision until the landing is learned
    assert 0 <= logic.code - landed <= 20


def test_ring_held_fast_in_hold_loses_lock():
    # S2: the park ends after 16 equal decisions, and no park starts during the run
    logic = preset_logic(hold=True)
    cycle = 0
    while not logic.parked and cycle < 300:
        logic.clock(cycle % 2, 1)
        cycle += 1
    assert logic.parked and logic.lock

    for decision in range(1, 200):
        logic.clock(1, 1)
        if logic.lol:
            break
    assert logic.lol and not logic.lock and logic.state == model.TRIM
    # 16 decisions end the park, and the 49th of 1/16 code after them passes 3 codes
    assert decision == model.HOLD_RUN + 49


def faster_table(table, factor):
    return model.RingTable({trim: value * factor for trim, value in table.trim_mhz.items()},
                           table.reference_trim,
                           [value * factor for value in table.band_low_mhz],
                           [value * factor for value in table.band_high_mhz], table.fine_mhz)


def wide_fine_table():
    """Band step 1.13 and a fine range of 1.40, as the ring bench measures at the typical corner."""
    low4 = 566.0 / (1 + 0.40 * 126 / 511)
    lows = [low4 * 1.13 ** (band - 4) for band in model.BANDS]
    return model.RingTable({trim: 566.0 * 1.12 ** (trim - 4) for trim in model.TRIMS}, 4, lows,
                           [low * 1.40 for low in lows], {0: lows[4], 511: lows[4] * 1.40})


@pytest.mark.parametrize("table", ["nominal", "faster", "wide"])
def test_no_cold_start_trial_exceeds_the_divider_range(table):
    params = nominal(bias_wait_cycles=10)
    if table == "faster":
        params = dataclasses.replace(params, table=faster_table(params.table, 1.05))
    elif table == "wide":
        params = dataclasses.replace(params, table=wide_fine_table())
    failures, _, highest = modelbench.cold_starts(params, model.RATIOS, 1)
    assert failures == []
    assert highest <= 1.25


# ----------------------------------------------------------------------------
# Settle, gears, reach and learned offsets
# ----------------------------------------------------------------------------

def tracking_logic(code=300, band=3, **changes):
    """A logic started from preset codes and brought to lock by alternating decisions, the last one late."""
    logic = preset_logic(band=band, code=code, **changes)
    for cycle in range(40):
        logic.clock((cycle + 1) % 2, 1)
    assert logic.lock and logic.last_early == 0
    return logic


def test_settle_covers_the_bias_wait_and_the_trim_search():
    logic = model.Logic(nominal(), 16)
    assert logic.params.bias_wait_cycles == 100 and logic.settle == 0
    logic.start()
    assert logic.state == model.SETTLE and logic.settle == 1
    logic.settled()
    assert logic.state == model.TRIM and logic.settle == 1
    logic.window_result(100)
    assert logic.trim == 1 and logic.settle == 1 and logic.filter_wait == 0
    logic.window_result(128)
    assert logic.state == model.TRIM and logic.settle == 0 and logic.filter_wait == model.SETTLE_WAIT == 64
    assert (logic.trim, logic.band, logic.code) == (1, 4, 126)
    logic.filtered()
    assert logic.state == model.BAND and logic.filter_wait == 0 and logic.settle == 0
    assert (logic.band, logic.code) == (0, 256)


def test_preset_start_drops_settle_after_the_bias_wait_and_tracks_64_cycles_later():
    logic = model.Logic(nominal(), 16)
    logic.start(preset=(3, 3, 300))
    assert logic.settle == 1
    logic.settled()
    assert logic.state == model.SETTLE and logic.settle == 0 and logic.filter_wait == 64 and logic.inj_en == 0
    logic.filtered()
    assert logic.state == model.TRACK and logic.inj_en == 1 and logic.settle == 0


def test_loop_waits_for_the_filter_before_the_band_search():
    loop = Loop(nominal(), 2, 16)
    marks = []
    while loop.logic.state in (model.SETTLE, model.TRIM):
        before = (loop.logic.state, loop.logic.filter_wait)
        loop.step()
        marks.append((before, loop.cycles))
    assert marks[0] == ((model.SETTLE, 0), 100)
    (last_state, waiting), end = marks[-1]
    assert last_state == model.TRIM and waiting == 64 and end - marks[-2][1] == 64
    assert loop.logic.state == model.BAND and loop.logic.settle == 0


def test_restart_after_loss_of_lock_raises_settle():
    logic = tracking_logic()
    for _ in range(60):
        logic.clock(1, 1)
    assert logic.lol and logic.state == model.TRIM and logic.settle == 1


def test_coarse_gear_before_lock_and_fine_gear_after():
    logic = preset_logic()
    before = logic.accumulator
    logic.clock(0, 1)
    assert logic.accumulator - before == 8
    for shift, step in ((4, 1), (3, 2), (2, 4), (7, 1)):
        logic = tracking_logic(lock_shift=shift)
        before = logic.accumulator
        logic.clock(1, 1)
        assert before - logic.accumulator == step
    assert model.Logic(nominal(), 16).lock_shift == 4


def test_lock_shift_takes_three_bits():
    with pytest.raises(ModelError, match="lock_shift"):
        nominal(lock_shift=8)


def test_reach_drops_lock_at_the_decision_that_passes_it():
    # 1/16 code a decision: 48 decisions are 3 codes, the 49th passes them
    logic = tracking_logic()
    for decision in range(1, 80):
        logic.clock(1, 1)
        if logic.lol:
            break
    assert decision == 49 and logic.state == model.TRIM and not logic.lock

    # in the coarse gear, half a code a decision, the 7th passes 3 codes
    coarse = tracking_logic(lock_shift=1)
    for decision in range(1, 40):
        coarse.clock(1, 1)
        if coarse.lol:
            break
    assert decision == 7

    wide = tracking_logic(reach=5)
    for decision in range(1, 100):
        wide.clock(1, 1)
        if wide.lol:
            break
    assert decision == 81


def test_a_decision_of_the_other_sign_starts_the_count_again():
    logic = tracking_logic()
    for _ in range(40):
        logic.clock(1, 1)
    logic.clock(0, 1)
    assert logic.moved == 1
    for decision in range(1, 80):
        logic.clock(1, 1)
        if logic.lol:
            break
    assert decision == 49


def test_lock_counts_only_decisions_whose_run_stays_inside_the_reach():
    logic = preset_logic()

    # Half a code a decision with lock low, in the coarse gear whose runs are held to twice
    # the reach: twelve equal decisions are 6 codes, the 13th passes
    for decision in range(1, 14):
        logic.clock(1, 1)
        assert logic.moved == 8 * decision
        assert logic.lock_count == (decision if decision <= 12 else 0)
    assert not logic.lock and not logic.lol and logic.state == model.TRACK
    logic.clock(1, 0)
    assert logic.moved == 104 and logic.lock_count == 0
    logic.clock(0, 1)
    assert logic.moved == 8 and logic.lock_count == 1

    # the count of moved code starts again when lock rises
    cycle = 0
    while not logic.lock:
        logic.clock(cycle % 2, 1)
        cycle += 1
    assert logic.lock_count == 32 and logic.moved == 0
    logic.clock(1, 1)
    assert logic.moved == 1


def test_lock_waits_for_a_turn_and_a_still_window():
    logic = preset_logic()

    # A slipping ring: runs of five early decisions, each broken by one late one. Every
    # decision qualifies, but the code walks 2 codes every six, so lock never rises.
    for cycle in range(240):
        logic.clock(0 if cycle % 6 == 5 else 1, 1)
        assert not logic.lock and not logic.lol
    assert logic.code < 300 - 60 and logic.lock_count < 32

    # alternating decisions hold the code, and lock rises at a turn
    while not logic.lock:
        logic.clock(logic.last_early ^ 1, 1)
    assert logic.lock_count == 32 and abs(logic.code - logic.lock_base) <= logic.reach


def test_lock_lands_in_the_middle_of_the_last_coarse_swing():
    # runs of six decisions at half a code: the coarse gear's limit cycle 3 codes wide
    logic = preset_logic()
    ends = {}
    cycle = 0
    while not logic.lock and cycle < 96:
        early = int((cycle // 6) % 2 == 0)
        if cycle and early != logic.last_early:
            ends[early] = logic.accumulator
        logic.clock(early, 1)
        cycle += 1
    assert logic.lock and ends[1] - ends[0] == 48
    assert logic.accumulator == (ends[0] + ends[1]) // 2
    assert logic.code == model.round_code(logic.accumulator)

    # without a turn before it, lock keeps the accumulator where the decisions left it
    far = preset_logic()
    far.swing_seen = 0
    far.lock_count = far.lock_cycles - 1
    far.run, far.last_early, far.lock_base = 1, 1, far.code
    before = far.accumulator
    far.clock(0, 1)
    assert far.lock and far.accumulator == before + 8


def test_dac_takes_the_code_before_lock_and_a_sigma_delta_after():
    logic = preset_logic()
    while not logic.lock:
        assert logic.dac_code() == logic.code
        logic.clock(logic.last_early ^ 1, 1)
    while logic.accumulator & 15 != 4:
        logic.clock(0, 1)

    # a quarter-code fraction, which the rounded code would lose
    dac_sum = accumulator_sum = 0
    for cycle in range(32):
        before = logic.accumulator
        logic.clock(cycle % 2, 1)
        dac = logic.dac_code()
        assert dac in (before >> 4, (before >> 4) + 1)
        dac_sum += 16 * dac
        accumulator_sum += before
    assert abs(dac_sum - accumulator_sum) <= 15
    assert abs(16 * 32 * logic.code - accumulator_sum) > 15


def test_moved_count_saturates_at_ten_bits():
    logic = preset_logic(reach=31)
    for _ in range(200):
        logic.clock(1, 1)
    assert logic.moved == model.MOVED_MAX == 0x3FF and not logic.lock


def climb_to_hop(logic):
    """Late decisions until the code hops up a band; the code it landed on."""
    band = logic.band
    for _ in range(400):
        logic.clock(0, 1)
        if logic.band != band:
            return logic.code
    raise AssertionError("no hop")


def alternate_through_blanking(logic):
    """Alternating decisions until the hop blanking has run out."""
    while logic.blank:
        logic.clock(int(not logic.last_early), 1)


FLAT = dict(slopes_up=(0,) * 7, slopes_down=(0,) * 7)


def test_hop_tracks_in_the_hop_gear_until_the_landing_is_learned():
    logic = tracking_logic(code=509, band=3, **FLAT)
    landed = climb_to_hop(logic)
    assert logic.band == 4 and logic.lock and logic.coarse and logic.moved == 0
    assert landed == model.LAND_UP_NOMINAL

    # equal decisions step twice the fine step
    for _ in range(2):
        before = logic.accumulator
        logic.clock(0, 1)
        assert logic.accumulator - before == 2 and logic.coarse

    # an alternation inside the blanking steps in the hop gear and learns nothing
    before = logic.accumulator
    logic.clock(1, 1)
    assert before - logic.accumulator == 2 and logic.coarse
    assert logic.blank == model.HOP_BLANK - 3 and logic.land_up[3] == model.LAND_UP_NOMINAL

    # after the blanking, an equal decision learns nothing, and the next alternation
    # learns the middle of the last swing, moves there and ends the gear
    alternate_through_blanking(logic)
    logic.clock(logic.last_early, 1)
    assert logic.land_up[3] == model.LAND_UP_NOMINAL and logic.coarse
    middle = (logic.swing_end + logic.accumulator) >> 1
    logic.clock(int(not logic.last_early), 1)
    assert logic.accumulator == middle and logic.land_up[3] == model.round_code(middle)
    assert logic.learn is None and logic.lock and not logic.coarse
    before = logic.accumulator
    logic.clock(int(not logic.last_early), 1)
    assert abs(logic.accumulator - before) == 1


def test_the_hop_gear_is_twice_the_fine_step_and_never_above_the_coarse_one():
    logic = tracking_logic(code=300, band=3)
    logic.coarse = 1
    assert logic.step_units() == 2
    logic.lock_shift = 2
    assert logic.step_units() == 8
    logic.lock_shift = 1
    assert logic.step_units() == 8
    logic.coarse = 0
    assert logic.step_units() == 8
    logic.lock = 0
    assert logic.step_units() == 8


def test_runs_after_a_hop_are_held_to_twice_the_reach():
    logic = tracking_logic(code=509, band=3, **FLAT)
    climb_to_hop(logic)
    # 48 decisions of 1/8 code move twice the reset reach of 3 codes
    for decision in range(1, 49):
        logic.clock(0, 1)
        assert logic.lock and not logic.lol
    logic.clock(0, 1)
    assert logic.lol and not logic.lock


def test_learned_offset_reloads_the_next_hop_of_that_pair():
    logic = tracking_logic(code=509, band=3, **FLAT)
    climb_to_hop(logic)
    start = logic.accumulator

    # runs of 24 late and 8 early decisions climb 2 codes a swing of one code
    for _ in range(2):
        for _ in range(24):
            logic.clock(0, 1)
        for _ in range(8):
            logic.clock(1, 1)
    assert logic.accumulator - start == 64 and logic.coarse
    alternate_through_blanking(logic)
    logic.clock(int(not logic.last_early), 1)
    learned = logic.land_up[3]
    assert model.LAND_UP_NOMINAL + 3 <= learned <= model.LAND_UP_NOMINAL + 5 and logic.lock

    # back at the top of band 3, the next up hop lands on the learned code
    logic.band, logic.code, logic.accumulator = 3, model.CODE_MAX, model.CODE_MAX * 16
    logic.travel_base = logic.accumulator
    logic.clock(0, 1)
    assert logic.band == 4 and logic.code == learned
    assert logic.land_down == [model.LAND_DOWN_NOMINAL] * 7


def test_down_hop_learns_the_down_offset():
    logic = tracking_logic(code=2, band=4, **FLAT)
    band = logic.band
    for _ in range(200):
        logic.clock(1, 1)
        if logic.band != band:
            break
    assert logic.band == 3 and logic.code == model.LAND_DOWN_NOMINAL and logic.coarse
    start = logic.accumulator

    # runs of 24 early and 8 late decisions fall 2 codes a swing of one code
    for _ in range(2):
        for _ in range(24):
            logic.clock(1, 1)
        for _ in range(8):
            logic.clock(0, 1)
    assert start - logic.accumulator == 64 and logic.coarse
    alternate_through_blanking(logic)
    logic.clock(int(not logic.last_early), 1)
    assert model.LAND_DOWN_NOMINAL - 5 <= logic.land_down[3] <= model.LAND_DOWN_NOMINAL - 3 and logic.lock
    assert logic.land_up == [model.LAND_UP_NOMINAL] * 7


# ----------------------------------------------------------------------------
# Landing slopes
# ----------------------------------------------------------------------------

def at_rail(logic, code, travel):
    """The logic moved to a rail with `travel` sixteenths of travel behind it."""
    logic.code, logic.accumulator = code, code * 16
    logic.travel_base = logic.accumulator - travel


def test_hop_landing_moves_by_the_slope_times_the_travel():
    # 200 codes of travel at 100/1024 code a code move the landing by 312.5 sixteenths
    slopes = dict(slopes_up=(100,) * 7, slopes_down=(100,) * 7)
    up = tracking_logic(code=300, band=3, **slopes)
    at_rail(up, model.CODE_MAX, 200 * 16)
    up.clock(0, 1)
    assert up.band == 4 and up.accumulator == model.LAND_UP_NOMINAL * 16 - 312
    assert up.accumulator - up.travel_base == 200 * 16

    # a hop up after travel down, and a hop down after either, move the other way
    up = tracking_logic(code=300, band=3, **slopes)
    at_rail(up, model.CODE_MAX, -200 * 16)
    up.clock(0, 1)
    assert up.accumulator == model.LAND_UP_NOMINAL * 16 + 313
    down = tracking_logic(code=300, band=3, **slopes)
    at_rail(down, 0, -200 * 16)
    down.clock(1, 1)
    assert down.band == 2 and down.accumulator == model.LAND_DOWN_NOMINAL * 16 - 313
    down = tracking_logic(code=300, band=3, **slopes)
    at_rail(down, 0, 200 * 16)
    down.clock(1, 1)
    assert down.accumulator == model.LAND_DOWN_NOMINAL * 16 + 312

    # each pair and direction takes its own slope, and 0 reloads the table's code
    own = tracking_logic(code=300, band=3, slopes_up=(0, 0, 0, 50, 0, 0, 0), slopes_down=(100,) * 7)
    at_rail(own, model.CODE_MAX, 400 * 16)
    own.clock(0, 1)
    assert own.accumulator == model.LAND_UP_NOMINAL * 16 - 312
    flat = tracking_logic(code=300, band=3, **FLAT)
    at_rail(flat, model.CODE_MAX, 400 * 16)
    flat.clock(0, 1)
    assert flat.code == model.LAND_UP_NOMINAL


def test_landing_learned_at_some_travel_is_stored_at_zero_travel():
    logic = tracking_logic(code=509, band=3, slopes_up=(100,) * 7)
    logic.travel_base -= 150 * 16
    climb_to_hop(logic)
    alternate_through_blanking(logic)
    middle = (logic.swing_end + logic.accumulator) >> 1
    logic.clock(int(not logic.last_early), 1)
    travel = middle - logic.travel_base
    assert 150 * 16 < travel < 155 * 16
    assert logic.land_up[3] == model.code_of(middle + ((100 * travel) >> 10))

    # at the same travel the pair's next hop reloads the middle it learned
    at_rail(logic, model.CODE_MAX, travel)
    logic.band, logic.blank, logic.parked = 3, 0, 0
    logic.clock(0, 1)
    assert logic.band == 4 and abs(logic.accumulator - middle) <= 8


def test_slopes_are_seven_signed_bytes_a_direction():
    params = nominal()
    assert params.slopes_up == model.SLOPE_UP_RESET and params.slopes_down == model.SLOPE_DOWN_RESET
    for value in ((0,) * 6, (128,) + (0,) * 6, (-129,) + (0,) * 6, (1.5,) + (0,) * 6, (True,) + (0,) * 6):
        with pytest.raises(ModelError, match="slopes_up"):
            nominal(slopes_up=value)
    assert nominal(slopes_down=(-128,) * 7).slopes_down == (-128,) * 7


def test_plan_ring_moves_as_the_plan_says():
    base = nominal().table
    tables = model.plan_tables(base)
    hot, cold = tables[125.0], tables[-40.0]
    assert hot.mhz(4, 4, 126) / cold.mhz(4, 4, 126) == pytest.approx(model.PLAN_SPEEDUP_HOT, rel=1e-3)
    ratio = hot.mhz(4, 7, 511) / hot.mhz(4, 4, 511) / (cold.mhz(4, 7, 511) / cold.mhz(4, 4, 511))
    assert ratio == pytest.approx(1.307 / 1.396, rel=1e-3)
    # landings that move as the logic applies the slope give positive slopes, a still ring none
    up, down = model.ring_slopes(nominal(tables=tables), 4)
    assert all(40 < value < 110 for value in up + down)
    up, down = model.ring_slopes(nominal(), 4)
    assert all(abs(value) < 0.5 for value in up + down)


def ramp_first_hop(start, end, slopes, ratio=16, seed=3, cycles=60000):
    """Cold start at one end of a ramp, then the ramp until the first hop: (landed, ring's landing, lock kept)."""
    base = nominal(bias_wait_cycles=10)
    params = nominal(bias_wait_cycles=10, tables=model.plan_tables(base.table), **slopes)
    loop = Loop(params, seed, ratio)
    loop.plant.temperature = start
    assert loop.run_until_lock(1_000_000) is not None
    logic = loop.logic
    up = end < start
    band, kept = logic.band, True
    for cycle in range(cycles):
        temp = start + (end - start) * (cycle + 1) / cycles
        loop.step(temperature=temp)
        kept = kept and bool(logic.lock)
        if logic.band != band or logic.state != model.TRACK:
            break
    assert logic.band == band + (1 if up else -1)
    ring = model.ring_landing(params, logic.trim, band, up, temp)
    for _ in range(2000):
        loop.step(temperature=temp)
        kept = kept and bool(logic.lock) and not logic.lol
    return logic.code, ring, kept


@pytest.mark.parametrize("start, end", [(-40.0, 125.0), (125.0, -40.0)])
def test_first_hop_after_a_165_c_ramp_lands_inside_the_reach(start, end):
    up, down = model.ring_slopes(nominal(tables=model.plan_tables(nominal().table)), 4)
    own = dict(slopes_up=tuple(round(value) for value in up), slopes_down=tuple(round(value) for value in down))
    landed, ring, kept = ramp_first_hop(start, end, own)
    assert abs(landed - ring) <= 3 and kept
    # with every slope at 0 the same hop lands past the reach
    landed, ring, _ = ramp_first_hop(start, end, FLAT)
    assert abs(landed - ring) > 3


# ----------------------------------------------------------------------------
# Tables at three temperatures and the ring after enable
# ----------------------------------------------------------------------------

def moved_points(table, factors):
    trim = table.reference_trim
    return {(band, code): table.mhz(trim, band, code) * factors[band, code]
            for band in (0, 4, 7) for code in (0, model.CODE_MAX)}


def test_table_moved_by_one_factor_scales_everywhere():
    base = nominal().table
    moved = model.table_at(base, moved_points(base, {(b, c): 1.1 for b in (0, 4, 7) for c in (0, 511)}))
    for setting in ((0, 0, 0), (4, 2, 300), (7, 7, 511)):
        assert moved.mhz(*setting) == pytest.approx(1.1 * base.mhz(*setting), rel=1e-9)


def test_table_moved_by_band_interpolates_on_a_log_scale():
    base = nominal().table
    factors = {(0, 0): 1.0, (4, 0): 1.08, (7, 0): 1.14, (0, 511): 1.0, (4, 511): 1.08, (7, 511): 1.14}
    moved = model.table_at(base, moved_points(base, factors))
    assert moved.mhz(4, 2, 0) / base.mhz(4, 2, 0) == pytest.approx(1.08 ** 0.5, rel=1e-9)
    # a code step that grows at 125 C moves code 511 further than code 0
    wider = dict(factors)
    wider[4, 511] = 1.10
    moved = model.table_at(base, moved_points(base, wider))
    assert moved.code_step(4, 4, 200) > base.code_step(4, 4, 200)


def test_table_move_needs_two_bands_at_each_end():
    base = nominal().table
    with pytest.raises(ModelError):
        model.table_at(base, {(4, 0): 500.0, (4, 511): 600.0, (7, 0): 700.0})
    with pytest.raises(ModelError):
        model.table_at(base, {(4, 0): 500.0, (4, 300): 600.0})


def test_parameters_interpolate_between_tables():
    base = nominal().table
    hot = model.table_at(base, moved_points(base, {(b, c): 1.1 for b in (0, 4, 7) for c in (0, 511)}))
    params = nominal(tables={27.0: base, 125.0: hot})
    assert params.mhz(4, 4, 126, 76.0) == pytest.approx(base.mhz(4, 4, 126) * 1.1 ** 0.5, rel=1e-9)
    assert params.mhz(4, 4, 126, -40.0) == pytest.approx(base.mhz(4, 4, 126) * 1.1 ** (-67 / 98), rel=1e-9)
    with pytest.raises(ModelError):
        nominal(tables={27.0: "table"})


def test_tables_read_back_from_figures():
    figures = model.read_figures(FIGURES + bands_text())
    table = Parameters.from_figures(figures).table
    for band in (0, 4, 7):
        for code in (0, 511):
            figures[f"t125c_band_{band}_code_{code}_mhz"] = table.mhz(table.reference_trim, band, code) * 0.9
    read = Parameters.from_figures(figures)
    assert read.mhz(4, 4, 126, 125.0) == pytest.approx(0.9 * read.mhz(4, 4, 126, 27.0), rel=1e-4)


def test_start_up_slows_the_ring_until_it_settles():
    times = np.array([0.0, 1e-6, 2e-6, 3e-6])
    params = nominal(startup=(times, [1e-3, 0.9, 0.999, 1.0]))
    plant = Plant(params, 0, 16)
    final = Plant(nominal(), 0, 16).frequency_hz(4, 4, 126)
    plant.cycles = 25
    assert plant.frequency_hz(4, 4, 126) == pytest.approx(0.4505 * final)
    plant.cycles = 50
    assert plant.frequency_hz(4, 4, 126) == pytest.approx(0.9 * final)
    # reach 3 at 0.0437 % a code is 0.13 %, so the ring is inside from 2 us
    assert modelbench.in_range_time(params, (4, 4, 126)) == pytest.approx(2e-6)
    with pytest.raises(ModelError):
        nominal(startup=([0.0, 1e-6], [1.0]))


def test_lock_time_waits_for_the_ring_to_come_into_range():
    quick = modelbench.lock_time(nominal(), 16, range(2))
    times = np.linspace(0, 12e-6, 121)
    slow = nominal(startup=(times, 1 - 0.01 * np.exp(-times / 3e-6)))
    # 1 % exp(-t / 3 us) falls under the reach's 0.13 % after 6.1 us at fixed codes, while
    # the tracking codes follow its tail and hold the ring in range from lock on
    assert modelbench.in_range_time(slow, (4, 4, 126)) == pytest.approx(6.1e-6, abs=0.11e-6)
    assert quick < 5e-6 and modelbench.lock_time(slow, 16, range(2)) < 5e-6

    # A ring still 2 % off when tracking starts walks the code over the lock window, so lock
    # waits until the ring comes into range instead of rising and falling again.
    fast = nominal(startup=(times, 1 - 0.2 * np.exp(-times / 1.5e-6)))
    assert 5e-6 < modelbench.lock_time(fast, 16, range(1)) < 10e-6


def test_start_factors_from_the_rail_current():
    times, factors = modelbench.start_factors([-1e-7, 0.0, 1e-6], [0.0, 2e-4, 4e-4], 4e-4, 0.5)
    assert times.tolist() == [0.0, 1e-6]
    assert factors == pytest.approx([math.sqrt(0.5), 1.0])
    with pytest.raises(decks.BenchError):
        modelbench.start_factors([0.0], [1.0], 1.0, 0.5)


def test_current_exponent_known_answer():
    class Runs:
        results = {(4, 4, 0): (500.0, 1.0, 0.0), (4, 4, 511): (500.0 * 2 ** 0.6, 2.0, 0.0)}
    assert modelbench.current_exponent(Runs, 4) == pytest.approx(0.6)
    Runs.results[4, 4, 511] = (600.0, 0.5, 0.0)
    with pytest.raises(decks.BenchError):
        modelbench.current_exponent(Runs, 4)


def test_start_up_instances_follow_the_ports():
    netlist = ".subckt weldclk_bias vdd vss en t0 t1 t2 ib_ring ib_dac ib_pulse settle\n.ends\n"
    assert modelbench.instance(netlist, "weldclk_bias", "Xbias") == \
        "Xbias  vdd 0 en t0 t1 t2 ib_ring ib_dac ib_pulse settle  weldclk_bias"
    with pytest.raises(decks.BenchError):
        modelbench.instance(netlist.replace("settle", "trimx"), "weldclk_bias", "Xbias")
    with pytest.raises(decks.BenchError):
        modelbench.instance(netlist, "weldclk_dac", "Xdac")


# ----------------------------------------------------------------------------
# Landing counts and the divider count at lock
# ----------------------------------------------------------------------------

def offset_windows(ratio, seed=3):
    """A cold start with the plan's ring run to tracking, and (reference, bit, window) of its landing counts."""
    loop = Loop(nominal(bias_wait_cycles=10), seed, ratio)
    windows = []
    while loop.logic.state != model.TRACK:
        logic = loop.logic
        if logic.state == model.OFFSET and not logic.filter_wait:
            windows.append((logic.pair_reference, logic.bit, logic.window))
        loop.step()
        assert loop.cycles < 2_000_000
    return loop, windows


@pytest.mark.parametrize("ratio", [8, 12, 16])
def test_landing_search_counts_its_reference_and_last_two_trials_over_512_n(ratio):
    _, windows = offset_windows(ratio)
    fine = model.OFFSET_FINE * ratio
    references = [window for reference, _, window in windows if reference]
    assert references and set(references) == {fine}
    trials = [(bit, window) for reference, bit, window in windows if not reference]
    assert {window for bit, window in trials if bit <= 1} == {fine}
    assert {window for bit, window in trials if bit >= 2} == {model.WINDOW_OFFSET}
    assert sum(1 for bit, _ in trials if bit <= 1) == 2 * len(references)


def test_short_counts_are_compared_with_the_reference_scaled_to_their_window():
    # At N = 12 the reference counts over 6144 cycles, and a trial over 2048 cycles is
    # kept when count x 12 <= 4 x reference: 2048 against 6144 is kept, 2049 is not.
    for count, kept in ((2048, True), (2049, False)):
        logic = model.Logic(nominal(), 12)
        logic.state, logic.search_band, logic.search_code = model.OFFSET, 4, 256
        logic.pair_down, logic.pair_reference, logic.pair_band = True, True, 1
        logic.window = model.OFFSET_FINE * 12
        logic.window_result(6144)
        assert logic.limit == 6144 and logic.window == model.WINDOW_OFFSET and logic.code == 256
        logic.window_result(count)
        assert logic.code == (384 if kept else 128)
    # a last trial is held to the reference itself
    logic.bit, logic.base, logic.code, logic.window = 1, 128, 130, model.OFFSET_FINE * 12
    logic.window_result(6145)
    assert logic.code == 129 and logic.window == model.OFFSET_FINE * 12


@pytest.mark.parametrize("ratio", [8, 16])
def test_calibrated_landings_lie_within_two_edges_of_the_ring(ratio):
    # The search keeps the highest code whose count does not pass the reference's, and
    # either count may be one edge off, 1 / (512 N) of the frequency.
    loop, _ = offset_windows(ratio, seed=5)
    logic, table = loop.logic, loop.plant.params.table
    trim = logic.trim
    edge = 1 / (model.OFFSET_FINE * ratio) / table.code_step(trim, logic.search_band, 256)
    assert edge < 0.6
    codes = range(model.CODE_MAX + 1)
    for band in range(min(logic.search_band + 1, 7)):
        ring = float(np.interp(table.mhz(trim, band, model.CODE_MAX), [table.mhz(trim, band + 1, code) for code in codes],
                               codes))
        assert ring - 1 - 2 * edge <= logic.land_up[band] <= ring + 2 * edge
        ring = float(np.interp(table.mhz(trim, band + 1, 0), [table.mhz(trim, band, code) for code in codes], codes))
        assert ring - 1 - 2 * edge <= logic.land_down[band] <= ring + 2 * edge


def test_divider_count_starts_again_at_locks_rise():
    # Two extra edges in the acquisition would fail the first window once lock is high.
    logic = preset_logic()
    for cycle in range(40):
        logic.clock(cycle % 2, 2 if cycle in (3, 5) else 1)
        if logic.lock:
            break
    assert logic.lock and logic.track_cycle == 0 and logic.track_edges == 0
    for cycle in range(300):
        logic.clock(cycle % 2, 1)
    assert logic.lock and not logic.lol and logic.state == model.TRACK
    # in lock the count still catches two extra edges
    for cycle in range(200):
        logic.clock(cycle % 2, 2 if cycle in (10, 12) else 1)
        if logic.lol:
            break
    assert logic.lol and logic.state == model.TRIM


# ----------------------------------------------------------------------------
# Fixed-seed answers of the model's runs
# ----------------------------------------------------------------------------

def ramped_tables_params():
    times = np.linspace(0, 12e-6, 601)
    return Parameters.nominal(pw=1, tables=model.plan_tables(Parameters.nominal().table),
                              startup=(times, 1 - 0.2 * np.exp(-times / 1.5e-6)), code_lag=5e-9)


def test_model_runs_give_their_recorded_answers():
    # Recorded before the table lookup and the start-up factor were made faster; they must not move.
    params = ramped_tables_params()
    assert modelbench.cold_starts(params, (8, 16), 3) == ([], 0.00475284, 1.1330651721952196)
    assert modelbench.lock_time(params, 16, range(2)) == 7.28e-06
    loop = Loop(params, 7, 16, preset=modelbench.preset(params, 16), record=True)
    for k in range(3000):
        loop.step(temperature=-40 + 165 * k / 3000)
    assert (loop.cycles, loop.plant.phase, sum(loop.trace.error), sum(loop.trace.code)) == (
        2607993, 37824272.720667794, 1.0143661285965795e-07, 586887)


def test_startup_factor_past_the_trajectory_is_its_last_value():
    params = ramped_tables_params()
    times, factors = params.startup
    for time in (0.0, 3.3e-6, times[-2], times[-1], times[-1] + 1e-12, 1.0):
        assert params.startup_factor(time) == float(np.interp(time, times, factors))


def test_table_temperatures_between_and_beyond_the_tables():
    params = ramped_tables_params()
    temps = params._table_temps
    for temp in (-60.0, temps[0], -3.5, temps[1], 99.0, temps[-1], 160.0):
        index = min(max(int(np.searchsorted(temps, temp)), 1), len(temps) - 1)
        low, high = temps[index - 1], temps[index]
        below, above = params.tables[low].mhz(3, 5, 200), params.tables[high].mhz(3, 5, 200)
        assert params.mhz(3, 5, 200, temp) == below * (above / below) ** ((temp - low) / (high - low))
