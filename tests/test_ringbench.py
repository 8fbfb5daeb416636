# ----------------------------------------------------------------------------
# test_ringbench.py  known-answer tests of the ring bench arithmetic
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

from weldclk import ringbench

STEP = 1.12
FINE = 1.25


def plan_table(first=350.0, step=STEP, fine=FINE):
    lowest = [first * step ** band for band in range(8)]
    highest = [low * fine for low in lowest]
    return lowest, highest


# ----------------------------------------------------------------------------
# Measure parsing
# ----------------------------------------------------------------------------

def test_read_measure_known_value():
    text = "No. of Data Rows : 3008\ntfirst              =  1.112520e-08\ntlast = 3.048395e-08\n"
    assert ringbench.read_measure(text, "tfirst") == pytest.approx(1.11252e-08)
    assert ringbench.read_measure(text, "tlast") == pytest.approx(3.048395e-08)


def test_read_measure_missing_line_raises():
    with pytest.raises(ValueError, match="no measure"):
        ringbench.read_measure("No. of Data Rows : 3008\nNote: Simulation executed\n", "tfirst")


def test_read_measure_failed_raises():
    text = "tfirst = 1.1e-08\n meas tran tlast when v(tapp)=0.9 rise=14 failed!\n"
    with pytest.raises(ValueError, match="failed"):
        ringbench.read_measure(text, "tlast")


def test_read_measure_garbled_raises():
    with pytest.raises(ValueError):
        ringbench.read_measure("tfirst = 1.1e-0x8\n", "tfirst")
    with pytest.raises(ValueError):
        ringbench.read_measure("tfirst = nan\n", "tfirst")


def test_simulation_errors_keep_real_errors_only():
    text = "Error: measure  tlast  when(WHEN) : out of interval\nError: &tlast: no such variable.\n"
    assert ringbench._simulation_errors(text) == []
    assert ringbench._simulation_errors(text + "Error: unknown subckt: xring\n")


# ----------------------------------------------------------------------------
# Frequency from edges
# ----------------------------------------------------------------------------

def test_frequency_from_edges_known_answer():
    # eight periods of 1.25 ns are 800 MHz, not 400 or 1600
    assert ringbench.frequency_from_edges(10e-9, 20e-9, 8) == pytest.approx(800.0)


def test_frequency_from_edges_swapped_raises():
    with pytest.raises(ValueError, match="order"):
        ringbench.frequency_from_edges(20e-9, 10e-9, 8)


# ----------------------------------------------------------------------------
# Trim choice and search
# ----------------------------------------------------------------------------

def test_choose_trim_nearest_on_log_scale():
    # 520 is 8.5 % below 566 and 610 is 7.5 % above, so trim 5 wins
    assert ringbench.choose_trim({4: 520.0, 5: 610.0}) == 5
    assert ringbench.choose_trim({4: 530.0, 5: 640.0}) == 4


def test_choose_trim_ignores_dictionary_order():
    assert ringbench.choose_trim({5: 610.0, 4: 520.0}) == 5
    assert ringbench.choose_trim({5: 640.0, 4: 530.0}) == 4


def test_choose_trim_rejects_falling_or_bad_frequency():
    with pytest.raises(ValueError, match="does not rise"):
        ringbench.choose_trim({4: 610.0, 5: 520.0})
    with pytest.raises(ValueError):
        ringbench.choose_trim({4: float("nan")})
    with pytest.raises(ValueError):
        ringbench.choose_trim({})
    with pytest.raises(ValueError):
        ringbench.choose_trim({8: 600.0})


def test_next_trim_walks_towards_target():
    assert ringbench.next_trim({}) == 4
    assert ringbench.next_trim({4: 450.0}) == 5
    assert ringbench.next_trim({4: 700.0}) == 3
    assert ringbench.next_trim({4: 450.0, 5: 530.0}) == 6
    assert ringbench.next_trim({4: 530.0, 5: 620.0}) is None


def test_next_trim_stops_at_the_ends():
    assert ringbench.next_trim({trim: 100.0 + trim for trim in range(8)}) is None
    assert ringbench.next_trim({0: 900.0}) is None


