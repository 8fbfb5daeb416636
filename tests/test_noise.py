# ----------------------------------------------------------------------------
# test_noise.py  known-answer tests of the noise budget arithmetic
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from weldclk import noise

F_OUT = 800e6
PERIOD = 1 / F_OUT


GRID = np.logspace(3, 9, 13)


def white_ring(dbc_at_1mhz, flicker=None, rail=None):
    white = 10 ** (dbc_at_1mhz / 10) * 1e12
    zero = np.zeros(GRID.size)
    return noise.RingNoise(F_OUT, 1.0, 0.0, 1.0, white, GRID,
                           zero if flicker is None else flicker, zero if rail is None else rail)


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------

def test_white_phase_noise_integrates_to_known_jitter():
    # L = A / f^2 with -100 dBc/Hz at 1 MHz: phi^2 = 2 A (1 / 10 kHz - 1 / 25 MHz)
    offsets = np.logspace(3, 9, 31)
    level = -100 - 20 * np.log10(offsets / 1e6)
    expected = math.sqrt(2 * 100 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * F_OUT) * 1e12
    assert expected == pytest.approx(28.13, abs=0.01)
    assert noise.integrated_jitter_ps(offsets, level, F_OUT) == pytest.approx(expected, rel=1e-6)


def test_flat_and_flicker_spectra_integrate_exactly():
    offsets = np.logspace(3, 9, 13)
    flat = np.full(offsets.size, -120.0)
    expected = math.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * math.pi * F_OUT) * 1e12
    assert noise.integrated_jitter_ps(offsets, flat, F_OUT) == pytest.approx(expected, rel=1e-6)

    # L = B / f, -100 dBc/Hz at 1 MHz
    falling = -100 - 10 * np.log10(offsets / 1e6)
    expected = math.sqrt(2 * 1e-4 * math.log(25e6 / 10e3)) / (2 * math.pi * F_OUT) * 1e12
    assert noise.integrated_jitter_ps(offsets, falling, F_OUT) == pytest.approx(expected, rel=1e-6)


def test_jitter_scales_with_the_output_period_and_the_limits():
    offsets = np.logspace(3, 9, 31)
    level = -100 - 20 * np.log10(offsets / 1e6)
    at_800 = noise.integrated_jitter_ps(offsets, level, F_OUT)
    assert noise.integrated_jitter_ps(offsets, level, F_OUT / 2) == pytest.approx(2 * at_800)
    assert noise.integrated_jitter_ps(offsets, level, F_OUT, low=100e3) < 0.35 * at_800


def test_jitter_rejects_bad_input():
    offsets = np.logspace(3, 9, 31)
    level = -100 - 20 * np.log10(offsets / 1e6)
    with pytest.raises(ValueError, match="cover"):
        noise.integrated_jitter_ps(offsets[6:], level[6:], F_OUT)
    with pytest.raises(ValueError, match="cover"):
        noise.integrated_jitter_ps(offsets[:20], level[:20], F_OUT)
    with pytest.raises(ValueError):
        noise.integrated_jitter_ps(offsets, level[:-1], F_OUT)
    with pytest.raises(ValueError):
        noise.integrated_jitter_ps(offsets[::-1], level, F_OUT)
    broken = level.copy()
    broken[7] = math.nan
    with pytest.raises(ValueError):
        noise.integrated_jitter_ps(offsets, broken, F_OUT)
    with pytest.raises(ValueError):
        noise.integrated_jitter_ps(offsets, level, 0)
    with pytest.raises(ValueError):
        noise.integrated_jitter_ps(offsets, ["a"] * offsets.size, F_OUT)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def test_pure_tone_isf_has_known_rms_and_no_dc():
    phases = np.arange(32) / 32
    shuffled = np.random.default_rng(1).permutation(32)
    rms, dc = noise.isf_moments(phases[shuffled], np.cos(2 * math.pi * phases[shuffled]))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=5e-3)
    assert dc == pytest.approx(0.0, abs=1e-12)


def test_isf_with_offset_and_uneven_phases():
    phases = np.sort(np.random.default_rng(2).uniform(0, 1, 200))
    rms, dc = noise.isf_moments(phases, 0.3 + np.cos(2 * math.pi * phases))
    assert dc == pytest.approx(0.3, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01)


