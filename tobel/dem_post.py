"""DEM residue of the front end, from the operating points that benches/dem.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from tobel.spiceout import SpiceOutputError, read_wrdata

POINTS_FILE = "dem_points.txt"
SOURCES = 7
STEP = SOURCES - 1
FIT_RESIDUE_LIMIT = 10e-6


class DemPointsError(ValueError):
    """The points do not describe one transistor stepped between one and six units for every pointer."""


def read_points(path):
    """Columns pointer, units, ie, ier and vbe of a dem run."""
    columns = read_wrdata(path, wanted=("pointer", "units", "ie", "ier", "vbe"))
    return {name: columns[name] for name in ("pointer", "units", "ie", "ier", "vbe")}


def split_states(points):
    """Per pointer 0..6, the QL current and VBE at one unit and at six units, and the unit current."""
    pointer = np.asarray(points["pointer"], dtype=float)
    units = np.asarray(points["units"], dtype=float)
    ie = np.asarray(points["ie"], dtype=float)
    ier = np.asarray(points["ier"], dtype=float)
    vbe = np.asarray(points["vbe"], dtype=float)

    if not (pointer.size == units.size == ie.size == ier.size == vbe.size == 2 * SOURCES):
        raise DemPointsError(f"expected {2 * SOURCES} points, got {pointer.size}")
    if not np.all(np.isfinite(np.concatenate([pointer, units, ie, ier, vbe]))):
        raise DemPointsError("a value is not finite")
    if np.any(ie <= 0) or np.any(ier <= 0):
        raise DemPointsError("emitter currents must flow out of both transistors (positive)")
    if np.any(vbe <= 0):
        raise DemPointsError("VBE must be positive")

    ie_one = np.empty(SOURCES)
    ie_six = np.empty(SOURCES)
    vbe_one = np.empty(SOURCES)
    vbe_six = np.empty(SOURCES)
    for k in range(SOURCES):
        one = np.flatnonzero((pointer == k) & (units == 1))
        six = np.flatnonzero((pointer == k) & (units == STEP))
        if one.size != 1 or six.size != 1:
            raise DemPointsError(f"pointer {k} needs exactly one point at 1 unit and one at {STEP} units")
        ie_one[k], ie_six[k] = ie[one[0]], ie[six[0]]
        vbe_one[k], vbe_six[k] = vbe[one[0]], vbe[six[0]]

    # A swapped state or a lost source shows up as a current ratio far from six.
    ratio = ie_six / ie_one
    if np.any(ratio < STEP / 1.5) or np.any(ratio > STEP * 1.5):
        raise DemPointsError(f"QL current ratio of six to one units is {ratio.min():.3g} to {ratio.max():.3g}")
    if np.any(vbe_six <= vbe_one):
        raise DemPointsError("VBE at six units must exceed VBE at one unit")

    unit_current = float(np.mean((ie + ier) / SOURCES))
    return ie_one, ie_six, vbe_one, vbe_six, unit_current


def fit_vbe(current, vbe):
    """Least-squares VBE = a + b*ln(IE) over all points, as (a, b)."""
    design = np.column_stack([np.ones_like(current), np.log(current)])
    (offset, slope), *_ = np.linalg.lstsq(design, vbe, rcond=None)
    return offset, slope


def dem_errors(points):
    """DEM-averaged dVBE error and pointer-0 dVBE error, in volts, against the mismatch-free dVBE."""
    ie_one, ie_six, vbe_one, vbe_six, unit_current = split_states(points)
    current = np.concatenate([ie_one, ie_six])
    vbe = np.concatenate([vbe_one, vbe_six])
    offset, slope = fit_vbe(current, vbe)

    # The points of one transistor sit within a fraction of a microvolt of the log law.
    worst = np.max(np.abs(vbe - (offset + slope * np.log(current))))
    if worst > FIT_RESIDUE_LIMIT:
        raise DemPointsError(f"VBE departs from its fit by {worst * 1e6:.1f} uV")

    ideal = slope * np.log(STEP * unit_current) - slope * np.log(unit_current)
    dvbe = vbe_six - vbe_one
    return float(np.mean(dvbe) - ideal), float(dvbe[0] - ideal)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dem_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        dvbe_error, fixed_error = dem_errors(read_points(Path(folder) / POINTS_FILE))
    except (SpiceOutputError, DemPointsError) as error:
        print(f"dem_post: {error}", file=sys.stderr)
        return 1
    print(f"dvbe_error_uv = {abs(dvbe_error) * 1e6:.4f}")
    print(f"fixed_error_uv = {fixed_error * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
