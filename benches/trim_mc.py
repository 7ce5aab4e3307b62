#!/usr/bin/env python3
# ============================================================================
# trim_mc.py  Mismatch sample of the 16 dB trim at DC
# ============================================================================

import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lilstep import trim
from lilstep.core import (BenchError, PADS, TRIMMED_PADS as TRIMMED, core_cells, core_ports, defined_subcircuits,
                          enable_port, environment, trim_ports)
from lilstep.trim import CODES, CODE_START, TrimError

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

CAL_LEVEL_V  = 0.4
SOURCE_OHM   = 50
LOAD_OHM     = 50
DRIVE_OHM    = 1e3
TAP8_DB      = 8.025
TAP4_DB      = 4.025
PAD_DB       = 8.0
STATE_16_DB  = 16.0

# One decision, as the sequencer runs it: sample while the clock is high,
# share from the next rising edge, strobe at the middle of the third cycle.
SAMPLE_OFF_S     = 50e-9
SHARE_ON_S       = 100e-9
STROBE_ON_S      = 250e-9
STOP_S           = 300e-9
EDGE_S           = 1e-9
STEP_S           = 1e-9
MAX_STEP_S       = 5e-9
RETRY_MAX_STEP_S = 1e-9
READ_S           = 1e-9

# Offset search in volts at the preamp input. The tolerance is near the
# Newton tolerance that reltol = 1e-4 gives at the 60 mV tap.
FIRST_STEP_V    = 0.5e-3
RESOLUTION_V    = 0.2e-3
TOLERANCE_V     = 5e-6
LIMIT_V         = 40e-3
MOST_DECISIONS  = 24

SEARCHED = ["p16a", "p16b"]
LOAD_SUBCIRCUITS = ["refdiv", "mux", "preamp", "latch"]
CORE_FILE = ROOT / "cells" / "core.spice"


class SimulationError(BenchError):
    def __init__(self, message, problems):
        super().__init__(message)
        self.problems = problems


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pulse_pwl(vdd, on_s, off_s):
    return f"0 0 {on_s:.4g} 0 {on_s + EDGE_S:.4g} {vdd} {off_s:.4g} {vdd} {off_s + EDGE_S:.4g} 0"


