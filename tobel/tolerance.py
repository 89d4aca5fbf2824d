"""Two runs of the conversion deck at different tolerances, compared cycle by cycle.

Run as: python3 -m tobel.tolerance TIGHT_FOLDER LOOSE_FOLDER [--vddd 1.2]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import conversion_post, waveform
from .spiceout import SpiceOutputError


def states(data, vddd):
    """Bits, and w1 and w2 at the rising edge that ends each counted cycle."""
    bits, _, ends = conversion_post.held_windows(data, vddd)
    w1 = waveform.sample(data["time"], data["w1p"] - data["w1n"], ends)
    w2 = waveform.sample(data["time"], data["w2p"] - data["w2n"], ends)
    return bits, w1, w2


def compare(tight, loose, vddd):
    bits_t, w1_t, w2_t = states(tight, vddd)
    bits_l, w1_l, w2_l = states(loose, vddd)
    cycles = min(bits_t.size, bits_l.size)
    if cycles == 0:
        raise waveform.WaveformError("the runs share no counted cycle")
    return {
        "cycles_compared": cycles,
        "bits_differing": int(np.count_nonzero(bits_t[:cycles] != bits_l[:cycles])),
        "dw1_uv": float(np.max(np.abs(w1_t[:cycles] - w1_l[:cycles]))) * 1e6,
        "dw2_uv": float(np.max(np.abs(w2_t[:cycles] - w2_l[:cycles]))) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tight", type=Path)
    parser.add_argument("loose", type=Path)
    parser.add_argument("--vddd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        runs = []
        for folder in (args.tight, args.loose):
            data, resources = conversion_post.read_run(folder)
            _, starts, ends = conversion_post.held_windows(data, args.vddd)
            runs.append((data, conversion_post.cost(data, starts, ends, resources)))
        found = compare(runs[0][0], runs[1][0], args.vddd)
    except (ValueError, SpiceOutputError) as error:
        print(f"error: tolerance comparison: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for label, (_, cost) in zip(("tight", "loose"), runs):
        for name, value in cost.items():
            print(f"{label}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