def test_isf_rejects_bad_input():
    phases = np.arange(8) / 8
    with pytest.raises(ValueError):
        noise.isf_moments(phases + 0.5, phases)
    with pytest.raises(ValueError):
        noise.isf_moments(phases, phases[:-1])
    with pytest.raises(ValueError, match="same phase"):
        noise.isf_moments([0.1, 0.1, 0.5], [1, 2, 3])
    with pytest.raises(ValueError):
        noise.isf_moments(phases, [math.inf] * 8)


def test_kick_shift_sign_size_and_phase():
    edges = np.arange(40) * PERIOD
    # a kick a quarter period after edge 10 advances every later edge by 2 ps
    kicked = edges.copy()
    kicked[11:] -= 2e-12
    shifts, phases = noise.kick_shifts(kicked, [10.25 * PERIOD])
    assert shifts[0] == pytest.approx(2e-12, rel=1e-6)
    assert phases[0] == pytest.approx(0.25, abs=1e-9)

    # a retarding kick late in the cycle
    kicked = edges.copy()
    kicked[21:] += 1e-12
    shifts, phases = noise.kick_shifts(kicked, [20.9 * PERIOD])
    assert shifts[0] == pytest.approx(-1e-12, rel=1e-6)
    assert phases[0] == pytest.approx(0.9, abs=1e-9)


def test_kick_shift_removes_a_settling_drift():
    # the period shortens by 0.05 ps a cycle, as the ring's bias settles
    count = np.arange(40)
    edges = count * PERIOD - 0.025e-12 * count ** 2
    kicked = edges.copy()
    kicked[21:] -= 1.5e-12
    shifts, phases = noise.kick_shifts(kicked, [edges[20] + 0.4 * PERIOD])
    assert shifts[0] == pytest.approx(1.5e-12, rel=1e-6)
    assert phases[0] == pytest.approx(0.4, abs=1e-3)


def test_kick_at_an_edge_takes_phase_zero():
    edges = np.arange(40) * PERIOD
    kicked = edges.copy()
    kicked[20:] -= 1e-12
    shifts, phases = noise.kick_shifts(kicked, [20 * PERIOD + 2e-12], lead=10e-12)
    assert shifts[0] == pytest.approx(1e-12, rel=1e-6)
    assert phases[0] == pytest.approx(2e-12 / PERIOD, abs=1e-6)


def test_kick_shift_ignores_the_disturbed_edge():
    edges = np.arange(40) * PERIOD
    kicked = edges.copy()
    kicked[11] -= 5e-12
    kicked[12:] -= 1e-12
    shifts, _ = noise.kick_shifts(kicked, [10.5 * PERIOD])
    assert shifts[0] == pytest.approx(1e-12, rel=1e-6)


def test_kick_shift_rejects_kicks_outside_the_edges():
    edges = np.arange(12) * PERIOD
    with pytest.raises(ValueError, match="before"):
        noise.kick_shifts(edges, [1.5 * PERIOD])
    with pytest.raises(ValueError, match="after"):
        noise.kick_shifts(edges, [9.5 * PERIOD])
    with pytest.raises(ValueError, match="increasing"):
        noise.kick_shifts(edges[::-1], [5.5 * PERIOD])


# ----------------------------------------------------------------------------
# Device noise and the ring's phase noise
# ----------------------------------------------------------------------------

def test_node_terms_of_a_constant_and_a_tone_isf():
    # constant sensitivity g: L = g^2 S / (2 (2 pi f)^2) and the flicker part the same with A / f
    g, white, flicker = 2e13, 1e-23, 1e-16
    ones = np.ones(16)
    white_term, flicker_term = noise.node_terms(g * ones, white * ones, flicker * ones)
    assert white_term == pytest.approx(g ** 2 * white / (8 * math.pi ** 2), rel=1e-9)
    assert flicker_term == pytest.approx(g ** 2 * flicker / (8 * math.pi ** 2), rel=1e-9)

    # a pure tone has half the mean square and no mean, so no flicker upconversion
    tone = g * np.cos(2 * math.pi * np.arange(16) / 16)
    white_term, flicker_term = noise.node_terms(tone, white * ones, flicker * ones)
    assert white_term == pytest.approx(g ** 2 * white / (16 * math.pi ** 2), rel=1e-9)
    assert flicker_term == pytest.approx(0.0, abs=1e-12 * white_term)


