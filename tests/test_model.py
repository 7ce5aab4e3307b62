# ============================================================================
# test_model.py  Known-answer tests of the error and noise model
# ============================================================================

import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np
import pytest
from skrf.network import a2s

from lilstep import model
from lilstep.core import PADS
from lilstep.model import ModelError
from lilstep.rfmeasure import MeasureError, Sweep

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "model"

# Touchstone inputs are written by the tests themselves
WRITTEN = Path(tempfile.mkdtemp(prefix="lilstep_test_model_"))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

Z0 = 50.0
F  = np.array([1e6, 2e6, 5e6])

NOMINAL_DB = {"p0p25": 0.25, "p0p5": 0.5, "p1": 1.0, "p2": 2.0,
              "p4": 4.0, "p8": 8.0, "p16a": 8.0, "p16b": 8.0}


# ----------------------------------------------------------------------------
# Analytic networks
# ----------------------------------------------------------------------------

def section(series=0.0, shunt=0.0):
    """Series impedance, then shunt admittance, as an ABCD matrix."""
    return np.array([[1 + series * shunt, series], [shunt, 1]], dtype=complex)


def matched_pi(attenuation_db):
    """Series and shunt resistance of a matched 50 ohm Pi pad."""
    k = 10 ** (attenuation_db / 20)
    return Z0 * (k * k - 1) / (2 * k), Z0 * (k + 1) / (k - 1)


def pi_abcd(series, shunt_a, shunt_b):
    return section(shunt=1 / shunt_a) @ section(series, 1 / shunt_b)


def to_s(abcd):
    return a2s(abcd[None], Z0)[0]


def loss_db(abcd):
    return -20 * math.log10(abs(to_s(abcd)[1, 0]))


