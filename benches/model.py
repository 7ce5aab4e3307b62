#!/usr/bin/env python3
# ============================================================================
# model.py  Pad, load, core and comparator runs of the model
# ============================================================================

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lilstep import model, rfmeasure, trim
from lilstep.core import BenchError, environment
from lilstep.coredeck import (CODES, CORE_FILE, CORRECTIONS_FILE, LOAD_HELD, SWEEP_POINTS,
                              SWEEP_START_HZ, SWEEP_STOP_HZ, TRIMMED, code_lines, drive_lines,
                              header_lines, held_lines, load_lines, netlist_has_loads,
                              rf_corrections, subcircuit_ports, sweep_deck, trim_search)
from lilstep.spice import ngspice

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

TAP8_DB       = 8.025
STATE_16_DB   = 16.0
AGREEMENT_HZ  = 6e9
MIDDLE_CODE   = CODES // 2

# Comparator noise point and gain points, as the preamp bench takes them
NOISE_CM_V    = 0.06
GAIN_CM_V     = [0.06, 0.15]
GAIN_SPLIT_V  = 0.5e-3
MUX_R_OHM     = 1e3

CELLS_FOLDER  = ROOT / "cells"
LINKS_FILE    = ROOT / "build" / "extracted" / "core.links"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def title(what):
    return f"model bench of lilstep, {what}"


def pad_deck(env, vdd, cell, runs):
    """One pad between 50 ohm ports, swept once a run, runs as name: (enabled, code)."""
    ports = subcircuit_ports(env["SIGNOFF_NETLIST"], cell)
    trims = [port for port in ports if re.fullmatch(r"t\d", port)]
    if ports != ["a", "b", "en"] + trims + ["vdd", "vss"]:
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not a b en, trims, vdd vss")
    nodes = {"a": "port1", "b": "port2", "vss": "0"}

    lines = header_lines(title(f"{cell} alone"), env, with_core=False) + [
        "vport1   port1    0        dc 0 ac 1 portnum 1 z0 50",
        "vport2   port2    0        dc 0 portnum 2 z0 50",
        f"xpad     {' '.join(nodes.get(port, port) for port in ports)} {cell}",
        "",
    ]
    lines += held_lines({"en": "0"})
    if trims:
        lines += code_lines("pad", trims) + [""]
    lines += drive_lines(["en"] + trims) + ["", ".csparam Rbase=50", ".control", "set num_threads=1"]

    enabled, code = False, MIDDLE_CODE
    for name, (run_enabled, run_code) in runs.items():
        if run_enabled != enabled:
            enabled = run_enabled
            lines.append(f"alter vd_en dc = {vdd if enabled else 0:g}")
        if trims and run_code != code:
            code = run_code
            lines.append(f"alter vcode_pad dc = {code}")
        lines += [f"sp lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}", f"wrs2p {name}.s2p"]
    return lines + [".endc", ".end"]


def two_port_deck(env, cell):
    """A fixed two-port of the core, such as a series inductor, between 50 ohm ports."""
    ports = subcircuit_ports(env["SIGNOFF_NETLIST"], cell)
    if ports[:2] != ["a", "b"] or not set(ports[2:]) <= {"vdd", "vss"}:
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not a b and the supplies")
    nodes = {"a": "port1", "b": "port2", "vss": "0"}
    return header_lines(title(f"{cell} alone"), env, with_core=False) + [
        "vport1   port1    0        dc 0 ac 1 portnum 1 z0 50",
        "vport2   port2    0        dc 0 portnum 2 z0 50",
        f"xcell    {' '.join(nodes.get(port, port) for port in ports)} {cell}",
        "", ".csparam Rbase=50", ".control", "set num_threads=1",
        f"sp lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}", f"wrs2p {cell}.s2p",
        ".endc", ".end"]


def load_deck(env):
    """Admittance of the rfout load: refdiv idle, mux disabled, preamp powered down."""
    lines = header_lines(title("rfout load"), env, with_core=False)
    lines += ["vport    rfout    0        dc 0 ac 1", ""]
    lines += load_lines() + held_lines(LOAD_HELD) + drive_lines(list(LOAD_HELD))
    lines += ["", ".control", "set num_threads=1",
              f"ac lin {SWEEP_POINTS} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}",
              "let yload = -i(vport)", "wrdata load.txt yload", ".endc", ".end"]
    return lines