def test_node_terms_reject_bad_input():
    with pytest.raises(ValueError):
        noise.node_terms([1.0, 2.0], [1.0], [1.0, 1.0])
    with pytest.raises(ValueError):
        noise.node_terms([1.0, 2.0], [-1.0, 1.0], [1.0, 1.0])


def test_free_running_phase_noise_slopes():
    # white alone is -100 dBc/Hz at 1 MHz; the flicker part equals it at 100 kHz
    ring = white_ring(-100, flicker=100 * 1e5 / GRID)
    assert ring.free_running_dbc(1e6) == pytest.approx(10 * math.log10(1e-10 + 1e-11), abs=1e-6)
    assert ring.free_running_dbc(1e5) == pytest.approx(-80 + 10 * math.log10(2), abs=1e-6)
    # between grid points the flicker term follows its power law
    assert ring.free_running_dbc(3e4) == pytest.approx(10 * math.log10(100 / 9e8 + 1e7 / 2.7e13), abs=1e-6)
    parts = ring.source_dbc([1e6])
    assert parts["ring white"][0] == pytest.approx(-100, abs=1e-9)
    assert parts["ring flicker"][0] == pytest.approx(-110, abs=1e-9)


def test_rail_term_adds_to_the_ring():
    ring = white_ring(-100, rail=np.full(GRID.size, 100.0))
    assert ring.free_running_dbc(1e6) == pytest.approx(-100 + 10 * math.log10(2), abs=1e-6)


def test_free_running_rejects_offsets_outside_the_analysis():
    ring = white_ring(-100)
    for offset in (0, 100.0, 1e10, math.nan):
        with pytest.raises(ValueError):
            ring.free_running_dbc(offset)


# ----------------------------------------------------------------------------
# Injection and reference
# ----------------------------------------------------------------------------

def test_injection_corner_matches_the_plan():
    assert noise.injection_corner_hz(0.5, 50e6) == pytest.approx(5.516e6, rel=1e-3)
    assert noise.injection_corner_hz(0.65, 50e6) == pytest.approx(8.354e6, rel=1e-3)
    for beta in (0, 1, 1.2, math.nan):
        with pytest.raises(ValueError):
            noise.injection_corner_hz(beta, 50e6)


def test_locked_ring_noise_is_high_passed():
    ring = white_ring(-100)
    offsets = np.array([1e3, 1e5, 1e9])
    corner = noise.injection_corner_hz(0.6, 50e6)
    parts = noise.locked_dbc(ring, 0.6, 50e6, 16, offsets)
    assert set(parts) == {"ring", "reference"}
    # far below the corner the ring is flat at L(fc) and far above it is free-running
    assert parts["ring"][0] == pytest.approx(-100 - 20 * math.log10(corner / 1e6), abs=0.01)
    assert parts["ring"][2] == pytest.approx(ring.free_running_dbc(1e9), abs=0.01)


def test_reference_noise_is_multiplied_by_n_squared():
    offsets = np.array([1e3, 1e9])
    parts = noise.locked_dbc(white_ring(-100), 0.6, 50e6, 16, offsets)
    crystal = noise.crystal_dbc(offsets)
    assert crystal[0] == pytest.approx(10 * math.log10(1e-13 + 1e-15), abs=1e-9)
    assert parts["reference"][0] == pytest.approx(crystal[0] + 20 * math.log10(16), abs=0.01)
    corner = noise.injection_corner_hz(0.6, 50e6)
    low_pass = 10 * math.log10(corner ** 2 / (1e18 + corner ** 2))
    assert parts["reference"][1] == pytest.approx(crystal[1] + 20 * math.log10(16) + low_pass, abs=0.01)


def test_locked_white_ring_jitter_has_closed_form():
    # int A / (f^2 + fc^2) df = A / fc (atan(f2 / fc) - atan(f1 / fc))
    ring = white_ring(-100)
    offsets = np.logspace(3, 9, 601)
    corner = noise.injection_corner_hz(0.6, 50e6)
    level = noise.locked_dbc(ring, 0.6, 50e6, 16, offsets)["ring"]
    integral = 100 / corner * (math.atan(25e6 / corner) - math.atan(10e3 / corner))
    expected = math.sqrt(2 * integral) / (2 * math.pi * F_OUT) * 1e12
    assert noise.integrated_jitter_ps(offsets, level, F_OUT) == pytest.approx(expected, rel=1e-3)


