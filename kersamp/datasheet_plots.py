"""Plots of the datasheet, drawn from the run folders of one whole `signoff run`."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from kersamp import model_table, swing_measure
from kersamp.waves import MeasureError, read_table

CORNERS = model_table.CORNERS
M_VALUES = (1, 2, 4, 8, 16, 32, 64, 128)
NOISE_M = (4, 64, 128)
SWING_CORNER = "ss_cold"
SIZE = (5.0, 3.4)
DPI = 110
TITLE_SIZE = 9


class PlotError(ValueError):
    pass


def rows(spec):
    """(row, corner) -> value of a run's spec/values.csv."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    with path.open() as handle:
        table = {}
        for row in csv.DictReader(handle):
            try:
                table[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, ValueError):
                raise PlotError(f"{path}: unreadable line {row}") from None
    return table


def logged(spec, bench, corner, names):
    try:
        return model_table.printed(Path(spec) / bench / corner / "command.log", names)
    except model_table.TableError as error:
        raise PlotError(str(error)) from None


def noise_data(spec):
    model = {c: logged(spec, "model", c, [f"read_noise_m{m}_uv" for m in M_VALUES]) for c in CORNERS}
    noise = {c: logged(spec, "noise", c, [f"read_noise_m{m}_uv" for m in NOISE_M]) for c in CORNERS}
    return model, noise


def gain_data(spec):
    table = rows(spec)
    model = {c: logged(spec, "model", c, [f"cms_gain_m{m}" for m in M_VALUES]) for c in CORNERS}
    transistors = {}
    for corner in CORNERS:
        found = {}
        for m, row in ((16, "read_m16"), (64, "cms_gain_m64")):
            if (row, corner) not in table:
                raise PlotError(f"values.csv has no {row} at {corner}")
            found[m] = table[(row, corner)]
        transistors[corner] = found
    return model, transistors


def swing_data(spec):
    path = Path(spec) / "swing" / SWING_CORNER / "swing.dat"
    try:
        wave = read_table(path, swing_measure.COLUMNS)
        levels, gains, packets = swing_measure.steps(wave, float(np.max(wave["phi_1d"])) / 2)
        levels, gains = swing_measure.rising(levels, gains, packets)
    except (MeasureError, OSError) as error:
        raise PlotError(f"{path}: {error}") from None
    order = np.argsort(levels)
    return levels[order], gains[order]


def against_m(model, name, points, points_label, path, title, ylabel, limit=None, log_y=False):
    """The model at every M as lines, a simulation's figures at some M as crosses, one colour a corner."""
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        line, = axes.plot(M_VALUES, [model[corner][name.format(m)] for m in M_VALUES], marker=".",
                          label=f"{corner}, model")
        axes.plot(list(points[corner]), list(points[corner].values()), "x", color=line.get_color(),
                  label=f"{corner}, {points_label}")
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    if log_y:
        axes.set_yscale("log")
    axes.set(xscale="log", xlabel="M", ylabel=ylabel)
    axes.set_title(title, fontsize=TITLE_SIZE)
    axes.set_xticks(M_VALUES, [str(m) for m in M_VALUES])
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw(spec, out, run_name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    caption = f"{run_name}, extracted blocks"

    model, noise = noise_data(spec)
    against_m(model, "read_noise_m{}_uv", {c: {m: noise[c][f"read_noise_m{m}_uv"] for m in NOISE_M} for c in CORNERS},
              ".noise estimate", out / "noise_vs_m.png", f"Read noise against M\n{caption}",
              "read noise at the follower gate (uVrms)", limit=90, log_y=True)

    model, transistors = gain_data(spec)
    against_m(model, "cms_gain_m{}", transistors, "transistors", out / "gain_vs_m.png",
              f"CMS gain against M\n{caption}", "CMS gain from the column")

    levels, gains = swing_data(spec)
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(levels, gains / np.median(gains) * 100 - 100, marker=".", linewidth=0.8)
    axes.axhspan(-1, 1, color="grey", alpha=0.2)
    # the bottom steps fall far below -5%; the band of interest is the 1% one
    axes.set_ylim(-5, 3)
    axes.set(xlabel="integrator output (V)", ylabel="step gain against the median (%)")
    axes.set_title(f"Integrator transfer at {SWING_CORNER}\n{caption}", fontsize=TITLE_SIZE)
    figure.tight_layout()
    figure.savefig(out / "swing_ss_cold.png", dpi=DPI)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kersamp", help="output folder of a signoff run")
    parser.add_argument("--name", required=True, help="the run, as the captions name it")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        draw(Path(args.run) / "spec", args.out, args.name)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
