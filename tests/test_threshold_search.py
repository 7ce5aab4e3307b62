# ============================================================================
# test_threshold_search.py  Known-answer tests of the threshold search
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "threshold"
DECK  = ROOT / "benches" / "threshold.sp"


# ----------------------------------------------------------------------------
# Bench parts under test
# ----------------------------------------------------------------------------

def bench_parts():
    """Sources and control block of the threshold deck, without its four cells."""
    lines = DECK.read_text().splitlines()[1:]
    kept, control, skipping = [], [], False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control" or control:
            control.append(line)
            if word == ".endc":
                break
            continue
        if word.startswith("x"):
            skipping = True
            continue
        if word == "+" and skipping:
            continue
        skipping = False
        kept.append(line)
    return kept, control


def comparator(tap_mv, offset_mv, memory_mv=0.0, stuck=None):
    """An ideal strobed comparator against a fixed tap.

    Its node names stay clear of the vectors that the control block makes.

    It decides on inp - inn at the rising strobe, with the mux order set by swap.
    memory_mv moves its threshold up while q is high, as a latch that favours
    its last decision would. stuck holds q at one level.
    """
    ideal = 0.15 * 10 ** (-8.025 / 20)
    lines = [
        ".param vdd = 1.2",
        f"vtap  tap8  0  dc {ideal + tap_mv * 1e-3}",
        "bdiff diff  0  v = (v(swap) > 0.6 ? v(tap8) - v(vin) : v(vin) - v(tap8))"
        f" - {offset_mv * 1e-3} - {memory_mv * 1e-3} * (v(q) > 0.6 ? 1 : -1)",
    ]
    if stuck is None:
        lines += [
            "adiff [diff] [stand_d] to_sign",
            "astrb [strobe] [stand_clk] to_logic",
            "aflop stand_d stand_clk null null stand_q stand_qb flop",
            "aout  [stand_q] [q] to_level",
            ".model to_sign  adc_bridge in_low=-1e-9 in_high=1e-9",
            ".model to_logic adc_bridge in_low=0.6 in_high=0.6",
            ".model flop     d_dff",
            ".model to_level dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n",
        ]
    else:
        lines += [f"vq q 0 dc {1.2 if stuck else 0}"]
    return lines


def run_case(name, device_lines):
    """Run the deck's search around a stand-in comparator; output and printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the threshold search cannot be checked")
    kept, control = bench_parts()
    deck = [f"threshold search case {name}"] + kept + device_lines + control + [".end"]
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(folder)})
    figures = dict(re.findall(r"(?m)^(\w+_mv) = (\S+)$", run.stdout))
    return run.stdout + run.stderr, {key: float(value) for key, value in figures.items()}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_tap_error_and_offset():
    output, figures = run_case("offset", comparator(tap_mv=0.5, offset_mv=1.0))
    assert figures["threshold_mv"] == pytest.approx(0.5, abs=0.01), output
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.01), output
    assert figures["order1_mv"] == pytest.approx(1.5, abs=0.01), output
    assert figures["order2_mv"] == pytest.approx(-0.5, abs=0.01), output
    assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=0.01), output


def test_negative_offset():
    output, figures = run_case("negative", comparator(tap_mv=-0.3, offset_mv=-0.8))
    assert figures["threshold_mv"] == pytest.approx(-0.3, abs=0.01), output
    assert figures["offset_mv"] == pytest.approx(-0.8, abs=0.01), output


def test_worse_prior_after_kept_bit():
    output, figures = run_case("memory_keep", comparator(tap_mv=0.5, offset_mv=0.0, memory_mv=0.2))
    assert figures["threshold_after_keep_mv"] == pytest.approx(0.7, abs=0.01), output
    assert figures["threshold_after_clear_mv"] == pytest.approx(0.3, abs=0.01), output
    assert figures["threshold_mv"] == pytest.approx(0.7, abs=0.01), output
    assert figures["hysteresis_mv"] == pytest.approx(-0.4, abs=0.01), output


def test_worse_prior_after_cleared_bit():
    output, figures = run_case("memory_clear", comparator(tap_mv=-0.5, offset_mv=0.0, memory_mv=0.2))
    assert figures["threshold_after_keep_mv"] == pytest.approx(-0.3, abs=0.01), output
    assert figures["threshold_after_clear_mv"] == pytest.approx(-0.7, abs=0.01), output
    assert figures["threshold_mv"] == pytest.approx(-0.7, abs=0.01), output


# ----------------------------------------------------------------------------
# Runs that must print nothing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [True, False])
def test_stuck_comparator(level):
    output, figures = run_case(f"stuck_{'high' if level else 'low'}", comparator(0, 0, stuck=level))
    assert figures == {}, output
    assert "no figures" in output


def test_threshold_outside_range():
    output, figures = run_case("out_of_range", comparator(tap_mv=4.0, offset_mv=0.0))
    assert figures == {}, output
    assert "ended at its range" in output
