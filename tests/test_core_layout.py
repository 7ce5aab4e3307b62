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
    instances = sorted(core.each_inst(), key=lambda instance: instance.trans.disp.x)
    for index, instance in enumerate(instances):
        if instance.cell.name not in layout_core.INDUCTORS or index + 1 == len(instances):
            continue
        following = instances[index + 1]
        zone = layout_core.keep_out(layout, instance.cell).moved(instance.trans.disp.x, 0)
        body = layout_core.shapes(layout, following.cell, above=round(layout_core.LINE_HALF / layout.dbu))
        x = following.trans.disp.x
        assert (body.moved(x, 0) & zone).is_empty()
        assert not (body.moved(x - grid, 0) & zone).is_empty()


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