def test_total_adds_powers():
    assert noise.total_dbc([[-100.0], [-100.0]])[0] == pytest.approx(-100 + 10 * math.log10(2))
    with pytest.raises(ValueError):
        noise.total_dbc([[-100.0], [-100.0, -90.0]])
    with pytest.raises(ValueError):
        noise.total_dbc([])


# ----------------------------------------------------------------------------
# Noise tables from ngspice
# ----------------------------------------------------------------------------

def test_read_noise_table(tmp_path):
    table = tmp_path / "noise.txt"
    table.write_text(" frequency onoise_spectrum\n 1.0e3 2.0e-12\n 1.0e4 1.0e-12\n")
    frequency, density = noise.read_noise(table)
    assert frequency.tolist() == [1e3, 1e4]
    assert density.tolist() == [2e-12, 1e-12]


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n 1.0e3 2.0e-12\n",
                                  " frequency inoise_spectrum\n 1e3 1\n 1e4 1\n",
                                  " frequency onoise_spectrum\n 1e3 1\n 1e4 nan\n",
                                  " frequency onoise_spectrum\n 1e3 1\n 1e4 x\n"])
def test_read_noise_rejects_garbled_tables(tmp_path, text):
    table = tmp_path / "noise.txt"
    table.write_text(text)
    with pytest.raises(noise.BenchError):
        noise.read_noise(table)
    with pytest.raises(noise.BenchError):
        noise.read_noise(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# Injection strength from the phase step
# ----------------------------------------------------------------------------

def stepped_errors(beta, settled=150e-12, start=20e-12, step=25e-12, count=12, first_after=6):
    # a start-up transient and the step's own recovery, both shrinking by 1 - beta a cycle
    cycle = np.arange(count)
    errors = settled + start * (1 - beta) ** cycle
    errors[first_after:] -= step * (1 - beta) ** (cycle[first_after:] - first_after)
    return errors


def test_step_strength_known_beta_and_null():
    from weldclk.phasestep import step_strength
    # the ring drifts 10 ps early a period, so the null lies 10 / beta after the settled error
    beta, null = step_strength(stepped_errors(0.45), 6, -10e-12)
    assert beta == pytest.approx(0.45, abs=1e-9)
    assert null == pytest.approx(150e-12 + 10e-12 / 0.45, abs=1e-15)
    beta, _ = step_strength(stepped_errors(0.9), 6, 0.0)
    assert beta == pytest.approx(0.9, abs=1e-9)


def test_step_strength_rejects_a_ring_that_does_not_recover():
    from weldclk.phasestep import step_strength
    drifting = stepped_errors(0.45)
    drifting[6:] = drifting[6] - 3e-12 * np.arange(6)
    with pytest.raises(noise.BenchError):
        step_strength(drifting, 6, 0.0)
    with pytest.raises(noise.BenchError, match="moved"):
        step_strength(stepped_errors(0.45, step=-25e-12), 6, 0.0)
    with pytest.raises(noise.BenchError):
        step_strength(stepped_errors(0.45)[:9], 6, 0.0)
    broken = stepped_errors(0.45)
    broken[8] = math.nan
    with pytest.raises(noise.BenchError):
        step_strength(broken, 6, 0.0)


def test_kick_places_cover_the_cycle_under_a_period_error():
    # the ring runs up to 0.03 % away from the period the kicks were planned with
    nodes, rails = noise.kick_times(0.0, PERIOD)
    for error in (0.0, 0.0003, -0.0003):
        places = (nodes / (PERIOD * (1 + error))) % 1.0
        gap = np.max(np.diff(np.append(np.sort(places), places.min() + 1)))
        assert gap < 3 / noise.NODE_KICKS
    assert rails.size == noise.RAIL_KICKS and np.all(np.diff(np.append(nodes, rails)) > 4 * PERIOD)


def walked_edges(kicks, moves, count=300):
    """Edges of an even ring, each kick advancing every later edge by its move."""
    edges = np.arange(count) * PERIOD
    for kick, move in zip(kicks, moves):
        edges[edges > kick] -= move
    return edges


def test_rail_kicks_of_alternate_sign_stay_clear_of_the_edges():
    # moves as at tt: 0.5 ps a node kick and 1 ps a fC on the rail
    nodes, rails = noise.kick_times(10 * PERIOD, PERIOD)
    charges = noise.rail_charges()
    assert np.all(np.abs(charges) == noise.RAIL_CHARGE) and abs(np.sum(charges)) < noise.RAIL_CHARGE
    node_moves = np.full(nodes.size, 0.5e-12)
    kicks = np.concatenate([nodes, rails])

    edges = walked_edges(kicks, np.concatenate([node_moves, 1e3 * charges]))
    shifts, places = noise.kick_shifts(edges, rails, lead=noise.KICK_WIDTH / 2)
    assert shifts / charges == pytest.approx(np.full(rails.size, 1e3), rel=1e-6)
    planned = (np.arange(noise.RAIL_KICKS) + 0.5) / noise.RAIL_KICKS
    assert np.all(np.abs(places - planned) < 0.025)
    assert all(np.min(np.abs(edges - kick)) > PERIOD / 32 for kick in rails)

    # of one sign, the same kicks walk the last one onto an edge
    edges = walked_edges(kicks, np.concatenate([node_moves, np.full(rails.size, 1e3 * noise.RAIL_CHARGE)]))
    assert np.min(np.abs(edges - rails[-1])) < noise.KICK_WIDTH / 2


# ----------------------------------------------------------------------------
# Shares by source
# ----------------------------------------------------------------------------

DEVICES = ["frequency", "inoise_spectrum",
           "onoise_m.xring.xm1.msky130_fd_pr__nfet_01v8", "onoise_m.xring.xm1.msky130_fd_pr__nfet_01v8_id",
           "onoise_m.xring.xm1.msky130_fd_pr__nfet_01v8_1overf",
           "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8", "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.id",
           "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.1overf",
           "onoise_m.xheader.xmor1.msky130_fd_pr__pfet_01v8_lvt",
           "onoise_r.xheader.xrfilt.r0", "onoise_r.xheader.xrfilt.r0_thermal",
           "onoise_m.xdac.xu0.msky130_fd_pr__nfet_01v8", "onoise_m.xpulse.xm3.msky130_fd_pr__pfet_01v8",
           "onoise_spectrum"]


def device_columns(scale=1.0):
    """Two frequencies; the devices' densities give powers 1, 4, 9, 16, 25 and 36."""
    parts = {"onoise_m.xring.xm1.msky130_fd_pr__nfet_01v8": 1.0, "onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8": 2.0,
             "onoise_m.xheader.xmor1.msky130_fd_pr__pfet_01v8_lvt": 3.0, "onoise_r.xheader.xrfilt.r0": 4.0,
             "onoise_m.xdac.xu0.msky130_fd_pr__nfet_01v8": 5.0, "onoise_m.xpulse.xm3.msky130_fd_pr__pfet_01v8": 6.0}
    columns = []
    for name in DEVICES:
        if name == "frequency":
            columns.append([1e3, 1e6])
        elif name == "onoise_spectrum":
            columns.append([scale * math.sqrt(91.0)] * 2)
        else:
            columns.append([parts.get(name, 0.5)] * 2)
    return np.array(columns)


def test_device_totals_drop_the_parts():
    assert noise.device_totals(DEVICES) == sorted([
        "m.xbias.xmn1.msky130_fd_pr__nfet_01v8", "m.xdac.xu0.msky130_fd_pr__nfet_01v8",
        "m.xheader.xmor1.msky130_fd_pr__pfet_01v8_lvt", "m.xpulse.xm3.msky130_fd_pr__pfet_01v8",
        "m.xring.xm1.msky130_fd_pr__nfet_01v8", "r.xheader.xrfilt.r0"])


def test_sources_grouped_by_instance():
    assert noise.source_group("m.xring.xm1.msky130_fd_pr__nfet_01v8") == "ring devices"
    assert noise.source_group("m.xbias.xmn1.m") == "bias core"
    assert noise.source_group("m.xheader.xmor1.m") == "header mirrors"
    assert noise.source_group("r.xheader.xrfilt.r0") == "filter resistor"
    assert noise.source_group("m.xdac.xu0.m") == "DAC and idac mirror"
    assert noise.source_group("m.xdiv.xm9.m") == "other blocks"
    with pytest.raises(ValueError):
        noise.source_group("d.xheader.xd1.d0")
    with pytest.raises(ValueError):
        noise.source_group("r2")


def test_grouped_spectra_add_powers_and_check_the_total():
    groups = noise.grouped_spectra(DEVICES, device_columns())
    expected = {"ring devices": 1, "bias core": 4, "header mirrors": 9, "filter resistor": 16,
                "DAC and idac mirror": 25, "other blocks": 36}
    assert {name: float(values[0]) for name, values in groups.items()} == pytest.approx(expected)
    with pytest.raises(ValueError):
        noise.grouped_spectra(DEVICES, device_columns(scale=1.2))
    with pytest.raises(ValueError):
        noise.grouped_spectra(DEVICES[:-1], device_columns()[:-1])


def write_raw(path, names, columns, points=None):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or columns.shape[1]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + columns.T.astype("<f8").tobytes())


