"""Block figures of one mismatch sample for the model, from one ngspice run of the model_blocks deck."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .model import SCALARS
from .spiceout import SpiceOutputError, read_values

DECK = Path("benches") / "model_blocks.sp"
DECK_NAME = "model_blocks.sp"
LOG_NAME = "model_blocks.log"
CONTINUED_NAME = "header_continued.spice"
KIT = "ihp-sg13g2"
TEMPERATURES_C = tuple(range(0, 61, 5))
# Figures that only a deck with a wrong sign or a lost branch can make zero or negative.
POSITIVE = ("alpha", "cap_unit_f", "cap_int2_unit_f", "ota1_gain", "ota2_gain", "vn_dvbe_v", "vn_vbe_v",
            "vn_ota1_phi1_v", "vn_ota1_phi2_v", "vn_ota2_phi1_v", "vn_ota2_phi2_v")
SEED = re.compile(r"\s+seed\s*=\s*\S+", re.IGNORECASE)
INCLUDE = re.compile(r"^(?P<start>(circbyline\s+)?\.include\s+)(?P<path>\S+)\s*$", re.IGNORECASE)
ERROR_LINE = re.compile(r"\berror\b|doanalyses|simulation\(s\) aborted|timestep too small|no such vector",
                        re.IGNORECASE)


def wanted_names():
    names = []
    for temperature in TEMPERATURES_C:
        names += [f"vbe_{temperature}", f"dvbe_{temperature}"]
    return names + list(SCALARS)


def read_log(text):
    """The figures of a model_blocks log, in SI units, with the sweep as lists over TEMPERATURES_C."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceOutputError(f"ngspice reported an error: {line.strip()[:120]!r}")
    values = read_values(text)
    if "measure_failed" not in values:
        raise SpiceOutputError("no measure_failed line, so the deck did not reach its end")
    if values["measure_failed"] != 0:
        raise SpiceOutputError("the deck printed measure_failed = 1, so an analysis did not run")
    values = read_values(text, wanted_names())
    if not all(math.isfinite(values[name]) for name in wanted_names()):
        raise SpiceOutputError("a figure is not finite")

    figures = {
        "temperatures_c": [float(temperature) for temperature in TEMPERATURES_C],
        "vbe_v": [values[f"vbe_{temperature}"] for temperature in TEMPERATURES_C],
        "dvbe_v": [values[f"dvbe_{temperature}"] for temperature in TEMPERATURES_C],
    }
    figures.update({name: values[name] for name in SCALARS})

    if min(figures["vbe_v"]) <= 0 or min(figures["dvbe_v"]) <= 0:
        raise SpiceOutputError("VBE and dVBE must be positive at every temperature")
    negative = [name for name in POSITIVE if figures[name] <= 0]
    if negative:
        raise SpiceOutputError(f"{', '.join(negative)} must be positive")
    return figures


def continued_header(header):
    """The header without its seed, for the deck's later circuits.

    ngspice reseeds at every circuit that sets a seed, which would hand the later circuits'
    devices the same draws as the first circuit's. Without it their draws continue the stream.
    """
    lines = []
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".option"):
            line = SEED.sub("", line).rstrip()
            if line.lower() == ".option":
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_deck(folder, header, netlist, root):
    """The bench deck and its seedless header in folder, with every include path made absolute."""
    folder = Path(folder)
    (folder / CONTINUED_NAME).write_text(continued_header(header))
    paths = {
        "SIGNOFF_HEADER": Path(header).resolve(),
        "SIGNOFF_NETLIST": Path(netlist).resolve(),
        "CONTINUED_HEADER": (folder / CONTINUED_NAME).resolve(),
        "../circuits/bias.spice": (Path(root) / "circuits" / "bias.spice").resolve(),
    }
    used = set()
    lines = []
    for line in (Path(root) / DECK).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match["path"] in paths:
            used.add(match["path"])
            line = f"{match['start']}{paths[match['path']]}"
        lines.append(line)
    unused = [name for name in paths if name not in used]
    if unused:
        raise SpiceOutputError(f"{DECK}: no include line of {', '.join(unused)}")
    path = folder / DECK_NAME
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(folder, header, netlist, root):
    """Run the model's block bench of one sample in folder and return its figures."""
    folder, root = Path(folder), Path(root)
    for path, what in ((header, "header"), (netlist, "netlist"), (root / DECK, "deck")):
        if not Path(path).is_file():
            raise SpiceOutputError(f"{what} {path}: no such file")
    if not folder.is_dir():
        raise SpiceOutputError(f"run folder {folder}: no such folder")
    kit_root = os.environ.get("PDK_ROOT")
    init = Path(kit_root or "") / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_root or not init.is_file():
        raise SpiceOutputError(f"no kit .spiceinit at {init} (is PDK_ROOT set?)")
    if shutil.which("ngspice") is None:
        raise SpiceOutputError("ngspice is not on the PATH")

    deck = write_deck(folder, header, netlist, root)
    shutil.copyfile(init, folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT)
    log = folder / LOG_NAME
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceOutputError(f"ngspice exited with {result.returncode} (see {log})")
    try:
        return read_log(text)
    except SpiceOutputError as error:
        raise SpiceOutputError(f"{log}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's block bench of one sample by hand.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist") if not getattr(arguments, name)]
    if missing:
        print(f"model_blocks: give --{', --'.join(missing)} or set the SIGNOFF_ variables", file=sys.stderr)
        return 2
    try:
        figures = measure(arguments.folder, arguments.header, arguments.netlist, arguments.root)
    except SpiceOutputError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    for temperature, vbe, dvbe in zip(figures["temperatures_c"], figures["vbe_v"], figures["dvbe_v"]):
        print(f"vbe_{temperature:.0f} = {vbe:.9g}")
        print(f"dvbe_{temperature:.0f} = {dvbe:.9g}")
    for name in SCALARS:
        print(f"{name} = {figures[name]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
