"""Refit of alpha and of the reading's constants A and B from a front-end temperature sweep.

Run on the log of benches/front_end_sweep.sp:
    python3 -m tobel.fit build/signoff/tobel_therm.sim.front_end_sweep/spec/front_end_sweep/tt/run.log
"""

import re
import sys
from pathlib import Path

import numpy as np

from .decode import mu_of
from .spiceout import SpiceOutputError, read_values


def sweep_points(text):
    """(temperatures, VBE, dVBE) from the vbe_T and dvbe_T lines of a sweep's log."""
    values = read_values(text)
    temperatures = sorted(int(match[1]) for name in values if (match := re.fullmatch(r"vbe_(\d+)", name)))
    if len(temperatures) < 3:
        raise SpiceOutputError("a fit needs vbe_T and dvbe_T at three temperatures or more")
    read_values(text, [f"dvbe_{t}" for t in temperatures])
    vbe = np.array([values[f"vbe_{t}"] for t in temperatures])
    dvbe = np.array([values[f"dvbe_{t}"] for t in temperatures])
    return np.array(temperatures, dtype=float), vbe, dvbe


def line(temperatures, vbe, dvbe, alpha):
    """A, B of the least-squares line T = A*mu + B, and the largest residual in kelvin."""
    mu = mu_of(vbe, dvbe, alpha)
    a, b = np.polyfit(mu, temperatures, 1)
    return a, b, float(np.max(np.abs(a * mu + b - temperatures)))


def best_alpha(temperatures, vbe, dvbe, low=6.0, high=16.0, step=0.01):
    """The alpha whose straight line leaves the smallest curvature residual."""
    candidates = np.arange(low, high + step / 2, step)
    residuals = [line(temperatures, vbe, dvbe, alpha)[2] for alpha in candidates]
    return float(candidates[int(np.argmin(residuals))])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m tobel.fit RUN.log", file=sys.stderr)
        return 2
    try:
        temperatures, vbe, dvbe = sweep_points(Path(argv[1]).read_text())
    except (OSError, SpiceOutputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    best = best_alpha(temperatures, vbe, dvbe)
    for alpha in (best, 10.0, 12.0):
        a, b, residual = line(temperatures, vbe, dvbe, alpha)
        print(f"alpha = {alpha:.2f}: A = {a:.2f} K, B = {b:.2f} C, curvature residual = {residual * 1e3:.0f} mK")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
