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
