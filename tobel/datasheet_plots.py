"""The datasheet's curves, drawn from the run folders of signoff.

    python3 -m tobel.datasheet_plots MODEL_RUNS DEM_RUNS OUT_FOLDER

MODEL_RUNS holds one folder a corner and sample of the model bench (each with model_curve.csv),
DEM_RUNS one folder a run of the dem bench (each with the post.log of tobel.dem_post). The PNGs
in doc/plots are made by `make datasheet_plots` from the folders of `signoff run`.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .model_bench import CURVE_COLUMNS, CURVE_FILE  # noqa: E402
from .spiceout import SpiceOutputError, read_values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUN_NAME = re.compile(r"^(?P<corner>[a-z_]+?)(_temp_(?P<temp>-?\d+))?_sample_(?P<sample>\d+)$")


class RunFolderError(ValueError):
    """A run folder is missing, misnamed or holds no readable result."""


def runs(folder):
    """(corner, temperature or None, sample, path) of every run folder under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunFolderError(f"{folder}: no such folder of runs")
    found = []
    for path in sorted(folder.iterdir()):
        match = RUN_NAME.match(path.name)
        if not path.is_dir() or not match or match["corner"] not in CORNERS:
            continue
        temperature = None if match["temp"] is None else int(match["temp"])
        found.append((match["corner"], temperature, int(match["sample"]), path))
    if not found:
        raise RunFolderError(f"{folder}: no run folder named CORNER_sample_N")
    return found


def read_curve(path):
    """Columns of a model_curve.csv, as lists of floats."""
    if not path.is_file():
        raise RunFolderError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != CURVE_COLUMNS:
        raise RunFolderError(f"{path}: the header is not {','.join(CURVE_COLUMNS)}")
    try:
        table = [[float(word) for word in row] for row in rows[1:] if row]
    except ValueError as error:
        raise RunFolderError(f"{path}: {error}") from None
    if len(table) < 2 or any(len(row) != len(CURVE_COLUMNS) for row in table):
        raise RunFolderError(f"{path}: expected rows of {len(CURVE_COLUMNS)} numbers")
    return {name: [row[index] for row in table] for index, name in enumerate(CURVE_COLUMNS)}


def temperature_error(model_runs, png):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        curves = [read_curve(path / CURVE_FILE) for name, _, _, path in model_runs if name == corner]
        if not curves:
            raise RunFolderError(f"no model run at {corner}")
        for curve in curves:
            axis.plot(curve["temperature_c"], curve["error_after_trim_c"], color="tab:blue", linewidth=0.8)
        axis.axhline(1.0, color="tab:red", linewidth=0.8)
        axis.axhline(-1.0, color="tab:red", linewidth=0.8)
        axis.axvline(37, color="grey", linewidth=0.5, linestyle=":")
        axis.set_title(f"{corner}, {len(curves)} samples", fontsize=9)
        axis.set_xlabel("temperature (°C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("error after trim at 37 °C (K)")
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def dem_points(dem_runs):
    """(|fixed-source error|, DEM residue) in uV of every dem run, by corner."""
    points = {corner: ([], []) for corner in CORNERS}
    for corner, _, _, path in dem_runs:
        log = path / "post.log"
        if not log.is_file():
            raise RunFolderError(f"{log}: no such file")
        try:
            values = read_values(log.read_text(errors="replace"), ["dvbe_error_uv", "fixed_error_uv"])
        except SpiceOutputError as error:
            raise RunFolderError(f"{log}: {error}") from None
        points[corner][0].append(abs(values["fixed_error_uv"]))
        points[corner][1].append(abs(values["dvbe_error_uv"]))
    return points


def dem_residue(dem_runs, png):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for (corner, (fixed, residue)), marker in zip(dem_points(dem_runs).items(), "o^s"):
        if fixed:
            axis.scatter(fixed, residue, s=12, marker=marker, label=corner)
    axis.set_xlabel("|ΔVBE error|, unit source fixed (µV)")
    axis.set_ylabel("|ΔVBE error| with DEM (µV)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m tobel.datasheet_plots MODEL_RUNS DEM_RUNS OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[3])
    try:
        model_runs, dem_runs = runs(argv[1]), runs(argv[2])
        out.mkdir(parents=True, exist_ok=True)
        temperature_error(model_runs, out / "temperature_error.png")
        dem_residue(dem_runs, out / "dem_residue.png")
    except (OSError, RunFolderError) as error:
        print(f"error: datasheet plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out / 'temperature_error.png'} and {out / 'dem_residue.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