def write_s2p(name, f, abcd_at, swap=False):
    """Touchstone file of abcd_at(frequency), ports swapped if asked."""
    path = WRITTEN / name
    lines = ["! written by test_model.py", "# Hz S RI R 50"]
    for frequency in f:
        s = to_s(abcd_at(frequency))
        if swap:
            s = s[::-1, ::-1]
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{frequency:.9e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def thru(frequency):
    return np.eye(2, dtype=complex)


def pad_files(pad, attenuation_db, f=F):
    series, shunt = matched_pi(attenuation_db)
    return (write_s2p(f"{pad}_bypassed.s2p", f, thru),
            write_s2p(f"{pad}_enabled.s2p", f, lambda frequency: pi_abcd(series, shunt, shunt)))


def ideal_pads(attenuations=NOMINAL_DB):
    return {pad: model.read_pad(*pad_files(pad, attenuations[pad])) for pad in PADS}


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------

def test_every_code_switches_its_nominal_attenuation():
    for code in range(model.STATES):
        assert sum(NOMINAL_DB[pad] for pad in model.state_pads(code)) == pytest.approx(0.25 * code)


@pytest.mark.parametrize("code, pads", [
    (0,   []),
    (1,   ["p0p25"]),
    (8,   ["p2"]),
    (16,  ["p4"]),
    (32,  ["p8"]),
    (64,  ["p16a", "p16b"]),
    (65,  ["p0p25", "p16a", "p16b"]),
    (127, PADS),
])
def test_state_decoder(code, pads):
    assert model.state_pads(code) == pads


def test_bit6_switches_both_halves_only_together():
    for code in range(model.STATES):
        switched = model.state_pads(code)
        assert ("p16a" in switched) == ("p16b" in switched) == bool(code & 64)


@pytest.mark.parametrize("code", [-1, 128, 3.0])
def test_state_out_of_range(code):
    with pytest.raises(ModelError, match="outside 0 to 127"):
        model.state_pads(code)


def test_core_order_from_netlist():
    chain = model.core_chain(ROOT / "cells" / "core.spice")
    assert list(chain) == PADS
    assert chain["p16a"] == chain["p8"] == chain["p16b"] == "pad8"
    assert chain["p4"] == "pad4"


def test_core_inductors_follow_their_pads():
    links = model.core_links(ROOT / "cells" / "core.spice")
    names = [link.name for link in links]
    for link in links:
        if not link.switched:
            assert link.cell.startswith("ind")
    inductors = [names[index - 1] for index, link in enumerate(links) if not link.switched]
    assert inductors == ["p0p5", "p2", "p4", "p8"]


def test_core_order_swapped_fails():
    with pytest.raises(ModelError, match="pads run p0p25, p0p5, p1, p2, p4, p16a"):
        model.core_chain(CASES / "core_swapped.spice")


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

def test_two_matched_pads_add():
    pads = ideal_pads(dict(NOMINAL_DB, p4=3.0, p8=6.0))
    s21 = model.cascade(pads, np.zeros(len(F))).s[:, :, 1, 0]
    both = 16 + 32
    assert 20 * np.log10(np.abs(s21[0] / s21[both])) == pytest.approx(np.full(len(F), 9.0), abs=0.01)


def test_ideal_pads_have_no_error():
    result = model.cascade(ideal_pads(), np.zeros(len(F)))
    assert np.max(np.abs(model.errors_db(result.s))) < 0.01
    assert np.max(np.abs(model.phase_errors_deg(result.s))) < 0.1


def test_error_sign_too_much_attenuation_is_positive():
    attenuations = dict(NOMINAL_DB, p4=4.2)
    errors = model.errors_db(model.cascade(ideal_pads(attenuations), np.zeros(len(F))).s)
    assert errors[16] == pytest.approx(np.full(len(F), 0.2), abs=0.01)
    assert errors[15] == pytest.approx(np.zeros(len(F)), abs=0.01)


def test_shunt_load_lowers_every_state_alike():
    # 1 mS at rfout, between the last pad and a 50.5 ohm bond wire and port
    result = model.cascade(ideal_pads(), np.full(len(F), 1e-3 + 0j))
    loss = -20 * np.log10(np.abs(result.s[0, :, 1, 0]))
    expected = loss_db(section(model.BOND_R_OHM, 1e-3) @ section(model.BOND_R_OHM))
    assert loss[0] == pytest.approx(expected, abs=0.002)
    assert np.max(np.abs(model.errors_db(result.s))) < 0.01


def fixed_links(after):
    """The pads in order with one fixed two-port, xl1, after the named pad."""
    links = []
    for pad in PADS:
        links.append(model.Link(pad, "pad", True))
        if pad == after:
            links.append(model.Link("xl1", "ind", False))
    return links


def series_two_port(ohms):
    return model.read_pad(write_s2p(f"series_{ohms}.s2p", F, lambda frequency: section(ohms)),
                          write_s2p(f"series_{ohms}.s2p", F, lambda frequency: section(ohms))).enabled


def test_fixed_two_port_adds_its_loss():
    fixed = {"xl1": series_two_port(25.0)}
    result = model.cascade(ideal_pads(), np.zeros(len(F)), fixed_links("p0p5"), fixed)
    loss = -20 * np.log10(np.abs(result.s[0, :, 1, 0]))
    expected = loss_db(section(model.BOND_R_OHM) @ section(25.0) @ section(model.BOND_R_OHM))
    assert loss[0] == pytest.approx(expected, abs=0.002)


def test_fixed_two_port_sits_where_the_core_puts_it():
    # A shunt two-port before or after a mismatched 4 dB pad, with a load at
    # rfout so that the chain is not symmetric end to end
    pads = ideal_pads()
    pads["p4"] = model.PadStates(pads["p4"].bypassed, series_two_port(100.0))
    shunt = write_s2p("shunt.s2p", F, lambda frequency: section(shunt=5e-3))
    fixed = {"xl1": model.read_pad(shunt, shunt).enabled}
    load = np.full(len(F), 1e-2 + 0j)
    before = model.cascade(pads, load, fixed_links("p16a"), fixed)
    after = model.cascade(pads, load, fixed_links("p4"), fixed)
    assert np.allclose(before.s[0], after.s[0])
    assert not np.allclose(before.s[16, :, 1, 0], after.s[16, :, 1, 0], atol=1e-3)


def test_fixed_two_port_missing_fails():
    with pytest.raises(ModelError, match="no S-parameters of xl1"):
        model.cascade(ideal_pads(), np.zeros(len(F)), fixed_links("p2"), {})


def test_core_links_keep_fixed_cells_in_place():
    links = model.core_links(CASES / "core_inductor.spice")
    assert [link.name for link in links if link.switched] == PADS
    assert [(link.name, link.cell) for link in links[1:4]] == [("p0p5", "pad0p5"), ("xl1", "ind"), ("p1", "pad1")]
    assert not links[2].switched
    assert model.core_chain(CASES / "core_inductor.spice")["p1"] == "pad1"


def lopsided(frequency):
    """8 dB Pi pad with 200 fF at its output, which is not symmetric."""
    series, shunt = matched_pi(8.0)
    return pi_abcd(series, shunt, shunt) @ section(shunt=2j * math.pi * frequency * 200e-15)


def test_reversed_port_order_gives_same_figures():
    f = np.array([0.5e9, 1e9, 6e9])
    straight = write_s2p("lopsided.s2p", f, lopsided)
    swapped = write_s2p("lopsided_swapped.s2p", f, lopsided, swap=True)
    bypassed = write_s2p("lopsided_thru.s2p", f, thru)

    results = []
    for path, reverse in ((straight, False), (swapped, True)):
        pads = {pad: model.read_pad(bypassed, path, reverse=reverse) for pad in PADS}
        results.append(model.cascade(pads, np.zeros(len(f))))
    assert np.allclose(results[0].s, results[1].s, rtol=1e-9, atol=1e-12)

    # read without reverse, the swapped file is another network
    assert not np.allclose(model.read_pad(bypassed, swapped).enabled.s,
                           model.read_pad(bypassed, straight).enabled.s, atol=1e-3)


def test_missing_touchstone_fails():
    with pytest.raises(MeasureError, match="Touchstone file not found"):
        model.read_pad(CASES / "absent.s2p", CASES / "absent.s2p")


def test_garbled_touchstone_fails():
    path = WRITTEN / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.0 0.9 zero 0.9 0.0 0.1 0.0\n")
    with pytest.raises(MeasureError, match="not a readable Touchstone file"):
        model.read_pad(path, path)


def test_frequency_grids_must_agree():
    pads = ideal_pads()
    pads["p8"] = model.read_pad(*pad_files("p8_other", 8.0, f=F * 2))
    with pytest.raises(ModelError, match="frequencies differ"):
        model.cascade(pads, np.zeros(len(F)))


def test_admittance_read():
    admittance = model.read_admittance(CASES / "load.txt", F)
    assert admittance == pytest.approx([1e-5, 1e-5 + 2e-6j, 1e-5 + 4e-6j])


@pytest.mark.parametrize("name, message", [
    ("load_garbled.txt", "unreadable admittance"),
    ("load_short.txt",   "frequencies differ"),
])
def test_admittance_bad(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_admittance(CASES / name, F)


def test_admittance_missing():
    with pytest.raises(ModelError, match="one-port admittance not found"):
        model.read_admittance(CASES / "absent.txt", F)


# ----------------------------------------------------------------------------
# Bridges between the core's cells
# ----------------------------------------------------------------------------

CORE_LINKS = model.core_links(ROOT / "cells" / "core.spice")
BRIDGE_NETS = ["n1", "l1", "n2", "n3", "l2", "n4", "n5", "l3", "n6", "l4", "n7"]
BRIDGE_OHMS = [0.0, 0.41, 0.12, 0.0, 0.38, 0.15, 0.0, 0.35, 0.17, 0.33, 0.09]


def test_bridges_read_in_the_core_order():
    bridges = model.read_bridges(CASES / "core.links", CORE_LINKS)
    assert [bridge.net for bridge in bridges] == BRIDGE_NETS
    assert [bridge.ohms for bridge in bridges] == BRIDGE_OHMS
    assert (bridges[1].upstream, bridges[1].downstream) == ("X05.b", "XL1.a")
    assert sum(bridge.ohms for bridge in bridges) == pytest.approx(2.00, abs=1e-9)


def test_bridges_rows_in_any_order():
    shuffled = model.read_bridges(CASES / "core_shuffled.links", CORE_LINKS)
    assert shuffled == model.read_bridges(CASES / "core.links", CORE_LINKS)


def test_bridges_sit_between_the_cells_they_join():
    bridges = model.read_bridges(CASES / "core.links", CORE_LINKS)
    names = [link.name for link in model.bridged_links(CORE_LINKS, bridges)]
    assert names == ["p0p25", "bridge_n1", "p0p5", "bridge_l1", "xl1", "bridge_n2", "p1", "bridge_n3",
                     "p2", "bridge_l2", "xl2", "bridge_n4", "p16a", "bridge_n5", "p4", "bridge_l3",
                     "xl3", "bridge_n6", "p8", "bridge_l4", "xl4", "bridge_n7", "p16b"]


@pytest.mark.parametrize("name, message", [
    ("core_unknown.links", "core_unknown.links:9: the core holds no instance XL9"),
    ("core_garbled.links", r"core_garbled.links:6: unreadable row"),
    ("absent.links",       "bridges of the core not found"),
])
def test_bridges_bad_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_bridges(CASES / name, CORE_LINKS)


@pytest.mark.parametrize("old, new, message", [
    ("# written", "written",                    "no comment line"),
    ("l2   X2.b    XL2.a   0.38\n", "",          "no row for l2"),
    ("n7   XL4.b   X16B.a  0.09", "n7 XL4.b X16B.a 0.09\nn7 XL4.b X16B.a 0.09", "a second row for n7"),
    ("l1   X05.b   XL1.a", "l1   XL1.a   X05.b",  "l1 XL1.a X05.b is no net between neighbours"),
    ("n3   X1.b    X2.a", "n3   X1.b    X4.a",    "n3 X1.b X4.a is no net between neighbours"),
    ("n6   XL3.b   X8.a    0.17", "n6 XL3.b X8.a -0.17", "resistance -0.17 is not finite"),
    ("n6   XL3.b   X8.a    0.17", "n6 XL3.b X8.a nan", "resistance nan is not finite"),
])
def test_bridges_bad_rows_fail(tmp_path, old, new, message):
    text = (CASES / "core.links").read_text()
    assert old in text
    path = tmp_path / "core.links"
    path.write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=message):
        model.read_bridges(path, CORE_LINKS)


def test_empty_bridges_file_fails(tmp_path):
    path = tmp_path / "core.links"
    path.write_text("")
    with pytest.raises(ModelError, match="no comment line"):
        model.read_bridges(path, CORE_LINKS)


def core_fixed():
    return {name: series_two_port(0.0) for name in ("xl1", "xl2", "xl3", "xl4")}


def test_bridges_add_their_resistance():
    bridges = model.read_bridges(CASES / "core.links", CORE_LINKS)
    networks = core_fixed() | model.bridge_networks(F, bridges)
    result = model.cascade(ideal_pads(), np.zeros(len(F)), model.bridged_links(CORE_LINKS, bridges), networks)
    loss = -20 * np.log10(np.abs(result.s[0, :, 1, 0]))
    expected = loss_db(section(model.BOND_R_OHM) @ section(2.00) @ section(model.BOND_R_OHM))
    assert loss[0] == pytest.approx(expected, abs=0.002)
    # 2 ohm more between two 50 ohm ports, each behind a 0.50 ohm bond wire
    without = model.cascade(ideal_pads(), np.zeros(len(F)), CORE_LINKS, core_fixed())
    assert loss[0] - (-20 * math.log10(abs(without.s[0, 0, 1, 0]))) == pytest.approx(0.1703, abs=0.001)


@pytest.mark.parametrize("first, last", [(20.0, 1.0), (1.0, 20.0)])
def test_bridge_sits_where_the_file_puts_it(first, last):
    # Bridges n1 and n7 of unequal resistance on either side of the 4 dB
    # pad, with a load at rfout. The other bridges hold 1.06 ohm before p4
    # and 0.85 ohm after it.
    text = (CASES / "core.links").read_text()
    path = WRITTEN / f"core_{first:g}_{last:g}.links"
    path.write_text(text.replace("X05.a   0", f"X05.a   {first:g}").replace("X16B.a  0.09", f"X16B.a  {last:g}"))
    bridges = model.read_bridges(path, CORE_LINKS)
    networks = core_fixed() | model.bridge_networks(F, bridges)
    load = np.full(len(F), 1e-2 + 0j)
    result = model.cascade(ideal_pads(), load, model.bridged_links(CORE_LINKS, bridges), networks)

    series, shunt = matched_pi(4.0)
    abcd = (section(model.BOND_R_OHM + first + 1.06) @ pi_abcd(series, shunt, shunt)
            @ section(0.85 + last, 1e-2) @ section(model.BOND_R_OHM))
    assert result.s[16, 0, 0, 0] == pytest.approx(to_s(abcd)[0, 0], abs=1e-3)
    assert result.s[16, 0, 1, 1] == pytest.approx(to_s(abcd)[1, 1], abs=1e-3)


# ----------------------------------------------------------------------------
# Worst and RMS picks
# ----------------------------------------------------------------------------

BAND_F = np.array([0.5e9, 3e9, 6e9, 8e9])
MASK = model.band_mask(BAND_F)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_either_order(order):
    errors = np.array([[0.0, 0.0, 0.0, 0.0],
                       [0.1, -0.5, 0.2, 0.0],
                       [0.3, 0.2, 0.4, -2.0]])
    states = np.array([0, 1, 2])
    picked = states[::order]
    worst = model.worst_magnitude(errors[picked], BAND_F, MASK)
    assert worst.value == pytest.approx(-0.5)
    assert picked[worst.state] == 1 and worst.freq_hz == 3e9


@pytest.mark.parametrize("order", [1, -1])
def test_worst_return_loss_either_order(order):
    s11 = np.array([[-20.0, -12.0, -9.5, -3.0],
                    [-15.0, -11.0, -10.5, -3.0]])[::order]
    worst = model.worst_highest(s11, BAND_F, MASK)
    assert worst.value == pytest.approx(-9.5)
    assert worst.freq_hz == 6e9


def test_rms_over_states():
    errors = np.array([[0.0, 3.0], [0.0, -4.0], [0.0, 0.0], [0.0, 0.0]])
    assert model.rms_over_states(errors) == pytest.approx([0.0, 2.5])


def test_band_needs_both_edges():
    with pytest.raises(ModelError, match="no point at 6 GHz"):
        model.band_mask(np.array([0.5e9, 3e9, 7e9]))


def flat(f, level_db):
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-level_db / 20)
    return Sweep(Path(f"{level_db} dB"), f, s)


