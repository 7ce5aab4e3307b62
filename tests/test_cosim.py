# ============================================================================
# test_cosim.py  Sequencer in ngspice d_cosim from reset to done
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

RESET_RELEASE_S = 1.025e-6
CYCLE_S = 100e-9
CYCLE_LIMIT = 200

# With comp held at 1 the first search keeps every bit and the second
# clears every bit, so each pad walks these codes and settles on the
# even neighbour of 15.5.
TRIM_WALK = [16, 24, 28, 30, 31, 16, 8, 4, 2, 1, 16]
ATTEN = 0b1010011


def read_events(text):
    """Rows of the eprint tables as (time, {node: 0, 1 or None})."""
    rows = []
    for block in text.split("Time or Step")[1:]:
        head, _, body = block.partition("\n\n\n")
        nodes = head.split()
        for line in body.splitlines():
            words = line.split()
            if len(words) != len(nodes) + 1:
                break
            values = {node: int(word[0]) if word[0] in "01" else None
                      for node, word in zip(nodes, words[1:])}
            rows.append((float(words[0]), values))
    return rows


def history(rows, nodes):
    """Successive states of a group of nodes that eprint listed together."""
    states = [tuple(values[node] for node in nodes) for _, values in rows
              if all(node in values for node in nodes)]
    return [state for index, state in enumerate(states)
            if index == 0 or state != states[index - 1]]


def code_of(state):
    return sum(bit << index for index, bit in enumerate(state))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    subprocess.run(["make", "-f", "mk/logic.mk", "cosim"], cwd=ROOT, check=True,
                   capture_output=True)
    folder = tmp_path_factory.mktemp("cosim")
    deck = folder / "cosim_smoke.sp"
    deck.write_text(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), DECK.read_text()))

    # ngspice waits for ever when d_cosim can't load its image: bound it.
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_done_within_cycle_limit(run):
    match = re.search(r"^done_time\s*=\s*(\S+)", run, re.M)
    assert match, "no done_time measure"
    cycles = (float(match.group(1)) - RESET_RELEASE_S) / CYCLE_S
    assert 0 < cycles <= CYCLE_LIMIT


def test_reset_state(run):
    rows = read_events(run)
    reset = [values for time, values in rows if 0 < time < RESET_RELEASE_S]
    assert reset
    for values in reset:
        assert values.get("pd", 1) == 1 and values.get("sel8", 1) == 1
        assert values.get("muxen", 0) == 0 and values.get("done", 0) == 0
        for pad in ("t4", "t8", "t16a", "t16b"):
            if f"{pad}_0" in values:
                assert code_of([values[f"{pad}_{bit}"] for bit in range(5)]) == 16


@pytest.mark.parametrize("pad", ["t16a", "t16b", "t8", "t4"])
def test_trim_bit_order(run, pad):
    rows = [(time, values) for time, values in read_events(run) if time > 0]
    walk = [code_of(state) for state in history(rows, [f"{pad}_{bit}" for bit in range(5)])]
    assert walk == TRIM_WALK


def test_after_done(run):
    rows = read_events(run)
    last = [values for _, values in rows if "done" in values][-1]
    assert last["done"] == 1 and last["pd"] == 1 and last["muxen"] == 0
    assert last["fail"] == 1
    enables = [last[f"en{bit}"] for bit in range(8)]
    expected = [(ATTEN >> bit) & 1 for bit in range(6)] + [(ATTEN >> 6) & 1] * 2
    assert enables == expected
