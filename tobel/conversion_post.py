"""Figures of the whole-circuit conversion, from the waveforms that benches/conversion.sp writes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decode, model, reading, waveform
from .spiceout import SpiceOutputError, print_figures, read_wrdata
from .worst import worst

CYCLES = 128
PHASES = ("p1", "p1e", "p2", "p2e")
CONTROLS = ("strobe", "swap", "bsq", "irst", "irstb") + tuple(f"s{k}" for k in range(7)) + tuple(f"sb{k}" for k in range(7))
OUTPUTS = ("w1p", "w1n", "w2p", "w2n")
COLUMNS = ("time", "clk", "frame", "bs_out", "vl", "vr", "el", "idd", "vcm") + PHASES + CONTROLS + OUTPUTS
# The switches that open at the end of a phase kick VL and VR by a few millivolts for about
# 20 ns, so the DC values of VBE and dVBE are read this long before the phase ends.
SETTLED = 1e-6
USAGE = {"seconds": "Transient analysis time", "iterations": "Transient iterations", "points": "Transient timepoints"}
# A burst is a run of time points closer than this; the steps between bursts are far longer.
BURST_SPACING = 3e-9
BURSTS_SHOWN = 3


def first_counted_edge(time, clk, frame, vddd):
    """Index, among the rising clock edges, of the edge that ends the first counted cycle."""
    edges = waveform.crossings(time, clk, vddd / 2, +1)
    marked = waveform.logic(time, frame, edges, vddd)
    if not marked.any():
        raise waveform.WaveformError("frame never went high at a rising clock edge")
    return edges, int(np.argmax(marked))


def bits_and_windows(data, vddd, cycles=CYCLES):
    """The first conversion's bits, each sampled at the rising edge that ends its cycle, and the cycle edges."""
    time = data["time"]
    edges, first = first_counted_edge(time, data["clk"], data["frame"], vddd)
    if first < 1 or first + cycles > edges.size:
        raise waveform.WaveformError(f"the run holds {edges.size - first} of the {cycles} counted cycles")
    ends = edges[first:first + cycles]
    starts = edges[first - 1:first + cycles - 1]
    return waveform.logic(time, data["bs_out"], ends, vddd), starts, ends


def references(data, vdd, bits, starts, ends):
    """DC VBE and dVBE of the front end in the conversion's own cycles, averaged."""
    time = data["time"]
    phi1_ends = waveform.crossings(time, data["p1e"], vdd / 2, -1)
    phi2_ends = waveform.crossings(time, data["p2e"], vdd / 2, -1)
    vbe, dvbe = [], []
    for bit, start, end in zip(bits, starts, ends):
        phi1 = phi1_ends[(phi1_ends > start) & (phi1_ends < end)]
        phi2 = phi2_ends[(phi2_ends > end - 0.25 * (end - start)) & (phi2_ends < end + 0.25 * (end - start))]
        if phi1.size != 1 or phi2.size != 1:
            raise waveform.WaveformError(f"cycle ending at {end * 1e6:.1f} us has no single end of phi1 and of phi2")
        at = [phi1[0] - SETTLED, phi2[0] - SETTLED]
        left, right, emitter = (waveform.sample(time, data[name], at) for name in ("vl", "vr", "el"))
        if bit:
            vbe.append(left[1] - emitter[1])
        else:
            dvbe.append(((right[0] - left[0]) - (right[1] - left[1])) / 2)
    if not vbe or not dvbe:
        raise waveform.WaveformError("the conversion holds no VBE cycle or no dVBE cycle")
    return float(np.mean(vbe)), float(np.mean(dvbe))


def min_gap(data, vdd, start, end):
    """Smallest margin, in seconds, between a control edge and the phase switches, from start to end."""
    time = data["time"]
    edge = {(name, way): waveform.crossings(time, data[name], vdd / 2, way) for name in PHASES + CONTROLS for way in (+1, -1)}
    gaps = []
    for ending, beginning in (("p2", "p1"), ("p1", "p2")):
        for t in edge[(ending, -1)]:
            if not start <= t <= end:
                continue
            opened = max(edge[(ending, -1)][edge[(ending, -1)] <= t + 1e-6].max(),
                         edge[(ending + "e", -1)][edge[(ending + "e", -1)] <= t + 1e-6].max())
            later = [times[times > t - 1e-6] for times in (edge[(beginning, +1)], edge[(beginning + "e", +1)])]
            if not all(times.size for times in later):
                continue
            gaps.append((opened, min(times.min() for times in later)))
    events = [t for name in CONTROLS for way in (+1, -1) for t in edge[(name, way)] if start <= t <= end]
    margins = waveform.gap_margins(gaps, events)
    return worst(dict(enumerate(margins)), smallest=True)[1]


def excursion(data, start, end):
    """Largest distance, in volts, of any OTA output from VCM between start and end."""
    window = (data["time"] >= start) & (data["time"] <= end)
    return max(float(np.max(np.abs(data[name][window] - data["vcm"][window]))) for name in OUTPUTS)


