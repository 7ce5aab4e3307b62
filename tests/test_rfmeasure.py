# ============================================================================
# test_rfmeasure.py  Known-answer tests of the S-parameter figures
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lilstep import rfmeasure
from lilstep.rfmeasure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "rfmeasure"
ROOT  = Path(__file__).resolve().parent.parent

Z0    = 50.0
GHZ   = 1e9
STATE_KEYS = ["4", "8", "16", "31p75"]
NOMINAL    = [4.0, 8.0, 16.0, 31.75]


# ----------------------------------------------------------------------------
# Touchstone writing
# ----------------------------------------------------------------------------

def write_s2p(path, f, s):
    """Write S-parameters (n, 2, 2) with port 1 as s[:, 0, 0], real and imaginary."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["! written by test_rfmeasure.py", "# Hz S RI R 50"]
    for frequency, matrix in zip(f, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{frequency:.9e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_states(folder, f, sweeps, reverse=False):
    paths = {}
    for key, s in zip(["ref"] + STATE_KEYS, sweeps):
        if reverse:
            s = s[:, ::-1, ::-1]
        paths[key] = write_s2p(folder / f"{key}.s2p", f, s)
    return paths


# ----------------------------------------------------------------------------
# Analytic networks
# ----------------------------------------------------------------------------

def series(z):
    return np.array([[1, z], [0, 1]], dtype=complex)


def shunt(y):
    return np.array([[1, 0], [y, 1]], dtype=complex)


def pi_pad(attenuation_db):
    """Matched 50 ohm Pi pad of the given attenuation as an ABCD matrix."""
    k = 10 ** (attenuation_db / 20)
    r_shunt  = Z0 * (k + 1) / (k - 1)
    r_series = Z0 * (k * k - 1) / (2 * k)
    return shunt(1 / r_shunt) @ series(r_series) @ shunt(1 / r_shunt)


def abcd_to_s(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    return np.array([[(a + b / Z0 - c * Z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / Z0 - c * Z0 + d) / denominator]])


def lossy_reference(frequency):
    """Series 6 ohm then 150 fF to ground, mismatched and asymmetric."""
    return series(6.0) @ shunt(2j * math.pi * frequency * 150e-15)


def cascade_sweep(f, blocks):
    return np.array([abcd_to_s(blocks(frequency)) for frequency in f])


def synthetic(f, s21_db, s21_deg, s11_db, s22_db, s12_db=None):
    """Two-port with S21, S11 and S22 given in dB against frequency."""
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s21 = 10 ** (np.asarray(s21_db) / 20) * np.exp(1j * np.radians(s21_deg))
    s12 = s21 if s12_db is None else 10 ** (np.asarray(s12_db) / 20) * np.exp(1j * np.radians(s21_deg))
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20) * np.exp(1j * np.radians(30.0))
    s[:, 1, 1] = 10 ** (np.asarray(s22_db) / 20) * np.exp(-1j * np.radians(60.0))
    return s


# ----------------------------------------------------------------------------
# Analytic Pi pads
# ----------------------------------------------------------------------------

PAD_GRID = np.arange(0.5, 8.0001, 0.25) * GHZ
PAD_DB   = [4.3, 7.6, 16.5, 31.0]


@pytest.fixture(scope="module")
def pad_files():
    sweeps = [cascade_sweep(PAD_GRID, lossy_reference)]
    for attenuation in PAD_DB:
        sweeps.append(cascade_sweep(PAD_GRID, lambda f, a=attenuation: lossy_reference(f) @ pi_pad(a)))
    return write_states(CASES / "pads", PAD_GRID, sweeps)


def test_pi_pad_attenuation(pad_files):
    result = rfmeasure.measure(pad_files)
    for key, attenuation, nominal in zip(STATE_KEYS, PAD_DB, NOMINAL):
        assert result[f"err_{key}_db"] == pytest.approx(abs(attenuation - nominal), abs=0.01)
    assert result["err_16_8g_db"] == pytest.approx(0.5, abs=0.01)
    assert result["phase_worst_6g_deg"] == pytest.approx(0.0, abs=0.01)


def test_pi_pad_reference_figures(pad_files):
    s = abcd_to_s(lossy_reference(6 * GHZ))
    result = rfmeasure.measure(pad_files)
    assert result["il_ref_6g_db"] == pytest.approx(-20 * math.log10(abs(s[1, 0])), abs=0.01)
    assert result["il_ref_6g_db"] > 0
    assert result["s11_worst_db"] == pytest.approx(20 * math.log10(abs(s[0, 0])), abs=0.01)


def test_pi_pad_matched():
    s = abcd_to_s(pi_pad(8.0))
    assert abs(s[0, 0]) < 1e-12
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(-8.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Port order
# ----------------------------------------------------------------------------

def test_reversed_port_order_swaps_input_and_output(pad_files):
    forward = rfmeasure.measure(pad_files)
    sweeps = [rfmeasure.load(pad_files[key]).s for key in ["ref"] + STATE_KEYS]
    reversed_files = write_states(CASES / "pads_reversed", PAD_GRID, sweeps, reverse=True)

    assert abs(forward["s11_worst_db"] - forward["s22_worst_db"]) > 1.0
    swapped = rfmeasure.measure(reversed_files)
    assert swapped["s11_worst_db"] == pytest.approx(forward["s22_worst_db"], abs=1e-6)
    assert swapped["s22_worst_db"] == pytest.approx(forward["s11_worst_db"], abs=1e-6)

    restored = rfmeasure.measure(reversed_files, reverse=True)
    for name, value in forward.items():
        assert restored[name] == pytest.approx(value, abs=1e-6)


def test_reverse_reads_s21_not_s12():
    f = np.arange(0.5, 8.0001, 0.5) * GHZ
    flat = np.zeros(len(f))
    sweeps = [synthetic(f, flat - 1.0, flat, flat - 20, flat - 25, s12_db=flat - 3.0)]
    for nominal in NOMINAL:
        sweeps.append(synthetic(f, flat - 1.0 - nominal - 0.1, flat, flat - 20, flat - 25,
                                s12_db=flat - 3.0 - nominal - 0.5))
    forward = rfmeasure.measure(write_states(CASES / "nonreciprocal", f, sweeps))
    backward = rfmeasure.measure(write_states(CASES / "nonreciprocal_reversed", f, sweeps, reverse=True),
                                 reverse=True)
    for result in (forward, backward):
        assert result["il_ref_6g_db"] == pytest.approx(1.0, abs=1e-6)
        assert result["err_8_db"] == pytest.approx(0.1, abs=1e-6)


# ----------------------------------------------------------------------------
# Worst over frequency and over states
# ----------------------------------------------------------------------------

# The grid misses 0.5, 6 and 8 GHz, so the figures there are read by
# interpolation. Points two steps or more outside the band carry values that
# must be ignored.
EDGE_GRID = np.arange(0.1, 8.21, 0.3) * GHZ


def outside(ghz):
    return (ghz < 0.3) | (ghz > 6.2)


def edge_case(order):
    f = EDGE_GRID
    ghz = f / GHZ
    flat = np.zeros(len(f))
    reference_db  = -(1.0 + 0.5 * ghz)
    reference_deg = -40.0 * ghz

    s11_levels = [-20.0, -18.0, -15.0, -17.0, -12.0]
    s22_levels = [-24.0, -11.0, -19.0, -21.0, -23.0]
    errors     = [0.11, -0.22, 0.33, -0.44]
    phases     = [10.0, -25.0, 40.0, 190.0]
    if order == "backward":
        s11_levels, s22_levels = s11_levels[::-1], s22_levels[::-1]
        errors, phases = errors[::-1], phases[::-1]

    def reflection(level):
        values = flat + level
        values[outside(ghz)] = -2.0
        return values

    sweeps = [synthetic(f, reference_db, reference_deg, reflection(s11_levels[0]), reflection(s22_levels[0]))]
    for index, nominal in enumerate(NOMINAL):
        error = flat + errors[index]
        error[outside(ghz)] = 5.0
        sweeps.append(synthetic(f, reference_db - nominal - error,
                                reference_deg + phases[index] * ghz / 6.0,
                                reflection(s11_levels[index + 1]), reflection(s22_levels[index + 1])))
    expected = {
        "s11_worst_db":       max(s11_levels),
        "s22_worst_db":       max(s22_levels),
        "phase_worst_6g_deg": 170.0,
    }
    expected.update({f"err_{key}_db": abs(error) for key, error in zip(STATE_KEYS, errors)})
    return write_states(CASES / f"edges_{order}", f, sweeps), expected


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_worst_over_states(order):
    paths, expected = edge_case(order)
    result = rfmeasure.measure(paths)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-6), name


def test_insertion_loss_interpolated_at_6ghz():
    paths, _ = edge_case("forward")
    assert rfmeasure.measure(paths)["il_ref_6g_db"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_worst_over_frequency(order):
    f = np.arange(0.25, 8.0001, 0.25) * GHZ
    ghz = f / GHZ
    flat = np.zeros(len(f))
    early, late = (0.2, -0.35) if order == "forward" else (0.35, -0.2)

    def profile(scale):
        error = flat.copy()
        error[np.isclose(ghz, 1.0)] = early * scale
        error[np.isclose(ghz, 5.0)] = late * scale
        error[np.isclose(ghz, 0.25)] = 3.0
        error[np.isclose(ghz, 7.0)] = -3.0
        error[np.isclose(ghz, 8.0)] = 0.6 * scale
        return error

    reference_db = -2.0 - 0.1 * ghz
    sweeps = [synthetic(f, reference_db, flat, flat - 20, flat - 20)]
    scales = [1.0, 2.0, 3.0, 0.5]
    for nominal, scale in zip(NOMINAL, scales):
        sweeps.append(synthetic(f, reference_db - nominal - profile(scale), flat, flat - 20, flat - 20))
    result = rfmeasure.measure(write_states(CASES / f"frequency_{order}", f, sweeps))

    for key, scale in zip(STATE_KEYS, scales):
        assert result[f"err_{key}_db"] == pytest.approx(0.35 * scale, abs=1e-6)
    assert result["err_16_8g_db"] == pytest.approx(0.6 * 3.0, abs=1e-6)


@pytest.mark.parametrize("low, high, worst", [(-0.9, 0.6, 0.6), (-0.3, 0.6, 0.4)])
def test_error_interpolated_at_band_edges(low, high, worst):
    f = EDGE_GRID
    ghz = f / GHZ
    flat = np.zeros(len(f))
    error = flat.copy()
    error[np.isclose(ghz, 0.4)] = low
    error[np.isclose(ghz, 6.1)] = high
    error[outside(ghz)] = 4.0
    sweeps = [synthetic(f, flat - 1.0, flat, flat - 20, flat - 20)]
    for nominal in NOMINAL:
        sweeps.append(synthetic(f, flat - 1.0 - nominal - error, flat, flat - 20, flat - 20))
    result = rfmeasure.measure(write_states(CASES / f"band_edges_{worst}", f, sweeps))
    assert result["err_8_db"] == pytest.approx(worst, abs=1e-6)


def test_error_sign():
    f = np.arange(0.5, 8.0001, 0.5) * GHZ
    flat = np.zeros(len(f))
    sweeps = [synthetic(f, flat - 1.0, flat, flat - 20, flat - 20)]
    for nominal in NOMINAL:
        sweeps.append(synthetic(f, flat - 1.0 - nominal - 0.3, flat, flat - 20, flat - 20))
    paths = write_states(CASES / "sign", f, sweeps)
    reference = rfmeasure.load(paths["ref"])
    state = rfmeasure.load(paths["8"])
    assert rfmeasure.error_db(reference, state, 8.0, np.array([3 * GHZ]))[0] == pytest.approx(0.3, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_file(pad_files):
    paths = dict(pad_files)
    paths["16"] = CASES / "pads" / "absent.s2p"
    with pytest.raises(MeasureError, match="absent.s2p: Touchstone file not found"):
        rfmeasure.measure(paths)


GARBLED = {
    "text":      "# Hz S RI R 50\n1e9 0.1 0 abc 0 0.9 0 0.1 0\n2e9 0.1 0 0.9 0 0.9 0 0.1 0\n",
    "truncated": "# Hz S RI R 50\n1e9 0.1 0 0.9 0 0.9 0 0.1 0\n2e9 0.1 0 0.9\n",
    "empty":     "",
    "prose":     "This is not a Touchstone file.\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file(pad_files, name):
    path = CASES / "garbled" / f"{name}.s2p"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(GARBLED[name])
    paths = dict(pad_files)
    paths["ref"] = path
    with pytest.raises(MeasureError, match=f"{name}.s2p: not a readable Touchstone file"):
        rfmeasure.measure(paths)


def test_non_finite_values():
    path = CASES / "garbled" / "nan.s2p"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# Hz S RI R 50\n1e9 0.1 0 nan 0 0.9 0 0.1 0\n2e9 0.1 0 0.9 0 0.9 0 0.1 0\n")
    with pytest.raises(MeasureError, match="non-finite"):
        rfmeasure.load(path)


def test_sweep_short_of_band():
    f = np.arange(0.5, 5.0001, 0.25) * GHZ
    flat = np.zeros(len(f))
    sweeps = [synthetic(f, flat - 1.0 - nominal, flat, flat - 20, flat - 20) for nominal in [0.0] + NOMINAL]
    with pytest.raises(MeasureError, match="does not reach 6 GHz"):
        rfmeasure.measure(write_states(CASES / "short", f, sweeps))


def test_unequal_grids(pad_files):
    f = np.arange(0.5, 8.0001, 0.5) * GHZ
    flat = np.zeros(len(f))
    paths = dict(pad_files)
    paths["8"] = write_s2p(CASES / "coarse" / "8.s2p", f, synthetic(f, flat - 9, flat, flat - 20, flat - 20))
    with pytest.raises(MeasureError, match="frequencies differ"):
        rfmeasure.measure(paths)


def test_command_line(pad_files):
    arguments = [str(pad_files[key]) for key in ["ref"] + STATE_KEYS]
    run = subprocess.run([sys.executable, "-m", "lilstep.rfmeasure"] + arguments,
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["err_8_db"]) == pytest.approx(0.4, abs=0.01)

    arguments[0] = str(CASES / "pads" / "absent.s2p")
    run = subprocess.run([sys.executable, "-m", "lilstep.rfmeasure"] + arguments,
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "Touchstone file not found" in run.stderr