@pytest.mark.parametrize("swap", [False, True])
def test_agreement_takes_the_larger_difference(swap):
    f = np.array([5e9, 6e9, 7e9])
    # the step 0.3 dB off and |S21| 0.1 dB off; then |S21| 0.5 dB off and the step exact
    cases = [((flat(f, 5.0), flat(f, 21.0), flat(f, 5.4), flat(f, 21.1)), 0.3),
             ((flat(f, 5.5), flat(f, 21.5), flat(f, 5.0), flat(f, 21.0)), 0.5)]
    if swap:
        cases = [((core_ref, core_state, model_ref, model_state), value)
                 for (model_ref, model_state, core_ref, core_state), value in cases[::-1]]
    for sweeps, value in cases:
        assert model.agreement_db(*sweeps, 16.0, 6e9) == pytest.approx(value, abs=1e-9)


# ----------------------------------------------------------------------------
# Analytic Pi pad and mismatch
# ----------------------------------------------------------------------------

def test_matched_pi_attenuation():
    series, shunt = matched_pi(6.0)
    assert model.pi_attenuation_db(series, shunt, shunt) == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_pi_sensitivity_sign_and_size(which):
    values = [60.0, 120.0, 250.0]
    nudged = list(values)
    nudged[which] *= 1.01
    change = loss_db(pi_abcd(*nudged)) - loss_db(pi_abcd(*values))
    sensitivity = model.pi_sensitivity_db(*values)[which]
    assert sensitivity * math.log(1.01) == pytest.approx(change, rel=0.01)
    assert (sensitivity > 0) == (which == 0)