def deck(env, vdd):
    ports = " ".join("0" if port == "vss" else port for port in core_ports(CORE_FILE))

    # ngspice keeps the first definition of a subcircuit, so the netlist comes
    # ahead of core.spice, where an extracted core will arrive.
    lines = [
        f"trim_mc bench of lilstep, corner {env['SIGNOFF_CORNER']}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{CORE_FILE}"',
        "",
        "* Every operating point of this circuit ends in gmin stepping, so the 100",
        "* plain Newton iterations ahead of it are skipped to save time.",
        ".option noopiter",
        "",
        "* ---- Supply, level and ports ------------------------------------------",
        "vsupply  vdd      0        dc {vdd}",
        f"vlevel   level    0        dc {CAL_LEVEL_V} pwl(0 {CAL_LEVEL_V} 1 {CAL_LEVEL_V})",
        f"rsource  level    rfin     {SOURCE_OHM}",
        f"rload    rfout    0        {LOAD_OHM}",
        "",
        "* ---- Circuit -----------------------------------------------------------",
        f"xcore    {ports} core",
        "xrefdiv  rfout tap4 tap8 sample share vdd 0 refdiv",
        "xmux     rfout tap4 tap8 sel8 swap muxen inp inn vdd 0 mux",
        "xpreamp  inp inn outp outn pd vdd 0 preamp",
        "xlatch   outp outn strobe q qb vdd 0 latch",
        "",
        "* ---- Sequencer outputs -------------------------------------------------",
        "* Each reaches its block through 1 kohm, as a logic output would drive it.",
    ]

    # Sampling is on in every operating point and at the start of each
    # transient, as in the sequencer's sample phase, so every decision starts
    # from a held level that follows rfout.
    timed = {
        "sample": (vdd, f"0 {vdd} {SAMPLE_OFF_S:.4g} {vdd} {SAMPLE_OFF_S + EDGE_S:.4g} 0"),
        "share":  (0, pulse_pwl(vdd, SHARE_ON_S, STOP_S)),
        "strobe": (0, pulse_pwl(vdd, STROBE_ON_S, STOP_S)),
    }
    for pad in PADS:
        timed[enable_port(pad)] = (0, "0 0 1 0")
    held = {"sel8": vdd, "swap": 0, "muxen": vdd, "pd": 0}
    for port, (value, wave) in timed.items():
        lines.append(f"vd_{port:<7} d_{port:<7} 0 dc {value} pwl({wave})")
    for port, value in held.items():
        lines.append(f"vd_{port:<7} d_{port:<7} 0 dc {value}")
    lines.append("")

    # Each trimmed pad's code is one DC source that its five bit drivers
    # decode, so that a DC sweep of that source steps the code. The half code
    # keeps floor off its discontinuity.
    lines.append("* ---- Trim codes ---------------------------------------------------------")
    for pad in TRIMMED:
        lines.append(f"vcode_{pad} code_{pad} 0 dc {CODE_START}")
        code = f"(v(code_{pad}) + 0.5)"
        for bit, port in enumerate(trim_ports(pad)):
            lines.append(f"bd_{port} d_{port} 0 v = {{vdd}} * (floor({code} / {2 ** bit}) "
                         f"- 2 * floor({code} / {2 ** (bit + 1)}))")
    lines.append("")

    for port in list(timed) + list(held) + [port for pad in TRIMMED for port in trim_ports(pad)]:
        lines.append(f"rd_{port:<7} d_{port:<7} {port:<7} {DRIVE_OHM:g}")
    return lines + [".end"]


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

TIMESTEP = re.compile(r"(?i)timestep too small")
ABORTED  = re.compile(r"(?i)simulation\(s\) aborted")

# A transient operating point takes the PWL sources at time zero, not the DC
# values that the bench has set, so it counts as a failure here.
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                           r"no such (command|vector)|unable to open|undefined parameter|unknown subckt|"
                           r"could not find|is not a valid .* line|too (few|many) parameters|failed!|"
                           r"interrupted due to error|transient op started")


