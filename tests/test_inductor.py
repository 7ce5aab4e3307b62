# ============================================================================
# test_inductor.py  Known answers of the inductor model and its bench
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "models" / "inductor2.spice"
DECK  = ROOT / "benches" / "inductor.sp"
TWO_PI_6G = 2 * math.pi * 6e9


def ngspice(folder, text):
    """Exit status, output and the 'name = value' figures of one batch run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the inductor model cannot be checked")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "case.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(folder)}, timeout=60)
    figures = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", run.stdout))
    return run.returncode, run.stdout + run.stderr, {key: float(value) for key, value in figures.items()
                                                     if re.fullmatch(r"[-+.\deE]+", value)}


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def impedance(folder, size):
    """(DC resistance, AC resistance, inductance) of the model, one lead grounded."""
    status, output, figures = ngspice(folder, f"""inductor model case
.include "{MODEL}"
XL a 0 0 inductor2 {size}
idrive 0 a dc 1 ac 1
.control
op
let rdc = v(a)
echo "rdc = $&rdc"
ac lin 1 6e9 6e9
let rac = real(v(a))
let lh  = imag(v(a)) / (2 * pi * 6e9)
echo "rac = $&rac"
echo "lh = $&lh"
.endc
.end
""")
    assert status == 0 and {"rdc", "rac", "lh"} <= set(figures), output
    return figures["rdc"], figures["rac"], figures["lh"]


def test_kit_default_winding(tmp_path):
    # 117.9 um of TopMetal2, 2 um wide, at 11 mohm/sq; 6 GHz skin depth
    # 1.180 um gives 1.087 um of the 3 um; the PCell estimates 33.3 pH.
    rdc, rac, inductance = impedance(tmp_path, "w=2u s=2.1u d=15.48u nr_r=1")
    assert rdc == pytest.approx(0.6486, rel=0.01)
    assert rac == pytest.approx(1.789, rel=0.01)
    assert inductance == pytest.approx(33.3e-12, rel=0.1)


def test_core_winding(tmp_path):
    # current sheet at 128 um mean diameter and 0.125 fill: 0.2505 nH;
    # 484.2 um of winding and leads, 30.26 squares
    rdc, rac, inductance = impedance(tmp_path, "w=16u s=2.1u d=112u nr_r=1")
    assert inductance == pytest.approx(0.2505e-9, rel=0.01)
    assert rdc == pytest.approx(0.3329, rel=0.01)
    assert rac == pytest.approx(0.9184, rel=0.01)


def test_zero_width_fails(tmp_path):
    status, output, _ = ngspice(tmp_path, f"""inductor model case
.include "{MODEL}"
XL a 0 0 inductor2 w=0 s=2.1u d=94u nr_r=1
idrive 0 a dc 1 ac 1
.op
.end
""")
    assert status != 0 or "error" in output.lower()



# ----------------------------------------------------------------------------
# Resistance over frequency
# ----------------------------------------------------------------------------

MU0      = 4e-7 * math.pi
SHEET    = 0.011
THICK    = 3e-6
FIT_HZ   = [1.25e9, 6e9]
CORE     = "w=16u s=2.1u d=112u nr_r=1"
SIZES    = [CORE, "w=2u s=2.1u d=15.48u nr_r=1", "w=6u s=2.1u d=60u nr_r=2"]


def geometry(size):
    values = dict(item.split("=") for item in size.split())
    return {key: float(value.rstrip("u")) * (1e-6 if value.endswith("u") else 1) for key, value in values.items()}


def winding(size):
    """Mean diameter, fill and length of winding and leads."""
    drawn = geometry(size)
    outer = drawn["d"] + 2 * drawn["nr_r"] * drawn["w"] + 2 * (drawn["nr_r"] - 1) * drawn["s"]
    mean = (drawn["d"] + outer) / 2
    fill = (outer - drawn["d"]) / (outer + drawn["d"])
    return drawn, mean, fill, 8 * math.tan(math.pi / 8) * drawn["nr_r"] * mean + 60e-6


def skin_resistance(size, frequency):
    """Series resistance from the skin depth's share of the thickness (Yue, Wong, section II)."""
    drawn, _, _, length = winding(size)
    depth = math.sqrt(SHEET * THICK / (math.pi * frequency * MU0))
    return SHEET * THICK * length / (drawn["w"] * depth * (1 - math.exp(-THICK / depth)))


def current_sheet(size):
    """Octagonal current-sheet inductance (Mohan et al., section II)."""
    drawn, mean, fill, _ = winding(size)
    return MU0 * drawn["nr_r"] ** 2 * mean * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill * fill)


def sweep(folder, size, frequencies):
    """DC resistance, and the impedance at each frequency, of the model with one lead grounded."""
    lines = ["inductor model sweep", f'.include "{MODEL}"', f"XL a 0 0 inductor2 {size}",
             "idrive 0 a dc 1 ac 1", ".control", "op", "let rdc = v(a)", 'echo "rdc = $&rdc"']
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let r{index} = real(v(a))", f"let x{index} = imag(v(a))",
                  f'echo "r{index} = $&r{index}"', f'echo "x{index} = $&x{index}"']
    status, output, figures = ngspice(folder, "\n".join(lines + [".endc", ".end", ""]))
    names = {"rdc"} | {f"{kind}{index}" for kind in "rx" for index in range(len(frequencies))}
    assert status == 0 and names <= set(figures), output
    return figures["rdc"], [complex(figures[f"r{index}"], figures[f"x{index}"]) for index in range(len(frequencies))]