def test_search_finds_the_nearest_trim():
    centres = {trim: 566.0 * 1.17 ** (trim - 2.4) for trim in range(8)}
    measured = {}
    trim = ringbench.next_trim(measured)
    while trim is not None:
        measured[trim] = centres[trim]
        trim = ringbench.next_trim(measured)
    assert ringbench.choose_trim(measured) == 2
    assert len(measured) <= 4


# ----------------------------------------------------------------------------
# Run sizing
# ----------------------------------------------------------------------------

def test_estimate_without_runs_is_the_wide_first_guess():
    assert ringbench.estimate_frequency({}, (4, 4, 126)) == (ringbench.FIRST_GUESS_MHZ, ringbench.FIRST_SPREAD)


def test_estimate_falls_back_to_the_plan_step():
    guess, spread = ringbench.estimate_frequency({(4, 4, 126): 600.0}, (3, 4, 126))
    assert guess == pytest.approx(600.0 / ringbench.TRIM_STEP)
    assert spread == ringbench.PLAN_SPREAD


def test_estimate_uses_a_measured_trim_ratio():
    # 600 to 500 MHz a trim down, so the next trim down is 416.7 MHz, not 500 or 720
    guess, spread = ringbench.estimate_frequency({(4, 4, 126): 600.0, (3, 4, 126): 500.0}, (2, 4, 126))
    assert guess == pytest.approx(500.0 * 500.0 / 600.0)
    assert spread == ringbench.MEASURED_SPREAD


def test_estimate_takes_the_nearest_band_pair_in_either_order():
    # steps of 1.1 from band 0 to 1 and 1.2 from band 1 to 2: band 3 follows the later step
    runs = [((2, 0, 0), 300.0), ((2, 1, 0), 330.0), ((2, 2, 0), 396.0)]
    for order in (runs, runs[::-1]):
        guess, spread = ringbench.estimate_frequency(dict(order), (2, 3, 0))
        assert guess == pytest.approx(396.0 * 1.2)
        assert spread == ringbench.MEASURED_SPREAD


def test_estimate_interpolates_the_code_on_a_log_scale():
    runs = {(2, 5, 0): 600.0, (2, 5, 511): 750.0, (2, 6, 0): 660.0}
    guess, _ = ringbench.estimate_frequency(runs, (2, 5, 300))
    assert guess == pytest.approx(600.0 * 1.25 ** (300 / 511))
    # band 6 at code 511 borrows band 5's code range
    guess, spread = ringbench.estimate_frequency(runs, (2, 6, 511))
    assert guess == pytest.approx(660.0 * 1.25)
    assert spread == ringbench.MEASURED_SPREAD


def test_estimate_rejects_a_bad_run():
    with pytest.raises(ValueError, match="no valid frequency"):
        ringbench.estimate_frequency({(4, 4, 126): math.nan}, (3, 4, 126))
    with pytest.raises(ValueError, match="no valid frequency"):
        ringbench.estimate_frequency({(4, 4, 126): -560.0}, (3, 4, 126))


def test_deck_is_sized_for_the_spread(tmp_path):
    # 50 steps a cycle at 525 MHz and 14 cycles at 476.2 MHz after the first nanosecond
    text = ringbench.deck_text(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice", 4, 4, 126, 500.0,
                               spread=1.05)
    step = float(re.search(r"\.param tstep = (\S+)", text)[1])
    stop = float(re.search(r"\.param tstop = (\S+)", text)[1])
    assert step == pytest.approx(1 / (525e6 * 50), rel=1e-3)
    assert stop == pytest.approx(1e-9 + 14 / 476.19e6, rel=1e-3)
    assert f"rise={ringbench.SETTLE_CYCLES + ringbench.MEASURE_CYCLES}" in text
    with pytest.raises(ValueError, match="sized"):
        ringbench.deck_text(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice", 4, 4, 126, 500.0,
                            spread=0.9)