class Session:
    """One interactive ngspice process, so that every analysis sees one mismatch draw.

    Each command is followed by an echoed marker, and the answer is what comes
    before it. session.log keeps the answers with their times, and
    session.cmd the commands, which ngspice -p reads back for a rerun.
    """

    PROGRAM = ["stdbuf", "-oL", "ngspice", "-p"]

    def __init__(self, folder, deck_name, program=None):
        self.folder = Path(folder)
        self.log_path = self.folder / "session.log"
        self.log = open(self.log_path, "w")
        self.script = open(self.folder / "session.cmd", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(program or self.PROGRAM, cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise BenchError(f"ngspice can't start: {error}") from None
        try:
            self.command("set nomoremode")
            self.command(f"source {deck_name}")
        except BenchError:
            self.close()
            raise

    def command(self, line):
        shown = line.replace("\n", "; ")
        self.count += 1
        marker = f"@@ done {self.count}"
        self.log.write(f">>> {line}\n")
        self.script.write(f"{line}\n")
        start = time.monotonic()
        try:
            self.process.stdin.write(f"{line}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice stopped before '{shown}'; see {self.log_path}") from None
        answer = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.flush()
                raise BenchError(f"ngspice stopped during '{shown}'; see {self.log_path}")
            if text.strip() == marker:
                self.log.write(f"<<< {time.monotonic() - start:.2f} s\n")
                break
            answer.append(text)
            self.log.write(text)
        self.log.flush()
        answer = "".join(answer)
        problems = [text.strip() for text in answer.splitlines() if NGSPICE_ERROR.search(text)]
        if problems:
            raise SimulationError(f"ngspice failed at '{shown}' ({problems[0]}); see {self.log_path}", problems)
        return answer

    def value(self, line, name):
        try:
            return trim.read_value(self.command(line), name)
        except TrimError as error:
            shown = line.replace("\n", "; ")
            raise BenchError(f"{error} after '{shown}'; see {self.log_path}") from None

    def close(self):
        self.script.write("quit\n")
        self.script.close()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.log.close()


class Bench:
    """Analyses of one sample, with the values of the sources it has set."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.values = {f"vd_{enable_port(pad)}": 0 for pad in PADS}
        self.values |= {f"vcode_{pad}": CODE_START for pad in TRIMMED}
        self.values |= {"vd_sel8": vdd, "vd_swap": 0}
        self.retries = 0

    def set(self, source, value):
        if self.values[source] != value:
            self.values[source] = value
            self.session.command(f"alter {source} dc = {value:g}")

    def state(self, pads_in, codes=None):
        for pad in PADS:
            self.set(f"vd_{enable_port(pad)}", self.vdd if pad in pads_in else 0)
        for pad in TRIMMED:
            self.set(f"vcode_{pad}", (codes or {}).get(pad, CODE_START))

    def level(self, pads_in, codes=None):
        self.state(pads_in, codes)
        return self.session.value("op\nprint v(rfout)", "v(rfout)")

    def sweep(self, pad):
        self.state([pad])
        name = f"sweep_{pad}.txt"
        (self.session.folder / name).unlink(missing_ok=True)
        self.session.command(f"dc vcode_{pad} 0 {CODES - 1} 1")
        self.session.command(f"wrdata {name} v(rfout)")
        try:
            return trim.read_sweep(self.session.folder / name, CODES)
        except TrimError as error:
            raise BenchError(str(error)) from None

    def decision(self, pad, code, tap, swap, compare_level_v, strobe=True):
        """One decision of the search: the reference state sampled, then the pad
        alone at the code from the share edge, with the level moved there too.
        Without the strobe the run ends as the latch would fire."""
        self.state([], {pad: code})
        self.set("vd_sel8", self.vdd if tap == "tap8" else 0)
        self.set("vd_swap", self.vdd if swap else 0)
        wave = f"0 0 {SHARE_ON_S:.4g} 0 {SHARE_ON_S + EDGE_S:.4g} {self.vdd:g}"
        self.session.command(f"alter @vd_{enable_port(pad)}[pwl] = [ {wave} ]")
        self.session.command(f"alter @vlevel[pwl] = [ 0 {CAL_LEVEL_V} {SHARE_ON_S:.4g} {CAL_LEVEL_V} "
                             f"{SHARE_ON_S + EDGE_S:.4g} {compare_level_v:.9g} ]")
        stop = STOP_S if strobe else STROBE_ON_S
        try:
            self.session.command(f"tran {STEP_S:.4g} {stop:.4g} 0 {MAX_STEP_S:.4g}")
        except SimulationError as error:
            # The isolated p-well diode of a pad can stall the step control as
            # the pad switches in. A second run with a finer step limit
            # crosses it, and any other failure stands.
            causes = [problem for problem in error.problems if not ABORTED.search(problem)]
            if not causes or not all(TIMESTEP.search(problem) for problem in causes):
                raise
            self.retries += 1
            self.session.command(f"tran {STEP_S / 2:.4g} {stop:.4g} 0 {RETRY_MAX_STEP_S:.4g}")
        self.session.command(f"alter @vd_{enable_port(pad)}[pwl] = [ 0 0 1 0 ]")

        read = {
            "held": ("v(rfout)", SAMPLE_OFF_S - READ_S),
            "tap": (f"v({tap})", STROBE_ON_S - READ_S),
            "inp": ("v(inp)", STROBE_ON_S - READ_S),
            "inn": ("v(inn)", STROBE_ON_S - READ_S),
        }
        if strobe:
            read["q"] = ("v(q)", STOP_S - 2 * READ_S)
        values = {}
        for name, (vector, at) in read.items():
            values[name] = self.session.value(f"meas tran read_{name} find {vector} at={at:.4g}", f"read_{name}")
        return values


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def nearest(levels_v, target_v):
    return min(range(len(levels_v)), key=lambda code: abs(levels_v[code] - target_v))


def measure(bench):
    figures = {}
    reference_v = bench.level([])
    levels = {pad: bench.sweep(pad) for pad in SEARCHED}

    # Taps, each read with the mux selecting it and a pad near its level
    near8 = nearest(levels["p16a"], reference_v * 10 ** (-TAP8_DB / 20))
    first = bench.decision("p16a", near8, "tap8", False, CAL_LEVEL_V)
    tap8_ratio = first["tap"] / first["held"]
    figures["tap8_error_db"] = trim.tap_error_db(first["tap"], first["held"], TAP8_DB)
    other = bench.decision("p4", CODE_START, "tap4", False, CAL_LEVEL_V, strobe=False)
    figures["tap4_error_db"] = trim.tap_error_db(other["tap"], other["held"], TAP4_DB)

    # Comparator threshold at the tap8 common mode, rfout on inp. The compare
    # level scales rfout about its value at the pad's code near the tap.
    pad_v = levels["p16a"][near8]

    def decide(setting_v):
        if setting_v == 0.0:
            values = first
        else:
            values = bench.decision("p16a", near8, "tap8", False, CAL_LEVEL_V * (pad_v + setting_v) / pad_v)
        return values["inp"] - values["inn"], values["q"] > 0.5 * bench.vdd

    comparator = trim.find_threshold(decide, FIRST_STEP_V, RESOLUTION_V, LIMIT_V, MOST_DECISIONS, TOLERANCE_V)

    # Searches in both orders against the held tap. A comparison that falls
    # inside the threshold's bracket runs one more decision.
    tap8_v = reference_v * tap8_ratio
    codes, fails = {}, 0
    for pad in SEARCHED:
        found = trim.trim(levels[pad], tap8_v, comparator)
        codes[pad] = found.code
        fails += found.failed
        figures[f"code_{pad}_straight"] = found.straight
        figures[f"code_{pad}_crossed"] = found.crossed
        figures[f"code_{pad}"] = found.code
        figures[f"err_{pad}_db"] = trim.attenuation_db(reference_v, levels[pad][found.code]) - PAD_DB
    figures["search_fails"] = fails
    figures["offset_mv"] = comparator.offset_v * 1e3
    figures["offset_bracket_mv"] = comparator.width_v * 1e3
    figures["offset_decisions"] = comparator.decisions

    # 16 dB state at the searched codes and at the middle code
    trimmed_v = bench.level(SEARCHED, codes)
    untrimmed_v = bench.level(SEARCHED)
    figures["err16_trimmed_db"] = trim.attenuation_db(reference_v, trimmed_v) - STATE_16_DB
    figures["err16_untrimmed_db"] = trim.attenuation_db(reference_v, untrimmed_v) - STATE_16_DB
    figures["reference_v"] = reference_v
    figures["transient_retries"] = bench.retries
    return figures


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    defined = defined_subcircuits(env["SIGNOFF_NETLIST"])
    absent = [name for name in core_cells(CORE_FILE) + LOAD_SUBCIRCUITS if name not in defined]
    if absent:
        raise BenchError(f"{env['SIGNOFF_NETLIST']} defines no {', '.join(absent)}; list them in the cell of bench trim_mc")

    (folder / "trim_mc.sp").write_text("\n".join(deck(env, vdd)) + "\n")
    session = Session(folder, "trim_mc.sp")
    try:
        figures = measure(Bench(session, vdd))
    finally:
        session.close()

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError) as error:
        print(f"trim_mc: {error}", file=sys.stderr)
        sys.exit(1)
