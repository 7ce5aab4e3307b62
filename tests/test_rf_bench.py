# ============================================================================
# test_rf_bench.py  Known-answer tests of the rf bench's own steps
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lilstep import core
from lilstep.rfmeasure import Sweep

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "rf_bench"

spec = importlib.util.spec_from_file_location("rf_bench", ROOT / "benches" / "rf.py")
rf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rf)

GHZ = 1e9


def write_case(name, text):
    path = CASES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Trim code choice
# ----------------------------------------------------------------------------

def levels_for(attenuations_db, reference_v=0.15):
    return [reference_v / 10 ** (value / 20) for value in attenuations_db]


@pytest.mark.parametrize("attenuations, code", [
    ([7.90, 7.96, 8.03, 8.09], 2),
    ([8.09, 8.03, 7.96, 7.90], 1),
    ([7.50, 7.70, 7.99, 8.02], 2),
])
def test_nearest_code(attenuations, code):
    chosen, attenuation = rf.nearest_code(0.15, levels_for(attenuations), 8.0)
    assert chosen == code
    assert attenuation == pytest.approx(attenuations[code], abs=1e-9)


def test_nearest_code_uses_level_ratio():
    chosen, attenuation = rf.nearest_code(0.15, levels_for([3.0, 4.0, 5.0, 8.0]), 4.0)
    assert chosen == 1
    assert attenuation == pytest.approx(4.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Code corrections
# ----------------------------------------------------------------------------

CORRECTIONS = """\
// corrections
localparam int RF_CORRECTION_P16A = 2;
localparam int RF_CORRECTION_P16B = -1;
localparam int RF_CORRECTION_P8   = 0;
localparam int RF_CORRECTION_P4   = 3;
"""


def test_corrections_read():
    path = write_case("corrections.svh", CORRECTIONS)
    assert rf.rf_corrections(path) == {"p16a": 2, "p16b": -1, "p8": 0, "p4": 3}


def test_corrections_missing_file():
    with pytest.raises(rf.BenchError, match="RF code corrections not found"):
        rf.rf_corrections(CASES / "absent.svh")


def test_corrections_missing_value():
    path = write_case("corrections_short.svh", CORRECTIONS.replace("localparam int RF_CORRECTION_P8   = 0;\n", ""))
    with pytest.raises(rf.BenchError, match="no value of RF_CORRECTION_P8"):
        rf.rf_corrections(path)


def test_corrections_garbled_value():
    path = write_case("corrections_garbled.svh", CORRECTIONS.replace("P4   = 3;", "P4   = three;"))
    with pytest.raises(rf.BenchError, match="no value of RF_CORRECTION_P4"):
        rf.rf_corrections(path)


# ----------------------------------------------------------------------------
# DC levels
# ----------------------------------------------------------------------------

def test_levels_read():
    path = write_case("levels.txt", " 0.0  1.5e-01\n 1.0  1.4e-01\n")
    assert rf.read_levels(path, 2) == [0.15, 0.14]


@pytest.mark.parametrize("name, text, message", [
    ("short.txt",    " 0.0  1.5e-01\n",               "1 levels, 2 expected"),
    ("garbled.txt",  " 0.0  1.5e-01\n 1.0  abc\n",    "unreadable levels"),
    ("negative.txt", " 0.0  1.5e-01\n 1.0  -1e-3\n",  "non-positive"),
])
def test_levels_bad(name, text, message):
    with pytest.raises(rf.BenchError, match=message):
        rf.read_levels(write_case(name, text), 2)


def test_levels_missing():
    with pytest.raises(rf.BenchError, match="levels not found"):
        rf.read_levels(CASES / "absent.txt", 2)


# ----------------------------------------------------------------------------
# Core ports
# ----------------------------------------------------------------------------

def test_core_ports_by_name():
    ports = ["rfout", "rfin"] + core.CONTROLS[::-1] + ["vss", "vdd"]
    text = ".subckt core " + " ".join(ports[:10]) + "\n+ " + " ".join(ports[10:]) + "\n.ends core\n"
    assert core.core_ports(write_case("core.spice", text)) == ports


def test_core_ports_missing_one():
    ports = ["rfin", "rfout"] + core.CONTROLS[1:] + ["vdd", "vss"]
    path = write_case("core_short.spice", ".subckt core " + " ".join(ports) + "\n.ends core\n")
    with pytest.raises(core.BenchError, match="core ports differ"):
        core.core_ports(path)


# ----------------------------------------------------------------------------
# Error rows over the codes around the trim
# ----------------------------------------------------------------------------

F = np.arange(0.5, 8.0001, 0.25) * GHZ


def flat_sweep(attenuation_db, phase_deg=0.0):
    s = np.zeros((len(F), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-(1.0 + attenuation_db) / 20) * np.exp(1j * math.radians(phase_deg))
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    return Sweep(Path(f"{attenuation_db}.s2p"), F, s)


def state_sweeps(errors):
    sweeps = {"ref": flat_sweep(0.0)}
    for key, nominal in rf.rfmeasure.NOMINAL_DB.items():
        for suffix, error in zip(("", "_up", "_down"), errors[key]):
            sweeps[key + suffix] = flat_sweep(nominal + error)
    return sweeps


@pytest.mark.parametrize("order", ["up", "down"])
def test_error_rows_take_worst_code(order):
    errors = {
        "4":     (0.10, 0.30, -0.20),
        "8":     (-0.05, 0.15, -0.40),
        "16":    (0.20, 0.50, -0.10),
        "31p75": (0.30, 0.20, -0.60),
    }
    if order == "down":
        errors = {key: (value[0], value[2], value[1]) for key, value in errors.items()}
    figures = rf.rf_figures(state_sweeps(errors))
    assert figures["err_4_db"]     == pytest.approx(0.30 + 0.015, abs=1e-6)
    assert figures["err_8_db"]     == pytest.approx(0.40 + 0.015, abs=1e-6)
    assert figures["err_16_db"]    == pytest.approx(0.50 + 0.030, abs=1e-6)
    assert figures["err_31p75_db"] == pytest.approx(0.60 + 0.060, abs=1e-6)
    assert figures["err_16_nominal_db"]    == pytest.approx(0.20, abs=1e-6)
    assert figures["err_16_8g_db"]         == pytest.approx(0.50 + 0.030, abs=1e-6)
    assert figures["err_16_8g_nominal_db"] == pytest.approx(0.20, abs=1e-6)


def test_level_shift_sign():
    sweeps = {"ref": flat_sweep(0.0)}
    for pad, rf_attenuation in zip(rf.TRIMMED, [8.2, 7.9, 8.0, 4.3]):
        sweeps[f"alone_{pad}"] = flat_sweep(rf_attenuation)
    shifts = rf.level_shifts(sweeps, {"p16a": 8.0, "p16b": 8.0, "p8": 8.1, "p4": 4.0})
    assert shifts["shift_p16a_db"] == pytest.approx(0.2, abs=1e-6)
    assert shifts["shift_p16b_db"] == pytest.approx(-0.1, abs=1e-6)
    assert shifts["shift_p8_db"]   == pytest.approx(-0.1, abs=1e-6)
    assert shifts["shift_p4_db"]   == pytest.approx(0.3, abs=1e-6)


# ----------------------------------------------------------------------------
# Sweeps and controls
# ----------------------------------------------------------------------------

def test_sweep_runs_step_trimmed_pads_only():
    codes    = {"p16a": 17, "p16b": 16, "p8": 31, "p4": 0}
    rf_codes = {"p16a": 15, "p16b": 16, "p8": 31, "p4": 0}
    runs = rf.sweep_runs(codes, rf_codes)
    assert runs["16_up"] == (["p16a", "p16b"], {"p16a": 16, "p16b": 17, "p8": 31, "p4": 0})
    assert runs["8_up"][1]["p8"] == 31
    assert runs["4_down"][1]["p4"] == 0
    assert runs["4_down"][1]["p16a"] == 15
    assert runs["alone_p16a"] == (["p16a"], codes)
    assert "ref_up" not in runs


def test_controls_alter_changes_only():
    controls = rf.Controls(1.2)
    first = controls.state(["p4"], {"p4": 5, "p8": 16})
    assert first == ["alter vd_en4 dc = 1.2", "alter vcode_p4 dc = 5"]
    second = controls.state(["p8"], {"p4": 5})
    assert second == ["alter vd_en4 dc = 0", "alter vd_en8 dc = 1.2"]


# ----------------------------------------------------------------------------
# Decks and run checks
# ----------------------------------------------------------------------------

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_dc_search_deck_leaves_loads_out():
    dc = "\n".join(rf.dc_search_deck(ENV, 1.2))
    sweeps = "\n".join(rf.sweep_deck(ENV, 1.2, {"ref": ([], {})}))
    for name in ("xrefdiv", "xmux", "xpreamp"):
        assert name not in dc
        assert name in sweeps
    assert "dc 0.4 ac 1" in dc and "dc 0 ac 1" in sweeps


def fake_ngspice(monkeypatch, name, log_text):
    """An ngspice on PATH that prints log_text and writes out.txt beside the deck."""
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'LOG'\n" + log_text + "\nLOG\necho 0 1 > out.txt\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return folder


def test_ngspice_clean_run(monkeypatch):
    folder = fake_ngspice(monkeypatch, "run_clean", "Note: Starting dynamic gmin stepping\n"
                                                  "Note: Dynamic gmin stepping completed")
    rf.ngspice(folder, "deck", ["title", ".end"], ["out.txt"])
    assert (folder / "out.txt").is_file()


def test_ngspice_transient_fallback_fails(monkeypatch):
    folder = fake_ngspice(monkeypatch, "run_fallback", "Warning: source stepping failed\n"
                                                     "Note: Transient op started\n"
                                                     "Note: Transient op finished successfully")
    with pytest.raises(rf.BenchError, match="only by its transient fallback"):
        rf.ngspice(folder, "deck", ["title", ".end"], ["out.txt"])


def test_ngspice_error_fails(monkeypatch):
    folder = fake_ngspice(monkeypatch, "run_error", "Error: Transient op failed, timestep too small")
    with pytest.raises(rf.BenchError, match="failed \\(Error: Transient op failed"):
        rf.ngspice(folder, "deck", ["title", ".end"], ["out.txt"])
