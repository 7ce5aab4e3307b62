# ============================================================================
# test_trim_mc.py  Known-answer tests of the trim search and its bench
# ============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

from lilstep import trim
from lilstep.trim import TrimError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "trim_mc"

spec = importlib.util.spec_from_file_location("trim_mc_bench", ROOT / "benches" / "trim_mc.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

REFERENCE_V = 0.15


def write_case(name, text):
    path = CASES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def pad_levels(first_db, step_db=0.05):
    """Pad-alone levels whose attenuation rises by step_db a code from first_db."""
    return [REFERENCE_V * 10 ** (-(first_db + step_db * code) / 20) for code in range(trim.CODES)]


def linear_levels(start_v=0.060, step_v=0.0003):
    return [start_v - step_v * code for code in range(trim.CODES)]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def search(levels, tap_v, offset_v, swapped):
    return trim.sar_code(levels, tap_v, trim.fixed_threshold(offset_v), swapped)


def test_search_returns_floor_of_crossing():
    # The tap crosses the levels at code 12.27, so the search keeps codes to 12.
    levels = linear_levels()
    assert search(levels, 0.05632, 0.0, swapped=False) == 12
    assert search(levels, 0.05632, 0.0, swapped=True) == 12


def test_search_starts_at_code_16():
    # Levels that pass the tap at code 16 alone and below keep bit 4 first.
    levels = linear_levels()
    assert search(levels, levels[16] - 1e-6, 0.0, swapped=False) == 16
    assert search(levels, levels[15] - 1e-6, 0.0, swapped=False) == 15


@pytest.mark.parametrize("offset_v, straight, crossed", [
    (+1e-3, 8, 15),
    (-1e-3, 15, 8),
])
def test_offset_sign_flips_between_orders(offset_v, straight, crossed):
    # A 1 mV offset is 3.33 codes of 0.3 mV, from a crossing at 12.27.
    levels = linear_levels()
    assert search(levels, 0.05632, offset_v, swapped=False) == straight
    assert search(levels, 0.05632, offset_v, swapped=True) == crossed
    found = trim.trim(levels, 0.05632, trim.fixed_threshold(offset_v))
    assert (found.straight, found.crossed, found.code) == (straight, crossed, 12)
    assert not found.failed


def test_crossed_order_asks_with_tap_on_inp():
    asked = []

    def decides_high(difference_v):
        asked.append(round(difference_v * 1e3, 6))
        return difference_v > 0

    levels = linear_levels()
    trim.sar_code(levels, 0.05632, decides_high, swapped=True)
    assert asked[0] == round((0.05632 - levels[16]) * 1e3, 6)


@pytest.mark.parametrize("tap_v, code", [(0.001, 31), (0.100, 0)])
def test_search_at_range_end_fails(tap_v, code):
    found = trim.trim(linear_levels(), tap_v, trim.fixed_threshold(0.0))
    assert (found.straight, found.crossed) == (code, code)
    assert found.failed


def test_one_order_at_range_end_fails():
    # A 5 mV offset drives the straight search to code 0 and the crossed one to 28.
    found = trim.trim(linear_levels(), 0.05632, trim.fixed_threshold(5e-3))
    assert (found.straight, found.crossed) == (0, 28)
    assert found.failed


def test_search_needs_32_finite_levels():
    with pytest.raises(TrimError, match="31 pad levels, 32 expected"):
        search(linear_levels()[:31], 0.056, 0.0, swapped=False)
    levels = linear_levels()
    levels[5] = math.nan
    with pytest.raises(TrimError, match="not a finite number"):
        search(levels, 0.056, 0.0, swapped=False)
    with pytest.raises(TrimError, match="offset is not a finite number"):
        trim.fixed_threshold(math.inf)


# ----------------------------------------------------------------------------
# Rounding
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, code", [
    (10, 12, 11),
    (12, 10, 11),
    (10, 11, 10),
    (11, 10, 10),
    (11, 12, 12),
    (12, 11, 12),
    (8, 15, 12),
    (9, 14, 12),
    (0, 31, 16),
    (0, 0, 0),
    (31, 31, 31),
    (3, 8, 6),
])
def test_rounded_mean_ties_to_even(first, second, code):
    assert trim.rounded_mean(first, second) == code


