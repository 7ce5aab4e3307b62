#!/usr/bin/env python3
# ============================================================================
# run.py  Sequencer through the OpenROAD flow, timed at two corners
# ============================================================================

import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"

PLATFORM = "ihp-sg13g2"
DESIGN   = "sequencer"
VARIANT  = "base"
SEED     = 1
CORES    = 2

FLOW_TIMEOUT_S   = 1800
TIMING_TIMEOUT_S = 300

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def read_value(text, label, source, unit=""):
    """The number on the one line that starts with label."""
    lines = re.findall(rf"(?m)^{re.escape(label)}\b(.*)$", text)
    if len(lines) != 1:
        raise FlowError(f"{source}: {len(lines)} '{label}' lines, expected one")
    match = re.fullmatch(rf"\s*({NUMBER})\s*{re.escape(unit)}\s*", lines[0])
    if not match:
        raise FlowError(f"{source}: '{label}{lines[0]}' is not a number")
    return float(match[1])


def read_slacks(path):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    text = read_text(path)
    return (read_value(text, "worst slack max", path),
            read_value(text, "worst slack min", path))


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' timing reports."""
    if not reports:
        raise FlowError("no timing report")
    slacks = [read_slacks(path) for path in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def read_size(path):
    """Core area (um2) and standard-cell count from a timing report."""
    text = read_text(path)
    area = read_value(text, "core area", path, "um2")
    cells = read_value(text, "standard cells", path)
    if area <= 0 or cells <= 0 or cells != int(cells):
        raise FlowError(f"{path}: core area {area} um2 with {cells} cells")
    return area, int(cells)


def read_violations(log_path, drc_path):
    """Violations left by the detailed router, from its log and its report."""
    log = read_text(log_path)
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (.*)$", log)
    if not counts:
        raise FlowError(f"{log_path}: no violation count of the detailed router")
    match = re.fullmatch(r"(\d+)\.?", counts[-1].strip())
    if not match:
        raise FlowError(f"{log_path}: violation count '{counts[-1].strip()}' is not a count")
    violations = int(match[1])

    # The report lists what is left after the last iteration and is empty
    # when the design is clean.
    listed = len(re.findall(r"(?m)^\s*violation type:", read_text(drc_path)))
    if listed != violations:
        raise FlowError(f"{drc_path} lists {listed} violations and {log_path} counts {violations}")
    return violations


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log, cwd, env, timeout):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {timeout} s, see {log}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def flow_home():
    missing = [tool for tool in ("make", "yosys", "openroad") if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"{' and '.join(missing)} not found")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not (Path(home) / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME has no platform {PLATFORM}")
    return Path(home)


def run_flow(home, work, log):
    # abc keeps its scratch files in /tmp
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"LILSTEP_ROOT={ROOT}",
               f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={CORES}",
               f"OR_SEED={SEED}",
               "finish"]
    run(command, log, work, env, FLOW_TIMEOUT_S)


def time_corner(home, results, corner, report):
    env = dict(os.environ,
               FLOW_LIBERTY=str(home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(FLOW / "sequencer.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(FLOW / "timing.tcl")]
    run(command, report, report.parent, env, TIMING_TIMEOUT_S)
    return report


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    try:
        home = flow_home()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        run_flow(home, work, folder / "flow.log")
        timing = [time_corner(home, results, corner, folder / f"timing_{corner}.rpt")
                  for corner in LIBERTY]

        setup, hold = worst_slacks(timing)
        violations = read_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
        area, cells = read_size(timing[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"core_area_um2: {area:.1f}")
    print(f"cell_count: {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
