"""Edges, samples and gaps on transient waveforms."""

import numpy as np


class WaveformError(ValueError):
    """A waveform does not show what the measurement needs."""


def crossings(time, value, level, direction):
    """Times at which value crosses level going up (direction +1) or down (-1), interpolated."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """value interpolated at the times at."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("a sample time lies outside the waveform")
    return np.interp(at, time, value)


def logic(time, value, at, supply):
    """Logic levels at the times at: below 30 % of supply is 0, above 70 % is 1, between is an error."""
    levels = sample(time, value, at)
    low, high = levels < 0.3 * supply, levels > 0.7 * supply
    if not np.all(low | high):
        where = at[np.nonzero(~(low | high))[0][0]]
        raise WaveformError(f"a logic line is undecided at {where * 1e6:.3f} us")
    return high.astype(int)


def gap_margins(gaps, events):
    """Margin of each control event to the gap that holds it, or minus its distance to the nearest gap.

    gaps is a list of (open, close): the last switch of the ending phase opened at open, and the
    first switch of the next phase closed at close. A gap with close before open is itself an
    overlap, and its margin is close - open.
    """
    if not gaps:
        raise WaveformError("no non-overlap gap was found")
    margins = [close - start for start, close in gaps]
    starts = np.array([start for start, _ in gaps])
    ends = np.array([close for _, close in gaps])
    for t in events:
        inside = np.nonzero((starts <= t) & (t <= ends))[0]
        if inside.size:
            k = inside[0]
            margins.append(min(t - starts[k], ends[k] - t))
        else:
            margins.append(-np.min(np.minimum(np.abs(t - starts), np.abs(t - ends))))
    return np.array(margins)
