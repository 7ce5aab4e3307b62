# ============================================================================
# rfmeasure.py  S-parameter figures of the attenuator states
# ============================================================================

import argparse
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

# ----------------------------------------------------------------------------
# Band and states
# ----------------------------------------------------------------------------

BAND_LOW_HZ   = 0.5e9
BAND_HIGH_HZ  = 6.0e9
STRETCH_HZ    = 8.0e9

NOMINAL_DB = {
    "4":     4.0,
    "8":     8.0,
    "16":    16.0,
    "31p75": 31.75,
}

# Grids written by a simulator carry rounding in the last digit, so a point
# this close to a band edge counts as lying on it.
EDGE_TOLERANCE_HZ = 1.0

MAGNITUDE_FLOOR = 1e-15


class MeasureError(Exception):
    pass


@dataclass
class Sweep:
    path: Path
    f: np.ndarray
    s: np.ndarray


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path, reverse=False):
    """Read a two-port Touchstone file with port 1 at RFIN, or at RFOUT if reverse."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: Touchstone file not found")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from None

    f = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"{path}: not a two-port network")
    if len(f) < 2:
        raise MeasureError(f"{path}: fewer than two frequency points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: frequencies do not increase")
    if not np.allclose(network.z0, 50.0):
        raise MeasureError(f"{path}: reference impedance is not 50 ohm")

    if reverse:
        s = s[:, ::-1, ::-1]
    return Sweep(path, f, s)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def _db(values):
    return 20.0 * np.log10(np.maximum(np.abs(values), MAGNITUDE_FLOOR))


def _check_reach(sweep, frequencies):
    low  = sweep.f[0]  - EDGE_TOLERANCE_HZ
    high = sweep.f[-1] + EDGE_TOLERANCE_HZ
    for frequency in np.atleast_1d(frequencies):
        if frequency < low or frequency > high:
            raise MeasureError(
                f"{sweep.path}: sweep {sweep.f[0] / 1e9:g} to {sweep.f[-1] / 1e9:g} GHz "
                f"does not reach {frequency / 1e9:g} GHz")


def _at(sweep, values, frequencies):
    _check_reach(sweep, frequencies)
    return np.interp(frequencies, sweep.f, values)


def _band(sweep):
    _check_reach(sweep, [BAND_LOW_HZ, BAND_HIGH_HZ])
    inside = sweep.f[(sweep.f > BAND_LOW_HZ + EDGE_TOLERANCE_HZ)
                     & (sweep.f < BAND_HIGH_HZ - EDGE_TOLERANCE_HZ)]
    return np.concatenate(([BAND_LOW_HZ], inside, [BAND_HIGH_HZ]))


def _wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def error_db(reference, state, nominal, frequencies):
    """Signed error of a state against the reference, in dB, at the frequencies."""
    step = _db(reference.s[:, 1, 0]) - _db(state.s[:, 1, 0])
    return _at(reference, step, frequencies) - nominal


def band_error_db(reference, state, nominal):
    """Worst error magnitude of a state over the band, in dB."""
    return float(np.max(np.abs(error_db(reference, state, nominal, _band(reference)))))


def phase_deg(reference, state, frequency):
    """Phase of S21 of a state against the reference, wrapped to +-180 degrees."""
    ratio = state.s[:, 1, 0] / reference.s[:, 1, 0]
    unwrapped = np.degrees(np.unwrap(np.angle(ratio)))
    return float(_wrap_deg(_at(reference, unwrapped, frequency)))


def figures(reference, states):
    """Figures of the reference sweep and the states keyed as in NOMINAL_DB."""
    missing = [key for key in NOMINAL_DB if key not in states]
    if missing:
        raise MeasureError(f"states missing: {', '.join(missing)}")

    sweeps = [reference] + [states[key] for key in NOMINAL_DB]
    for sweep in sweeps[1:]:
        if len(sweep.f) != len(reference.f) or not np.allclose(sweep.f, reference.f, rtol=1e-9):
            raise MeasureError(f"{sweep.path}: frequencies differ from {reference.path}")

    band = _band(reference)
    result = {"il_ref_6g_db": float(-_at(reference, _db(reference.s[:, 1, 0]), BAND_HIGH_HZ))}

    for key, nominal in NOMINAL_DB.items():
        result[f"err_{key}_db"] = band_error_db(reference, states[key], nominal)

    result["s11_worst_db"] = float(max(np.max(_at(sweep, _db(sweep.s[:, 0, 0]), band))
                                       for sweep in sweeps))
    result["s22_worst_db"] = float(max(np.max(_at(sweep, _db(sweep.s[:, 1, 1]), band))
                                       for sweep in sweeps))

    result["phase_worst_6g_deg"] = max(abs(phase_deg(reference, states[key], BAND_HIGH_HZ))
                                       for key in NOMINAL_DB)

    result["err_16_8g_db"] = stretch_error_db(reference, states["16"])
    return result


def stretch_error_db(reference, state):
    """Error magnitude of the 16 dB state at 8 GHz."""
    error = error_db(reference, state, NOMINAL_DB["16"], np.array([STRETCH_HZ]))
    return float(abs(error[0]))


def measure(paths, reverse=False):
    """Figures from Touchstone files keyed "ref" and as in NOMINAL_DB."""
    reference = load(paths["ref"], reverse)
    states = {key: load(paths[key], reverse) for key in NOMINAL_DB}
    return figures(reference, states)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rfmeasure",
                                     description="S-parameter figures of the attenuator states")
    parser.add_argument("ref")
    for key in NOMINAL_DB:
        parser.add_argument(f"s{key}")
    parser.add_argument("--reverse", action="store_true",
                        help="port 1 of every file is RFOUT")
    arguments = parser.parse_args(argv)

    paths = {"ref": arguments.ref}
    paths.update({key: getattr(arguments, f"s{key}") for key in NOMINAL_DB})
    try:
        result = measure(paths, arguments.reverse)
    except MeasureError as error:
        print(f"rfmeasure: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