def test_rppd_unit_value_and_sigma():
    # 0.5 x 2.33 um unit: 1212 ohm of body and 140 ohm of heads; body
    # sigma from 1.5 %/sqrt(1.165), 0.01/(0.5 sqrt(2.33)), 0.01/(2.33 sqrt(0.5))
    assert model.rppd_ohm(0.5, 2.33) == pytest.approx(1351.6, abs=0.1)
    assert model.rppd_sigma(0.5, 2.33) == pytest.approx(0.02004 * 1211.6 / 1351.6, rel=0.005)


def test_pad_mismatch_of_case():
    devices = model.read_devices(CASES / "pad_case.spice", "padcase")
    arm_switch = model.RON_W_OHM_UM / 10.0
    series, arm_resistor = model.rppd_ohm(2.0, 1.0), model.rppd_ohm(1.0, 1.0)
    arm = arm_resistor + arm_switch
    sense = model.pi_sensitivity_db(series, arm, arm)
    weight = arm_resistor / arm
    expected = math.sqrt((sense[0] * model.rppd_sigma(2.0, 1.0)) ** 2
                         + 2 * (sense[1] * weight * model.rppd_sigma(1.0, 1.0)) ** 2)
    assert model.pad_mismatch_db(devices) == pytest.approx(expected, rel=1e-4)