@pytest.mark.parametrize("first, second", [(32, 4), (4, -1), (3.5, 4), ("7", 4)])
def test_rounded_mean_rejects_codes_outside_range(first, second):
    with pytest.raises(TrimError, match="outside 0 to 31"):
        trim.rounded_mean(first, second)


# ----------------------------------------------------------------------------
# Comparator threshold
# ----------------------------------------------------------------------------

def comparator(threshold_v, gain=0.9, start_v=0.2e-3):
    """Decisions of an ideal comparator behind a setting that maps to the input linearly."""
    calls = []

    def decide(setting_v):
        difference = start_v + gain * setting_v
        calls.append(setting_v)
        return difference, difference > threshold_v

    return decide, calls


@pytest.mark.parametrize("threshold_v", [2.68e-3, -0.31e-3, 0.0, -7.5e-3])
def test_threshold_found_within_resolution(threshold_v):
    decide, calls = comparator(threshold_v)
    found = trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 16)
    assert found.low[1] <= threshold_v < found.high[1]
    assert found.width_v <= 0.2e-3
    assert found.offset_v == pytest.approx(threshold_v, abs=0.1e-3)
    assert found.decisions == len(calls)
    assert calls[0] == 0.0


def test_threshold_search_widens_away_from_the_first_decision():
    decide, calls = comparator(2.68e-3)
    trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 16)
    assert calls[:4] == [0.0, 1e-3, 2e-3, 4e-3]
    decide, calls = comparator(-2.68e-3)
    trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 16)
    assert calls[:4] == [0.0, -1e-3, -2e-3, -4e-3]


def test_question_inside_bracket_runs_a_decision():
    decide, calls = comparator(1.23e-3)
    found = trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 16)
    count = len(calls)
    assert found(found.high[1] + 1e-4) is True
    assert found(found.low[1] - 1e-4) is False
    assert len(calls) == count

    # Just either side of the threshold, each answer comes from its own decision.
    assert found(1.23e-3 + 2e-6) is True
    assert found(1.23e-3 - 2e-6) is False
    assert len(calls) == count + 2
    assert found.width_v == pytest.approx(4e-6, abs=1e-9)
    assert found.offset_v == pytest.approx(1.23e-3, abs=1e-9)


def test_fine_answers_change_the_searched_code():
    # The threshold sits 5 uV above code 9's difference, inside a bracket from
    # 0.875 to 0.9875 mV whose midpoint would keep code 9. Asked directly, the
    # comparator decides low there, as the true threshold gives.
    levels = linear_levels()
    threshold_v = levels[9] - 0.05632 + 0.005e-3
    decide, _ = comparator(threshold_v)
    found = trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 16)
    assert search(levels, 0.05632, found.offset_v, swapped=False) == 9
    assert trim.sar_code(levels, 0.05632, found, swapped=False) == 8
    assert search(levels, 0.05632, threshold_v, swapped=False) == 8


@pytest.mark.parametrize("threshold_v, side", [(60e-3, "low"), (-60e-3, "high")])
def test_stuck_comparator_fails(threshold_v, side):
    decide, _ = comparator(threshold_v)
    with pytest.raises(TrimError, match=f"decides {side} at every input difference"):
        trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 16)


def test_threshold_search_stops_at_its_decision_count():
    decide, calls = comparator(2.68e-3)
    with pytest.raises(TrimError, match="within 5 decisions"):
        trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 5)
    assert len(calls) == 5


def test_falling_input_difference_fails():
    decide, _ = comparator(1e-3, gain=-0.9)

    def inverted(setting_v):
        difference, _ = decide(setting_v)
        return difference, setting_v > 1e-3

    with pytest.raises(TrimError, match="decided (high|low) at .* (below|above) a (low|high) decision"):
        trim.find_threshold(inverted, 1e-3, 0.2e-3, 40e-3, 16)


