#!/usr/bin/env python3
# ============================================================================
# rf.py  Trim search and S-parameters of the attenuator core
# ============================================================================

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lilstep import rfmeasure
from lilstep.core import BenchError, PADS, environment
from lilstep.coredeck import (CORRECTIONS_FILE, TRIMMED, clamp, netlist_has_loads, rf_corrections,
                              sweep_deck, trim_search)

# The bench's tests reach the shared deck steps through this module
from lilstep.coredeck import Controls, dc_search_deck, nearest_code, read_levels  # noqa: F401
from lilstep.spice import ngspice

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

SHIFT_HZ      = 0.5e9
TAP_ERROR_DB  = 0.015

STATES = {
    "ref":   [],
    "4":     ["p4"],
    "8":     ["p8"],
    "16":    ["p16a", "p16b"],
    "31p75": PADS,
}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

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

    netlist_has_loads(env, "rf")

    # DC trim search
    search = trim_search(folder, env, vdd, corrections, "rf")
    codes, rf_codes = search.codes, search.rf_codes

    # S-parameters
    runs = sweep_runs(codes, rf_codes)
    ngspice(folder, "sweeps", sweep_deck(env, vdd, runs), [f"{name}.s2p" for name in runs])
    sweeps = {name: rfmeasure.load(folder / f"{name}.s2p") for name in runs}

    figures = rf_figures(sweeps) | level_shifts(sweeps, search.dc_attenuation)
    for pad in TRIMMED:
        figures[f"code_{pad}"] = codes[pad]
        figures[f"rf_code_{pad}"] = rf_codes[pad]

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rfmeasure.MeasureError) as error:
        print(f"rf: {error}", file=sys.stderr)
        sys.exit(1)