def test_read_raw_gives_the_columns(tmp_path):
    columns = device_columns()
    write_raw(tmp_path / "noise.raw", DEVICES, columns)
    names, read = noise.read_raw(tmp_path / "noise.raw")
    assert names == DEVICES and np.array_equal(read, columns)


def test_read_raw_rejects_garbled_files(tmp_path):
    columns = device_columns()
    write_raw(tmp_path / "short.raw", DEVICES, columns, points=3)
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 1\n")
    for name in ("short.raw", "text.raw", "missing.raw"):
        with pytest.raises(noise.BenchError):
            noise.read_raw(tmp_path / name)


def test_shares_at_one_megahertz():
    # ring white 1e3 Hz is -90 dBc/Hz at 1 MHz, the bias's 1e2 Hz on the rail -100
    zero = np.zeros(GRID.size)
    ring = noise.RingNoise(F_OUT, 1.0, 0.0, 1.0, 1e3, GRID, zero, np.full(GRID.size, 110.0),
                           rail_groups={"ring devices": np.full(GRID.size, 10.0), "bias core": np.full(GRID.size, 100.0)})
    shares = ring.shares_dbc(1e6)
    assert shares["ring devices"] == pytest.approx(10 * math.log10(1010 / 1e12))
    assert shares["bias core"] == pytest.approx(-100.0)
    locked = noise.locked_sources_dbc(ring, 0.6, 50e6, 16, np.array([1e9]))
    assert set(locked) == {"ring devices", "bias core", "reference"}
    assert locked["bias core"][0] == pytest.approx(-100 - 60, abs=0.01)
    # without the rail's split the whole rail is one source
    plain = white_ring(-90, rail=np.full(GRID.size, 100.0))
    assert plain.shares_dbc(1e6) == pytest.approx({"ring devices": -90.0, "rail": -100.0})


