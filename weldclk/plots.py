# ----------------------------------------------------------------------------
# plots.py  tuning-curve and phase-noise plots from model bench runs
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from weldclk import model, noise
from weldclk.model import BANDS, CODE_MAX

CORNERS = ("tt", "ss", "ff")
NOISE_FILE = "phase_noise.txt"
LABELS = dict({short: name for name, short in noise.SOURCE_NAMES.items()}, reference="reference x N^2", total="sum")


def corner_figures(folder):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"no model bench log: {log}")
    return model.read_figures(log.read_text())


def ring_table(figures):
    """The model's ring table from a model bench run's printed ring figures."""
    trims = {trim: figures[f"trim_{trim}_centre_mhz"] for trim in model.TRIMS if f"trim_{trim}_centre_mhz" in figures}
    fine = {int(name[len("band_4_code_"):-len("_mhz")]): value for name, value in figures.items()
            if name.startswith("band_4_code_") and name.endswith("_mhz")}
    return model.RingTable(trims, int(figures["table_reference_trim"]),
                           [figures[f"band_{band}_code_0_mhz"] for band in BANDS],
                           [figures[f"band_{band}_code_{CODE_MAX}_mhz"] for band in BANDS], fine)


def read_noise(path):
    """Offsets and each source's locked phase noise by its column name, from the model bench's table."""
    path = Path(path)
    lines = path.read_text().splitlines()
    names = None
    for line in lines:
        if not line.startswith("#"):
            break
        words = line[1:].split()
        if words and words[0] == "offset_hz":
            names = words
    if names is None:
        raise ValueError(f"{path}: no column names")
    rows = np.loadtxt(path, comments="#", ndmin=2)
    if rows.shape[1] != len(names) or rows.shape[0] < 2 or len(names) < 3 or names[-1] != "total_dbc_per_hz":
        raise ValueError(f"{path}: expected columns offset, each source and total")
    columns = {name.removesuffix("_dbc_per_hz"): rows[:, index] for index, name in enumerate(names)}
    return columns.pop("offset_hz"), columns


def tuning_plot(runs, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.2), sharey=True)
    codes = np.arange(CODE_MAX + 1)
    for axis, (corner, folder) in zip(np.atleast_1d(axes), runs):
        figures = corner_figures(folder)
        table = ring_table(figures)
        trim = table.reference_trim
        for band in BANDS:
            curve = [table.mhz(trim, band, code) for code in codes]
            axis.plot(codes, curve, linewidth=1)
            axis.text(CODE_MAX + 8, curve[-1], str(band), fontsize=6, va="center")
            axis.plot([0, CODE_MAX], [figures[f"band_{band}_code_0_mhz"], figures[f"band_{band}_code_{CODE_MAX}_mhz"]],
                      "k.", markersize=3)
        fine = sorted(table.fine_mhz)
        axis.plot(fine, [table.mhz(trim, 4, code) for code in fine], "k.", markersize=3)
        axis.set_title(f"{corner}, trim {trim}, bands 0 to 7", fontsize=9)
        axis.set_xlim(0, CODE_MAX + 40)
        axis.set_xlabel("9-bit code", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("ring frequency (MHz)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def noise_plot(runs, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.2), sharey=True)
    for axis, (corner, folder) in zip(np.atleast_1d(axes), runs):
        offsets, sources = read_noise(Path(folder) / NOISE_FILE)
        figures = corner_figures(folder)
        for name, values in sources.items():
            label = LABELS.get(name, name)
            axis.semilogx(offsets, values, "--" if name == "total" else "-", label=label, linewidth=1)
        wander = figures.get("ftl_wander_rms_ps")
        note = f"FTL wander {wander:.1f} ps rms apart" if wander is not None else "FTL wander not given"
        axis.set_title(f"{corner}: {note}", fontsize=9)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, which="both")
    first = np.atleast_1d(axes)[0]
    first.set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    first.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots from model bench runs")
    parser.add_argument("runs", help="folder holding the model bench's tt, ss and ff run folders")
    parser.add_argument("--name", required=True, help="the run, as the plot titles name it")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    runs = [(corner, Path(args.runs) / corner) for corner in CORNERS]
    missing = [str(folder) for _, folder in runs if not folder.is_dir()]
    if missing:
        raise FileNotFoundError("no model bench run in " + ", ".join(missing))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning_plot(runs, f"Tuning curves, model table on ring-bench points (dots), {args.name}, schematic",
                out / "tuning_curves.png")
    noise_plot(runs, f"Locked phase noise at 800 MHz by source, estimate, {args.name}", out / "phase_noise.png")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, model.ModelError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
