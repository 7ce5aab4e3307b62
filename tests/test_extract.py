# ============================================================================
# test_extract.py  Net mapping and capacitance of the extraction step
# ============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)


def case(name):
    return (CASES / name).read_text()


def schematic():
    return extract.read_schematic([CASES / "extract_cell.spice"], "cell")


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("CW"):
            found[tuple(sorted(words[1:3]))] = extract.number(words[3])
    return found


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_capacitors_land_on_schematic_nets():
    text, farads = extract.build("cell", schematic(), case("extract_magic.spice"), case("extract_magic_ext.txt"), "test")
    found = capacitors(text)
    assert found == pytest.approx({("g", "in"): 1.5e-15, ("mid", "vss"): 3e-15, ("in", "mid"): 2e-15,
                                   ("in", "out"): 2.25e-15, ("dnw", "pw"): 1.25e-15}, rel=1e-6)
    assert farads == pytest.approx(10e-15, rel=1e-6)


def test_resistor_body_is_split_between_its_ends():
    magic = case("extract_magic.spice").replace("C3 in out 0.25f", "C3 in out 0f")
    found = capacitors(extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")[0])
    assert found[("in", "mid")] == pytest.approx(2e-15)
    assert found[("in", "out")] == pytest.approx(2e-15)


def test_resistor_body_to_its_substrate_is_left_to_the_model():
    found = capacitors(extract.build("cell", schematic(), case("extract_magic.spice"), case("extract_magic_ext.txt"), "test")[0])
    assert ("out", "vss") not in found
    magic = case("extract_magic.spice").replace("C5 a_50_60# vss 2f", "C5 a_50_60# vss 20f")
    assert capacitors(extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")[0]) == found


def test_netlist_keeps_schematic_devices_and_first_line():
    text = extract.build("cell", schematic(), case("extract_magic.spice"), case("extract_magic_ext.txt"), "made by test")[0]
    lines = text.splitlines()
    assert lines[0] == "* cell: made by test"
    assert lines[1] == ".subckt cell in out g vdd vss"
    assert "XISO pw dnw vss isolbox w=12u l=8u" in lines
    assert "XM1 in g mid pw sg13_lv_nmos w=10u l=0.13u ng=2" in lines


def test_hierarchy_is_flattened_with_instance_prefix():
    text = case("extract_cell.spice") + ".subckt top a b c vdd vss\nX1 a b c vdd vss cell\n.ends top\n"
    netlist = extract.flatten(extract.read_subcircuits(text), "top")
    names = {device.name: device.nets for device in netlist.devices}
    assert names["x1_xm1"] == ["a", "c", "x1_mid", "x1_pw"]


# ----------------------------------------------------------------------------
# Nets and devices that cannot be mapped
# ----------------------------------------------------------------------------

def test_floating_net_fails():
    magic = case("extract_magic.spice").replace(".ends", "C9 a_99_99# in 1f\n.ends")
    with pytest.raises(extract.ExtractError, match=r"cannot be mapped.*a_99_99#"):
        extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")


def test_wrong_resistor_size_fails():
    magic = case("extract_magic.spice").replace("rppd l=20u", "rppd l=10u")
    with pytest.raises(extract.ExtractError, match="do not match.*xr1"):
        extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")


def test_shorted_ports_fail():
    magic = case("extract_magic.spice").replace("X2 out a_12_34#", "X2 in a_12_34#")
    with pytest.raises(extract.ExtractError, match="do not match"):
        extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")


def test_unlabelled_port_fails():
    magic = case("extract_magic.spice").replace(" out ", " a_7_7# ").replace("C3 in out", "C3 in a_7_7#")
    with pytest.raises(extract.ExtractError, match="no label.*out"):
        extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_schematic_without_ends_fails():
    with pytest.raises(extract.ExtractError, match="has no .ends"):
        extract.read_schematic([CASES / "extract_garbled.spice"], "cell")


def test_missing_schematic_fails():
    with pytest.raises(extract.ExtractError, match="does not exist"):
        extract.read_schematic([CASES / "extract_none.spice"], "cell")


def test_capacitor_without_value_fails():
    magic = case("extract_magic.spice").replace("C3 in out 0.25f", "C3 in out")
    with pytest.raises(extract.ExtractError, match="no value"):
        extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")


def test_missing_layout_fails_and_leaves_no_netlist(tmp_path, capsys):
    out = tmp_path / "cell.spice"
    out.write_text("stale")
    code = extract.main(["cell", "--gds", str(tmp_path / "none.gds"), "--schematic", str(CASES / "extract_cell.spice"),
                         "--out", str(out)])
    assert code == 1
    assert not out.exists()
    assert "none.gds does not exist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Two isolated switches and the schematic's estimated wiring
# ----------------------------------------------------------------------------

PORTS = ("in", "out", "g", "vdd", "vss")


def instance(text, prefix, ports):
    """Magic's text of one cell placed as prefix, its ports on the given nets."""
    renamed = dict(zip(PORTS, ports))

    def name(match):
        word = match[0]
        if word in renamed:
            return renamed[word]
        return prefix + word if re.fullmatch(r"[ad]w?_\w+#", word) else word

    return re.sub(r"[\w#]+", name, text)


def test_two_isolboxes_get_their_own_deep_wells():
    # The second copy's deep n-well couples to its p-well three times as much,
    # so that a swap between the two copies would show in the capacitance.
    text = case("extract_cell.spice") + ".subckt top a b c g1 g2 vdd vss\nX1 a c g1 vdd vss cell\nX2 c b g2 vdd vss cell\n.ends top\n"
    netlist = extract.flatten(extract.read_subcircuits(text), "top")
    body = [line for line in case("extract_magic.spice").splitlines() if line[:1] in "XC"]
    first = instance("\n".join(body), "u1_", ("a", "c", "g1", "vdd", "vss"))
    second = instance("\n".join(body), "u2_", ("c", "b", "g2", "vdd", "vss")).replace("1.25f", "3.75f")
    magic = ".subckt top_flat\n" + re.sub(r"^([XC])", r"\1A", first, flags=re.M) + "\n" + second + "\n.ends\n"
    ext = "\n".join(instance(line, prefix, ports) for line in case("extract_magic_ext.txt").splitlines()
                    for prefix, ports in (("u1_", ("a", "c", "g1", "vdd", "vss")), ("u2_", ("c", "b", "g2", "vdd", "vss")))
                    if line.startswith("device rsubckt"))
    found = capacitors(extract.build("top", netlist, magic, ext, "test")[0])
    assert found[("x1_dnw", "x1_pw")] == pytest.approx(1.25e-15)
    assert found[("x2_dnw", "x2_pw")] == pytest.approx(3.75e-15)


def test_missing_deep_well_fails():
    magic = case("extract_magic.spice").replace("C4 dw_n130_n130# a_0_0# 1.25f", "").replace("dw_n130_n130#", "vdd")
    with pytest.raises(extract.ExtractError, match="not found in the layout: .*xiso"):
        extract.build("cell", schematic(), magic, case("extract_magic_ext.txt"), "test")


def test_schematic_estimates_are_left_out():
    text = case("extract_cell.spice").replace(".ends cell", "CWIN in vss 8f\n.ends cell")
    netlist = extract.flatten(extract.read_subcircuits(text), "cell")
    out = extract.build("cell", netlist, case("extract_magic.spice"), case("extract_magic_ext.txt"), "test")[0]
    assert "CWIN in vss" not in out
    assert "left out: CWIN" in out


# ----------------------------------------------------------------------------
# MIM capacitor across the resistor
# ----------------------------------------------------------------------------

MIM = "X5 mid out cap_cmim l=8.8u w=8.8u"


def mim_cell():
    text = case("extract_cell.spice").replace(".ends cell", "XC1 mid out cap_cmim w=8.8u l=8.8u\n.ends cell")
    return extract.flatten(extract.read_subcircuits(text), "cell")


def mim_magic(device=MIM):
    return case("extract_magic.spice").replace("X2 out a_12_34# vss rppd", f"{device.replace('mid', 'a_12_34#')}\nX2 out a_12_34# vss rppd")


def test_mim_matches_and_keeps_its_wiring_apart():
    text = extract.build("cell", mim_cell(), mim_magic(), case("extract_magic_ext.txt"), "test")[0]
    assert "XC1 mid out cap_cmim w=8.8u l=8.8u" in text.splitlines()
    plain = extract.build("cell", schematic(), case("extract_magic.spice"), case("extract_magic_ext.txt"), "test")[0]
    assert capacitors(text) == capacitors(plain)


def test_mim_with_plates_swapped_fails():
    with pytest.raises(extract.ExtractError, match="do not match.*xc1"):
        extract.build("cell", mim_cell(), mim_magic("X5 out mid cap_cmim l=8.8u w=8.8u"), case("extract_magic_ext.txt"), "test")


def test_mim_of_another_size_fails():
    with pytest.raises(extract.ExtractError, match="do not match.*xc1"):
        extract.build("cell", mim_cell(), mim_magic(MIM.replace("l=8.8u", "l=8.1u")), case("extract_magic_ext.txt"), "test")


def test_mim_with_garbled_size_fails():
    with pytest.raises(extract.ExtractError, match="'x8.8u' is not a number"):
        extract.build("cell", mim_cell(), mim_magic(MIM.replace("w=8.8u", "w=x8.8u")), case("extract_magic_ext.txt"), "test")


def test_mim_missing_from_layout_fails():
    with pytest.raises(extract.ExtractError, match="not found in the layout: xc1"):
        extract.build("cell", mim_cell(), case("extract_magic.spice"), case("extract_magic_ext.txt"), "test")


# ----------------------------------------------------------------------------
# Wiring by net class
# ----------------------------------------------------------------------------

def classes(text, aliases=None):
    return {name: (to_vss * 1e15, total * 1e15) for name, (to_vss, total) in extract.wiring_by_class(text, aliases).items()}


def test_classes_of_a_pad():
    found = classes(case("extract_classes.spice"))
    assert found["line"] == pytest.approx((3.0, 8.0))
    assert found["arm inner"] == pytest.approx((0.625, 0.875))
    assert found["trim gates"] == pytest.approx((1.5, 4.5))
    assert found["switch gates"] == pytest.approx((0.375, 1.125))
    assert found["rest"] == pytest.approx((8.0, 14.0))


def test_classes_inside_the_core():
    core = case("extract_classes.spice")
    for net in ("ma", "ka3", "nb0a", "g0", "g1", "g4", "gs", "gp", "pw"):
        core = re.sub(rf"\b{net}\b", f"x16a_{net}", core)
    core = re.sub(r"\ba\b", "n4", re.sub(r"\bb\b", "n5", core))
    aliases = extract.port_aliases([CASES / "extract_classes_core.spice"], "core")
    assert (aliases["n4"], aliases["n5"], aliases["en2"]) == ("b", "b", "en")
    assert classes(core, aliases) == classes(case("extract_classes.spice"))


def test_classes_of_garbled_or_empty_netlist_fail():
    with pytest.raises(extract.ExtractError, match="cannot be read"):
        extract.wiring_by_class(case("extract_classes_garbled.spice"))
    with pytest.raises(extract.ExtractError, match="no wiring capacitors"):
        extract.wiring_by_class(case("extract_cell.spice"))


# ----------------------------------------------------------------------------
# Inductor, its winding cut in two
# ----------------------------------------------------------------------------

WINDING = extract.Device("ind0", "inductor2", ["ind0_la", "ind0_lb"], 18.0, 94.0)


def inductor_cell(windings=(WINDING,), ext=None):
    schematic = extract.read_schematic([CASES / "extract_ind_cell.spice"], "indcell")
    return extract.build("indcell", schematic, case("extract_ind_magic.spice"),
                         ext if ext is not None else case("extract_ind_magic_ext.txt"), "test", windings)


def test_inductor_halves_land_on_its_two_nets():
    text, farads = inductor_cell()
    assert capacitors(text) == pytest.approx({("in", "vss"): 17e-15, ("mid", "vss"): 19e-15, ("in", "mid"): 0.05e-15,
                                              ("g", "mid"): 0.5e-15}, rel=1e-6)
    assert farads == pytest.approx(36.55e-15, rel=1e-6)
    assert "XL in mid vss inductor2 w=18u s=2.1u d=94u nr_r=1" in text.splitlines()


def test_inductor_leads_match_in_either_order():
    swapped = extract.Device("ind0", "inductor2", ["ind0_lb", "ind0_la"], 18.0, 94.0)
    assert capacitors(inductor_cell((swapped,))[0]) == capacitors(inductor_cell()[0])


def test_inductor_on_another_net_fails():
    ext = case("extract_ind_magic_ext.txt").replace('equiv "a_40_0#" "ind0_lb"', 'equiv "g" "ind0_lb"')
    with pytest.raises(extract.ExtractError, match="do not match"):
        inductor_cell(ext=ext)


def test_inductor_of_another_size_fails():
    wider = extract.Device("ind0", "inductor2", ["ind0_la", "ind0_lb"], 20.0, 94.0)
    with pytest.raises(extract.ExtractError, match="do not match.*xl"):
        inductor_cell((wider,))


def test_unlabelled_lead_fails():
    ext = case("extract_ind_magic_ext.txt").replace('equiv "a_40_0#" "ind0_lb"\n', "")
    with pytest.raises(extract.ExtractError, match="ind0_lb .*no node"):
        inductor_cell(ext=ext)


def test_inductor_missing_from_layout_fails():
    with pytest.raises(extract.ExtractError, match="not found in the layout: xl"):
        inductor_cell(())


def test_slot_lies_opposite_the_leads():
    import klayout.db as db
    area = db.Box(0, 0, 100, 200)
    assert extract.cut_across(area, db.Box(40, -10, 60, 10), 4) == (48, 100, 52, 200)
    assert extract.cut_across(area, db.Box(40, 190, 60, 210), 4) == (48, 0, 52, 100)
    assert extract.cut_across(area, db.Box(90, 90, 110, 110), 4) == (0, 98, 50, 102)


def ring_inductor(db, layout, closed=False):
    """A square one-turn winding drawn as the kit's PCell draws inductor2:
    leads down from the ring, IND marker, pins, LA and LB texts, size text."""
    cell = layout.create_cell("inductor2")
    metal, marker = layout.layer(134, 0), layout.layer(27, 0)
    ring = db.Region(db.Box(0, 20000, 40000, 60000)) - db.Region(db.Box(5000, 25000, 35000, 55000))
    if not closed:
        ring -= db.Region(db.Box(18000, 20000, 22000, 25000))
    cell.shapes(metal).insert(ring)
    cell.shapes(metal).insert(db.Box(13000, -1000, 18000, 25000))
    cell.shapes(metal).insert(db.Box(22000, -1000, 27000, 25000))
    cell.shapes(marker).insert(db.Box(-10000, 0, 50000, 70000))
    for name, x in (("LA", 13000), ("LB", 22000)):
        cell.shapes(layout.layer(27, 2)).insert(db.Box(x, -1000, x + 5000, 1000))
        cell.shapes(layout.layer(27, 25)).insert(db.Text(name, db.Trans(x + 2500, 0)))
    cell.shapes(layout.layer(63, 0)).insert(db.Text("inductor2", db.Trans(20000, 40000)))
    cell.shapes(layout.layer(63, 0)).insert(db.Text("  width=5.0\n  space=4.0\n  diameter=30.00\n  turns=1",
                                                    db.Trans(-10000, 40000)))
    return cell


def test_windings_are_cut_and_leads_labelled(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    winding = ring_inductor(db, layout)
    top.insert(db.CellInstArray(winding.cell_index(), db.Trans(0, False, 100000, 0)))
    top.insert(db.CellInstArray(winding.cell_index(), db.Trans(1, False, 0, 0)))
    layout.write(str(tmp_path / "top.gds"))

    copy, windings = extract.split_windings(tmp_path / "top.gds", tmp_path / "cut.gds", "top")
    assert [(w.name, w.model, w.nets, w.width, w.length) for w in windings] == [
        ("ind0", "inductor2", ["ind0_la", "ind0_lb"], 5.0, 30.0), ("ind1", "inductor2", ["ind1_la", "ind1_lb"], 5.0, 30.0)]
    cut = db.Layout()
    cut.read(str(copy))
    metal = db.Region(cut.cell("inductor2").shapes(cut.layer(134, 0)))
    assert metal.count() == 2
    labels = {shape.text_string: (shape.text_pos.x, shape.text_pos.y)
              for shape in cut.cell("top").shapes(cut.layer(134, 25)).each()}
    placed = {name: labels[name] for name in ("ind0_la", "ind0_lb", "ind1_la", "ind1_lb")}
    # the unrotated copy is met first or second, the turned one the other way
    assert sorted(placed.values()) == sorted([(115500, 0), (124500, 0), (0, 15500), (0, 24500)])


def test_closed_winding_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(ring_inductor(db, layout, closed=True).cell_index(), db.Trans()))
    layout.write(str(tmp_path / "top.gds"))
    with pytest.raises(extract.ExtractError, match="falls into 1 pieces"):
        extract.split_windings(tmp_path / "top.gds", tmp_path / "cut.gds", "top")


def test_layout_without_inductor_is_read_as_it_is(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(134, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "top.gds"))
    assert extract.split_windings(tmp_path / "top.gds", tmp_path / "cut.gds", "top") == (tmp_path / "top.gds", [])
    assert not (tmp_path / "cut.gds").exists()


# ----------------------------------------------------------------------------
# Drawn resistance of the RF nets
# ----------------------------------------------------------------------------

def drawn_pad():
    """A pad's schematic and its RF nets split at the switch plates, the
    series resistor's heads and the shunt switches' sources."""
    import numpy as np
    netlist = extract.read_schematic([CASES / "extract_pad.spice"], "pad")
    resistance = extract.resistance

    def star(names, ohms):
        # first terminal joined to each other one
        matrix = np.zeros((len(names), len(names)))
        for row, value in enumerate(ohms, start=1):
            matrix[0, 0] += 1 / value
            matrix[row, row] += 1 / value
            matrix[0, row] = matrix[row, 0] = -1 / value
        return resistance.Reduced({name: row for row, name in enumerate(names)}, matrix)

    networks = {"a": star(["a", "a__sw", "a__rs"], [0.2, 3.0]), "b": star(["b", "b__sw", "b__rs"], [0.25, 3.5]),
                "vss": star(["vss", "vss__xmpa", "vss__xmpb"], [30.0, 35.0])}
    placed = resistance.Placed("pad", "", None, None, {"a": "a", "b": "b", "en": "en", "vdd": "vdd", "vss": "vss"})
    shunts = resistance.Cell.shunts(netlist.devices, "")
    site = resistance.Site(placed, ends={"a": ("a__sw", []), "b": ("b__sw", [])},
                           heads={"a": ("a__rs", []), "b": ("b__rs", [])}, series="xrs",
                           sources={device.name: (index, f"vss__{device.name}", []) for device, index, _ in shunts})
    splits, resistors = resistance.split_nets(networks)
    nodes = resistance.assign(netlist.devices, [site], networks)
    return netlist, resistance.Drawn(nodes, splits, resistors, [], [])


WIRING = {("a", "vss"): 2e-15, ("a", "b"): 4e-15, ("ma", "vss"): 1e-15, ("en", "vdd"): 6e-15}


def test_resistors_keep_the_wiring_readable():
    netlist, drawn = drawn_pad()
    text = extract.netlist_text("pad", netlist, WIRING, "test", drawn)
    plain = extract.netlist_text("pad", netlist, WIRING, "test")
    split, whole = classes(text), classes(plain)
    assert split.keys() == whole.keys()
    assert all(split[name] == pytest.approx(whole[name], rel=1e-5) for name in whole)
    assert split["line"] == pytest.approx((2.0, 6.0), rel=1e-5)
    assert sum(capacitors(text).values()) == pytest.approx(13e-15, rel=1e-5)
    assert capacitors(text)[("a__sw", "vss")] == pytest.approx(2e-15 / 3, rel=1e-5)
    assert not [pair for pair in capacitors(text) if any(node.startswith("vss__") for node in pair)]
    lines = text.splitlines()
    resistors = [line.split() for line in lines if line.startswith("RW")]
    assert [words[3] for words in resistors if sorted(words[1:3]) == ["vss", "vss__xmpb"]] == ["35"]
    assert max(n for n, line in enumerate(lines) if line.startswith("CW")) < lines.index(
        "* drawn resistance of the RF current paths, computed by layout/extract.py from the GDS")


def test_shunt_sources_leave_vss_and_other_devices_stay():
    netlist, drawn = drawn_pad()
    devices = {line.split()[0]: line.split()[1:5] for line in
               extract.netlist_text("pad", netlist, WIRING, "test", drawn).splitlines() if line.startswith("X")}
    assert devices["XMPA"] == ["ma", "en", "vss__xmpa", "vss"]
    assert devices["XMPB"] == ["vss__xmpb", "en", "mb", "vss"]
    assert devices["XMNE"] == ["enb", "en", "vss", "vss"]
    assert devices["XRS"][:3] == ["a__rs", "b__rs", "vss"]
    assert devices["XMS"][:3] == ["a__sw", "enb", "b__sw"]
    assert devices["XRA"][:3] == ["a__sw", "ma", "vss"]
