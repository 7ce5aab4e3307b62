#!/usr/bin/env python3
# ============================================================================
# logic.py  Icarus benches of the sequencer, printed as figures
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/sequencer.sv"]
RUN_TIMEOUT_S = 600

# Bench source, the figure it prints
BENCHES = [
    ("tb/sequencer_tb.sv", "bench_failures"),
    ("tb/sequencer_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The one count printed as 'name = N' in a bench's output."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for line in text.splitlines()
              if (match := pattern.match(line))]
    if not values:
        raise BenchError(f"no '{name} = N' line in the bench output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name}' lines in the bench output")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {RUN_TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def measure(source, name, root, folder):
    stem = Path(source).stem
    image = folder / f"{stem}.vvp"
    run(["iverilog", "-g2012", "-grelative-include", "-o", str(image), source, *RTL],
        folder / f"{stem}.compile.log", root)
    output = run(["vvp", "-n", str(image)], folder / f"{stem}.log", root)
    return read_figure(output, name)


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"logic: {' and '.join(missing)} not found", file=sys.stderr)
        return 1

    status = 0
    for source, name in BENCHES:
        try:
            value = measure(source, name, root, folder)
        except BenchError as error:
            print(f"logic: {source}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
