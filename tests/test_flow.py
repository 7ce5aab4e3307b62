# ============================================================================
# test_flow.py  Report reading and failure exits of the flow script
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

SLOW = CASES / "timing_slow.rpt"
FAST = CASES / "timing_fast.rpt"


def load_script():
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_script()


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# ---- Slack -------------------------------------------------------------------

def test_known_reports_give_known_slacks():
    assert flow.read_slacks(SLOW) == pytest.approx((27.619, 0.388))
    assert flow.read_slacks(FAST) == pytest.approx((28.901, 0.133))


def test_worse_corner_is_taken_in_both_orders():
    # The slow corner has the worse setup slack and the fast one the worse hold.
    assert flow.worst_slacks([SLOW, FAST]) == pytest.approx((27.619, 0.133))
    assert flow.worst_slacks([FAST, SLOW]) == pytest.approx((27.619, 0.133))


def test_negative_slack_keeps_its_sign(tmp_path):
    report = edited(tmp_path, FAST, "worst slack min 0.133", "worst slack min -0.133")
    assert flow.worst_slacks([SLOW, report]) == pytest.approx((27.619, -0.133))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.worst_slacks([SLOW, tmp_path / "timing_fast.rpt"])
    with pytest.raises(flow.FlowError, match="no timing report"):
        flow.worst_slacks([])


@pytest.mark.parametrize("value", ["", "INF", "nan", "27.6l9", "27.619 ns", "-"])
def test_garbled_slack_fails(tmp_path, value):
    report = edited(tmp_path, SLOW, "worst slack max 27.619", f"worst slack max {value}")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_slacks(report)


def test_missing_or_repeated_slack_line_fails(tmp_path):
    report = edited(tmp_path, SLOW, "worst slack min 0.388\n", "")
    with pytest.raises(flow.FlowError, match="0 'worst slack min' lines"):
        flow.read_slacks(report)
    report = edited(tmp_path, SLOW, "worst slack min 0.388\n", "worst slack min 0.388\n" * 2)
    with pytest.raises(flow.FlowError, match="2 'worst slack min' lines"):
        flow.read_slacks(report)


# ---- Size --------------------------------------------------------------------

def test_known_report_gives_area_and_cells():
    assert flow.read_size(SLOW) == (pytest.approx(12365.1), 348)


@pytest.mark.parametrize("old, new", [
    ("core area 12365.1 um2", "core area 12365.1 mm2"),
    ("core area 12365.1 um2", "core area 0.0 um2"),
    ("standard cells 348", "standard cells 34.8"),
])
def test_garbled_size_fails(tmp_path, old, new):
    with pytest.raises(flow.FlowError):
        flow.read_size(edited(tmp_path, SLOW, old, new))


# ---- Routing -----------------------------------------------------------------

def test_clean_route_counts_zero():
    assert flow.read_violations(CASES / "route_clean.log", CASES / "drc_clean.rpt") == 0


def test_violation_left_is_counted():
    assert flow.read_violations(CASES / "route_one.log", CASES / "drc_one.rpt") == 1


def test_log_and_report_that_disagree_fail():
    with pytest.raises(flow.FlowError, match="lists 1 violations"):
        flow.read_violations(CASES / "route_clean.log", CASES / "drc_one.rpt")
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.read_violations(CASES / "route_one.log", CASES / "drc_clean.rpt")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_violations(CASES / "route_clean.log", tmp_path / "5_route_drc.rpt")


def test_garbled_or_absent_count_fails(tmp_path):
    log = edited(tmp_path, CASES / "route_clean.log",
                 "Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.read_violations(log, CASES / "drc_clean.rpt")
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.read_violations(log, CASES / "drc_clean.rpt")


# ---- Failure exits -----------------------------------------------------------

def fake_tools(tmp_path, monkeypatch, make_exit):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool, code in (("make", make_exit), ("yosys", 0), ("openroad", 0)):
        script = bin_folder / tool
        script.write_text(f"#!/bin/sh\nexit {code}\n")
        script.chmod(0o755)
    home = tmp_path / "orfs"
    (home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (home / "Makefile").write_text("")
    monkeypatch.setenv("PATH", str(bin_folder))
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_missing_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, 0)
    monkeypatch.delenv("FLOW_HOME")
    assert flow.main() != 0
    assert capsys.readouterr().out == ""


def test_failed_flow_prints_nothing(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, 2)
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "make exited with 2" in captured.err


def test_flow_without_reports_prints_nothing(tmp_path, monkeypatch, capsys):
    fake_tools(tmp_path, monkeypatch, 0)
    assert flow.main() != 0
    assert capsys.readouterr().out == ""
