# ----------------------------------------------------------------------------
# test_plots.py  plots from model bench runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from weldclk import model, plots


def write_run(folder, table, noise=True):
    folder.mkdir(parents=True)
    lines = [f"table_reference_trim = {table.reference_trim}   ring bench",
             "ftl_wander_rms_ps = 6.5   model"]
    lines += [f"trim_{trim}_centre_mhz = {value:.2f}   ring bench" for trim, value in table.trim_mhz.items()]
    for band in model.BANDS:
        lines.append(f"band_{band}_code_0_mhz = {table.band_low_mhz[band]:.2f}   ring bench")
        lines.append(f"band_{band}_code_{model.CODE_MAX}_mhz = {table.band_high_mhz[band]:.2f}   ring bench")
    lines += [f"band_4_code_{code}_mhz = {value:.2f}   ring bench" for code, value in table.fine_mhz.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    if noise:
        offsets = np.logspace(4, 7.4, 20)
        ring = -90 - 20 * np.log10(offsets / 1e6)
        np.savetxt(folder / plots.NOISE_FILE, np.column_stack([offsets, ring, ring - 12, ring - 10, ring + 0.4]),
                   header="written by a test\noffset_hz ring_dbc_per_hz bias_dbc_per_hz reference_dbc_per_hz "
                          "total_dbc_per_hz")


def test_plots_written_for_three_corners(tmp_path):
    table = model.Parameters.nominal().table
    for corner in plots.CORNERS:
        write_run(tmp_path / "runs" / corner, table)
    plots.main([str(tmp_path / "runs"), "--name", "test run", "--out", str(tmp_path / "out")])
    for name in ("tuning_curves.png", "phase_noise.png"):
        assert (tmp_path / "out" / name).stat().st_size > 1000


def test_ring_table_read_back_from_the_log(tmp_path):
    table = model.Parameters.nominal().table
    write_run(tmp_path / "tt", table)
    read = plots.ring_table(plots.corner_figures(tmp_path / "tt"))
    assert read.mhz(4, 3, 200) == pytest.approx(table.mhz(4, 3, 200), rel=1e-4)


def test_missing_corner_fails(tmp_path):
    table = model.Parameters.nominal().table
    write_run(tmp_path / "runs" / "tt", table)
    with pytest.raises(FileNotFoundError):
        plots.main([str(tmp_path / "runs"), "--name", "x", "--out", str(tmp_path / "out")])


def test_missing_spectra_fail(tmp_path):
    table = model.Parameters.nominal().table
    for corner in plots.CORNERS:
        write_run(tmp_path / "runs" / corner, table, noise=corner != "ff")
    with pytest.raises(OSError):
        plots.main([str(tmp_path / "runs"), "--name", "x", "--out", str(tmp_path / "out")])


def test_noise_table_gives_one_line_a_source(tmp_path):
    table = model.Parameters.nominal().table
    write_run(tmp_path / "tt", table)
    offsets, sources = plots.read_noise(tmp_path / "tt" / plots.NOISE_FILE)
    assert list(sources) == ["ring", "bias", "reference", "total"]
    assert sources["bias"][0] == pytest.approx(sources["ring"][0] - 12)
    assert offsets[0] == pytest.approx(1e4)


def test_noise_table_without_names_fails(tmp_path):
    path = tmp_path / plots.NOISE_FILE
    np.savetxt(path, np.ones((4, 3)), header="no names here")
    with pytest.raises(ValueError):
        plots.read_noise(path)
