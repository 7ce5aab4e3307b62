# ============================================================================
# test_line_inductance.py  Line inductance estimate outside CI
# ============================================================================

import math

import pytest

from lilstep import line_inductance as line
from lilstep.core import BenchError

MODEL = """.subckt inductor2 la lb w=2u
.param rsheet  = 0.011          $ TopMetal2, ohm/sq
.param thick   = 3.0e-6         $ TopMetal2
.param fq      = 6e9
.ends inductor2
"""


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------

def test_bar_inductance_known_answer():
    # 1 mm, 2 x 3 um: 0.2 nH/mm x (ln(400) + 0.5 + 0.0017) = 1.298 nH
    assert line.bar_inductance(1e-3, 2e-6, 3e-6) == pytest.approx(1.298e-9, rel=2e-3)


def test_bar_inductance_grows_faster_than_length():
    short, long = line.bar_inductance(100e-6, 2e-6, 3e-6), line.bar_inductance(400e-6, 2e-6, 3e-6)
    assert 4 < long / short < 6


def test_bar_without_size_fails():
    with pytest.raises(BenchError, match="has no inductance"):
        line.bar_inductance(0.0, 2e-6, 3e-6)


def test_strip_resistance_dc_and_skin():
    dc, ac = line.strip_resistance(100e-6, 2e-6, 0.011, 3e-6, 6e9)
    assert dc == pytest.approx(0.55)
    depth = math.sqrt(0.011 * 3e-6 / (math.pi * 6e9 * 4e-7 * math.pi))
    assert ac == pytest.approx(0.55 * 3e-6 / (depth * (1 - math.exp(-3e-6 / depth))))
    assert 2 < ac / dc < 3.5


def test_strip_resistance_near_dc_is_the_sheet():
    dc, ac = line.strip_resistance(100e-6, 2e-6, 0.011, 3e-6, 1e3)
    assert ac == pytest.approx(dc, rel=1e-3)


def test_halves_of_a_bar_add_up_with_their_mutual():
    # L(l) = 2 L(l/2) + 2 M(l/2, l/2, 0) for a bar long against its section
    whole = line.bar_inductance(400e-6, 2e-6, 3e-6)
    half = line.bar_inductance(200e-6, 2e-6, 3e-6)
    assert whole == pytest.approx(2 * half + 2 * line.collinear_mutual(200e-6, 200e-6, 0.0), rel=0.01)


def test_mutual_known_answer_and_symmetry():
    # 1e-7 x (300 ln 300 - 2 x 150 ln 150 + 0) um = 1e-7 x 300 ln 2 um = 20.8 pH
    assert line.collinear_mutual(100e-6, 100e-6, 100e-6) == pytest.approx(
        1e-7 * (300e-6 * math.log(300e-6) - 2 * 200e-6 * math.log(200e-6) + 100e-6 * math.log(100e-6)))
    assert line.collinear_mutual(50e-6, 200e-6, 10e-6) == pytest.approx(line.collinear_mutual(200e-6, 50e-6, 10e-6))
    assert line.collinear_mutual(100e-6, 100e-6, 1e-6) > line.collinear_mutual(100e-6, 100e-6, 100e-6) > 0


def test_mutual_of_nothing_fails():
    with pytest.raises(BenchError, match="cannot be coupled"):
        line.collinear_mutual(0.0, 100e-6, 1e-6)


def test_pieces_of_one_bar_give_the_bar():
    pieces = [(0.0, 100e-6), (100e-6, 250e-6), (250e-6, 400e-6)]
    assert sum(line.piece_inductances(pieces, 2e-6, 3e-6)) == pytest.approx(
        line.bar_inductance(400e-6, 2e-6, 3e-6), rel=0.02)


def test_far_pieces_couple_less():
    near = line.piece_inductances([(0.0, 100e-6), (110e-6, 210e-6)], 2e-6, 3e-6)
    far = line.piece_inductances([(0.0, 100e-6), (400e-6, 500e-6)], 2e-6, 3e-6)
    alone = line.bar_inductance(100e-6, 2e-6, 3e-6)
    assert near[0] > far[0] > alone
    assert near[0] == pytest.approx(near[1])