def noise_deck(env):
    """Preamp loaded by the latch in reset, gain at two common modes and noise at 60 mV."""
    lines = header_lines(title("comparator noise"), env, with_core=False) + [
        "vsupplyl vddl     0        dc {vdd}",
        f"vinp     sinp     0        dc {NOISE_CM_V} ac 1",
        f"vinn     sinn     0        dc {NOISE_CM_V}",
        f"rsp      sinp     inp      {MUX_R_OHM:g}",
        f"rsn      sinn     inn      {MUX_R_OHM:g}",
        "vpd      spd      0        dc 0",
        f"rpd      spd      pd       {MUX_R_OHM:g}",
        "vclk     sclk     0        dc 0",
        f"rclk     sclk     clk      {MUX_R_OHM:g}",
        "xpreamp  inp inn outp outn pd vdd 0 preamp",
        "xlatch   outp outn clk q qb vddl 0 latch",
        "",
        ".control",
        "set num_threads=1",
    ]

    # Gain from a split of +-0.5 mV each way, the lower of the two common
    # modes, as the preamp bench takes it
    for common in GAIN_CM_V:
        for sign in (1, -1):
            lines += [f"alter vinp dc = {common + sign * GAIN_SPLIT_V:g}",
                      f"alter vinn dc = {common - sign * GAIN_SPLIT_V:g}", "op"]
    lines.append("setplot const")
    for number in range(len(GAIN_CM_V)):
        high, low = f"op{2 * number + 1}", f"op{2 * number + 2}"
        lines.append(f"let gain{number} = ({high}.v(outp) - {high}.v(outn) - {low}.v(outp) + {low}.v(outn))"
                     f" / {4 * GAIN_SPLIT_V:g}")
    lines += ["let comparator_gain = gain0", "if gain1 < gain0", "let comparator_gain = gain1", "end",
              "print comparator_gain"]

    # ngspice has no periodic noise analysis and its devices are silent in
    # transient, so the comparator noise is an estimate from .noise of the
    # preamp with the latch in reset as its load. The latch's own noise is
    # left out: .noise of it with the clock high and inputs balanced (tt)
    # gave 10 mV rms input-referred over 1 MHz to 10 GHz with a gain of
    # 0.025 at 1 MHz, the small-signal view of a regenerative loop at its
    # metastable point, which is no noise figure. Referred to the preamp
    # input, it would be divided by the preamp's gain.
    lines += [f"alter vinp dc = {NOISE_CM_V}", f"alter vinn dc = {NOISE_CM_V}",
              "noise v(outp, outn) vinp dec 20 1meg 10g",
              "let comparator_noise_v = onoise_total / const.comparator_gain",
              "print comparator_noise_v", ".endc", ".end"]
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def pad_runs(chain, codes_by_trim):
    """Sweeps of each cell by name: both states, at every code that a trim needs."""
    runs = {}
    for pad, cell in chain.items():
        for codes in codes_by_trim.values():
            key = run_name(cell, codes.get(pad))
            runs.setdefault(cell, {})
            runs[cell][f"{key}_bypassed"] = (False, codes.get(pad, MIDDLE_CODE))
            runs[cell][f"{key}_enabled"] = (True, codes.get(pad, MIDDLE_CODE))
    return runs


def run_name(cell, code):
    return cell if code is None else f"{cell}_code{code}"


def read_pads(folder, chain, codes):
    return {pad: model.read_pad(folder / f"{run_name(cell, codes.get(pad))}_bypassed.s2p",
                                folder / f"{run_name(cell, codes.get(pad))}_enabled.s2p")
            for pad, cell in chain.items()}