def test_trim_branches_follow_the_code():
    assert model.trim_gates(16) == {"g4"}
    assert model.trim_gates(13) == {"g0", "g2", "g3"}
    devices = model.read_devices(ROOT / "cells" / "pad8.spice", "pad8")
    assert model.pad_mismatch_db(devices, 16) != pytest.approx(model.pad_mismatch_db(devices, 0))


def test_pad_without_shunt_switch_fails():
    devices = [device for device in model.read_devices(CASES / "pad_case.spice", "padcase")
               if device.nodes[1] != "gp"]
    with pytest.raises(ModelError, match="no shunt switch"):
        model.pad_mismatch_db(devices)


def test_garbled_device_value_fails():
    with pytest.raises(ModelError, match="'1.0q' is not a number"):
        model.read_devices(CASES / "pad_garbled.spice", "padcase")


# ----------------------------------------------------------------------------
# Trim resolution and noise
# ----------------------------------------------------------------------------

def test_rounding_of_two_searches():
    # floor of each search and a rounded mean with ties to even spread the
    # code by one sixth of a code squared, against a twelfth for one search
    assert model.rounding_rms_codes(points=60) == pytest.approx(1 / math.sqrt(6), rel=0.01)


def test_trim_step_at_code():
    attenuation = [7.0 + 0.05 * code for code in range(6)] + [7.32 + 0.07 * code for code in range(26)]
    assert model.trim_step_db(attenuation, 5) == pytest.approx(0.06, abs=1e-9)
    assert model.trim_step_db(attenuation, 0) == pytest.approx(0.05, abs=1e-9)
    assert model.trim_step_db(attenuation[::-1], 26) == pytest.approx(0.06, abs=1e-9)


