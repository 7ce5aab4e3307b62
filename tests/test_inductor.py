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


def answer(r, l, c):
    """Impedance at 6 GHz and first resonance of R and L in series, C across."""
    z = 1 / (1 / (r + 1j * TWO_PI_6G * l) + 1j * TWO_PI_6G * c)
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


def test_bench_without_the_cell_prints_nothing(tmp_path):
    status, output, figures = bench(tmp_path, "")
    assert status != 0, output
    assert not any(name.startswith("ind0p25_") for name in figures)
