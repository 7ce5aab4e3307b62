# ============================================================================
# core.py  Core ports and inputs shared by the command benches
# ============================================================================

import os
import re
from pathlib import Path

from lilstep.trim import TRIM_BITS

PADS         = ["p0p25", "p0p5", "p1", "p2", "p16a", "p4", "p8", "p16b"]
TRIMMED_PADS = ["p16a", "p4", "p8", "p16b"]

CONTROLS = ([f"en{pad[1:]}" for pad in PADS]
            + [f"t{pad[1:]}_{bit}" for pad in TRIMMED_PADS for bit in range(TRIM_BITS)])

ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]


class BenchError(Exception):
    pass


def enable_port(pad):
    return "en" + pad[1:]


def trim_ports(pad):
    return [f"t{pad[1:]}_{bit}" for bit in range(TRIM_BITS)]


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in ENVIRONMENT}


def core_ports(path):
    """Port order of the core, which the benches connect by name."""
    path = Path(path)
    match = re.search(r"(?im)^\s*\.subckt\s+core\s+((?:.*\n\+)*.*)", path.read_text())
    if not match:
        raise BenchError(f"{path}: no subcircuit core")
    ports = match[1].replace("\n+", " ").split()
    expected = set(CONTROLS) | {"rfin", "rfout", "vdd", "vss"}
    if set(ports) != expected or len(ports) != len(expected):
        raise BenchError(f"{path}: core ports differ from rfin, rfout, the enables, the trims, vdd and vss")
    return ports


def defined_subcircuits(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def core_cells(path):
    """Subcircuits that the core instantiates, in the order of first use."""
    path = Path(path)
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(r"(?ims)^\s*\.subckt\s+core\b[^\n]*\n(.*?)^\s*\.ends", text)
    if not body:
        raise BenchError(f"{path}: no subcircuit core")
    cells = []
    for line in body[1].splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if words and words[0][0].lower() == "x" and words[-1].lower() not in cells:
            cells.append(words[-1].lower())
    return cells
