# ============================================================================
# test_powerup_measure.py  Known-answer tests of the preamp power-up measure
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "powerup"
DECK  = ROOT / "benches" / "preamp.sp"

GAIN      = 20.0
PD_FALL_S = 100.5e-9
GIVEN_NS  = 1050.0


# ----------------------------------------------------------------------------
# Deck with a stand-in preamplifier
# ----------------------------------------------------------------------------

def stand_in(tau60_ns, tau150_ns, follows_pd=True, glitch=False):
    """A preamplifier whose gain rises as 1 - exp(-t/tau) once pd falls.

    The time constant is tau60_ns below a 0.1 V input and tau150_ns above it.
    A stand-in that does not follow pd is settled from the start. glitch
    dips the gain by half from 500 to 530 ns, after it has settled.
    """
    on = "0.5 * (1 + tanh((0.6 - v(pd)) * 50))" if follows_pd else "1"
    g60, g150 = 1e-12 / (tau60_ns * 1e-9), 1e-12 / (tau150_ns * 1e-9)
    dip = " - v(dip)" if glitch else ""
    lines = [
        ".param vdd = 1.2",
        f"bon   on    0     v = {on}",
        f"bchg  0     bias  i = (v(on) - v(bias)) * (v(inp) > 0.1 ? {g150} : {g60})",
        "cbias bias  0     1p",
        "rleak bias  0     1e12",
        f"bdiff diff  0     v = {GAIN} * (v(inp) - v(inn)) * (v(bias){dip})",
        "boutp outp  0     v = 0.3 + 0.5 * v(diff)",
        "boutn outn  0     v = 0.3 - 0.5 * v(diff)",
        "rdraw vdd   0     12k",
    ]
    if glitch:
        lines.append("vdip  dip   0     pwl(0 0 500n 0 510n 0.5 520n 0.5 530n 0)")
    return lines


def run_case(name, device_lines):
    """Run the preamp deck around a stand-in; its output and power-up figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the power-up measure cannot be checked")
    text = DECK.read_text()
    head, _, control = text.partition(".control")
    kept = [line for line in head.splitlines()[1:]
            if not line.lower().startswith(("xpre", "xlat", "vclk", "rclk"))]
    deck = [f"power-up case {name}"] + kept + device_lines + [".control" + control]
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(folder)})
    figures = dict(re.findall(r"(?m)^(powerup\w*) = (\S+)$", run.stdout))
    return run.stdout + run.stderr, {key: float(value) for key, value in figures.items()}


def settle_ns(tau_ns):
    """Time for an exp(-t/tau) gain error to fall to a tenth, the 0.1 mV of a 1 mV input."""
    return tau_ns * math.log(10)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_single_time_constant():
    output, figures = run_case("exponential", stand_in(100, 100))
    assert figures["powerup_ns"] == pytest.approx(settle_ns(100), abs=1.0), output
    assert figures["powerup_margin_ns"] == pytest.approx(GIVEN_NS - settle_ns(100), abs=1.0), output


@pytest.mark.parametrize("name, taus", [("slow_150mv", (100, 150)), ("slow_60mv", (150, 100))])
def test_worse_common_mode(name, taus):
    output, figures = run_case(name, stand_in(*taus))
    assert figures["powerup_ns"] == pytest.approx(settle_ns(150), abs=1.0), output


def test_last_crossing_counts():
    # The error falls through the band 230 ns after pd falls and comes back with the
    # dip, so the output is settled only once the dip has passed.
    output, figures = run_case("glitch", stand_in(100, 100, glitch=True))
    low, high = 520e-9, 530e-9
    for _ in range(60):
        middle = 0.5 * (low + high)
        error = math.exp(-(middle - PD_FALL_S) / 100e-9) + 0.5 * (530e-9 - middle) / 10e-9
        low, high = (middle, high) if error > 0.1 else (low, middle)
    expected_ns = (low - PD_FALL_S) * 1e9
    assert figures["powerup_ns"] == pytest.approx(expected_ns, abs=1.0), output


# ----------------------------------------------------------------------------
# Runs that must print no power-up figure
# ----------------------------------------------------------------------------

def test_never_settles():
    output, figures = run_case("unsettled", stand_in(5000, 5000))
    assert figures == {}, output
    assert "no power-up figures" in output


def test_no_power_up_seen():
    output, figures = run_case("always_on", stand_in(100, 100, follows_pd=False))
    assert figures == {}, output
    assert "no power-up figures" in output
