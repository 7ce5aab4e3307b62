# ============================================================================
# trim.py  Trim search, code rounding and simulator readings
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

CODES      = 32
TRIM_BITS  = 5
CODE_START = 16


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def fixed_threshold(offset_v):
    """Comparator that decides high while v(inp) - v(inn) exceeds offset_v."""
    if not math.isfinite(offset_v):
        raise TrimError("the offset is not a finite number")
    return lambda difference_v: difference_v > offset_v


def sar_code(levels_v, tap_v, decides_high, swapped):
    """Code that a 5-bit search from code 16 returns for one mux order.

    decides_high(x) is the comparator's decision at x = v(inp) - v(inn). The
    straight order puts rfout on inp and keeps a bit on a high decision. The
    crossed order puts the tap on inp and keeps a bit on a low decision, so
    an offset enters the two orders with opposite signs.
    """
    if len(levels_v) != CODES:
        raise TrimError(f"{len(levels_v)} pad levels, {CODES} expected")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in [tap_v, *levels_v]):
        raise TrimError("a pad level or the tap is not a finite number")

    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        difference = levels_v[trial] - tap_v
        keep = not decides_high(-difference) if swapped else decides_high(difference)
        if keep:
            code = trial
    return code


def rounded_mean(first, second):
    """Mean of two codes, rounded to the nearer code, ties to the even code."""
    for code in (first, second):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise TrimError(f"code {code!r} is outside 0 to {CODES - 1}")
    half, odd = divmod(first + second, 2)
    return half + 1 if odd and half % 2 else half


@dataclass
class Trim:
    straight: int
    crossed:  int
    code:     int

    @property
    def failed(self):
        return any(code in (0, CODES - 1) for code in (self.straight, self.crossed))


def trim(levels_v, tap_v, decides_high):
    """Searches in both mux orders and the code loaded after them."""
    straight = sar_code(levels_v, tap_v, decides_high, swapped=False)
    crossed = sar_code(levels_v, tap_v, decides_high, swapped=True)
    return Trim(straight, crossed, rounded_mean(straight, crossed))


# ----------------------------------------------------------------------------
# Comparator threshold
# ----------------------------------------------------------------------------

class Comparator:
    """A simulated comparator known by the input differences that bracket its threshold.

    decide(setting) runs one decision at a setting that moves the input
    difference upward, and returns (applied difference, decided high). A
    question inside the bracket runs a decision there, so the searches see
    the comparator's own answers and not a rounded threshold.
    """

    def __init__(self, decide, most_decisions, tolerance_v):
        self.decide = decide
        self.most_decisions = most_decisions
        self.tolerance_v = tolerance_v
        self.decisions = 0
        self.low = self.high = None

    def run(self, setting):
        if self.decisions == self.most_decisions:
            raise TrimError(f"comparator threshold not resolved within {self.most_decisions} decisions")
        self.decisions += 1
        difference, high = self.decide(setting)
        if not math.isfinite(difference):
            raise TrimError(f"decision at setting {setting:g} gave no finite input difference")
        # Decisions that disagree within the tolerance are simulator noise at
        # the threshold and leave the bracket alone. Wider ones are a fault.
        if high:
            if self.low and difference <= self.low[1]:
                if self.low[1] - difference > self.tolerance_v:
                    raise TrimError(f"decided high at {difference:.6g} V, below a low decision at {self.low[1]:.6g} V")
            elif not self.high or difference < self.high[1]:
                self.high = (setting, difference)
        else:
            if self.high and difference >= self.high[1]:
                if difference - self.high[1] > self.tolerance_v:
                    raise TrimError(f"decided low at {difference:.6g} V, above a high decision at {self.high[1]:.6g} V")
            elif not self.low or difference > self.low[1]:
                self.low = (setting, difference)
        return difference, bool(high)

    @property
    def offset_v(self):
        return 0.5 * (self.low[1] + self.high[1])

    @property
    def width_v(self):
        return self.high[1] - self.low[1]

    def __call__(self, difference_v):
        """Decision at this input difference, from the bracket or from a new decision."""
        for _ in range(3):
            if difference_v >= self.high[1]:
                return True
            if difference_v <= self.low[1]:
                return False
            (setting_low, low), (setting_high, high) = self.low, self.high
            setting = setting_low + (difference_v - low) * (setting_high - setting_low) / (high - low)
            applied, decided = self.run(setting)
            if abs(applied - difference_v) <= self.tolerance_v:
                return decided
        raise TrimError(f"input difference {difference_v:.6g} V not reached within {self.tolerance_v:g} V")


def find_threshold(decide, first_step, resolution, limit, most_decisions, tolerance=1e-6):
    """Comparator bracketed to the resolution, by bisection on the setting.

    The search widens from setting 0 by doubling steps up to the limit, then
    halves the bracket until the applied differences lie within resolution.
    """
    if not 0 < resolution < first_step <= limit:
        raise TrimError("threshold search needs 0 < resolution < first step <= limit")
    comparator = Comparator(decide, most_decisions, tolerance)
    comparator.run(0.0)

    # Bracket
    step = first_step
    while comparator.low is None or comparator.high is None:
        if step > limit:
            side = "high" if comparator.low is None else "low"
            raise TrimError(f"the comparator decides {side} at every input difference within {limit:g}")
        comparator.run(-step if comparator.low is None else step)
        step *= 2

    # Bisection
    while comparator.width_v > resolution:
        comparator.run(0.5 * (comparator.low[0] + comparator.high[0]))
    return comparator


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def attenuation_db(reference_v, level_v):
    if not (reference_v > 0 and level_v > 0):
        raise TrimError(f"levels {reference_v!r} and {level_v!r} must both be positive")
    return 20 * math.log10(reference_v / level_v)


def tap_error_db(tap_v, held_v, nominal_db):
    """Tap level against the held level, less the nominal ratio (positive when the tap sits high)."""
    return nominal_db - attenuation_db(held_v, tap_v)


# ----------------------------------------------------------------------------
# Simulator readings
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_value(text, name):
    """Last value printed as 'name = number' in ngspice output."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise TrimError(f"no value of {name} in the simulator output")
    if not re.fullmatch(NUMBER, found[-1]):
        raise TrimError(f"{name} = {found[-1]} is not a number")
    value = float(found[-1])
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite")
    return value


def read_sweep(path, points):
    """Second column of a wrdata file of one vector, with the first checked as 0, 1, 2 and on."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: sweep not found")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        pairs = [(float(row[0]), float(row[1])) for row in rows]
    except (IndexError, ValueError):
        raise TrimError(f"{path}: unreadable sweep") from None
    if len(pairs) != points:
        raise TrimError(f"{path}: {len(pairs)} points, {points} expected")
    if any(abs(step - index) > 1e-6 for index, (step, _) in enumerate(pairs)):
        raise TrimError(f"{path}: sweep points are not the codes 0 to {points - 1}")
    levels = [level for _, level in pairs]
    if not all(math.isfinite(level) and level > 0 for level in levels):
        raise TrimError(f"{path}: a non-positive or non-finite level")
    return levels