def _ngspice_output(frequency_hz, step):
    period = 1 / frequency_hz
    first = 1e-9 + ringbench.SETTLE_CYCLES * period
    last = first + ringbench.MEASURE_CYCLES * period
    return (f"tfirst = {first:.6e}\ntlast = {last:.6e}\nring_supply = -5e-4\nmargin_xmor2 = 0.4\n"
            f"margin_xmod2 = 0.5\nheader_current = 5e-4\nsupply_v = 1.8\nstep_s = {step:.6g}\n")


def _fake_bench(tmp_path, monkeypatch, frequency_hz):
    """Bench whose ngspice runs report a ring at frequency_hz, or too few edges if the run stops short."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    library = tmp_path / ringbench.KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n.subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    decks = []

    def run(command, cwd, capture_output, text):
        deck = (Path(cwd) / command[-1]).read_text()
        step = float(re.search(r"\.param tstep = (\S+)", deck)[1])
        stop = float(re.search(r"\.param tstop = (\S+)", deck)[1])
        decks.append((step, stop))
        output = _ngspice_output(frequency_hz, step)
        if stop < 1e-9 + (ringbench.SETTLE_CYCLES + ringbench.MEASURE_CYCLES) / frequency_hz:
            output = output.replace("tlast = ", "meas tran tlast when v(tapp)=0.9 rise=14 failed!\nx = ")
        return subprocess.CompletedProcess(command, 0, output, "")

    monkeypatch.setattr(ringbench.subprocess, "run", run)
    return ringbench.Bench(tmp_path / "runs", header, netlist), decks


def test_bench_reruns_lower_when_the_ring_is_slow(tmp_path, monkeypatch):
    # 400 MHz lies under the first run's 523 MHz, so a second run lower down is needed
    bench, decks = _fake_bench(tmp_path, monkeypatch, 400e6)
    assert bench.frequency_mhz(4, 4, 126) == pytest.approx(400.0)
    assert len(decks) == 2
    assert decks[1][1] > decks[0][1]


def test_bench_reruns_finer_when_the_ring_is_fast(tmp_path, monkeypatch):
    # 1000 MHz lies over the first run's 884 MHz, so its step is too coarse for 50 steps a cycle
    bench, decks = _fake_bench(tmp_path, monkeypatch, 1000e6)
    assert bench.frequency_mhz(4, 4, 126) == pytest.approx(1000.0)
    assert len(decks) == 2
    assert 1 / (1000e6 * decks[1][0]) >= ringbench.STEPS_PER_CYCLE


def test_bench_keeps_one_run_inside_the_spread(tmp_path, monkeypatch):
    bench, decks = _fake_bench(tmp_path, monkeypatch, 700e6)
    assert bench.frequency_mhz(4, 4, 126) == pytest.approx(700.0)
    assert bench.frequency_mhz(4, 4, 126) == pytest.approx(700.0)
    assert len(decks) == 1


# ----------------------------------------------------------------------------
# Overlap and code step
# ----------------------------------------------------------------------------

def test_overlap_of_the_plan():
    lowest, highest = plan_table()
    assert ringbench.overlap_min_pct(lowest, highest) == pytest.approx(100 * (FINE / STEP - 1))


def test_overlap_picks_the_worst_pair_in_either_order():
    lowest, highest = plan_table()
    narrow = list(highest)
    narrow[2] = lowest[3] * 1.03
    assert ringbench.overlap_min_pct(lowest, narrow) == pytest.approx(3.0)
    narrow = list(highest)
    narrow[5] = lowest[6] * 1.03
    narrow[1] = lowest[2] * 1.08
    assert ringbench.overlap_min_pct(lowest, narrow) == pytest.approx(3.0)


def test_overlap_is_negative_for_a_gap():
    lowest, highest = plan_table(fine=1.05)
    assert ringbench.overlap_min_pct(lowest, highest) == pytest.approx(100 * (1.05 / STEP - 1))
    assert ringbench.overlap_min_pct(lowest, highest) < 0


def test_lsb_of_the_plan():
    lowest, highest = plan_table()
    # 1.25 over 511 codes is 0.0437 % a code
    assert ringbench.lsb_max_pct(lowest, highest) == pytest.approx(100 * (FINE ** (1 / 511) - 1))
    assert ringbench.lsb_max_pct(lowest, highest) == pytest.approx(0.04368, rel=1e-3)


def test_lsb_picks_the_widest_band_in_either_order():
    lowest, highest = plan_table()
    wide = list(highest)
    wide[0] = lowest[0] * 1.5
    assert ringbench.lsb_max_pct(lowest, wide) == pytest.approx(100 * (1.5 ** (1 / 511) - 1))
    wide = list(highest)
    wide[7] = lowest[7] * 1.5
    wide[3] = lowest[3] * 1.4
    assert ringbench.lsb_max_pct(lowest, wide) == pytest.approx(100 * (1.5 ** (1 / 511) - 1))


def test_band_table_rejects_bad_input():
    lowest, highest = plan_table()
    with pytest.raises(ValueError):
        ringbench.overlap_min_pct(lowest[:7], highest)
    with pytest.raises(ValueError):
        ringbench.lsb_max_pct(highest, lowest)
    broken = list(lowest)
    broken[4] = math.nan
    with pytest.raises(ValueError):
        ringbench.overlap_min_pct(broken, highest)


# ----------------------------------------------------------------------------
# Control bits
# ----------------------------------------------------------------------------

def test_band_bits_are_a_thermometer():
    assert ringbench.band_bits(0) == [1] * 7
    assert ringbench.band_bits(7) == [0] * 7
    assert ringbench.band_bits(4) == [0, 0, 0, 0, 1, 1, 1]


def test_code_bits_split_fine_and_sub_lsb():
    fine, sub = ringbench.code_bits(126)
    # 126 = 0b001111110: d5..d0 = 001111, s2..s0 = 110
    assert fine == [1, 1, 1, 1, 0, 0]
    assert sub == [0, 1, 1]
    with pytest.raises(ValueError):
        ringbench.code_bits(512)


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------

def test_kpush_from_two_points():
    # 760 MHz at 1.71 V and 840 MHz at 1.89 V are 444 MHz/V, in either order
    assert ringbench.kpush_mhz_per_v((1.71, 760.0), (1.89, 840.0)) == pytest.approx(444.44, abs=0.01)
    assert ringbench.kpush_mhz_per_v((1.89, 840.0), (1.71, 760.0)) == pytest.approx(444.44, abs=0.01)
    assert ringbench.kpush_mhz_per_v((1.71, 840.0), (1.89, 760.0)) == pytest.approx(-444.44, abs=0.01)


def test_kpush_rejects_bad_points():
    with pytest.raises(ValueError, match="both runs"):
        ringbench.kpush_mhz_per_v((1.8, 760.0), (1.8, 840.0))
    with pytest.raises(ValueError):
        ringbench.kpush_mhz_per_v((1.71, math.nan), (1.89, 840.0))
    with pytest.raises(ValueError):
        ringbench.kpush_mhz_per_v((1.71,), (1.89, 840.0))
    with pytest.raises(ValueError):
        ringbench.kpush_mhz_per_v(("x", 760.0), (1.89, 840.0))
    with pytest.raises(ValueError):
        ringbench.kpush_mhz_per_v((1.71, -760.0), (1.89, 840.0))


def test_push_setting_lands_on_the_target():
    lowest, highest = plan_table()
    band, code = ringbench.push_setting(lowest, highest)
    frequency = lowest[band] * (highest[band] / lowest[band]) ** (code / 511)
    assert frequency == pytest.approx(800.0, rel=0.001)
    # bands 6 and 7 both reach 800 MHz, at 0.66 and 0.15 of their code range
    assert band == 6
    assert code == round(511 * math.log(800 / lowest[6]) / math.log(FINE))


def test_push_setting_rejects_an_unreached_target():
    lowest, highest = plan_table(first=100.0)
    with pytest.raises(ValueError, match="no band"):
        ringbench.push_setting(lowest, highest)


def test_corner_supply_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss temp=125\n.param mismatch_factor=1\n.temp 125\n.param vdd=1.71\n")
    assert ringbench.corner_supply(header) == pytest.approx(1.71)
    header.write_text(".temp 125\n")
    with pytest.raises(ValueError, match="no vdd"):
        ringbench.corner_supply(header)
    header.write_text(".param vdd={supply}\n")
    with pytest.raises(ValueError):
        ringbench.corner_supply(header)


# ----------------------------------------------------------------------------
# Headroom setting
# ----------------------------------------------------------------------------

def test_headroom_candidates_rise_in_current():
    # code 511 of the same trim first, then each higher trim at the same code and at 511
    assert ringbench.headroom_candidates(3, 7, 256) == [(3, 7, 511), (4, 7, 256), (4, 7, 511), (5, 7, 256),
                                                        (5, 7, 511), (6, 7, 256), (6, 7, 511), (7, 7, 256),
                                                        (7, 7, 511)]
    assert ringbench.headroom_candidates(6, 5, 511) == [(7, 5, 511)]
    assert ringbench.headroom_candidates(7, 6, 511) == []


def test_headroom_candidates_reject_a_bad_setting():
    with pytest.raises(ValueError):
        ringbench.headroom_candidates(8, 7, 256)
    with pytest.raises(ValueError):
        ringbench.headroom_candidates(3, 7, 512)
    with pytest.raises(ValueError):
        ringbench.headroom_candidates(3, -1, 256)


def test_current_ratio_known_answer_and_order():
    # 612 uA against 510 uA is a fifth more, and the other way round a sixth less
    assert ringbench.current_ratio(612.0, 510.0) == pytest.approx(1.2)
    assert ringbench.current_ratio(510.0, 612.0) == pytest.approx(1 / 1.2)


def test_current_ratio_rejects_bad_currents():
    with pytest.raises(ValueError):
        ringbench.current_ratio(612.0, 0.0)
    with pytest.raises(ValueError):
        ringbench.current_ratio(-612.0, 510.0)
    with pytest.raises(ValueError):
        ringbench.current_ratio(math.nan, 510.0)
    with pytest.raises(ValueError):
        ringbench.current_ratio("612", 510.0)


def test_header_margin_lines_measure_every_output_device():
    saves, measures = ringbench.header_margin_lines()
    for device in ringbench.HEADER_DEVICES:
        assert any(f"xheader.{device}." in name and name.endswith("[id]") for name in saves)
        assert any(line.startswith(f"meas tran margin_{device} min") for line in measures)
    summed = next(line for line in measures if line.startswith("let header_id"))
    assert summed.count("abs(") == len(ringbench.HEADER_DEVICES)
    assert any(line.startswith("meas tran header_current avg header_id") for line in measures)


def test_bracket_code_known_answer():
    # 1.2 x 579.8 uA lies 55.6 % of the way from code 365 at 664.5 uA to code 511 at 720.7 uA
    assert ringbench.bracket_code((365, 664.5), (511, 720.7), 1.2 * 579.8) == 447
    assert ringbench.bracket_code((0, 500.0), (511, 600.0), 600.0) == 511
    assert ringbench.bracket_code((100, 500.0), (101, 600.0), 500.5) == 101


def test_bracket_code_rejects_bad_brackets():
    with pytest.raises(ValueError, match="inside"):
        ringbench.bracket_code((365, 664.5), (511, 720.7), 650.0)
    with pytest.raises(ValueError, match="inside"):
        ringbench.bracket_code((365, 664.5), (511, 720.7), 721.0)
    with pytest.raises(ValueError, match="order"):
        ringbench.bracket_code((511, 664.5), (365, 720.7), 700.0)
    with pytest.raises(ValueError):
        ringbench.bracket_code((365, math.nan), (511, 720.7), 700.0)
    with pytest.raises(ValueError):
        ringbench.bracket_code((365, 664.5), (512, 720.7), 700.0)
    with pytest.raises(ValueError):
        ringbench.bracket_code((365, 664.5), None, 700.0)


class _StubBench(ringbench.Bench):
    """Bench whose runs at the low supply take their header current from a function of trim and code."""

    def __init__(self, current, vdd=1.8):
        self.vdd = vdd
        self.results = {}
        self.supplies = {}
        self.current = current
        self.runs = []

    def frequency_mhz(self, trim, band, code, vdd=None):
        self.runs.append((trim, band, code))
        current = self.current(trim, code)
        self.supplies[trim, band, code, vdd] = (2 * current, 1.0, 100.0 + code / 10, current)
        return 2 * current


def test_headroom_takes_code_0_of_a_trim_step_that_passes():
    # 100 uA a trim and 0.1 uA a code: 1.2 x 325.6 uA is passed by trim 4 at code 0 (400 uA)
    bench = _StubBench(lambda trim, code: 100.0 * trim + 0.1 * code)
    found = bench.headroom(3, 7, 256)
    assert found["setting"] == (4, 7, 0)
    assert found["current_ratio"] == pytest.approx(400.0 / 325.6)
    assert found["margin_mv"] == pytest.approx(100.0)
    assert bench.runs == [(3, 7, 256), (3, 7, 511), (4, 7, 256), (4, 7, 0)]


def test_headroom_interpolates_after_a_trim_step():
    # 0.2 uA a code: 1.2 x 351.2 uA = 421.44 uA is reached at trim 4 code 108 (421.6 uA)
    bench = _StubBench(lambda trim, code: 100.0 * trim + 0.2 * code)
    found = bench.headroom(3, 7, 256)
    assert found["setting"] == (4, 7, 108)
    assert found["current_ratio"] == pytest.approx(421.6 / 351.2)
    assert found["frequency_mhz"] == pytest.approx(843.2)
    assert found["margin_mv"] == pytest.approx(110.8)
    assert len(bench.runs) == 5


def test_headroom_interpolates_inside_the_same_trim():
    # 1 uA a code from 401 uA at code 101: 481.2 uA is first reached at code 182, not at the ladder's 511
    bench = _StubBench(lambda trim, code: 100.0 * trim + code)
    found = bench.headroom(3, 7, 101)
    assert found["setting"] == (3, 7, 182)
    assert found["current_ratio"] == pytest.approx(482.0 / 401.0)
    assert bench.runs == [(3, 7, 101), (3, 7, 511), (3, 7, 182)]


def test_headroom_steps_up_when_the_current_bends_upwards():
    # a straight line between codes 0 and 511 falls short, and the third try reaches code 390
    bench = _StubBench(lambda trim, code: 500.0 + 100.0 * trim + 150.0 * (code / 511) ** 1.5)
    found = bench.headroom(0, 4, 0)
    assert found["setting"] == (0, 4, 390)
    assert found["current_ratio"] >= 1.2
    assert bench.current(0, 389) < 600.0
    assert len(bench.runs) == 2 + ringbench.REFINE_RUNS


def test_headroom_keeps_the_ladder_setting_when_the_tries_run_out():
    bench = _StubBench(lambda trim, code: 500.0 + 100.0 * trim + 150.0 * (code / 511) ** 8)
    found = bench.headroom(0, 4, 0)
    assert found["setting"] == (0, 4, 511)
    assert found["current_ratio"] == pytest.approx(1.3)
    assert len(bench.runs) == 2 + ringbench.REFINE_RUNS


def test_headroom_fails_when_no_setting_carries_enough():
    bench = _StubBench(lambda trim, code: 500.0 + 90.0 * code / 511)
    with pytest.raises(RuntimeError, match="carries"):
        bench.headroom(7, 7, 256)


def test_deck_holds_the_header_bypass_and_keeps_the_bias_tracking(tmp_path):
    text = ringbench.deck_text(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice", 4, 4, 126, 560.0)
    assert "Xheader  vring  0  ib_ring  idac  one  rail" in text
    assert "ib_ring  ib_dac  ib_pulse  zero  weldclk_bias" in text
    assert "header_current avg header_id" in text
    text = ringbench.deck_text(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice", 4, 4, 126, 560.0,
                               header_settle="zero")
    assert "Xheader  vring  0  ib_ring  idac  zero  rail" in text
    with pytest.raises(ValueError, match="settle"):
        ringbench.deck_text(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "k.spice", 4, 4, 126, 560.0,
                            header_settle="high")
