# ============================================================================
# coredeck.py  Core decks and DC trim search of the RF benches
# ============================================================================

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from lilstep.core import (BenchError, PADS, core_cells, core_ports, defined_subcircuits, enable_port,
                          trim_ports)
from lilstep.spice import ngspice

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

CAL_LEVEL_V     = 0.4
BOND_L_H        = 0.4e-9
BOND_R_OHM      = 2 * math.pi * 6e9 * BOND_L_H / 30
DRIVE_R_OHM     = 1e3
SWEEP_START_HZ  = 0.5e9
SWEEP_STOP_HZ   = 8.0e9
SWEEP_POINTS    = 31
CODES           = 32

TRIMMED = {
    "p16a": 8.0,
    "p16b": 8.0,
    "p8":   8.0,
    "p4":   4.0,
}

LOAD_SUBCIRCUITS = ["refdiv", "mux", "preamp"]

# refdiv idle, mux disabled, preamp powered down
LOAD_HELD = {"sample": "0", "share": "0", "sel8": "0", "swap": "0", "muxen": "0", "pd": "{vdd}"}

CORRECTIONS_FILE = ROOT / "rtl" / "rf_correction.svh"
CORE_FILE        = ROOT / "cells" / "core.spice"


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def rf_corrections(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: RF code corrections not found")
    text = path.read_text()
    corrections = {}
    for pad in TRIMMED:
        name = f"RF_CORRECTION_{pad.upper()}"
        match = re.search(rf"(?m)^\s*localparam\s+int\s+{name}\s*=\s*([+-]?\d+)\s*;", text)
        if not match:
            raise BenchError(f"{path}: no value of {name}")
        corrections[pad] = int(match[1])
    return corrections


def netlist_has_loads(env, bench, extra=()):
    """Check that the netlist holds the core's cells and the rfout load's, the preamp among them."""
    defined = defined_subcircuits(env["SIGNOFF_NETLIST"])
    absent = [name for name in core_cells(CORE_FILE) + LOAD_SUBCIRCUITS + list(extra) if name not in defined]
    if absent:
        raise BenchError(f"{env['SIGNOFF_NETLIST']} defines no {', '.join(absent)}; "
                         f"list them in the cell of bench {bench}")


def subcircuit_ports(path, name):
    """Port names of a subcircuit, continuation lines joined."""
    path = Path(path)
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+((?:.*\n\+)*.*)", path.read_text())
    if not match:
        raise BenchError(f"{path}: no subcircuit {name}")
    return match[1].replace("\n+", " ").split()


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def header_lines(title, env, with_core=True):
    # The netlist comes ahead of core.spice because ngspice keeps the first
    # definition of a subcircuit, and an extracted core will arrive there.
    lines = [
        f"{title}, corner {env['SIGNOFF_CORNER']}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
    ]
    if with_core:
        lines.append(f'.include "{CORE_FILE}"')
    return lines + ["", "vsupply  vdd      0        dc {vdd}", ""]


def load_lines():
    return ["xrefdiv  rfout tap4 tap8 sample share vdd 0 refdiv",
            "xmux     rfout tap4 tap8 sel8 swap muxen inp inn vdd 0 mux",
            "xpreamp  inp inn outp outn pd vdd 0 preamp", ""]


def held_lines(held):
    return [f"vd_{port:<7} d_{port:<7} 0 dc {value}" for port, value in held.items()] + [""]


def code_lines(name, ports):
    # One DC source holds the code and the bit drivers decode it, so that a
    # DC sweep of that source steps the code. The half code keeps floor off
    # its discontinuity.
    lines = [f"vcode_{name} code_{name} 0 dc {CODES // 2}"]
    code = f"(v(code_{name}) + 0.5)"
    for bit, port in enumerate(ports):
        lines.append(f"bd_{port} d_{port} 0 v = {{vdd}} * (floor({code} / {2 ** bit}) "
                     f"- 2 * floor({code} / {2 ** (bit + 1)}))")
    return lines


def drive_lines(ports):
    return [f"rd_{port:<7} d_{port:<7} {port:<7} {DRIVE_R_OHM:g}" for port in ports]


# ----------------------------------------------------------------------------
# Core deck
# ----------------------------------------------------------------------------

def circuit(env, level_v, loads=True, title="RF core of lilstep"):
    ports = " ".join("0" if port == "vss" else port for port in core_ports(CORE_FILE))

    lines = header_lines(title, env) + [
        f"vport1   port1    0        dc {level_v} ac 1 portnum 1 z0 50",
        f"lbondin  port1    bondin   {BOND_L_H:.4g}",
        f"rbondin  bondin   rfin     {BOND_R_OHM:.4f}",
        f"xcore    {ports} core",
        f"rbondout rfout    bondout  {BOND_R_OHM:.4f}",
        f"lbondout bondout  port2    {BOND_L_H:.4g}",
        "vport2   port2    0        dc 0 portnum 2 z0 50",
        "",
    ]
    if loads:
        lines += load_lines()

    held = dict(LOAD_HELD)
    held.update({enable_port(pad): "0" for pad in PADS})
    lines += held_lines(held)

    for pad in TRIMMED:
        lines += code_lines(pad, trim_ports(pad))
    lines.append("")

    lines += drive_lines(list(held) + [port for pad in TRIMMED for port in trim_ports(pad)])
    lines += ["", ".csparam Rbase=50"]
    return lines


class Controls:
    """Alter lines for the enables and codes that change between states."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.enables = {pad: False for pad in PADS}
        self.codes = {pad: CODES // 2 for pad in TRIMMED}

    def state(self, pads_in, codes):
        lines = []
        for pad in PADS:
            if (pad in pads_in) != self.enables[pad]:
                self.enables[pad] = pad in pads_in
                lines.append(f"alter vd_{enable_port(pad)} dc = {self.vdd if pad in pads_in else 0:g}")
        for pad, code in codes.items():
            if code != self.codes[pad]:
                self.codes[pad] = code
                lines.append(f"alter vcode_{pad} dc = {code}")
        return lines


def dc_search_deck(env, vdd):
    # refdiv, mux and preamp draw no DC current from rfout, and their held
    # nodes float while idle, which can stop the operating point. The DC
    # search leaves them out.
    controls = Controls(vdd)
    lines = circuit(env, CAL_LEVEL_V, loads=False) + [".control", "set num_threads=1"]
    lines += ["op", "wrdata dc_ref.txt v(rfout)"]
    for pad in TRIMMED:
        lines += controls.state([pad], {})
        lines += [f"dc vcode_{pad} 0 {CODES - 1} 1", f"wrdata dc_{pad}.txt v(rfout)"]
    return lines + [".endc", ".end"]


def sweep_deck(env, vdd, runs):
    controls = Controls(vdd)
    lines = circuit(env, 0) + [".control", "set num_threads=1"]
    for name, (pads_in, codes) in runs.items():
        lines += controls.state(pads_in, codes)
        lines += [f"sp lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}", f"wrs2p {name}.s2p"]
    return lines + [".endc", ".end"]


def read_levels(path, points):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: levels not found")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        levels = [float(row[1]) for row in rows]
    except (IndexError, ValueError):
        raise BenchError(f"{path}: unreadable levels") from None
    if len(levels) != points:
        raise BenchError(f"{path}: {len(levels)} levels, {points} expected")
    if not all(math.isfinite(level) and level > 0 for level in levels):
        raise BenchError(f"{path}: a non-positive or non-finite level at rfout")
    return levels


# ----------------------------------------------------------------------------
# DC trim search
# ----------------------------------------------------------------------------

def nearest_code(reference_v, levels_v, nominal_db):
    """Code whose attenuation against the reference is nearest the nominal, and that attenuation."""
    attenuation = [20 * math.log10(reference_v / level) for level in levels_v]
    code = min(range(len(attenuation)), key=lambda index: abs(attenuation[index] - nominal_db))
    return code, attenuation[code]


def clamp(code):
    return max(0, min(CODES - 1, code))


@dataclass
class TrimSearch:
    reference_v:    float
    levels_v:       dict
    codes:          dict
    dc_attenuation: dict
    rf_codes:       dict


def trim_search(folder, env, vdd, corrections, bench):
    """Ideal-comparator search of each trimmed pad alone at the calibration level."""
    outputs = ["dc_ref.txt"] + [f"dc_{pad}.txt" for pad in TRIMMED]
    ngspice(folder, "dc_search", dc_search_deck(env, vdd), outputs)
    reference_v = read_levels(folder / "dc_ref.txt", 1)[0]

    levels, codes, dc_attenuation = {}, {}, {}
    for pad, nominal in TRIMMED.items():
        levels[pad] = read_levels(folder / f"dc_{pad}.txt", CODES)
        codes[pad], dc_attenuation[pad] = nearest_code(reference_v, levels[pad], nominal)
    rf_codes = {pad: clamp(codes[pad] - corrections[pad]) for pad in TRIMMED}

    for pad in TRIMMED:
        if codes[pad] in (0, CODES - 1):
            print(f"{bench}: {pad} calibrated to code {codes[pad]}, the end of its range", file=sys.stderr)
    return TrimSearch(reference_v, levels, codes, dc_attenuation, rf_codes)