def usage(log):
    """CPU seconds, Newton iterations and time points of the transient, from the deck's 'rusage' lines."""
    found = {}
    for name, label in USAGE.items():
        lines = re.findall(rf"^\s*{label}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(lines) != 1:
            raise SpiceOutputError(f"the log holds {len(lines)} '{label}' lines, not one")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise SpiceOutputError(f"{name} {lines[0]!r} is no number") from None
        if not found[name] > 0:
            raise SpiceOutputError(f"{name} {lines[0]} is no positive number")
    return found


def cost(data, starts, ends, resources):
    """Accepted time points, Newton iterations and CPU seconds a counted cycle.

    Iterations a cycle are the points a cycle times the whole run's iterations a point, and CPU
    seconds a cycle are the run's seconds scaled by the simulated time.
    """
    time = data["time"]
    period = (ends[-1] - starts[0]) / ends.size
    points = np.count_nonzero((time > starts[0]) & (time <= ends[-1])) / ends.size
    return {
        "points_per_cycle": points,
        "iterations_per_cycle": points * resources["iterations"] / resources["points"],
        "cpu_s_per_cycle": resources["seconds"] * period / (time[-1] - time[0]),
    }


def bursts(time, edges, period):
    """Median time points of the first bursts after each clock edge, in order.

    The points from an edge to a quarter period later are split wherever two points lie more than
    BURST_SPACING apart; runs of a single point are slow settling, not a burst.
    """
    counts = []
    for edge in edges:
        near = time[(time >= edge) & (time < edge + period / 4)]
        runs = np.split(near, np.nonzero(np.diff(near) > BURST_SPACING)[0] + 1)
        sizes = [run.size for run in runs if run.size > 1][:BURSTS_SHOWN]
        counts.append(sizes + [0] * (BURSTS_SHOWN - len(sizes)))
    if not counts:
        raise waveform.WaveformError("no clock edge to count bursts at")
    return np.median(np.array(counts), axis=0)


def burst_figures(data, vddd, starts, ends):
    """Median points of each burst at the rising and at the falling clock edge, over the counted cycles."""
    time = data["time"]
    period = (ends[-1] - starts[0]) / ends.size
    found = {}
    for way, name in ((+1, "rise"), (-1, "fall")):
        edges = waveform.crossings(time, data["clk"], vddd / 2, way)
        edges = edges[(edges >= starts[0]) & (edges < ends[-1])]
        for index, count in enumerate(bursts(time, edges, period), start=1):
            found[f"burst_{name}_{index}"] = float(count)
    return found


def counted_cycles(data, vddd):
    """Counted cycles that a run holds after its first frame."""
    edges, first = first_counted_edge(data["time"], data["clk"], data["frame"], vddd)
    return edges.size - first


def held_windows(data, vddd):
    """Bits and cycle edges of as many counted cycles as the run holds, at most CYCLES."""
    return bits_and_windows(data, vddd, min(CYCLES, counted_cycles(data, vddd)))


def read_run(folder):
    """The waveforms of a conversion run and the resources of its transient."""
    data = read_wrdata(folder / "conversion.dat", COLUMNS)
    log = folder / "run.log"
    if not log.is_file():
        raise SpiceOutputError(f"{log}: no such file")
    return data, usage(log.read_text(errors="replace"))


def ideal_ratio(vbe, dvbe, cycles=CYCLES):
    """The ideal loop's ratio at reading.ALPHA on the run's own VBE and dVBE, a diagnostic."""
    return model.conversion(model.Parameters.ideal(vbe, dvbe), vbe, dvbe, cycles)


def model_figures(data, vddd, mu_model, cycles=CYCLES):
    """The transistors' decoded ratio of a run against the model's ratio of the same corner."""
    mu_decoded = decode.decode(bits_and_windows(data, vddd, cycles)[0])
    return {"mu_model": mu_model, "model_delta": abs(mu_decoded - mu_model)}


def figures(data, vdd, vddd, cycles=CYCLES):
    bits, starts, ends = bits_and_windows(data, vddd, cycles)
    vbe, dvbe = references(data, vdd, bits, starts, ends)
    mu_reference = decode.mu_of(vbe, dvbe, reading.ALPHA)
    mu_decoded = decode.decode(bits)
    mu_ideal = ideal_ratio(vbe, dvbe, cycles)
    window = (data["time"] >= starts[0]) & (data["time"] <= ends[-1])
    current = -np.trapezoid(data["idd"][window], data["time"][window]) / (ends[-1] - starts[0])
    return {
        "mu_decoded": mu_decoded,
        "mu_reference": mu_reference,
        "mu_error": abs(mu_decoded - mu_reference),
        "mu_ideal": mu_ideal,
        "ideal_delta": abs(mu_decoded - mu_ideal),
        "temperature_c": reading.temperature(mu_decoded),
        "vbe_v": vbe,
        "dvbe_mv": dvbe * 1e3,
        "ones": int(bits.sum()),
        "supply_current_ua": current * 1e6,
        "min_gap_ns": min_gap(data, vdd, starts[0], ends[-1]) * 1e9,
        "ota_excursion_v": excursion(data, starts[0], ends[-1]),
    }


def run_figures(folder, vdd, vddd, short=False):
    """The figures of the run in folder, and its waveforms.

    A short run, asked for while designing, gives its cost and swing only, no 128-cycle figures.
    """
    data, resources = read_run(folder)
    if short:
        _, starts, ends = held_windows(data, vddd)
        found = {"counted_cycles": ends.size, "ota_excursion_v": excursion(data, starts[0], ends[-1])}
        print(f"note: a run of {ends.size} counted cycles gives no 128-cycle figures", file=sys.stderr)
    else:
        _, starts, ends = bits_and_windows(data, vddd, CYCLES)
        found = figures(data, vdd, vddd)
    found |= cost(data, starts, ends, resources) | burst_figures(data, vddd, starts, ends)
    return found, data


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
        found, _ = run_figures(folder, vdd, vddd, "SIGNOFF_CYCLES" in os.environ)
    except (KeyError, ValueError, SpiceOutputError) as error:
        print(f"error: conversion figures: {error}", file=sys.stderr)
        return 1
    return print_figures(found, "conversion figures")


if __name__ == "__main__":
    sys.exit(main())
