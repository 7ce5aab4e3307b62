# ============================================================================
# test_logic.py  Figure parser and failure exits of the logic bench
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load_bench()

GOOD = """\
calibrations = 300
calibration_cycles_max = 127
bench_failures = 0
tb/sequencer_tb.sv:476: $finish called at 5277850000 (1ps)
"""


def test_reads_known_good_output():
    assert logic.read_figure(GOOD, "bench_failures") == 0
    assert logic.read_figure(GOOD.replace("= 0", "= 12"), "bench_failures") == 12


def test_missing_line_is_an_error():
    text = GOOD.replace("bench_failures = 0\n", "")
    with pytest.raises(logic.BenchError, match="no 'bench_failures"):
        logic.read_figure(text, "bench_failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "0 checks", "3abc"])
def test_garbled_line_is_an_error(value):
    text = GOOD.replace("bench_failures = 0", f"bench_failures = {value}")
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.read_figure(text, "bench_failures")


def test_repeated_line_is_an_error():
    with pytest.raises(logic.BenchError, match="2 'bench_failures' lines"):
        logic.read_figure(GOOD + "bench_failures = 0\n", "bench_failures")


def test_missing_tool_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert capsys.readouterr().out == ""