def test_noise_in_db_at_tap():
    assert model.noise_db(100e-6, 58.1e-3) == pytest.approx(20 * math.log10(1 + 100e-6 / 58.1e-3))
    assert model.noise_db(100e-6, 58.1e-3) == pytest.approx(0.01494, abs=1e-5)
    with pytest.raises(ModelError, match="must be non-negative and positive"):
        model.noise_db(100e-6, 0.0)


def test_random_terms_by_state():
    mismatch = {pad: 0.01 * (index + 1) for index, pad in enumerate(PADS)}
    terms = model.RandomTerms(mismatch, {pad: 0.02 for pad in ("p16a", "p16b", "p8", "p4")}, 0.04)
    before, after, noise = terms.before(), terms.after(), terms.noise_after()
    assert before[0] == after[0] == 0.0
    assert before[64] == pytest.approx(math.hypot(mismatch["p16a"], mismatch["p16b"]))
    assert after[1] == pytest.approx(mismatch["p0p25"])
    assert after[16] == pytest.approx(math.sqrt(0.02 ** 2 + 0.04 ** 2 / 2))
    assert noise[64] == pytest.approx(0.04)
    assert noise[127] == pytest.approx(0.04 * math.sqrt(2))


# ----------------------------------------------------------------------------
# Figures and states file
# ----------------------------------------------------------------------------

