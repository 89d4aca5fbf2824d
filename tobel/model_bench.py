"""The model bench: block runs of one mismatch sample at one corner, then the model's conversions, trim and noise."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

from . import model, model_blocks
from .spiceout import SpiceOutputError, print_figures

CURVE_FILE = "model_curve.csv"
CURVE_COLUMNS = ("temperature_c", "error_before_trim_c", "error_after_trim_c")


def write_curve(path, curve):
    """The sample's reading error over temperature, before and after trim, for the datasheet's plot."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CURVE_COLUMNS)
        for row in zip(*(curve[name] for name in CURVE_COLUMNS)):
            writer.writerow([f"{value:.6g}" for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model bench of one sample at one corner, run by signoff.")
    parser.add_argument("--nominal", action="store_true", help="refuse a run with a mismatch seed")
    arguments = parser.parse_args(argv)
    if arguments.nominal and os.environ.get("SIGNOFF_SEED"):
        print("error: model bench: this bench runs the nominal sample only, and the run has a seed", file=sys.stderr)
        return 2

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: model bench: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2

    try:
        blocks = model_blocks.measure(folder, header, netlist, Path.cwd())
        parameters = model.Parameters.from_blocks(blocks)
        figures, curve = model.summary(parameters)
    except (OSError, ValueError, SpiceOutputError) as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        return 1
    if all(math.isfinite(value) for value in figures.values()):
        write_curve(folder / CURVE_FILE, curve)
    return print_figures(figures, "model bench")


if __name__ == "__main__":
    sys.exit(main())
