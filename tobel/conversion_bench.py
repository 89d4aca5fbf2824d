"""The conversion bench: the whole circuit at transistor level, and the model of the same corner beside it."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import conversion_post, devices, model, model_blocks
from .spiceout import SpiceOutputError, print_figures

DECK = Path("benches") / "conversion.sp"
RUN_DECK = "conversion.sp"
RUN_LOG = "run.log"
MODEL_FOLDER = "model"
TOP = "tobel_therm"
CIRCUIT_INCLUDE = re.compile(r"^\.include\s+(?P<path>\.\./circuits/\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s", re.IGNORECASE)
# wrdata writes numdgt digits, and the time column needs ten to keep the points of a burst apart.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def write_deck(folder, header, netlist, root):
    """benches/conversion.sp with the corner's header and cells, run as it stands otherwise.

    The circuit's include is preceded by the header and the netlist, whose cells ngspice keeps
    over the copies that the wrappers include. $ROOT becomes the project's root, and the header's
    parameters are repeated before .end, because the last .param of a name wins over the deck's
    defaults.
    """
    root = Path(root).resolve()
    lines = (root / DECK).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SpiceOutputError(f"{DECK}: the last line is not .end")
    header_lines = Path(header).read_text().splitlines()
    params = [line for line in header_lines if PARAM.match(line)]

    out = []
    includes = 0
    for line in lines[:-1]:
        match = CIRCUIT_INCLUDE.match(line)
        if match:
            includes += 1
            out += [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                    f".include {(root / 'benches' / match['path']).resolve()}"]
            continue
        out.append(line.replace("$ROOT", str(root)))
    if includes != 1:
        raise SpiceOutputError(f"{DECK}: {includes} includes of ../circuits, not one")
    out += params + [".end"]
    path = Path(folder) / RUN_DECK
    path.write_text("\n".join(out) + "\n")
    return path


def run_transistors(folder, header, netlist, root):
    """The transistor deck in folder, its output in run.log."""
    folder = Path(folder)
    kit_root = os.environ.get("PDK_ROOT")
    init = Path(kit_root or "") / model_blocks.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_root or not init.is_file():
        raise SpiceOutputError(f"no kit .spiceinit at {init} (is PDK_ROOT set?)")
    if shutil.which("ngspice") is None:
        raise SpiceOutputError("ngspice is not on the PATH")
    deck = write_deck(folder, header, netlist, root)
    (folder / ".spiceinit").write_text(init.read_text() + "\n" + SPICEINIT)
    environment = dict(os.environ, PDK=model_blocks.KIT)
    with (folder / RUN_LOG).open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SpiceOutputError(f"ngspice exited with {result.returncode} (see {folder / RUN_LOG})")


def model_ratio(folder, header, netlist, root, temperature_c, cycles=conversion_post.CYCLES):
    """The model's decoded mu at this corner's nominal blocks and temperature, and its parameters."""
    model_folder = Path(folder) / MODEL_FOLDER
    model_folder.mkdir(exist_ok=True)
    parameters = model.Parameters.from_blocks(model_blocks.measure(model_folder, header, netlist, root))
    return model.ratio_at(parameters, temperature_c, cycles), parameters


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"error: conversion bench: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"error: conversion bench: {error}", file=sys.stderr)
        return 2
    if os.environ.get("SIGNOFF_SEED"):
        print("error: conversion bench: the model is compared at the nominal sample, and this run has a seed",
              file=sys.stderr)
        return 2
    short = "SIGNOFF_CYCLES" in os.environ
    root = Path.cwd()

    try:
        # the macro's MOS, from the same cells that the run simulates
        subcircuits = devices.read_subcircuits([netlist, root / "circuits" / f"{TOP}.spice"])
        macro_mos = devices.count_mos(TOP, subcircuits)
        # The model's block runs go first: they take seconds, the transistors an hour.
        if not short:
            mu_model, parameters = model_ratio(folder, header, netlist, root, temperature)
        run_transistors(folder, header, netlist, root)
    except (OSError, ValueError, SpiceOutputError) as error:
        print(f"error: conversion bench: {error}", file=sys.stderr)
        return 1

    # the transistors' figures, then the model's against the same waveforms
    try:
        found, data = conversion_post.run_figures(folder, vdd, vddd, short)
        found = {"macro_mos": macro_mos} | found
        if not short:
            found |= conversion_post.model_figures(data, vddd, mu_model)
            found["model_alpha"] = parameters.alpha
    except (OSError, ValueError, SpiceOutputError) as error:
        print(f"error: conversion bench: {error}", file=sys.stderr)
        return 1
    return print_figures(found, "conversion bench")


if __name__ == "__main__":
    sys.exit(main())
