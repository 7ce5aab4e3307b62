# ============================================================================
# test_core_layout.py  Inductor markers kept clear in the drawn core
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("core_layout", ROOT / "layout" / "core.py")
layout_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_core)
db = layout_core.db


@pytest.fixture(scope="module")
def drawn():
    drawing = layout_core.Drawing()
    cells = {name: layout_core.pad_cell(drawing, name) for name in layout_core.PADS}
    cells.update({name: layout_core.inductor_cell(drawing, name) for name in layout_core.INDUCTORS})
    return drawing, cells, layout_core.core_cell(drawing, cells)


def inductors(core):
    return [instance for instance in core.each_inst() if instance.cell.name in layout_core.INDUCTORS]


# ----------------------------------------------------------------------------
# Inductor cell
# ----------------------------------------------------------------------------

def test_inductor_cell_is_as_wide_as_its_leads(drawn):
    _, cells, _ = drawn
    width, space, _ = layout_core.INDUCTORS["ind0p25"]
    cell, size, _ = cells["ind0p25"]
    assert size == pytest.approx(space + 2 * width)
    marker = cell.dbbox_per_layer(cell.layout().layer(*layout_core.IND_LAYER))
    assert marker.left < 0 and marker.right > size
    assert marker.center().x == pytest.approx(size / 2)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def test_core_keeps_every_marker_clear(drawn):
    drawing, _, core = drawn
    assert len(inductors(core)) == 4
    assert layout_core.marker_intrusions(drawing.layout, core) == []


def test_each_cell_after_an_inductor_stands_as_close_as_allowed(drawn):
    drawing, _, core = drawn
    layout = drawing.layout
    grid = round(layout_core.GRID / layout.dbu)
    placed = set(layout_core.PADS) | set(layout_core.INDUCTORS)
    instances = sorted((instance for instance in core.each_inst() if instance.cell.name in placed),
                       key=lambda instance: instance.trans.disp.x)
    for index, instance in enumerate(instances):
        if instance.cell.name not in layout_core.INDUCTORS or index + 1 == len(instances):
            continue
        following = instances[index + 1]
        zone = layout_core.keep_out(layout, instance.cell).moved(instance.trans.disp.x, 0)
        body = layout_core.shapes(layout, following.cell, above=round(layout_core.LINE_HALF / layout.dbu))
        x = following.trans.disp.x
        assert (body.moved(x, 0) & zone).is_empty()
        # a cell that abuts the inductor's leads stands as close as it can
        width, space, _ = layout_core.INDUCTORS[instance.cell.name]
        end = instance.trans.disp.x + round(layout_core.snap(space + 2 * width) / layout.dbu)
        assert x == end or not (body.moved(x - grid, 0) & zone).is_empty()


def test_markers_are_apart(drawn):
    drawing, _, core = drawn
    markers = [db.Region(instance.cell.begin_shapes_rec(drawing.layout.layer(*layout_core.IND_LAYER)))
               .transformed(instance.cplx_trans) for instance in inductors(core)]
    for first, second in zip(markers, markers[1:]):
        assert (first & second).is_empty()


def test_shape_in_a_marker_is_caught(drawn):
    drawing, cells, core = drawn
    copy = drawing.cell("core_with_intruder")
    for instance in core.each_inst():
        copy.insert(instance.cell_inst)
    centre = inductors(core)[1].dbbox().center()
    drawing.rect(copy, "Metal3", centre.x - 1.0, 20.0, centre.x + 1.0, 22.0)
    found = layout_core.marker_intrusions(drawing.layout, copy)
    assert [intruder for _, intruder in found] == ["core_with_intruder"]


def test_pad_moved_into_a_marker_is_caught(drawn):
    drawing, cells, core = drawn
    copy = drawing.cell("core_with_pad_moved")
    for instance in core.each_inst():
        copy.insert(instance.cell_inst)
    first = inductors(core)[0].dcplx_trans.disp.x
    drawing.put(copy, cells["pad1"][0], first + cells["ind0p25"][1], 0.0)
    found = layout_core.marker_intrusions(drawing.layout, copy)
    assert found and all(intruder.startswith("pad1 at") for _, intruder in found)


# ----------------------------------------------------------------------------
# Return
# ----------------------------------------------------------------------------

def pins(cell, layer, text):
    """Pin boxes of a cell's own labels on one metal, in um."""
    layout = cell.layout()
    labels = [shape.text.position() for shape in cell.shapes(layout.layer(layer, layout_core.LABEL)).each()
              if shape.is_text() and shape.text_string == text]
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(layer, layout_core.PIN)).each()]
    return [box for box in boxes if any(box.contains(point.to_dtype(layout.dbu)) for point in labels)]


def test_core_has_vss_pins_on_the_return_at_both_ends(drawn):
    _, _, core = drawn
    top_metal2 = layout_core.LAYERS["TopMetal2"]
    found = pins(core, top_metal2, "vss")
    width = pins(core, top_metal2, "rfout")[0].right
    assert len(found) == 2
    assert min(box.left for box in found) == pytest.approx(0.0)
    assert max(box.right for box in found) == pytest.approx(width)
    assert all(box.bottom >= layout_core.RAIL_BOTTOM and box.top <= layout_core.RAIL_TOP for box in found)


def test_every_pad_carries_the_return_across_its_width(drawn):
    _, cells, _ = drawn
    for name in layout_core.PADS:
        cell, width, _ = cells[name]
        rail = db.Region(cell.shapes(cell.layout().layer(layout_core.LAYERS["TopMetal2"], 0))).merged()
        band = db.DBox(0.0, layout_core.RAIL_BOTTOM, width, layout_core.RAIL_TOP)
        covered = rail & db.Region(band.to_itype(cell.layout().dbu))
        assert covered.area() == pytest.approx(band.to_itype(cell.layout().dbu).area(), rel=1e-6), name