@pytest.mark.parametrize("own, expected", [
    ([1.0, 3.0], [0.5, 2.0, 1.5]),
    ([3.0, 1.0], [1.5, 2.0, 0.5]),
])
def test_edges_in_both_orders(own, expected):
    assert line.edges(own) == pytest.approx(expected)


def test_edges_of_nothing_fail():
    with pytest.raises(BenchError, match="cannot be put"):
        line.edges([])


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_model_constants_read(tmp_path):
    path = tmp_path / "inductor2.spice"
    path.write_text(MODEL)
    assert line.model_constants(path) == {"rsheet": 0.011, "thick": 3e-6, "fq": 6e9}


def test_model_constants_missing_fail(tmp_path):
    with pytest.raises(BenchError, match="no .param rsheet"):
        line.model_constants(tmp_path / "absent.spice")
    path = tmp_path / "garbled.spice"
    path.write_text(MODEL.replace(".param thick", "* thick"))
    with pytest.raises(BenchError, match="no .param thick"):
        line.model_constants(path)


def test_rf_figures_missing_fail():
    text = "\n".join(f"{name} = 1.0" for name in line.FIGURES[1:])
    with pytest.raises(BenchError, match="rf printed no il_ref_6g_db"):
        line.rf_figures(text)


# ----------------------------------------------------------------------------
# Core with the line
# ----------------------------------------------------------------------------

CORE = """.subckt core rfin rfout en1 en2 vdd vss
X2     n1   rfout en2 vdd vss pad2
X1     rfin n1    en1 vdd vss pad1
.ends core
"""


def test_core_order_from_rfin(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    assert [words[0] for words in line.core_order(path)] == ["X1", "X2"]


def test_core_with_line_strings_every_edge(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    lines = line.core_with_line(line.core_order(path), ".subckt core rfin rfout en1 en2 vdd vss",
                                [1e-12, 2e-12, 3e-12], [(0.1, 0.2), (0.3, 0.4), (0.5, 0.6)])
    assert "Lline0 rfin line0r 1e-12" in lines
    assert "X1 line0 out0 en1 vdd vss pad1" in lines
    assert "Lline1 out0 line1r 2e-12" in lines
    assert "X2 line1 out1 en2 vdd vss pad2" in lines
    assert "Rline2 line2r rfout r=0.5 ac=0.6" in lines


def test_core_broken_chain_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("X2     n1", "X2     n9"))
    with pytest.raises(BenchError, match="nothing continues the core from n1"):
        line.core_order(path)


# ----------------------------------------------------------------------------
# Drawn line
# ----------------------------------------------------------------------------

def two_cell_core(path, gap):
    """A core of two 10 um cells with a split line each, the second placed gap um after the first
    and the gap bridged in the core."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    metal, pin = layout.layer(*line.LINE_LAYER), layout.layer(*line.LINE_PIN)
    cell = layout.create_cell("stage")
    for x1, x2 in ((0.0, 4.0), (6.0, 10.0)):
        cell.shapes(metal).insert(db.DBox(x1, -1.0, x2, 1.0))
    for x1, x2 in ((0.0, 1.0), (9.0, 10.0)):
        cell.shapes(pin).insert(db.DBox(x1, -1.0, x2, 1.0))
    top = layout.create_cell("core")
    for x in (0.0, 10.0 + gap):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
    if gap:
        top.shapes(metal).insert(db.DBox(10.0, -1.0, 10.0 + gap, 1.0))
    layout.write(str(path))
    return path


def test_line_pieces_of_abutting_cells(tmp_path):
    pieces = line.line_pieces(two_cell_core(tmp_path / "core.gds", 0.0))
    assert pieces == [("stage", [(0.0, 4.0), (6.0, 10.0)]), ("stage", [(10.0, 14.0), (16.0, 20.0)])]


def test_line_pieces_split_a_bridged_gap(tmp_path):
    pieces = line.line_pieces(two_cell_core(tmp_path / "core.gds", 8.0))
    assert pieces == [("stage", [(0.0, 4.0), (6.0, 14.0)]), ("stage", [(14.0, 22.0), (24.0, 28.0)])]
    assert sum(end - start for _, spans in pieces for start, end in spans) == pytest.approx(24.0)