def test_noise_at_threshold_leaves_bracket():
    decide, _ = comparator(1.23e-3)
    found = trim.find_threshold(decide, 1e-3, 0.2e-3, 40e-3, 16, tolerance=1e-6)
    bracket = (found.low, found.high)
    found.decide = lambda setting: (found.low[1] - 0.5e-6, True)
    assert found.run(0.0) == (bracket[0][1] - 0.5e-6, True)
    assert (found.low, found.high) == bracket
    found.decide = lambda setting: (found.low[1] - 5e-6, True)
    with pytest.raises(TrimError, match="below a low decision"):
        found.run(0.0)


def test_threshold_needs_a_finite_difference():
    with pytest.raises(TrimError, match="no finite input difference"):
        trim.find_threshold(lambda setting: (math.nan, True), 1e-3, 0.2e-3, 40e-3, 16)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_attenuation_and_tap_error():
    assert trim.attenuation_db(0.15, 0.075) == pytest.approx(6.0206, abs=1e-4)
    ideal = 0.15 * 10 ** (-8.025 / 20)
    assert trim.tap_error_db(ideal, 0.15, 8.025) == pytest.approx(0.0, abs=1e-12)
    assert trim.tap_error_db(0.99 * ideal, 0.15, 8.025) == pytest.approx(-0.0873, abs=1e-4)
    assert trim.tap_error_db(1.01 * ideal, 0.15, 8.025) == pytest.approx(+0.0864, abs=1e-4)
    with pytest.raises(TrimError, match="must both be positive"):
        trim.attenuation_db(0.15, -0.01)


# ----------------------------------------------------------------------------
# Simulator readings
# ----------------------------------------------------------------------------

def test_value_read():
    text = "ngspice 12 -> print v(rfout)\nv(rfout) = 1.4858796082e-01\nread_q              =  1.199999e+00\n"
    assert trim.read_value(text, "v(rfout)") == pytest.approx(0.14858796082)
    assert trim.read_value(text, "read_q") == pytest.approx(1.199999)


@pytest.mark.parametrize("text, message", [
    ("ngspice 12 -> print v(rfout)\n",   "no value of v\\(rfout\\)"),
    ("v(rfout) = 1.48e-01x\n",           "is not a number"),
    ("v(rfout) = failed\n",              "is not a number"),
    ("v(rfout) = nan\n",                 "is not a number"),
    ("v(rfout) = 1e999\n",               "is not finite"),
])
def test_value_bad(text, message):
    with pytest.raises(TrimError, match=message):
        trim.read_value(text, "v(rfout)")


def sweep_text(levels):
    return "".join(f" {code:.10e}  {level:.10e} \n" for code, level in enumerate(levels))


def test_sweep_read():
    levels = pad_levels(7.23)
    read = trim.read_sweep(write_case("sweep.txt", sweep_text(levels)), trim.CODES)
    assert read == pytest.approx(levels, rel=1e-9)


@pytest.mark.parametrize("name, text, message", [
    ("sweep_short.txt",    sweep_text(pad_levels(7.23)[:31]),                "31 points, 32 expected"),
    ("sweep_garbled.txt",  sweep_text(pad_levels(7.23)).replace("e-02", "e-0x", 1), "unreadable sweep"),
    ("sweep_negative.txt", sweep_text([-0.05] + pad_levels(7.23)[1:]),       "non-positive"),
    ("sweep_points.txt",   sweep_text(pad_levels(7.23)).replace(" 1.0000000000e+00", " 1.5000000000e+00", 1),
     "not the codes 0 to 31"),
])
def test_sweep_bad(name, text, message):
    with pytest.raises(TrimError, match=message):
        trim.read_sweep(write_case(name, text), trim.CODES)


def test_sweep_missing():
    with pytest.raises(TrimError, match="sweep not found"):
        trim.read_sweep(CASES / "absent.txt", trim.CODES)


# ----------------------------------------------------------------------------
# Bench procedure on a stand-in circuit
# ----------------------------------------------------------------------------