@pytest.mark.parametrize("size", SIZES)
def test_fit_points_follow_the_skin_expression(tmp_path, size):
    rdc, impedances = sweep(tmp_path, size, FIT_HZ)
    assert rdc == pytest.approx(SHEET * winding(size)[3] / geometry(size)["w"], rel=1e-4)
    for frequency, impedance in zip(FIT_HZ, impedances):
        assert impedance.real == pytest.approx(skin_resistance(size, frequency), rel=0.002)


@pytest.mark.parametrize("size", SIZES)
def test_inductance_at_6ghz_is_the_current_sheet(tmp_path, size):
    _, (impedance,) = sweep(tmp_path, size, [6e9])
    assert impedance.imag / TWO_PI_6G == pytest.approx(current_sheet(size), rel=0.002)


def test_core_winding_between_and_beyond_the_fit_points(tmp_path):
    # One R-L branch of 1.892 rdc with tau 96.44 ps: below the skin
    # expression's 0.4698 ohm at 0.5 GHz and 1.032 ohm at 8 GHz, above its
    # 0.7171 ohm at 3 GHz, inside 18 % everywhere
    frequencies = [0.5e9, 3e9, 8e9]
    rdc, impedances = sweep(tmp_path, CORE, frequencies)
    expected = [0.3858, 0.8163, 0.9369]
    for frequency, impedance, value in zip(frequencies, impedances, expected):
        assert impedance.real == pytest.approx(value, rel=0.005)
        assert impedance.real == pytest.approx(skin_resistance(CORE, frequency), rel=0.18)
    assert impedances[0].real < impedances[1].real < impedances[2].real
    assert rdc == pytest.approx(0.3329, rel=0.001)


def test_resistance_rises_from_dc(tmp_path):
    # far below the branch's corner, at 1 MHz, the winding carries its DC value
    rdc, (impedance,) = sweep(tmp_path, CORE, [1e6])
    assert impedance.real == pytest.approx(rdc, rel=1e-4)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

STAND_IN = """.subckt ind0p25 a b vss
R1 a m {r}
L1 m b {l}
C1 a vss {c}
.ends ind0p25
"""


def bench(folder, cell):
    deck = DECK.read_text().replace(".include ../cells/ind0p25.spice", cell)
    return ngspice(folder, deck.replace("vsupply", ".param vdd=1.2\nvsupply", 1))


def answer(r, l, c, frequency=6e9):
    """Impedance and first resonance of R and L in series, C across."""
    omega = 2 * math.pi * frequency
    z = 1 / (1 / (r + 1j * omega * l) + 1j * omega * c)
    resonance = math.sqrt(1 / (l * c) - (r / l) ** 2) / (2 * math.pi)
    return z, resonance


@pytest.mark.parametrize("r, l, c", [(2.0, 1e-9, 100e-15), (0.5, 0.25e-9, 30e-15)])
def test_bench_figures(tmp_path, r, l, c):
    status, output, figures = bench(tmp_path, STAND_IN.format(r=r, l=l, c=c))
    assert status == 0, output
    z, resonance = answer(r, l, c)
    assert figures["ind0p25_l_nh"] == pytest.approx(z.imag / TWO_PI_6G * 1e9, rel=0.005)
    assert figures["ind0p25_r_ohm"] == pytest.approx(z.real, rel=0.005)
    assert figures["ind0p25_q"] == pytest.approx(z.imag / z.real, rel=0.005)
    assert figures["ind0p25_srf_ghz"] == pytest.approx(resonance / 1e9, rel=0.01)
    for label, frequency in (("0p5", 0.5e9), ("8", 8e9)):
        z, _ = answer(r, l, c, frequency)
        assert figures[f"ind0p25_r_{label}ghz_ohm"] == pytest.approx(z.real, rel=0.005)
        assert figures[f"ind0p25_q_{label}ghz"] == pytest.approx(z.imag / z.real, rel=0.005)


def test_bench_reads_each_frequency_at_its_own_point(tmp_path):
    # a resistance that rises by half from 0.5 to 8 GHz, through a parallel R-L
    cell = """.subckt ind0p25 a b vss
R1 a m 1
R2 m n 1
L2 m n 20p
L1 n b 0.25n
.ends ind0p25
"""
    status, output, figures = bench(tmp_path, cell)
    assert status == 0, output
    for label, frequency in (("0p5", 0.5e9), ("8", 8e9)):
        branch = 1 / (1 + 1 / (2j * math.pi * frequency * 20e-12))
        assert figures[f"ind0p25_r_{label}ghz_ohm"] == pytest.approx(1 + branch.real, rel=0.005)
    assert figures["ind0p25_r_0p5ghz_ohm"] < figures["ind0p25_r_ohm"] < figures["ind0p25_r_8ghz_ohm"]


def test_bench_without_the_cell_prints_nothing(tmp_path):
    status, output, figures = bench(tmp_path, "")
    assert status != 0, output
    assert not any(name.startswith("ind0p25_") for name in figures)