def mismatch_db(chain):
    sigmas = {}
    for pad, cell in chain.items():
        devices = model.read_devices(CELLS_FOLDER / f"{cell}.spice", cell)
        sigmas[pad] = model.pad_mismatch_db(devices, MIDDLE_CODE if pad in TRIMMED else None)
    return sigmas


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corrections = rf_corrections(CORRECTIONS_FILE)

    # Without the extracted core the core runs would rebuild the cascade
    # from the same pads, and the agreement would prove nothing.
    links = model.core_links(CORE_FILE)
    fixed_cells = sorted({link.cell for link in links if not link.switched})
    netlist_has_loads(env, "model", ["latch", "core"] + fixed_cells)
    chain = model.core_chain(CORE_FILE)

    # Line drawn in the core cell between its neighbours, which the pads
    # and inductors extracted alone do not hold
    bridges = model.read_bridges(LINKS_FILE, links)

    # DC trim search
    search = trim_search(folder, env, vdd, corrections, "model")
    codes_by_trim = {"before": {pad: MIDDLE_CODE for pad in TRIMMED}, "after": search.rf_codes}

    # Pads alone
    for cell, runs in pad_runs(chain, codes_by_trim).items():
        ngspice(folder, f"pad_{cell}", pad_deck(env, vdd, cell, runs), [f"{name}.s2p" for name in runs])

    # Fixed two-ports alone
    for cell in fixed_cells:
        ngspice(folder, f"fixed_{cell}", two_port_deck(env, cell), [f"{cell}.s2p"])
    fixed = {link.name: model.network(rfmeasure.load(folder / f"{link.cell}.s2p"))
             for link in links if not link.switched}

    # rfout load
    ngspice(folder, "load", load_deck(env), ["load.txt"])

    # Core, reference and 16 dB states
    core_runs = {"core_ref": ([], search.rf_codes), "core_16": (["p16a", "p16b"], search.rf_codes)}
    ngspice(folder, "core", sweep_deck(env, vdd, core_runs), [f"{name}.s2p" for name in core_runs])

    # Comparator noise
    ngspice(folder, "noise", noise_deck(env), [])
    log = (folder / "noise.log").read_text(errors="replace")
    gain = trim.read_value(log, "comparator_gain")
    noise_v = trim.read_value(log, "comparator_noise_v")
    if gain <= 0:
        raise BenchError(f"comparator gain {gain:g} is not positive")

    # Model
    cascades = {}
    for trim_name, codes in codes_by_trim.items():
        pads = read_pads(folder, chain, codes)
        f = model.common_frequencies(pads, fixed)
        two_ports = fixed | model.bridge_networks(f, bridges)
        cascades[trim_name] = model.cascade(pads, model.read_admittance(folder / "load.txt", f),
                                            model.bridged_links(links, bridges), two_ports)

    # Every trimmed pad's decisions are taken at the tap8 level. p4 is
    # decided at tap4, whose higher level gives less in dB, so this bounds it.
    tap_v = search.reference_v * 10 ** (-TAP8_DB / 20)
    decision_db = model.noise_db(noise_v, tap_v)
    rounding = model.rounding_rms_codes()
    resolution = {}
    for pad in TRIMMED:
        attenuation = [20 * math.log10(search.reference_v / level) for level in search.levels_v[pad]]
        resolution[pad] = rounding * model.trim_step_db(attenuation, search.codes[pad])
    terms = model.RandomTerms(mismatch_db(chain), resolution, decision_db)
    result = model.evaluate(cascades, terms)

    # Agreement with the core
    core_ref = rfmeasure.load(folder / "core_ref.s2p")
    core_16 = rfmeasure.load(folder / "core_16.s2p")
    after = result.s["after"]
    model_ref = rfmeasure.Sweep(Path("model state 0"), result.f, after[0])
    model_16 = rfmeasure.Sweep(Path(f"model state {model.STATE_16}"), result.f, after[model.STATE_16])

    figures = {"agreement_16_6g_db": model.agreement_db(model_ref, model_16, core_ref, core_16,
                                                        STATE_16_DB, AGREEMENT_HZ),
               "comparator_noise_uv": noise_v * 1e6,
               "comparator_gain": gain,
               "tap8_mv": tap_v * 1e3,
               "noise_decision_db": decision_db,
               "noise_error_db": float(max(terms.noise_after()))}
    figures |= model.figures(result)
    figures["bridges_ohm"] = float(sum(bridge.ohms for bridge in bridges))
    figures["rounding_rms_codes"] = rounding
    for pad in TRIMMED:
        figures[f"resolution_{pad}_db"] = resolution[pad]
    for pad, sigma in terms.mismatch_db.items():
        figures[f"mismatch_{pad}_db"] = sigma

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    model.write_states(folder / "model_states.csv", result)
    table = model.frequency_table(result)
    (folder / "model_table.txt").write_text("\n".join(table) + "\n")

    # The core runs take the core extracted whole, with the wiring between
    # the pads that the pads alone leave out. The agreement is a few mdB, so
    # it gets more digits than the other figures.
    for name, value in figures.items():
        digits = 6 if name == "agreement_16_6g_db" else 4
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.{digits}f}")
    print("\n".join(table), file=sys.stderr)
    print("model: the comparator noise is an estimate from .noise of the preamp loaded by the latch, "
          "because ngspice has no periodic noise analysis and its devices are silent in transient. "
          "The latch's own noise is left out, since .noise of a StrongARM at its balanced, clocked "
          "operating point gives no meaningful figure. Referred to the preamp input, it would be "
          f"divided by the preamp's gain of {gain:.1f}.", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rfmeasure.MeasureError, model.ModelError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
