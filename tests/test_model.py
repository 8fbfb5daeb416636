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
    # 100 + 32 cycles, and about 20 more while the first run of equal decisions turns
    assert 132 <= loop.run_until_lock(1000) <= 160


def test_lock_from_a_random_phase_waits_for_the_error_to_decay():
    params = nominal(bias_wait_cycles=100)
    codes, push = on_frequency(params, 16)
    times = []
    for seed in range(8):
        loop = Loop(params, seed, 16, preset=codes)
        loop.plant.push(push)
        times.append(loop.run_until_lock(1000))
    assert all(132 <= cycles < 250 for cycles in times)


def test_lock_time_helper_counts_the_bias_wait():
    short = modelbench.lock_time(nominal(bias_wait_cycles=100), 16, range(4))
    long = modelbench.lock_time(nominal(bias_wait_cycles=200), 16, range(4))
    assert long - short == pytest.approx(100 * T_REF)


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
    # half a code a decision against 16 codes: 0.287 x 25 M / 16 = 448 kHz at -3 dB
    params = nominal()
    assert modelbench.tracking_bandwidth(params, 16, 16) == (pytest.approx(448e3, rel=0.1), [])
    whole = dataclasses.replace(params, track_shift=0)
    assert modelbench.tracking_bandwidth(whole, 16, 16)[0] == pytest.approx(896e3, rel=0.1)


def test_supply_jitter_with_the_code_held():
    # 5 mV peak at 0.25 /V drifts 25 ps a period; beta 0.5 gives 2 x 25 / 0.5 = 100 ps
    params = nominal(beta={1: 0.5}, track_shift=3)
    value = modelbench.supply_jitter(params, 16, 10e-3, 1e6)
    assert value == pytest.approx(100e-12, rel=0.15)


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
    # the band-offset calibration takes 20 windows of 2048 or 4096 cycles a band pair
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
    params = nominal(hold=True)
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

    # 0.4 % slow is about 8 codes, which tracking follows with lock kept
    loop.plant.push(-4e-3)
    for _ in range(100):
        loop.step()
        locks.append(loop.logic.lock)
    assert all(locks) and loop.logic.code > codes[2] + 5


def test_ring_pushed_out_of_the_injection_range_loses_lock():
    params = nominal()
    codes, push = on_frequency(params, 16)
    loop = Loop(params, 7, 16, preset=codes)
    loop.plant.push(push)
    loop.run_until_lock(2000)
    loop.plant.push(0.03)
    for _ in range((model.RANGE_CODES << params.track_shift) + 10):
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

def test_hold_mean_starts_again_after_a_band_hop():
    logic = model.Logic(nominal(), 16)
    logic.start(preset=(3, 3, 500))
    logic.settled()
    for cycle in range(40):
        logic.clock(cycle % 2, 1)
    assert logic.lock

    # Codes climb one every four decisions, hop up near the start of the mean
    # and go on climbing in band 4.
    logic.hold = True
    hop, cycle = None, 0
    while not logic.parked and cycle < 300:
        logic.clock(int(cycle % 4 == 3), 1)
        cycle += 1
        if hop is None and logic.band == 4:
            hop, landed = cycle, logic.code
    assert logic.parked and logic.lock and logic.band == 4
    assert cycle - hop >= 64
    assert landed < logic.code < landed + 20


def test_ring_held_fast_in_hold_loses_lock():
    # S2: the park ends after 16 equal decisions, and no park starts during the run
    logic = model.Logic(nominal(hold=True), 16)
    logic.start(preset=(3, 3, 300))
    logic.settled()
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
    assert decision == model.HOLD_RUN + (model.RANGE_CODES << logic.track_shift)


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
