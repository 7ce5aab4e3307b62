# ============================================================================
# model.py  Error and noise model of the 128 attenuation states
# ============================================================================

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.network import a2s

from lilstep import rfmeasure, trim
from lilstep.core import PADS, TRIMMED_PADS
from lilstep.coredeck import BOND_L_H, BOND_R_OHM

# ----------------------------------------------------------------------------
# States and ports
# ----------------------------------------------------------------------------

Z0        = 50.0
STATES    = 128
STEP_DB   = 0.25
STATE_16  = 64
DB        = 20 / math.log(10)

# atten[6:0] bit of each pad, bit 6 switching both halves of the 16 dB bit
BITS = {"p0p25": 0, "p0p5": 1, "p1": 2, "p2": 3, "p4": 4, "p8": 5, "p16a": 6, "p16b": 6}

TRIMS = ["before", "after"]

CSV_HEADER = ["state", "trim", "freq_hz", "s21_db", "s21_deg", "s11_db", "s22_db",
              "error_db", "phase_error_deg"]


class ModelError(Exception):
    pass


def state_pads(state):
    """Pads switched in by an attenuation code."""
    if not isinstance(state, (int, np.integer)) or not 0 <= state < STATES:
        raise ModelError(f"state {state!r} is outside 0 to {STATES - 1}")
    return [pad for pad in PADS if state >> BITS[pad] & 1]


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------

def network(sweep):
    frequency = skrf.Frequency.from_f(sweep.f, unit="hz")
    return skrf.Network(frequency=frequency, s=sweep.s, z0=Z0, name=str(sweep.path))


def from_abcd(f, abcd):
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=a2s(abcd, Z0), z0=Z0)


