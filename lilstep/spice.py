# ============================================================================
# spice.py  ngspice runs of the command benches
# ============================================================================

import re
import subprocess

from lilstep.core import BenchError

NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                           r"no such (command|vector)|unable to open|undefined parameter|"
                           r"is not a valid .* line|too (few|many) parameters")
TRANSIENT_OP  = re.compile(r"(?im)^\s*note: transient op started")


def ngspice(folder, name, lines, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with open(log, "w") as stream:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                             stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if run.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {run.returncode}"
        raise BenchError(f"ngspice run {name} failed ({detail}); see {log}")

    # The transient fallback of a failed operating point stops before the
    # wells' 52 kohm time constants settle, and a DC sweep after it drifts
    # from point to point.
    if TRANSIENT_OP.search(text):
        raise BenchError(f"ngspice run {name} found an operating point only by its transient fallback; see {log}")
    absent = [output for output in outputs if not (folder / output).is_file()]
    if absent:
        raise BenchError(f"ngspice run {name} wrote no {', '.join(absent)}; see {log}")
