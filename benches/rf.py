#!/usr/bin/env python3
# ============================================================================
# rf.py  Trim search and S-parameters of the attenuator core
# ============================================================================

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lilstep import rfmeasure
from lilstep.core import (BenchError, PADS, core_ports, defined_subcircuits, enable_port,
                          environment, trim_ports)
from lilstep.spice import ngspice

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
SHIFT_HZ        = 0.5e9
TAP_ERROR_DB    = 0.015
CODES           = 32

TRIMMED = {
    "p16a": 8.0,
    "p16b": 8.0,
    "p8":   8.0,
    "p4":   4.0,
}

STATES = {
    "ref":   [],
    "4":     ["p4"],
    "8":     ["p8"],
    "16":    ["p16a", "p16b"],
    "31p75": PADS,
}

CORE_SUBCIRCUITS = ["pad0p25", "pad0p5", "pad1", "pad2", "pad4", "pad8"]
LOAD_SUBCIRCUITS = ["refdiv", "mux"]

# Until the netlist holds the preamplifier, the mux outputs carry cap_cmim
# stand-ins near the input capacitance of its pair.
PREAMP_STANDIN = "cap_cmim w=3.6u l=3.6u"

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


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def circuit(env, level_v, has_preamp, loads=True):
    ports = " ".join("0" if port == "vss" else port for port in core_ports(CORE_FILE))

    # The netlist comes ahead of core.spice because ngspice keeps the first
    # definition of a subcircuit, and an extracted core will arrive there.
    lines = [
        f"rf bench of lilstep, corner {env['SIGNOFF_CORNER']}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{CORE_FILE}"',
        "",
        "vsupply  vdd      0        dc {vdd}",
        "",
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
        lines += ["xrefdiv  rfout tap4 tap8 sample share vdd 0 refdiv",
                  "xmux     rfout tap4 tap8 sel8 swap muxen inp inn vdd 0 mux"]
        if has_preamp:
            lines.append("xpreamp  inp inn outp outn pd vdd 0 preamp")
        else:
            lines += [f"xloadp   inp 0 {PREAMP_STANDIN}", f"xloadn   inn 0 {PREAMP_STANDIN}"]
        lines.append("")

    held = {"sample": "0", "share": "0", "sel8": "0", "swap": "0", "muxen": "0", "pd": "{vdd}"}
    held.update({enable_port(pad): "0" for pad in PADS})
    for port, value in held.items():
        lines.append(f"vd_{port:<7} d_{port:<7} 0 dc {value}")
    lines.append("")

    # Each trimmed pad's code is one DC source that its five bit drivers
    # decode, so that a DC sweep of that source steps the code. The half code
    # keeps floor off its discontinuity.
    for pad in TRIMMED:
        lines.append(f"vcode_{pad} code_{pad} 0 dc {CODES // 2}")
        code = f"(v(code_{pad}) + 0.5)"
        for bit, port in enumerate(trim_ports(pad)):
            lines.append(f"bd_{port} d_{port} 0 v = {{vdd}} * (floor({code} / {2 ** bit}) "
                         f"- 2 * floor({code} / {2 ** (bit + 1)}))")
    lines.append("")

    for port in list(held) + [port for pad in TRIMMED for port in trim_ports(pad)]:
        lines.append(f"rd_{port:<7} d_{port:<7} {port:<7} {DRIVE_R_OHM:g}")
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


def dc_search_deck(env, vdd, has_preamp):
    # refdiv, mux and preamp draw no DC current from rfout, and their held
    # nodes float while idle, which can stop the operating point. The DC
    # search leaves them out.
    controls = Controls(vdd)
    lines = circuit(env, CAL_LEVEL_V, has_preamp, loads=False) + [".control", "set num_threads=1"]
    lines += ["op", "wrdata dc_ref.txt v(rfout)"]
    for pad in TRIMMED:
        lines += controls.state([pad], {})
        lines += [f"dc vcode_{pad} 0 {CODES - 1} 1", f"wrdata dc_{pad}.txt v(rfout)"]
    return lines + [".endc", ".end"]


def sweep_deck(env, vdd, has_preamp, runs):
    controls = Controls(vdd)
    lines = circuit(env, 0, has_preamp) + [".control", "set num_threads=1"]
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
# Figures
# ----------------------------------------------------------------------------

def nearest_code(reference_v, levels_v, nominal_db):
    """Code whose attenuation against the reference is nearest the nominal, and that attenuation."""
    attenuation = [20 * math.log10(reference_v / level) for level in levels_v]
    code = min(range(len(attenuation)), key=lambda index: abs(attenuation[index] - nominal_db))
    return code, attenuation[code]


def clamp(code):
    return max(0, min(CODES - 1, code))


def sweep_runs(codes, rf_codes):
    """Sweeps by name: each state, its trimmed pads a code up and down, each trimmed pad alone."""
    runs = {}
    for key, pads_in in STATES.items():
        runs[key] = (pads_in, rf_codes)
        trimmed_in = [pad for pad in pads_in if pad in TRIMMED]
        if trimmed_in:
            for name, step in (("up", 1), ("down", -1)):
                shifted = dict(rf_codes)
                shifted.update({pad: clamp(rf_codes[pad] + step) for pad in trimmed_in})
                runs[f"{key}_{name}"] = (pads_in, shifted)
    for pad in TRIMMED:
        runs[f"alone_{pad}"] = ([pad], codes)
    return runs


def rf_figures(sweeps):
    """Figures of the states, with the error rows taken over the codes around the trim."""
    reference = sweeps["ref"]
    nominal = rfmeasure.figures(reference, {key: sweeps[key] for key in rfmeasure.NOMINAL_DB})
    figures = {name: nominal[name] for name in ["il_ref_6g_db", "s11_worst_db", "s22_worst_db",
                                                 "phase_worst_6g_deg"]}

    # Each trimmed pad in a state adds the tap error, which the ideal DC
    # search does not see.
    for key, setting in rfmeasure.NOMINAL_DB.items():
        budget = TAP_ERROR_DB * sum(pad in TRIMMED for pad in STATES[key])
        worst = max(rfmeasure.band_error_db(reference, sweeps[name], setting)
                    for name in (key, f"{key}_up", f"{key}_down"))
        figures[f"err_{key}_nominal_db"] = nominal[f"err_{key}_db"]
        figures[f"err_{key}_db"] = worst + budget

    budget = TAP_ERROR_DB * sum(pad in TRIMMED for pad in STATES["16"])
    worst = max(rfmeasure.stretch_error_db(reference, sweeps[name]) for name in ("16", "16_up", "16_down"))
    figures["err_16_8g_nominal_db"] = nominal["err_16_8g_db"]
    figures["err_16_8g_db"] = worst + budget
    return figures


def level_shifts(sweeps, dc_attenuation):
    """Attenuation of each trimmed pad alone at RF less that at the calibration level."""
    shifts = {}
    for pad in TRIMMED:
        rf_attenuation = rfmeasure.error_db(sweeps["ref"], sweeps[f"alone_{pad}"], 0.0, [SHIFT_HZ])[0]
        shifts[f"shift_{pad}_db"] = float(rf_attenuation - dc_attenuation[pad])
    return shifts


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corrections = rf_corrections(CORRECTIONS_FILE)

    defined = defined_subcircuits(env["SIGNOFF_NETLIST"])
    absent = [name for name in CORE_SUBCIRCUITS + LOAD_SUBCIRCUITS if name not in defined]
    if absent:
        raise BenchError(f"{env['SIGNOFF_NETLIST']} defines no {', '.join(absent)}; "
                         "list them in the cell of bench rf")
    has_preamp = "preamp" in defined
    if not has_preamp:
        print("rf: no preamp in the netlist, cap_cmim stand-ins load the mux outputs", file=sys.stderr)

    # DC trim search
    outputs = ["dc_ref.txt"] + [f"dc_{pad}.txt" for pad in TRIMMED]
    ngspice(folder, "dc_search", dc_search_deck(env, vdd, has_preamp), outputs)
    reference_v = read_levels(folder / "dc_ref.txt", 1)[0]
    codes, dc_attenuation = {}, {}
    for pad, nominal in TRIMMED.items():
        levels = read_levels(folder / f"dc_{pad}.txt", CODES)
        codes[pad], dc_attenuation[pad] = nearest_code(reference_v, levels, nominal)
    rf_codes = {pad: clamp(codes[pad] - corrections[pad]) for pad in TRIMMED}

    # S-parameters
    runs = sweep_runs(codes, rf_codes)
    ngspice(folder, "sweeps", sweep_deck(env, vdd, has_preamp, runs), [f"{name}.s2p" for name in runs])
    sweeps = {name: rfmeasure.load(folder / f"{name}.s2p") for name in runs}

    figures = rf_figures(sweeps) | level_shifts(sweeps, dc_attenuation)
    for pad in TRIMMED:
        figures[f"code_{pad}"] = codes[pad]
        figures[f"rf_code_{pad}"] = rf_codes[pad]

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for pad in TRIMMED:
        if codes[pad] in (0, CODES - 1):
            print(f"rf: {pad} calibrated to code {codes[pad]}, the end of its range", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rfmeasure.MeasureError) as error:
        print(f"rf: {error}", file=sys.stderr)
        sys.exit(1)