# ----------------------------------------------------------------------------
# Gate filter resistor's body
# ----------------------------------------------------------------------------

def test_body_factor_scales_the_heads_by_resistance():
    # heads of 175 ohm at 27 C, resistor of 4.4 Mohm
    heads = 4 * noise.BOLTZMANN * 300.15 * 175.0
    assert noise.body_factor(4.4e6, heads, 27.0) == pytest.approx(4.4e6 / 175.0, rel=1e-9)
    # the same density is a smaller resistance at 125 C
    assert noise.body_factor(4.4e6, heads, 125.0) == pytest.approx(4.4e6 / 175.0 * 398.15 / 300.15, rel=1e-9)


@pytest.mark.parametrize("ohms, heads", [(100.0, 1e-15), (-1.0, 1e-18), (4.4e6, 0.0), (math.nan, 1e-18)])
def test_body_factor_rejects_bad_input(ohms, heads):
    with pytest.raises(ValueError):
        noise.body_factor(ohms, heads, 27.0)


def test_filter_instance_and_header_temperature():
    text = ("XMIR1  hir  ib_ring  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=48  l=1\n"
            "XRF   ib_ring  gate  vdd  sky130_fd_pr__res_xhigh_po_0p35  l=600  $ over an n-well\n")
    assert noise.filter_instance(text) == ("sky130_fd_pr__res_xhigh_po_0p35", "l=600")
    with pytest.raises(noise.BenchError, match="XRF"):
        noise.filter_instance(text.splitlines()[0])
    with pytest.raises(noise.BenchError, match="XRF"):
        noise.filter_instance(text + text)
    assert noise.header_temperature("* corner\n.temp -40\n.param vdd=1.8\n") == -40.0
    with pytest.raises(noise.BenchError, match="temp"):
        noise.header_temperature("* corner\n.param vdd=1.8\n")
