# ============================================================================
# test_p1db_measure.py  Known-answer tests of the compression measurement
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "p1db"
DECK  = ROOT / "benches" / "p1db.sp"


# ----------------------------------------------------------------------------
# Bench parts under test
# ----------------------------------------------------------------------------

def bench_parts():
    """The source, its parameters and the control block of the p1db deck."""
    lines = DECK.read_text().splitlines()
    kept, control, previous = [], [], ""
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control" or control:
            control.append(line)
            if word == ".endc":
                break
        elif word in (".param", "bsig", "rsig") or word == "+" and previous == "bsig":
            kept.append(line)
        if word != "+":
            previous = word
    return kept, control


def run_case(name, device_lines):
    """Run the deck's measurement around a device; exit status, output and printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the p1db measurement cannot be checked")
    kept, control = bench_parts()
    deck = [f"p1db measurement case {name}"] + kept + device_lines + control + [".end"]
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(folder)})
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    return run.returncode, run.stdout + run.stderr, {name: float(value) for name, value in figures.items()}


def run_with(name, device_lines):
    status, output, figures = run_case(name, device_lines)
    assert status == 0, output
    return output, figures


def limiter(gain, vsat):
    """Matched 50 ohm input, then gain * vsat * tanh(v / vsat) into 50 ohm."""
    return [
        "rin   port1 0     50",
        f"bdut  drive 0     v = 2 * {gain} * {vsat} * tanh(v(port1) / {vsat})",
        "rout  drive port2 50",
        "rload port2 0     50",
    ]


# ----------------------------------------------------------------------------
# Analytic compression of a tanh limiter
# ----------------------------------------------------------------------------

def fundamental_ratio(amplitude, vsat):
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    output = vsat * np.tanh(amplitude * np.sin(theta) / vsat)
    return 2 * np.mean(output * np.sin(theta)) / amplitude


def limiter_gain_db(pin_dbm, vsat):
    """Gain of the limiter at an available input power, half the source voltage at its input."""
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10)) / 2
    return 20 * math.log10(0.5 * fundamental_ratio(amplitude, vsat))


def analytic_ip1db_dbm(vsat, first_dbm=-10.0):
    """Input power where the gain is 1 dB below its value at the first step."""
    limit = limiter_gain_db(first_dbm, vsat) - 1
    return brentq(lambda pin: limiter_gain_db(pin, vsat) - limit, first_dbm, 40.0)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vsat", [0.30, 0.55, 1.0])
def test_limiter_compression(vsat):
    expected = analytic_ip1db_dbm(vsat)
    assert -8 < expected < 14
    _, figures = run_with(f"limiter_{vsat}", limiter(0.5, vsat))
    assert figures["ip1db_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["gain_small_db"] == pytest.approx(limiter_gain_db(-10, vsat), abs=0.02)


def test_linear_device_reports_top_step():
    output, figures = run_with("linear", limiter(0.5, 100.0))
    assert "no 1 dB compression up to the top step" in output
    assert figures["ip1db_dbm"] == pytest.approx(15.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Failed runs print no figure
# ----------------------------------------------------------------------------

FAILURES = {
    # two sources in parallel, so neither the operating point nor the transient starts
    "no_start":   (["va    x     0     dc 1",
                    "vb    x     0     dc 2",
                    "rin   port1 0     50",
                    "rout  port1 port2 50",
                    "rload port2 0     50"], "transient stopped at 0 s"),
    # the device's expression leaves its range at 40 ns, so the transient stops short
    "stops_short": (["rin   port1 0     50",
                     "bdut  drive 0     v = time > 40n ? ln(-1 - v(port1) * v(port1)) : v(port1)",
                     "rout  drive port2 50",
                     "rload port2 0     50"], "transient stopped at 4"),
    # nothing reaches the load, so every gain is -inf
    "no_signal":  (["rin   port1 0     50",
                    "rload port2 0     50"], "a step gave no usable gain"),
}


@pytest.mark.parametrize("name", list(FAILURES))
def test_failed_run_prints_no_figure(name):
    device, message = FAILURES[name]
    status, output, figures = run_case(f"failed_{name}", device)
    assert status != 0
    assert message in output
    assert figures == {}
