"""Picking the worst of a set of labelled results."""

import math


def worst(results, smallest=False):
    """(label, value) of the largest |value|, or of the smallest value where smallest is set.

    results maps labels (a seed, a corner) to numbers. A missing or non-finite value is an
    error, never skipped, because a failed run must not hide behind a passing one.
    """
    pairs = list(results.items())
    if not pairs:
        raise ValueError("no results to pick from")
    for label, value in pairs:
        if value is None or not math.isfinite(value):
            raise ValueError(f"result {label} has no finite value")
    if smallest:
        return min(pairs, key=lambda pair: (pair[1], str(pair[0])))
    return max(pairs, key=lambda pair: (abs(pair[1]), str(pair[0])))