def small_result():
    f = np.arange(0.5e9, 8.0001e9, 0.25e9)
    result = model.cascade(ideal_pads(), np.zeros(3))
    s = np.repeat(result.s[:, :1], len(f), axis=1)
    cascades = {name: model.Cascade(f, s) for name in model.TRIMS}
    terms = model.RandomTerms({pad: 0.01 for pad in PADS}, {pad: 0.01 for pad in PADS}, 0.0)
    return model.evaluate(cascades, terms)


def test_states_file(tmp_path):
    result = small_result()
    path = tmp_path / "states.csv"
    model.write_states(path, result)
    lines = path.read_text().splitlines()
    assert lines[0] == "state,trim,freq_hz,s21_db,s21_deg,s11_db,s22_db,error_db,phase_error_deg"
    assert len(lines) == 1 + 2 * 128 * len(result.f)
    assert lines[1].startswith("0,before,5.000000e+08,")
    assert lines[-1].startswith("127,after,8.000000e+09,")


def test_figures_of_ideal_pads():
    figures = model.figures(small_result())
    assert figures["worst_error_after_db"] < 0.01
    assert figures["sigma_16_untrimmed_db"] == pytest.approx(0.01 * math.sqrt(2))
    assert figures["sigma_worst_before_db"] == pytest.approx(0.01 * math.sqrt(8))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def test_pad_runs_cover_both_trims():
    chain = model.core_chain(ROOT / "cells" / "core.spice")
    runs = bench.pad_runs(chain, {"before": {"p16a": 16, "p16b": 16, "p8": 16, "p4": 16},
                                  "after":  {"p16a": 14, "p16b": 13, "p8": 13, "p4": 12}})
    assert set(runs["pad8"]) == {f"pad8_code{code}_{state}" for code in (13, 14, 16)
                                 for state in ("bypassed", "enabled")}
    assert runs["pad4"]["pad4_code12_enabled"] == (True, 12)
    assert runs["pad1"] == {"pad1_bypassed": (False, 16), "pad1_enabled": (True, 16)}


def test_two_port_deck_takes_a_fixed_cell(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt ind a b vss\n.ends ind\n")
    lines = bench.two_port_deck(dict(NETLIST_ENV, SIGNOFF_NETLIST=str(netlist)), "ind")
    assert "xcell    port1 port2 0 ind" in lines
    assert "wrs2p ind.s2p" in lines


def test_two_port_deck_refuses_a_switched_pad():
    with pytest.raises(bench.BenchError, match="pad1 has ports a b en vdd vss, not a b and the supplies"):
        bench.two_port_deck(NETLIST_ENV, "pad1")


def test_bench_without_environment_prints_no_figure():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "not set: SIGNOFF_DIR" in run.stderr


NETLIST_ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice",
               "SIGNOFF_NETLIST": str(CASES / "netlist_pads.spice")}