class StandIn:
    """Pads with attenuation first + 0.05 dB a code, taps off by tap_error_db,
    and a comparator that decides high above threshold_v at its input."""

    FIRST_DB = {"p16a": 7.23, "p16b": 7.31}

    def __init__(self, threshold_v, tap_error_db=0.0):
        self.vdd = 1.2
        self.threshold_v = threshold_v
        self.tap_error_db = tap_error_db
        self.decisions = 0
        self.retries = 0

    def attenuation(self, pad, code):
        return self.FIRST_DB[pad] + 0.05 * code

    def level(self, pads_in, codes=None):
        codes = codes or {}
        total = sum(self.attenuation(pad, codes.get(pad, 16)) for pad in pads_in)
        return REFERENCE_V * 10 ** (-total / 20)

    def sweep(self, pad):
        return pad_levels(self.FIRST_DB[pad])

    def decision(self, pad, code, tap, swap, compare_level_v, strobe=True):
        self.decisions += 1
        nominal = {"tap8": 8.025, "tap4": 4.025}[tap]
        tap_v = REFERENCE_V * 10 ** (-(nominal - self.tap_error_db) / 20)
        first = 7.0 if pad == "p4" else self.FIRST_DB[pad]
        rfout = REFERENCE_V * 10 ** (-(first + 0.05 * code) / 20) * compare_level_v / bench.CAL_LEVEL_V
        inp, inn = (tap_v, rfout) if swap else (rfout, tap_v)
        q = self.vdd if inp - inn > self.threshold_v else 0.0
        return {"held": REFERENCE_V, "tap": tap_v, "inp": inp, "inn": inn, "q": q}


@pytest.fixture
def fine_search(monkeypatch):
    monkeypatch.setattr(bench, "RESOLUTION_V", 1e-6)
    monkeypatch.setattr(bench, "MOST_DECISIONS", 40)