def series_element(f, impedance):
    abcd = np.zeros((len(f), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return from_abcd(f, abcd)


def shunt_element(f, admittance):
    abcd = np.zeros((len(f), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return from_abcd(f, abcd)


def bond_wire(f):
    return series_element(f, BOND_R_OHM + 2j * np.pi * np.asarray(f) * BOND_L_H)


@dataclass
class PadStates:
    bypassed: skrf.Network
    enabled:  skrf.Network


def read_pad(bypassed_path, enabled_path, reverse=False):
    """A pad's two states from Touchstone files, port 1 at its input (or at its output if reverse)."""
    return PadStates(network(rfmeasure.load(bypassed_path, reverse)),
                     network(rfmeasure.load(enabled_path, reverse)))


def read_admittance(path, f):
    """Admittance of a one-port from wrdata columns: frequency, real and imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: one-port admittance not found")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        values = np.array([[float(row[0]), float(row[1]), float(row[2])] for row in rows])
    except (IndexError, ValueError):
        raise ModelError(f"{path}: unreadable admittance") from None
    if len(values) != len(f) or not np.allclose(values[:, 0], f, rtol=1e-9):
        raise ModelError(f"{path}: frequencies differ from the pads' sweeps")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: non-finite admittance")
    return values[:, 1] + 1j * values[:, 2]


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

@dataclass
class Cascade:
    f: np.ndarray
    s: np.ndarray          # (state, frequency, 2, 2)


def common_frequencies(pads, fixed=None):
    networks = [state for pair in pads.values() for state in (pair.bypassed, pair.enabled)]
    networks += list((fixed or {}).values())
    f = networks[0].f
    for other in networks[1:]:
        if len(other.f) != len(f) or not np.allclose(other.f, f, rtol=1e-9):
            raise ModelError(f"{other.name}: frequencies differ from {networks[0].name}")
    return f


def cascade(pads, load_admittance, links=None, fixed=None):
    """S-parameters of every state: bond wire, the core's two-ports in order, rfout load, bond wire.

    Without links the core is the eight pads alone. fixed holds the network of
    each fixed two-port of links by name."""
    fixed = fixed or {}
    links = links or [Link(pad, "", True) for pad in PADS]
    missing = [pad for pad in PADS if pad not in pads]
    missing += [link.name for link in links if not link.switched and link.name not in fixed]
    if missing:
        raise ModelError(f"no S-parameters of {', '.join(missing)}")
    f = common_frequencies(pads, fixed)
    if len(load_admittance) != len(f):
        raise ModelError(f"{len(load_admittance)} load points, {len(f)} expected")

    bond = bond_wire(f)
    load = shunt_element(f, load_admittance)
    s = np.empty((STATES, len(f), 2, 2), dtype=complex)
    for state in range(STATES):
        switched_in = state_pads(state)
        chain = bond
        for link in links:
            if not link.switched:
                chain = chain ** fixed[link.name]
            elif link.name in switched_in:
                chain = chain ** pads[link.name].enabled
            else:
                chain = chain ** pads[link.name].bypassed
        s[state] = (chain ** load ** bond).s
    return Cascade(f, s)


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), rfmeasure.MAGNITUDE_FLOOR))


def errors_db(s):
    """Attenuation of each state against state 0, less 0.25 dB a code (positive when too much)."""
    s21 = s[:, :, 1, 0]
    nominal = STEP_DB * np.arange(len(s))[:, None]
    return (db(s21[0]) - db(s21)) - nominal


def phase_errors_deg(s):
    """Phase of S21 of each state against state 0, wrapped to +-180 degrees."""
    s21 = s[:, :, 1, 0]
    return np.degrees(np.angle(s21 / s21[0]))


def band_mask(f):
    """Points from 0.5 to 6 GHz, both edges on the grid."""
    tolerance = rfmeasure.EDGE_TOLERANCE_HZ
    for edge in (rfmeasure.BAND_LOW_HZ, rfmeasure.BAND_HIGH_HZ):
        if not np.any(np.abs(f - edge) <= tolerance):
            raise ModelError(f"the sweep has no point at {edge / 1e9:g} GHz")
    return (f >= rfmeasure.BAND_LOW_HZ - tolerance) & (f <= rfmeasure.BAND_HIGH_HZ + tolerance)


def point(f, frequency):
    index = int(np.argmin(np.abs(f - frequency)))
    if abs(f[index] - frequency) > rfmeasure.EDGE_TOLERANCE_HZ:
        raise ModelError(f"the sweep has no point at {frequency / 1e9:g} GHz")
    return index


@dataclass
class Worst:
    value:  float
    state:  int
    freq_hz: float


def worst_magnitude(values, f, mask):
    """Largest magnitude of values (state, frequency) inside the mask, signed, with its place."""
    inside = np.where(mask[None, :], np.abs(values), -np.inf)
    state, index = np.unravel_index(int(np.argmax(inside)), inside.shape)
    return Worst(float(values[state, index]), int(state), float(f[index]))


def worst_highest(values, f, mask):
    """Highest value (state, frequency) inside the mask, with its place."""
    inside = np.where(mask[None, :], values, -np.inf)
    state, index = np.unravel_index(int(np.argmax(inside)), inside.shape)
    return Worst(float(values[state, index]), int(state), float(f[index]))


def rms_over_states(errors):
    return np.sqrt(np.mean(errors ** 2, axis=0))


# ----------------------------------------------------------------------------
# Schematic values of a pad
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@dataclass
class Device:
    name:   str
    nodes:  list
    model:  str
    params: dict


def si_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text, re.IGNORECASE)
    if not match:
        raise ModelError(f"value {text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2].lower(), 1.0)


def read_devices(path, cell):
    """Devices of one subcircuit, with their parameters in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: schematic not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\s*\.ends", text)
    if not match:
        raise ModelError(f"{path}: no subcircuit {cell}")

    devices = []
    for line in match[1].splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        positional = [token for token in tokens if "=" not in token]
        params = dict(token.split("=", 1) for token in tokens if "=" in token)
        if len(positional) < 3:
            raise ModelError(f"{path}: unreadable device line {line!r}")
        devices.append(Device(positional[0], positional[1:-1], positional[-1].lower(),
                              {key.lower(): si_value(value) for key, value in params.items()}))
    return devices


@dataclass
class Link:
    name:     str      # pad, or the instance of a fixed two-port
    cell:     str
    switched: bool
    instance: str = ""
    output:   str = ""     # net at its b port


def core_links(path):
    """Two-ports of the core from rfin to rfout: the pads, and fixed cells such as the series inductors."""
    devices = read_devices(path, "core")
    starting = {device.nodes[0]: device for device in devices}
    links, node = [], "rfin"
    while node != "rfout":
        device = starting.get(node)
        enables = [name for name in device.nodes if name.startswith("en")] if device else []
        if device is None or len(enables) > 1 or len(links) == len(devices):
            raise ModelError(f"{path}: no single two-port continues the core from {node}")
        if enables:
            links.append(Link("p" + enables[0][2:], device.model, True, device.name, device.nodes[1]))
        else:
            links.append(Link(device.name.lower(), device.model, False, device.name, device.nodes[1]))
        node = device.nodes[1]
    pads = [link.name for link in links if link.switched]
    if pads != PADS:
        raise ModelError(f"{path}: pads run {', '.join(pads)} from rfin, not {', '.join(PADS)}")
    return links


def core_chain(path):
    """Cell of each pad of the core, in the cascade's order."""
    return {link.name: link.cell for link in core_links(path) if link.switched}


# ----------------------------------------------------------------------------
# Bridges between the core's cells
# ----------------------------------------------------------------------------

BRIDGE_CELL = "bridge"


@dataclass
class Bridge:
    net:        str
    upstream:   str     # instance.port
    downstream: str
    ohms:       float

    @property
    def name(self):
        return f"bridge_{self.net}"


def read_bridges(path, links):
    """Line resistance between neighbouring cells of the core, one bridge a net, in the core's order.

    Rows may come in any order. Each must name the net between two
    neighbours, the upstream cell's b port and the downstream cell's a port."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: bridges of the core not found (make extracted)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ModelError(f"{path}: no comment line naming the tool and GDS")

    expected = {}
    for upstream, downstream in zip(links, links[1:]):
        expected[upstream.output.lower()] = (f"{upstream.instance}.b", f"{downstream.instance}.a")
    instances = {link.instance.lower() for link in links}

    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            net, upstream, downstream, ohms = fields
            ohms = float(ohms)
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable row {line!r}") from None
        if not (math.isfinite(ohms) and ohms >= 0):
            raise ModelError(f"{path}:{number}: resistance {ohms!r} is not finite and non-negative")
        unknown = [end.split(".")[0] for end in (upstream, downstream) if end.split(".")[0].lower() not in instances]
        if unknown:
            raise ModelError(f"{path}:{number}: the core holds no instance {', '.join(unknown)}")
        ends = expected.get(net.lower())
        if ends is None or (upstream.lower(), downstream.lower()) != tuple(end.lower() for end in ends):
            raise ModelError(f"{path}:{number}: {net} {upstream} {downstream} is no net between neighbours "
                             "of the core, from the b port of one to the a port of the next")
        if net.lower() in found:
            raise ModelError(f"{path}:{number}: a second row for {net}")
        found[net.lower()] = Bridge(net, upstream, downstream, ohms)

    missing = [net for net in expected if net not in found]
    if missing:
        raise ModelError(f"{path}: no row for {', '.join(missing)}")
    return [found[net] for net in expected]


def bridged_links(links, bridges):
    """The core's two-ports with each bridge after the cell upstream of it."""
    after = {bridge.net.lower(): bridge for bridge in bridges}
    chain = []
    for link in links:
        chain.append(link)
        bridge = after.get(link.output.lower())
        if bridge is not None:
            chain.append(Link(bridge.name, BRIDGE_CELL, False))
    return chain


def bridge_networks(f, bridges):
    return {bridge.name: series_element(f, np.full(len(f), bridge.ohms, dtype=complex)) for bridge in bridges}


# ----------------------------------------------------------------------------
# rppd matching
# ----------------------------------------------------------------------------

# Sheet and head resistance of rppd at the typical corner. The mismatch
# below varies the body alone and holds the heads fixed.
RPPD_SHEET_OHM   = 260.0
RPPD_HEAD_OHM_UM = 35.0

# Local variation of rppd in the SG13G2 ngspice models, resistor mismatch
# library (resistors_mod_mismatch.lib), subcircuit rppd and its model
# res_rppd: smm_rsh = 1.5 %·um, smm_w = smm_l = 0.01 um^1.5. R3_CMC scales
# them as smm_rsh / sqrt(L·W), smm_w / sqrt(L) and smm_l / sqrt(W).
SMM_RSH = 1.5e-2
SMM_W   = 0.01
SMM_L   = 0.01


def rppd_ohm(width_um, length_um):
    return RPPD_SHEET_OHM * length_um / width_um + 2 * RPPD_HEAD_OHM_UM / width_um


def rppd_sigma(width_um, length_um):
    """Relative standard deviation of one rppd resistor from local variation."""
    body = RPPD_SHEET_OHM * length_um / width_um
    relative_body = math.sqrt((SMM_RSH / math.sqrt(length_um * width_um)) ** 2
                              + (SMM_W / (width_um * math.sqrt(length_um))) ** 2
                              + (SMM_L / (length_um * math.sqrt(width_um))) ** 2)
    return relative_body * body / rppd_ohm(width_um, length_um)


# ----------------------------------------------------------------------------
# Analytic Pi pad
# ----------------------------------------------------------------------------

def pi_denominator(series, shunt_a, shunt_b, z0=Z0):
    """A + B/Z0 + C·Z0 + D of shunt_a, series, shunt_b in cascade."""
    return (2 + series / z0 + z0 / shunt_a + z0 / shunt_b
            + series / shunt_a + series / shunt_b + z0 * series / (shunt_a * shunt_b))


def pi_attenuation_db(series, shunt_a, shunt_b, z0=Z0):
    """Insertion loss of a resistive Pi pad between z0 ports."""
    return DB * math.log(pi_denominator(series, shunt_a, shunt_b, z0) / 2)


def pi_sensitivity_db(series, shunt_a, shunt_b, z0=Z0):
    """dA/d(ln R) of the series resistor and of each shunt arm, in dB."""
    denominator = pi_denominator(series, shunt_a, shunt_b, z0)
    d_series = series * (1 / z0 + 1 / shunt_a + 1 / shunt_b + z0 / (shunt_a * shunt_b))
    d_shunt_a = -(z0 + series + z0 * series / shunt_b) / shunt_a
    d_shunt_b = -(z0 + series + z0 * series / shunt_a) / shunt_b
    return tuple(DB * value / denominator for value in (d_series, d_shunt_a, d_shunt_b))


# ----------------------------------------------------------------------------
# Pad mismatch
# ----------------------------------------------------------------------------

# Switches that are on count as 720 ohm·um over their width, near what the
# pads' own comments give for their shunt switches at tt. Only the rppd
# resistors vary.
RON_W_OHM_UM = 720.0
SHUNT_GATE   = "gp"
GROUND       = "vss"


def trim_gates(code):
    return {f"g{bit}" for bit in range(trim.TRIM_BITS) if code >> bit & 1}


def conducting(devices, on_gates):
    """Resistors and on switches as (name, node, node, ohm, relative sigma)."""
    elements = []
    for device in devices:
        if device.model == "rppd":
            width, length = device.params["w"] * 1e6, device.params["l"] * 1e6
            elements.append((device.name, device.nodes[0], device.nodes[1],
                             rppd_ohm(width, length), rppd_sigma(width, length)))
        elif device.model == "sg13_lv_nmos" and device.nodes[1] in on_gates:
            elements.append((device.name, device.nodes[0], device.nodes[2],
                             RON_W_OHM_UM / (device.params["w"] * 1e6), 0.0))
    return elements


def arm_resistance(elements, top, values):
    """Resistance from top to ground of the elements reached from top, values by name."""
    nodes, edges, frontier = {top}, [], [top]
    while frontier:
        node = frontier.pop()
        for element in elements:
            name, first, second = element[:3]
            if node in (first, second) and element not in edges:
                edges.append(element)
                other = second if node == first else first
                if other != GROUND and other not in nodes:
                    nodes.add(other)
                    frontier.append(other)

    index = {node: number for number, node in enumerate(sorted(nodes))}
    conductance = np.zeros((len(index), len(index)))
    for name, first, second, *_ in edges:
        g = 1 / values[name]
        for node in (first, second):
            if node in index:
                conductance[index[node], index[node]] += g
        if first in index and second in index:
            conductance[index[first], index[second]] -= g
            conductance[index[second], index[first]] -= g
    current = np.zeros(len(index))
    current[index[top]] = 1.0
    try:
        return float(np.linalg.solve(conductance, current)[index[top]]), [edge[0] for edge in edges]
    except np.linalg.LinAlgError:
        raise ModelError(f"the shunt arm at {top} has no path to {GROUND}") from None


def pad_mismatch_db(devices, code=None):
    """Standard deviation of a pad's attenuation from its rppd resistors, switched in.

    The pad is reduced to an analytic Pi: the series resistor between a and b
    and one shunt arm from each of them, with the shunt and trim switches on.
    """
    on_gates = {SHUNT_GATE} | (trim_gates(code) if code is not None else set())
    found = {device.nodes[1] for device in devices if device.model == "sg13_lv_nmos"}
    if SHUNT_GATE not in found:
        raise ModelError(f"no shunt switch on gate {SHUNT_GATE}")
    elements = conducting(devices, on_gates)
    series = [element for element in elements if {element[1], element[2]} == {"a", "b"}]
    if len(series) != 1:
        raise ModelError(f"{len(series)} series resistors between a and b, 1 expected")
    shunts = [element for element in elements if element not in series]
    values = {element[0]: element[3] for element in elements}
    sigmas = {element[0]: element[4] for element in elements}

    arms, weights = {}, {}
    for top in ("a", "b"):
        arms[top], names = arm_resistance(shunts, top, values)
        weights[top] = {}
        for name in names:
            nudged = dict(values, **{name: values[name] * (1 + 1e-6)})
            weights[top][name] = (arm_resistance(shunts, top, nudged)[0] / arms[top] - 1) / 1e-6

    series_name, series_ohm = series[0][0], series[0][3]
    sense_series, sense_a, sense_b = pi_sensitivity_db(series_ohm, arms["a"], arms["b"])
    variance = (sense_series * sigmas[series_name]) ** 2
    for top, sense in (("a", sense_a), ("b", sense_b)):
        variance += sum((sense * weight * sigmas[name]) ** 2 for name, weight in weights[top].items())
    return math.sqrt(variance)


# ----------------------------------------------------------------------------
# Trim resolution and comparator noise
# ----------------------------------------------------------------------------

def rounding_rms_codes(points=40):
    """RMS code error of the sequencer's two searches and rounded mean.

    The ladder falls by one unit a code and the tap sits half a code beyond
    the match point. The match point runs over two codes, so that ties go
    to even codes on both sides, and the offset over one code, beyond which
    the rounding repeats.
    """
    ladder = [-code for code in range(trim.CODES)]
    errors = []
    for step in range(2 * points):
        match = 14 + (step + 0.5) / points
        for offset in range(points):
            result = trim.trim(ladder, -(match + 0.5), trim.fixed_threshold((offset + 0.5) / points))
            errors.append(result.code - match)
    return math.sqrt(np.mean(np.square(errors)))


def trim_step_db(attenuation_db, code):
    """Attenuation step at a code, the mean of the steps on either side."""
    if not 0 <= code < len(attenuation_db):
        raise ModelError(f"code {code} is outside the swept codes")
    low, high = max(code - 1, 0), min(code + 1, len(attenuation_db) - 1)
    return abs(attenuation_db[high] - attenuation_db[low]) / (high - low)


# The comparator noise is an estimate from .noise, because ngspice has no
# periodic noise analysis and its devices are silent in transient.
def noise_db(noise_v, tap_v):
    """A decision's rms input noise as attenuation at the tap level."""
    if not (noise_v >= 0 and tap_v > 0):
        raise ModelError(f"noise {noise_v!r} V and tap {tap_v!r} V must be non-negative and positive")
    return DB * math.log(1 + noise_v / tap_v)


def state_sigmas(pad_sigmas):
    """Standard deviation of every state, the pads' terms added as independent."""
    return np.array([math.sqrt(sum(pad_sigmas[pad] ** 2 for pad in state_pads(state)))
                     for state in range(STATES)])


@dataclass
class RandomTerms:
    mismatch_db:   dict       # pad: sigma of its rppd resistors, switched in
    resolution_db: dict       # trimmed pad: sigma of the rounded code
    noise_db:      float      # one decision at the tap

    def before(self):
        return state_sigmas(self.mismatch_db)

    def after(self):
        # Two searches with independent noise are averaged, and the trim
        # takes up the trimmed pads' own mismatch.
        pads = {pad: self.mismatch_db[pad] for pad in PADS if pad not in TRIMMED_PADS}
        pads.update({pad: math.hypot(self.resolution_db[pad], self.noise_db / math.sqrt(2))
                     for pad in TRIMMED_PADS})
        return state_sigmas(pads)

    def noise_after(self):
        return state_sigmas({pad: (self.noise_db / math.sqrt(2) if pad in TRIMMED_PADS else 0.0)
                             for pad in PADS})


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class Result:
    f:       np.ndarray
    s:       dict         # trim: (state, frequency, 2, 2)
    errors:  dict         # trim: (state, frequency)
    phases:  dict
    sigmas:  dict         # trim: (state,)


def evaluate(cascades, terms):
    f = cascades["before"].f
    if not np.allclose(cascades["after"].f, f, rtol=1e-9):
        raise ModelError("the sweeps before and after trim differ in frequency")
    s = {trim_name: cascades[trim_name].s for trim_name in TRIMS}
    return Result(f, s,
                  {trim_name: errors_db(s[trim_name]) for trim_name in TRIMS},
                  {trim_name: phase_errors_deg(s[trim_name]) for trim_name in TRIMS},
                  {"before": terms.before(), "after": terms.after()})


def figures(result):
    mask = band_mask(result.f)
    at_6g = point(result.f, rfmeasure.BAND_HIGH_HZ)
    values = {}
    for trim_name in TRIMS:
        errors = result.errors[trim_name]
        worst = worst_magnitude(errors, result.f, mask)
        values[f"worst_error_{trim_name}_db"] = abs(worst.value)
        values[f"worst_error_{trim_name}_state"] = worst.state
        values[f"rms_error_{trim_name}_db"] = float(np.max(rms_over_states(errors)[mask]))
        sigmas = result.sigmas[trim_name]
        band_worst = np.max(np.abs(errors[:, mask]), axis=1)
        values[f"sigma_worst_{trim_name}_db"] = float(np.max(sigmas))
        values[f"error_3sigma_{trim_name}_db"] = float(np.max(band_worst + 3 * sigmas))

    s = result.s["after"]
    values["phase_worst_6g_after_deg"] = float(np.max(np.abs(result.phases["after"][:, at_6g])))
    values["s11_worst_db"] = worst_highest(db(s[:, :, 0, 0]), result.f, mask).value
    values["s22_worst_db"] = worst_highest(db(s[:, :, 1, 1]), result.f, mask).value
    values["sigma_16_untrimmed_db"] = float(result.sigmas["before"][STATE_16])
    values["sigma_16_trimmed_db"] = float(result.sigmas["after"][STATE_16])
    return values


def agreement_db(model_reference, model_state, core_reference, core_state, nominal_db, frequency):
    """Larger difference of model from core at one frequency: |S21| in dB, and attenuation against the reference."""
    def level_db(sweep):
        return float(np.interp(frequency, sweep.f, db(sweep.s[:, 1, 0])))

    level = level_db(model_state) - level_db(core_state)
    step = (rfmeasure.error_db(model_reference, model_state, nominal_db, [frequency])[0]
            - rfmeasure.error_db(core_reference, core_state, nominal_db, [frequency])[0])
    return max(abs(level), abs(float(step)))


def frequency_table(result):
    """Lines of the worst and RMS error, worst phase error and return loss at each point."""
    lines = []
    for trim_name in TRIMS:
        errors, phases, s = result.errors[trim_name], result.phases[trim_name], result.s[trim_name]
        lines += [f"{trim_name} trim",
                  "  GHz   worst dB  state   rms dB  phase deg  state   S11 dB   S22 dB"]
        for index, frequency in enumerate(result.f):
            error_state = int(np.argmax(np.abs(errors[:, index])))
            phase_state = int(np.argmax(np.abs(phases[:, index])))
            lines.append(f"{frequency / 1e9:5.2f}  {errors[error_state, index]:+8.3f}  {error_state:5d}"
                         f"  {math.sqrt(np.mean(errors[:, index] ** 2)):7.3f}"
                         f"  {phases[phase_state, index]:+9.2f}  {phase_state:5d}"
                         f"  {np.max(db(s[:, index, 0, 0])):7.2f}  {np.max(db(s[:, index, 1, 1])):7.2f}")
        lines.append("")
    return lines


def write_states(path, result):
    """Every state, trim and frequency point as one CSV row."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_HEADER)
        for trim_name in TRIMS:
            s = result.s[trim_name]
            for state in range(STATES):
                for index, frequency in enumerate(result.f):
                    writer.writerow([state, trim_name, f"{frequency:.6e}",
                                     f"{db(s[state, index, 1, 0]):.5f}",
                                     f"{math.degrees(np.angle(s[state, index, 1, 0])):.4f}",
                                     f"{db(s[state, index, 0, 0]):.4f}",
                                     f"{db(s[state, index, 1, 1]):.4f}",
                                     f"{result.errors[trim_name][state, index]:.5f}",
                                     f"{result.phases[trim_name][state, index]:.4f}"])
