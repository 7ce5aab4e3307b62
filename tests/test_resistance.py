# ============================================================================
# test_resistance.py  Drawn resistance of metal, vias and terminals
# ============================================================================

import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("resistance", ROOT / "layout" / "resistance.py")
resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resistance)

import klayout.db as db  # noqa: E402

ITF = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")

# kit values the hand sums use
METAL1, METAL2, METAL3 = 0.110, 0.088, 0.088
VIA                    = 9.0

LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Via1": 19, "Via2": 29}


def draw(folder, shapes, pins, name="top"):
    """A GDS of one cell: shapes as (layer, x1, y1, x2, y2) in um, pins as
    (label, metal, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(LAYER[layer], 0)).insert(db.DBox(*box))
    for label, metal, *box in pins:
        shape = db.DBox(*box)
        cell.shapes(layout.layer(LAYER[metal], 2)).insert(shape)
        cell.shapes(layout.layer(LAYER[metal], 25)).insert(db.DText(label, db.DTrans(shape.center().x, shape.center().y)))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def ohms(folder, shapes, pins, first="p", second="q"):
    return resistance.pin_resistance(draw(folder, shapes, pins), "top", first, second, ITF)


def test_kit_values():
    kit = resistance.read_itf(ITF)
    assert kit.sheet["Metal1"] == pytest.approx(0.110)
    assert kit.sheet["Metal3"] == pytest.approx(0.088)
    assert kit.sheet["TopMetal2"] == pytest.approx(0.011)
    assert kit.via["Via4"][0] == pytest.approx(9.0)
    assert kit.via["TopVia2"][0] == pytest.approx(1.1)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_narrow_strip_with_a_pin_at_each_end(tmp_path):
    strip = [("Metal2", 0, 0, 100, 0.3)]
    pins = [("p", "Metal2", 0, 0, 0.1, 0.3), ("q", "Metal2", 99.9, 0, 100, 0.3)]
    assert ohms(tmp_path, strip, pins) == pytest.approx(METAL2 * 99.8 / 0.3, rel=2e-3)   # 29.3 ohm


def via_path(via2_cuts=((49.2, 0.2), (49.2, 0.6))):
    shapes = [("Metal1", 0, 0, 20, 1), ("Metal2", 19, 0, 50, 1), ("Metal3", 49, 0, 80, 1)]
    shapes += [("Via1", x, y, x + 0.19, y + 0.19) for x in (19.2, 19.6) for y in (0.2, 0.6)]
    shapes += [("Via2", x, y, x + 0.19, y + 0.19) for x, y in via2_cuts]
    pins = [("p", "Metal1", 0, 0, 0.1, 1), ("q", "Metal3", 79.9, 0, 80, 1)]
    return shapes, pins


def test_two_via_arrays_against_their_hand_sum(tmp_path):
    # Each array meets its strips at the mean of its cut centres.
    via1_at, via2_at = 19.495, 49.295
    hand = (METAL1 * (via1_at - 0.1) + VIA / 4 + METAL2 * (via2_at - via1_at) + VIA / 2
            + METAL3 * (79.9 - via2_at))
    assert ohms(tmp_path, *via_path()) == pytest.approx(hand, rel=2e-3)                  # 14.2 ohm

    one_less = via_path(via2_cuts=((49.2, 0.2),))
    assert ohms(tmp_path, *one_less) == pytest.approx(hand + VIA / 2, rel=2e-3)


def test_an_array_drawn_twice_counts_once(tmp_path):
    shapes, pins = via_path()
    twice = shapes + [shape for shape in shapes if shape[0] == "Via2"]
    assert ohms(tmp_path, twice, pins) == pytest.approx(ohms(tmp_path, shapes, pins), rel=1e-9)


# ----------------------------------------------------------------------------
# Parallel strips and a side branch
# ----------------------------------------------------------------------------

BARS = [("Metal2", 0, 0, 1, 10), ("Metal2", 50, 0, 51, 10)]
WIDE, NARROW = ("Metal2", 1, 0, 50, 1), ("Metal2", 1, 6, 50, 6.5)
BAR_PINS = [("p", "Metal2", 0, 0, 1, 10), ("q", "Metal2", 50, 0, 51, 10)]


def test_parallel_strips_combine_in_either_order(tmp_path):
    wide, narrow = METAL2 * 49 / 1.0, METAL2 * 49 / 0.5
    both = 1 / (1 / wide + 1 / narrow)                                                    # 2.87 ohm
    assert ohms(tmp_path, BARS + [WIDE, NARROW], BAR_PINS) == pytest.approx(both, rel=2e-3)
    assert ohms(tmp_path, BARS + [NARROW, WIDE], BAR_PINS, "q", "p") == pytest.approx(both, rel=2e-3)
    assert ohms(tmp_path, BARS + [NARROW], BAR_PINS) == pytest.approx(narrow, rel=2e-3)


STRIP  = ("Metal2", 0, 0, 40, 1)
BRANCH = ("Metal2", 10, 1, 11, 21)
T_PINS = [("p", "Metal2", 0, 0, 0.1, 1), ("q", "Metal2", 39.9, 0, 40, 1), ("s", "Metal2", 10, 20.9, 11, 21)]


def test_side_branch_carries_no_current(tmp_path):
    through = METAL2 * 39.8 / 1.0                                                         # 3.50 ohm
    assert ohms(tmp_path, [STRIP, BRANCH], T_PINS) == pytest.approx(through, rel=2e-3)
    assert ohms(tmp_path, [BRANCH, STRIP], T_PINS, "q", "p") == pytest.approx(through, rel=2e-3)


def test_branch_end_to_either_strip_end(tmp_path):
    # The branch meets the strip at its centre line, x = 10.5.
    near, far = METAL2 * (10.4 + 19.9), METAL2 * (29.4 + 19.9)                           # 2.67, 4.34 ohm
    assert ohms(tmp_path, [STRIP, BRANCH], T_PINS, "p", "s") == pytest.approx(near, rel=2e-3)
    assert ohms(tmp_path, [STRIP, BRANCH], T_PINS, "s", "q") == pytest.approx(far, rel=2e-3)
    assert ohms(tmp_path, [BRANCH, STRIP], T_PINS, "s", "p") == pytest.approx(near, rel=2e-3)
    assert ohms(tmp_path, [BRANCH, STRIP], T_PINS, "q", "s") == pytest.approx(far, rel=2e-3)


def test_strips_side_by_side_carry_current_along_their_length(tmp_path):
    # Two strips sharing a long edge conduct as one strip of both widths.
    halves = [("Metal2", 0, 0, 100, 0.3), ("Metal2", 0, 0.3, 100, 0.6), ("Metal2", 50, 0.45, 50.5, 5)]
    pins = [("p", "Metal2", 0, 0, 0.1, 0.3), ("q", "Metal2", 99.9, 0, 100, 0.3)]
    assert ohms(tmp_path, halves, pins) == pytest.approx(METAL2 * 99.8 / 0.6, rel=0.02)


# ----------------------------------------------------------------------------
# Wide plates
# ----------------------------------------------------------------------------

PLATE = [("Metal2", 0, 0, 10, 10)]
EDGES = [("p", "Metal2", 0, 0, 0.01, 10), ("q", "Metal2", 9.99, 0, 10, 10)]


def test_square_plate_between_full_edge_pins_is_one_square(tmp_path):
    assert ohms(tmp_path, PLATE, EDGES) == pytest.approx(METAL2 * 0.998, rel=2e-3)           # 0.088 ohm
    assert ohms(tmp_path, PLATE, EDGES, "q", "p") == pytest.approx(METAL2 * 0.998, rel=2e-3)


def test_plate_conducts_between_the_edges_its_pins_are_on(tmp_path):
    plate = [("Metal2", 0, 0, 20, 10)]
    ends = [("p", "Metal2", 0, 0, 0.01, 10), ("q", "Metal2", 19.99, 0, 20, 10)]
    sides = [("p", "Metal2", 0, 0, 20, 0.01), ("q", "Metal2", 0, 9.99, 20, 10)]
    assert ohms(tmp_path, plate, ends) == pytest.approx(METAL2 * 19.98 / 10, rel=2e-3)       # 0.176 ohm
    assert ohms(tmp_path, plate, sides) == pytest.approx(METAL2 * 9.98 / 20, rel=2e-3)       # 0.044 ohm


def test_corner_pin_spreads_into_the_plate(tmp_path):
    # A 0.5 um pin in one corner adds about one square of spreading.
    corner = [("p", "Metal2", 0, 0, 0.5, 0.5), EDGES[1]]
    edges = ohms(tmp_path, PLATE, EDGES)
    fed = ohms(tmp_path, PLATE, corner)
    assert 1.5 * edges < fed < 3 * edges
    assert ohms(tmp_path, PLATE, corner, "q", "p") == pytest.approx(fed, rel=1e-9)


# ----------------------------------------------------------------------------
# Mirror images
# ----------------------------------------------------------------------------

# Source finger of a shunt arm joining its Metal1 plate at one corner
ARM = [("Metal1", 1.570, -10.865, 10.560, -10.570), ("Metal1", 1.570, -11.720, 10.575, -10.865),
       ("Metal1", 1.570, -13.970, 1.730, -11.720), ("Metal1", 4.045, -15.175, 10.575, -11.720),
       ("Metal1", 4.060, -15.470, 10.560, -15.175), ("Metal1", 4.060, -22.140, 4.360, -15.470),
       ("Metal1", 0.520, -22.700, 4.590, -22.140)]
ARM_PINS = [("p", "Metal1", 1.570, -13.970, 1.730, -13.800), ("q", "Metal1", 0.520, -22.700, 4.590, -22.600)]

# Via1 row over the low end of a plate that is not a whole number of widths long
FARM = [("Metal1", 0, 0, 10, 4), ("Metal2", 0, 0, 10, 4)]
FARM += [("Via1", x, 1.9, x + 0.19, 2.09) for x in (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5)]
FARM_PINS = [("p", "Metal1", 0, 0, 0.1, 4), ("q", "Metal2", 9.9, 0, 10, 4)]


def mirrored(boxes):
    return [(layer, *names, -x2, y1, -x1, y2) for layer, *names, x1, y1, x2, y2 in boxes]


@pytest.mark.parametrize("shapes, pins", [(ARM, ARM_PINS), (FARM, FARM_PINS)], ids=["arm", "farm"])
def test_mirror_image_gives_the_same_resistance(tmp_path, shapes, pins):
    (tmp_path / "mirror").mkdir()
    drawn = ohms(tmp_path, shapes, pins)
    assert ohms(tmp_path / "mirror", mirrored(shapes), mirrored(pins)) == pytest.approx(drawn, rel=1e-6)
    assert ohms(tmp_path / "mirror", mirrored(shapes), mirrored(pins), "q", "p") == pytest.approx(drawn, rel=1e-6)
    assert ohms(tmp_path, shapes, pins, "q", "p") == pytest.approx(drawn, rel=1e-6)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError, match="none.gds does not exist"):
        resistance.pin_resistance(tmp_path / "none.gds", "top", "p", "q", ITF)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(resistance.ResistanceError, match="cannot be read"):
        resistance.pin_resistance(garbled, "top", "p", "q", ITF)


def test_missing_pin_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError, match="no pin q"):
        ohms(tmp_path, [STRIP], T_PINS[:1] + T_PINS[2:])


def test_pin_off_the_metal_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError, match="not on one drawn net"):
        ohms(tmp_path, [STRIP], [T_PINS[0], ("q", "Metal2", 60, 0, 61, 1)])


def test_terminal_off_its_net_fails():
    metal = {name: db.Region() for name in resistance.METALS}
    metal["Metal2"] = db.Region(db.Box(0, 0, 10000, 300))
    terminals = [resistance.Terminal("p", [("Metal2", db.Box(0, 0, 100, 300))]),
                 resistance.Terminal("q", [("Metal2", db.Box(20000, 0, 20100, 300))])]
    with pytest.raises(resistance.ResistanceError, match="terminal q touches no drawn metal"):
        resistance.reduce(metal, {}, terminals, resistance.read_itf(ITF), 0.001)


def test_broken_net_fails():
    metal = {name: db.Region() for name in resistance.METALS}
    metal["Metal2"] = db.Region(db.Box(0, 0, 10000, 300)) + db.Region(db.Box(10500, 0, 20000, 300))
    terminals = [resistance.Terminal("p", [("Metal2", db.Box(0, 0, 100, 300))]),
                 resistance.Terminal("q", [("Metal2", db.Box(19900, 0, 20000, 300))])]
    with pytest.raises(resistance.ResistanceError, match="no drawn path joins"):
        resistance.reduce(metal, {}, terminals, resistance.read_itf(ITF), 0.001)


def test_missing_interconnect_file_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError, match="none.itf does not exist"):
        resistance.read_itf(tmp_path / "none.itf")


def test_interconnect_file_without_a_via_fails(tmp_path):
    short = tmp_path / "short.itf"
    short.write_text("".join(line for line in ITF.read_text().splitlines(True) if not line.startswith("VIA Via3")))
    with pytest.raises(resistance.ResistanceError, match="RPV for via Via3"):
        resistance.read_itf(short)


def test_pad_without_a_switch_cell_fails(tmp_path):
    line = [("Metal2", 0, 0, 40, 1)]
    pins = [("a", "Metal2", 0, 0, 1, 1), ("b", "Metal2", 39, 0, 40, 1)]
    gds = draw(tmp_path, line, pins, name="pad")
    with pytest.raises(resistance.ResistanceError, match="0 switch cells"):
        resistance.drawn_resistance(gds, "pad", {"pad": (["a", "b", "vss"], [])}, [], ITF, None)