def test_pad_deck_steps_enable_and_code():
    runs = {"pad8_code16_bypassed": (False, 16), "pad8_code16_enabled": (True, 16),
            "pad8_code13_bypassed": (False, 13), "pad8_code13_enabled": (True, 13)}
    lines = bench.pad_deck(NETLIST_ENV, 1.2, "pad8", runs)
    assert "xpad     port1 port2 en t0 t1 t2 t3 t4 vdd 0 pad8" in lines
    control = lines[lines.index(".control"):]
    assert [line for line in control if line.startswith(("alter", "wrs2p"))] == [
        "wrs2p pad8_code16_bypassed.s2p", "alter vd_en dc = 1.2", "wrs2p pad8_code16_enabled.s2p",
        "alter vd_en dc = 0", "alter vcode_pad dc = 13", "wrs2p pad8_code13_bypassed.s2p",
        "alter vd_en dc = 1.2", "wrs2p pad8_code13_enabled.s2p"]


def test_pad_deck_untrimmed_has_no_code():
    lines = bench.pad_deck(NETLIST_ENV, 1.2, "pad1", {"pad1_enabled": (True, 16)})
    assert "xpad     port1 port2 en vdd 0 pad1" in lines
    assert not any("vcode" in line for line in lines)


def test_pad_deck_port_order_checked():
    with pytest.raises(bench.BenchError, match="pad2 has ports b a en vdd vss"):
        bench.pad_deck(NETLIST_ENV, 1.2, "pad2", {"pad2_enabled": (True, 16)})


def test_noise_deck_gain_and_noise():
    lines = bench.noise_deck(NETLIST_ENV)
    assert "let gain0 = (op1.v(outp) - op1.v(outn) - op2.v(outp) + op2.v(outn)) / 0.002" in lines
    assert "let gain1 = (op3.v(outp) - op3.v(outn) - op4.v(outp) + op4.v(outn)) / 0.002" in lines
    assert lines.index("alter vinp dc = 0.1505") < lines.index("let gain1 = (op3.v(outp) - op3.v(outn) "
                                                              "- op4.v(outp) + op4.v(outn)) / 0.002")
    assert "noise v(outp, outn) vinp dec 20 1meg 10g" in lines


def test_bench_needs_the_bridges_of_the_extracted_core(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "netlist_no_core.spice").read_text() + "\n.subckt core a b\n.ends core\n")
    for name, value in dict(NETLIST_ENV, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
                            SIGNOFF_VDD="1.2").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "LINKS_FILE", tmp_path / "extracted" / "core.links")
    with pytest.raises(ModelError, match="core.links: bridges of the core not found"):
        bench.main()
    assert not list(tmp_path.glob("*.log"))


def test_bench_reads_the_bridges_next_to_the_extracted_core():
    cells = tomllib.loads((ROOT / "signoff" / "lilstep.toml").read_text())["cell"]
    core = next(cell for cell in cells if cell["name"] == "core")
    assert bench.LINKS_FILE == (ROOT / core["extracted"]).with_suffix(".links")


def test_bench_needs_the_extracted_core():
    environment = dict(NETLIST_ENV, SIGNOFF_NETLIST=str(CASES / "netlist_no_core.spice"))
    with pytest.raises(bench.BenchError, match="defines no core; list them in the cell of bench model"):
        bench.netlist_has_loads(environment, "model", ["latch", "core"])


def test_core_cells_known_answer(tmp_path):
    from lilstep.core import BenchError, core_cells
    assert core_cells(ROOT / "cells" / "core.spice") == ["pad0p25", "pad0p5", "ind0p25", "pad1", "pad2", "pad8", "pad4"]
    path = tmp_path / "core.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(BenchError, match="no subcircuit core"):
        core_cells(path)


@pytest.mark.parametrize("cell", ["ind0p25", "preamp"])
def test_bench_needs_the_inductor_and_the_real_preamp(tmp_path, cell):
    text = (CASES / "netlist_no_core.spice").read_text()
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text.replace(cell, "core"))
    environment = dict(NETLIST_ENV, SIGNOFF_NETLIST=str(netlist))
    with pytest.raises(bench.BenchError, match=f"defines no {cell}; list them in the cell of bench model"):
        bench.netlist_has_loads(environment, "model", ["latch", "core"])
