"""MOS count of a subcircuit hierarchy, as ngspice would build it from a list of netlist files."""

import re
from pathlib import Path

# Names are compared in lower case, as ngspice does.
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
# kit devices that are no MOS and hold none
OTHER_DEVICES = {"cap_cmim", "rppd", "rsil", "rhigh", "npn13g2", "npn13g2l", "npn13g2v"}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist cannot be read as a subcircuit hierarchy."""


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths, found=None):
    """Instances of every subcircuit in the files, each with its name, the first definition winning.

    A file's own .include lines are read where they stand, relative to the file.
    """
    found = {} if found is None else found
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        name, body = None, []
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            include = INCLUDE.match(line)
            if include and name is None:
                read_subcircuits([path.parent / include[1]], found)
            elif keyword == ".subckt":
                if name is not None or len(words) < 2:
                    raise NetlistError(f"{path}: .subckt inside {name} or without a name")
                name, body = words[1].lower(), []
            elif keyword == ".ends":
                if name is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                found.setdefault(name, body)
                name = None
            elif name is not None and keyword.startswith("x"):
                body.append(words[1:])
        if name is not None:
            raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    return found


def instance_of(words):
    """The subcircuit or device name of an instance line and its multiplier m."""
    plain = [word for word in words if "=" not in word]
    if not plain:
        raise NetlistError(f"instance {' '.join(words)!r} names no subcircuit")
    multiplier = 1
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "m":
            if not value.isdigit() or int(value) < 1:
                raise NetlistError(f"instance {' '.join(words)!r} has m={value}, not a whole number")
            multiplier = int(value)
    return plain[-1].lower(), multiplier


def count_mos(top, subcircuits):
    """MOS devices that an instance of top holds, through every level of the hierarchy."""
    counts = {}

    def count(name, path):
        if name in path:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        if name not in counts:
            if name not in subcircuits:
                raise NetlistError(f"no subcircuit {name}")
            total = 0
            for words in subcircuits[name]:
                device, multiplier = instance_of(words)
                if device in MOS:
                    total += multiplier
                elif device not in OTHER_DEVICES:
                    total += multiplier * count(device, path + (name,))
            counts[name] = total
        return counts[name]

    return count(top.lower(), ())