def test_procedure_without_offset(fine_search):
    figures = bench.measure(StandIn(0.0))
    assert figures["tap8_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-3)
    assert [figures[f"code_p16a{order}"] for order in ("_straight", "_crossed", "")] == [15, 15, 15]
    assert [figures[f"code_p16b{order}"] for order in ("_straight", "_crossed", "")] == [14, 14, 14]
    assert figures["err_p16a_db"] == pytest.approx(-0.02, abs=1e-9)
    assert figures["err_p16b_db"] == pytest.approx(+0.01, abs=1e-9)
    assert figures["err16_trimmed_db"] == pytest.approx(-0.01, abs=1e-9)
    assert figures["err16_untrimmed_db"] == pytest.approx(0.14, abs=1e-9)
    assert figures["search_fails"] == 0


def test_procedure_follows_tap_error(fine_search):
    # A tap 0.1 dB low trims both pads 0.1 dB deeper: codes 17 and 16.
    figures = bench.measure(StandIn(0.0, tap_error_db=-0.1))
    assert figures["tap8_error_db"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["tap4_error_db"] == pytest.approx(-0.1, abs=1e-9)
    assert (figures["code_p16a"], figures["code_p16b"]) == (17, 16)
    assert figures["err16_trimmed_db"] == pytest.approx(0.19, abs=1e-9)


@pytest.mark.parametrize("threshold_v, straight_a, crossed_a, straight_b, crossed_b", [
    (+1.2e-3, 12, 19, 10, 17),
    (-1.2e-3, 19, 12, 17, 10),
])
def test_procedure_cancels_offset(fine_search, threshold_v, straight_a, crossed_a, straight_b, crossed_b):
    # Both means fall on a tie, 15.5 and 13.5, and go to the even codes 16 and 14.
    figures = bench.measure(StandIn(threshold_v))
    assert figures["offset_mv"] == pytest.approx(threshold_v * 1e3, abs=1e-3)
    assert (figures["code_p16a_straight"], figures["code_p16a_crossed"]) == (straight_a, crossed_a)
    assert (figures["code_p16b_straight"], figures["code_p16b_crossed"]) == (straight_b, crossed_b)
    assert (figures["code_p16a"], figures["code_p16b"]) == (16, 14)
    assert figures["err16_trimmed_db"] == pytest.approx(8.03 + 8.01 - 16, abs=1e-9)


def test_procedure_counts_failed_searches(fine_search):
    figures = bench.measure(StandIn(6e-3))
    assert figures["code_p16a_straight"] == 0
    assert figures["search_fails"] == 2


# ----------------------------------------------------------------------------
# Transient retry
# ----------------------------------------------------------------------------

class ScriptedSession:
    """Session whose transients fail with the given problems, one list a run."""

    def __init__(self, failures):
        self.failures = list(failures)
        self.commands = []
        self.folder = CASES

    def command(self, line):
        self.commands.append(line)
        if line.startswith("tran") and self.failures:
            problems = self.failures.pop(0)
            if problems:
                raise bench.SimulationError(f"ngspice failed at '{line}' ({problems[0]})", problems)
        return ""

    def value(self, line, name):
        self.command(line)
        return 1.2 if name == "read_q" else 0.06


TIMESTEP_PROBLEMS = ["doAnalyses: TRAN:  Timestep too small; time = 1.47048e-07, timestep = 6.25e-21",
                     "tran simulation(s) aborted"]


def test_timestep_failure_is_retried_with_finer_steps():
    session = ScriptedSession([TIMESTEP_PROBLEMS, []])
    runs = bench.Bench(session, 1.2)
    runs.decision("p16a", 15, "tap8", False, 0.4)
    transients = [line for line in session.commands if line.startswith("tran")]
    assert transients == ["tran 1e-09 3e-07 0 5e-09", "tran 5e-10 3e-07 0 1e-09"]
    assert runs.retries == 1


@pytest.mark.parametrize("failures, message", [
    ([TIMESTEP_PROBLEMS, TIMESTEP_PROBLEMS], "Timestep too small"),
    ([["Error: no such vector q", "tran simulation(s) aborted"]], "no such vector"),
    ([["tran simulation(s) aborted"]], "aborted"),
])
def test_other_transient_failures_stand(failures, message):
    runs = bench.Bench(ScriptedSession(failures), 1.2)
    with pytest.raises(bench.SimulationError, match=message):
        runs.decision("p16a", 15, "tap8", False, 0.4)


# ----------------------------------------------------------------------------
# Simulator session
# ----------------------------------------------------------------------------

def session(tmp_path, mode):
    return bench.Session(tmp_path, "deck.sp", [sys.executable, str(CASES / "simulator.py"), mode])


def test_session_reads_value(tmp_path):
    run = session(tmp_path, "good")
    try:
        assert run.value("op\nprint v(rfout)", "v(rfout)") == pytest.approx(0.14858796082)
    finally:
        run.close()
    assert (tmp_path / "session.cmd").read_text().splitlines() == [
        "set nomoremode", "source deck.sp", "op", "print v(rfout)", "quit"]


@pytest.mark.parametrize("mode, message", [
    ("garbled",      "is not a number"),
    ("missing",      "no value of v\\(rfout\\)"),
    ("error",        "ngspice failed at 'print v\\(rfout\\)' \\(Error: no such vector rfout\\)"),
    ("transient_op", "Transient op started"),
    ("dies",         "ngspice stopped during 'print v\\(rfout\\)'"),
])
def test_session_bad_output_fails(tmp_path, mode, message):
    run = session(tmp_path, mode)
    try:
        with pytest.raises(bench.BenchError, match=message):
            run.value("print v(rfout)", "v(rfout)")
    finally:
        run.close()


def test_session_without_simulator_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="can't start"):
        bench.Session(tmp_path, "deck.sp", [str(tmp_path / "nosimulator")])


def test_bench_needs_its_cells(tmp_path, monkeypatch, capsys):
    netlist = write_case("netlist_short.spice", ".subckt pad8 a b en t0 t1 t2 t3 t4 vdd vss\n.ends\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(bench.BenchError, match="defines no pad0p25, pad0p5"):
        bench.main()
    assert capsys.readouterr().out == ""


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError, match="not set: .*SIGNOFF_NETLIST"):
        bench.environment()
