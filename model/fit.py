# Model parameters from block simulations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

from rfmeas import (MeasurementError, Parser, fundamental, parse_number, progress,  # noqa: E402
                    read_columns, run)

FREQ = 10e9
Y_FREQS = np.linspace(1e9, 20e9, 20)
VBE_LEVELS = [0.002, 0.01, 0.02, 0.03, 0.04, 0.05]
JUNCTION_VOLTS = [-0.55, -0.65]
SPICE_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                         r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}

# Nets of the drawn core that are AC grounds or floating pieces, for the wiring capacitance
GROUND_NETS = re.compile(r"^(vss|gain_en|bias_en|atten_en|switch_b_en|switch_b_en_b|iref|v12|"
                         r"emitter_*|net_.*|xmirror_.*)$")
NET_NAMES = {"switch_drain": "sw_drain", "xswitch_switch_gate": "sw_gate",
             "xswitch_switch_b_gate": "sw_b_gate", "switch_source": "sw_source", "xcascode_fb_mid": "fb_mid",
             **{f"xlegs_leg{leg}_{end}": f"leg{leg}_{end}" for leg in (1, 2) for end in ("top", "gate", "bottom")}}
DRAWN_NETS = {model: drawn for drawn, model in NET_NAMES.items()}
MODEL_NETS = ["rf_in", "rf_out", "base", "vb", "e1", "emit", "mid", "coll", "vcc_lna", "cb2",
              "fb_mid", "sw_drain", "sw_gate", "sw_b_gate", "sw_source", "sw_out", "bias_mid",
              "leg1_top", "leg1_gate", "leg1_bottom", "leg2_top", "leg2_gate", "leg2_bottom", "gain_en_b"]
MODEL_PAIRS = ["e1_emit", "sw_drain_sw_source", "cb2_vcc_lna", "sw_gate_sw_source", "cb2_mid",
               "rf_in_sw_drain", "sw_out_sw_source", "sw_drain_sw_gate", "rf_in_bias_mid", "base_e1",
               "cb2_rf_out", "e1_mid", "coll_mid", "coll_rf_out", "base_fb_mid", "base_rf_in",
               "base_vb", "rf_out_vcc_lna", "rf_in_fb_mid", "cb2_coll", "base_mid",
               "sw_drain_sw_b_gate", "sw_b_gate_sw_source",
               "rf_in_leg1_top", "leg1_top_leg1_gate", "leg1_top_leg1_bottom", "leg1_gate_leg1_bottom",
               "bias_mid_leg1_top",
               "rf_out_leg2_top", "leg2_top_leg2_gate", "leg2_top_leg2_bottom", "leg2_gate_leg2_bottom",
               "coll_gain_en_b", "base_gain_en_b", "gain_en_b_vb", "bias_mid_gain_en_b"]


class FitError(MeasurementError):
    pass


# Numbers and netlists

def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def read_subckts(path):
    """{subckt: {instance: (nodes, model, {param: text})}} of a netlist's X lines."""
    if not Path(path).is_file():
        raise FitError(f"{path}: no such file")
    circuits, current = {}, None
    for line_number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = circuits.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            fields = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(fields) < 2:
                raise FitError(f"{path}:{line_number}: instance without nodes: {line!r}")
            current[words[0]] = (fields[:-1], fields[-1], params)
    if not circuits:
        raise FitError(f"{path}: no subcircuit")
    return circuits


def instance(circuits, subckt, name):
    try:
        return circuits[subckt][name]
    except KeyError:
        raise FitError(f"no instance {name} in subcircuit {subckt}") from None


def count_units(circuits, subckt, prefix):
    units = [name for name in circuits.get(subckt, {}) if name.startswith(prefix)]
    if not units:
        raise FitError(f"no {prefix}* units in {subckt}")
    return len(units)


def read_coils(path):
    """{coil name: (inductance, resistance)} of lna_coils, with R from the coil's Q at its f0."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise FitError(f"{path}: no such file")
    defaults = re.search(r"^\.subckt coil p n (.*)$", text, re.M)
    if not defaults:
        raise FitError(f"{path}: no coil subcircuit")
    base = {key: spice_number(value) for key, value in
            (word.split("=") for word in defaults[1].split())}
    body = re.search(r"^\.subckt lna_coils .*?$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise FitError(f"{path}: no lna_coils subcircuit")
    coils = {}
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0] == "+":
            continue
        if len(words) < 4 or words[3] != "coil":
            raise FitError(f"{path}: unexpected line in lna_coils: {line!r}")
        # The model takes each coil at its drawn value, so a tolerance scale is left out
        values = dict(base, **{key: spice_number(value) for key, value in
                               (word.split("=") for word in words[4:]) if key != "scale"})
        coils[words[0]] = (values["l"], 2 * math.pi * values["f0"] * values["l"] / values["q"])
    return coils


def wiring_caps(path, subckt="lna_core"):
    """Capacitors of the drawn core's netlist, summed to ground and between the model's nets."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise FitError(f"{path}: no such file")
    body = re.search(rf"^\.subckt {subckt} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise FitError(f"{path}: no subcircuit {subckt}")
    values = {f"cw_{net}": 0.0 for net in MODEL_NETS}
    values.update({f"cw_{pair}": 0.0 for pair in MODEL_PAIRS})
    folded = 0.0
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise FitError(f"{path}: capacitor line {line!r} is short")
        nets = [NET_NAMES.get(net, net) for net in words[1:3]]
        value = spice_number(words[3])
        inside = [net for net in nets if net in MODEL_NETS]
        outside = [net for net in nets if net not in MODEL_NETS]
        for net in outside:
            if not GROUND_NETS.match(net):
                raise FitError(f"{path}: net {net} of {words[0]} is neither a model net nor a ground")
        if len(inside) == 1:
            values[f"cw_{inside[0]}"] += value
        elif len(inside) == 2:
            pair = next((f"{a}_{b}" for a, b in (inside, inside[::-1]) if f"{a}_{b}" in MODEL_PAIRS), None)
            if pair:
                values[f"cw_{pair}"] += value
            else:
                values[f"cw_{inside[0]}"] += value
                values[f"cw_{inside[1]}"] += value
                folded += value
    if folded:
        progress(f"wiring capacitance: {folded * 1e15:.2f} fF between nets the model does not join, "
                 "taken to ground at both ends")
    return values


# ngspice

def simulate(name, body, folder, header):
    """Run a deck in folder; return {name: value} of its printed lines. Any error raises FitError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {header}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise FitError(f"ngspice failed on {deck}: {(errors or [f'exit {done.returncode}'])[0].strip()}")
    printed = {}
    for line in log.splitlines():
        match = SPICE_VALUE.match(line)
        if match:
            printed[match[1].lower()] = match[2]
    return printed


def printed_value(printed, name, deck):
    if name.lower() not in printed:
        raise FitError(f"{deck}: {name} was not printed")
    return parse_number(printed[name.lower()].split(",")[0], deck, 0)


def instance_line(name, nodes, model, params):
    return " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in params.items())])


# Hybrid-pi of one HBT unit

def hybrid_pi_y(freq, p):
    """Common-emitter Y of a hybrid-pi with rb, re, delayed gm and Ccs; shape (n, 2, 2)."""
    omega = 2 * np.pi * np.asarray(freq)
    y = np.zeros((len(omega), 4, 4), complex)

    # Nodes b, c, bi, ei
    def join(a, b, admittance):
        y[:, a, a] += admittance
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance

    join(0, 2, 1 / p["rb"])
    join(2, 3, p["gpi"] + 1j * omega * p["cpi"])
    join(2, 1, 1j * omega * p["cmu"])
    join(1, 3, p["go"])
    y[:, 3, 3] += 1 / p["re"]
    y[:, 1, 1] += 1j * omega * p["ccs"]
    gm = p["gm"] / (1 + 1j * omega * p["tau"])
    y[:, 1, 2] += gm
    y[:, 1, 3] -= gm
    y[:, 3, 2] -= gm
    y[:, 3, 3] += gm

    # Reduce to the ports b and c
    outer, inner = [0, 1], [2, 3]
    a = y[:, outer][:, :, outer]
    b = y[:, outer][:, :, inner]
    c = y[:, inner][:, :, outer]
    d = y[:, inner][:, :, inner]
    return a - b @ np.linalg.solve(d, c)


HYBRID_PI = ["gpi", "cpi", "cmu", "go", "rb", "re", "ccs", "tau"]


def fit_hybrid_pi(freq, y, gm):
    """Hybrid-pi values of a transistor of intrinsic transconductance gm from its common-emitter Y.

    gm comes from the collector current, because gm and re trade against each other in Y alone.
    """
    freq = np.asarray(freq, float)
    y = np.asarray(y, complex)
    if y.shape != (len(freq), 2, 2) or len(freq) < 5 or not np.all(np.isfinite(y)):
        raise FitError("hybrid-pi fit needs finite 2x2 Y at five frequencies or more")
    omega = 2 * np.pi * freq
    if not gm > 0:
        raise FitError(f"transconductance {gm:g} S is not positive")

    # Start from the low-frequency reading of each element
    cmu = max(-y[0, 0, 1].imag / omega[0], 1e-18)
    start = {"gm": gm, "gpi": max(y[0, 0, 0].real, gm / 1000), "cmu": cmu,
             "cpi": max(y[0, 0, 0].imag / omega[0] - cmu, cmu),
             "go": max(y[0, 1, 1].real, gm / 1e4), "ccs": max(y[0, 1, 1].imag / omega[0] - cmu, cmu / 10),
             "rb": 2.0 / gm, "re": 0.2 / gm, "tau": 0.1 / omega[-1]}
    scale = np.abs(y).mean(axis=0)

    def residual(logs):
        p = dict(zip(HYBRID_PI, np.exp(logs)), gm=gm)
        error = (hybrid_pi_y(freq, p) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    x0 = np.log([start[name] for name in HYBRID_PI])
    result = least_squares(residual, x0, bounds=(x0 - 15, x0 + 15), xtol=1e-12, ftol=1e-12, gtol=1e-12,
                           max_nfev=4000)
    fitted = dict(zip(HYBRID_PI, np.exp(result.x)), gm=gm)
    worst = np.abs(hybrid_pi_y(freq, fitted) - y).max() / np.abs(y).max()
    if not result.success or worst > 0.05:
        raise FitError(f"hybrid-pi fit misses the device's Y by {100 * worst:.1f}% of its largest entry")
    return fitted, worst


def fit_off_caps(freq, y):
    """Capacitances of an off transistor from its common-emitter Y at one frequency."""
    omega = 2 * np.pi * freq
    values = {"cmu": -y[0, 1].imag / omega, "cpi": (y[0, 0] + y[0, 1]).imag / omega,
              "ccs": (y[1, 1] + y[0, 1]).imag / omega}
    for name, value in values.items():
        if not value > 0:
            raise FitError(f"off transistor: {name} {value:g} F is not positive")
    return values


def tanh_describing(x):
    """Fundamental of tanh(x sin) over x, relative to its small-signal value."""
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    x = np.atleast_1d(np.asarray(x, float))
    out = np.tanh(np.outer(x, np.sin(phase))) @ np.sin(phase) * 2 / len(phase)
    return np.where(x > 1e-9, out / np.maximum(x, 1e-30), 1.0)


def fit_current_limit(amplitudes, currents, transconductance):
    """I_lim of i = I_lim tanh(gm v / I_lim) from the fundamental current at each drive amplitude."""
    amplitudes = np.asarray(amplitudes, float)
    currents = np.abs(np.asarray(currents))
    if len(amplitudes) < 3 or len(currents) != len(amplitudes) or not np.all(amplitudes > 0):
        raise FitError("current limit fit needs three positive drive levels or more")
    order = np.argsort(amplitudes)
    amplitudes, currents = amplitudes[order], currents[order]
    ratio = currents / amplitudes / (currents[0] / amplitudes[0])
    if not ratio[-1] < 0.99:
        raise FitError(f"fundamental compresses only to {ratio[-1]:.3f} at the largest drive")

    def residual(log_limit):
        return tanh_describing(transconductance * amplitudes / np.exp(log_limit[0])) \
            / tanh_describing(transconductance * amplitudes[:1] / np.exp(log_limit[0])) - ratio

    guess = transconductance * amplitudes[-1]
    result = least_squares(residual, [math.log(guess)], xtol=1e-12, ftol=1e-12)
    return float(np.exp(result.x[0])), float(np.abs(result.fun).max())


def fit_junction(volts, currents, kelvin):
    """Saturation current and ideality of a junction from two forward-biased points."""
    (v1, v2), (i1, i2) = volts, np.abs(currents)
    if not (i1 > 0 and i2 > 0 and v1 != v2):
        raise FitError("junction fit needs two distinct points of non-zero current")
    thermal = 1.380649e-23 * kelvin / 1.602176634e-19
    ideality = abs(v2 - v1) / (thermal * abs(math.log(i2 / i1)))
    saturation = i1 / math.exp(abs(v1) / (ideality * thermal))
    return saturation, ideality


def admittance_pair(y):
    """Conductance and capacitance of every pair and to ground of a 3x3 Y at FREQ."""
    omega = 2 * np.pi * FREQ
    y = (np.asarray(y) + np.asarray(y).T) / 2
    names = ["d", "g", "s"]
    values = {}
    for (a, b) in [(0, 1), (0, 2), (1, 2)]:
        key = {(0, 1): "dg", (0, 2): "ds", (1, 2): "gs"}[(a, b)]
        values[f"{key}_g"] = -y[a, b].real
        values[f"{key}_c"] = -y[a, b].imag / omega
    for a in range(3):
        values[f"{names[a]}0_g"] = y[a].sum().real
        values[f"{names[a]}0_c"] = y[a].sum().imag / omega
    return values


def split_pair(conductance, capacitance, form):
    """A pair's admittance at FREQ in the parts of the model's element.

    conducting: G and C in parallel, for a pair that conducts at DC.
    series: a lossy capacitance as series R and C, which blocks DC as the device does.
    parallel: C in parallel with a G held off DC, which keeps every pair of a device in this form
    exactly at its measured real part, so the device stays passive at every frequency.
    A pair with a negative C or G cannot be series R and C and takes the parallel form.
    """
    parts = {"g": 0.0, "c": 0.0, "ga": 0.0, "rs": 1.0, "cs": 0.0}
    if form == "conducting":
        parts.update(g=conductance, c=capacitance)
    elif form == "series" and capacitance > 0 and conductance >= 0:
        omega = 2 * np.pi * FREQ
        impedance = 1 / (conductance + 1j * omega * capacitance)
        parts.update(rs=max(impedance.real, 1e-3), cs=-1 / (omega * impedance.imag))
    elif form in ("series", "parallel"):
        parts.update(c=capacitance, ga=conductance)
    else:
        raise FitError(f"unknown element form {form}")
    return parts


def grounded_pairs(y):
    """Conductance and capacitance at FREQ from drain to vss, and from drain to gate and gate to vss
    where y holds the gate too, of a device whose source is vss."""
    omega = 2 * np.pi * FREQ
    y = np.atleast_2d(np.asarray(y))
    y = (y + y.T) / 2
    pairs = {"ds": (y[0].sum().real, y[0].sum().imag / omega)}
    if len(y) == 2:
        pairs["dg"] = (-y[0, 1].real, -y[0, 1].imag / omega)
        pairs["gs"] = (y[1].sum().real, y[1].sum().imag / omega)
    elif len(y) != 1:
        raise FitError(f"no pairs for a {len(y)}-port")
    return pairs


def channel_inductance(conductance, capacitance, channel):
    """Series inductance of a channel and the conductance beside it that give an on pair's admittance at FREQ.

    A positive capacitance stays in the pair, and the channel takes no inductance.
    """
    if not channel > 0:
        raise FitError(f"channel conductance {channel:g} S is not positive")
    if capacitance >= 0:
        return 0.0, conductance - channel
    omega = 2 * np.pi * FREQ

    # G / (1 + j x) with x = omega L G has the pair's susceptance where x / (1 + x^2) = ratio
    ratio = -omega * capacitance / channel
    if not ratio < 0.5:
        raise FitError(f"susceptance {omega * capacitance:g} S is too large for a channel of {channel:g} S")
    x = 2 * ratio / (1 + math.sqrt(1 - 4 * ratio**2))
    return x / (omega * channel), conductance - channel / (1 + x**2)


def pair_form(tag, pair, state):
    """Form of a device's terminal pair in its off or on state; a clamp is its drain-source pair.

    An off switch or leg keeps the parallel form for all of its pairs: its distributed gate gives
    the drain-source pair a negative conductance at 10 GHz, which is passive only beside the other
    pairs' conductances at the same frequency. On, its gate follows the signal, and a DC block
    there would pump the gate's mean with the drain's, so its lossy capacitances are series R and C.
    """
    if state not in ("off", "on"):
        raise FitError(f"unknown state {state}")
    if state == "on" and pair == "ds":
        return "conducting"
    if state == "off" and tag in SWITCHES:
        return "parallel"
    return "series"


# Three-terminal hv NMOS of the RF path: block, instance, the model's drain, gate and source nets,
# and the modes at which the device is off and on
SWITCHES = {"m_sw_a": ("bypass_switch", "XM_SW_A", "sw_drain", "sw_gate", "sw_source", "gain", "bypass"),
            "m_sw_b": ("bypass_switch", "XM_SW_B", "sw_drain", "sw_b_gate", "sw_source", "gain", "bypass"),
            "m_p1": ("atten_legs", "XM_P1", "leg1_top", "leg1_gate", "leg1_bottom", "gain", "atten"),
            "m_p2": ("atten_legs", "XM_P2", "leg2_top", "leg2_gate", "leg2_bottom", "gain", "atten")}
PAIRS = ["ds", "dg", "gs", "d0", "g0", "s0"]

# Junctions of the model, each the drain and source junctions of its devices together
JUNCTIONS = {"m_sw": ["m_sw_a", "m_sw_b"], "m_p1": ["m_p1"], "m_p2": ["m_p2"]}

# Clamps with the source at vss: block, instance, drain and gate nets, and the modes at which each is off
# and on. A clamp whose gate is a net of the model has pairs to it; the other gates are held by the driver.
CLAMPS = {"m_cb": ("cascode", "XM_CB", "base", "gain_en_b", "gain", "bypass"),
          "m_cc": ("cascode", "XM_CC", "coll", "gain_en_b", "gain", "bypass"),
          "m_pd": ("bias_mirror", "XM_PD", "vb", "gain_en_b", "gain", "bypass"),
          "m_clamp": ("bypass_switch", "XM_CLAMP", "sw_gate", "gain_en", "bypass", "gain"),
          "m_clamp_b": ("bypass_switch", "XM_CLAMP_B", "sw_b_gate", "switch_b_en_b", "bypass", "gain")}


# Devices as simulated

def device_units(corner, circuits, block, name, nets):
    """One schematic device as the corner simulates it, each instance with its pins named by the
    device's terminal that they join (d, g, s, b).

    In an extracted core the device is its fingers, found by the gate net and the two channel nets
    (nets, as the model names them). A finger drawn the other way round keeps its pins and junction
    areas, and its first pin joins the device's source. The fingers are simulated one by one, because
    the kit's RF model of one instance of many fingers does not give the admittance of the same
    fingers apart (off, M_SW_B's 11 fingers as one instance show five times their loss).
    """
    device = instance(circuits, block, name)
    if not corner.extracted:
        return [(["d", "g", "s", "b"], device[1], device[2])]
    drain, gate, source = (DRAWN_NETS.get(net, net) for net in nets)
    units = []
    for nodes, model, params in corner.cells().get("lna_core", {}).values():
        if model != device[1] or len(nodes) != 4 or nodes[1] != gate:
            continue
        if (nodes[0], nodes[2]) == (drain, source):
            units.append((["d", "g", "s", "b"], model, params))
        elif (nodes[0], nodes[2]) == (source, drain):
            units.append((["s", "g", "d", "b"], model, params))
    drawn = sum(spice_number(params.get("w", "0")) for _, _, params in units)
    width = spice_number(device[2]["w"])
    if abs(drawn / width - 1) > 0.01:
        raise FitError(f"{block}.{name}: the extracted core has {drawn * 1e6:.3f} um between {drain}, {gate} and "
                       f"{source} ({len(units)} found), against {width * 1e6:.3f} um drawn")
    return units


# Simulations

class Corner:
    def __init__(self, header, netlist, folder):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FitError(f"{path}: no such file")
        self.extracted = "xswitch_switch_gate" in self.netlist.read_text()
        self.circuits = None
        temperature = re.search(r"^\.temp\s+(\S+)", self.header.read_text(), re.M)
        if not temperature:
            raise FitError(f"{self.header}: no .temp line")
        self.kelvin = spice_number(temperature[1]) + 273.15
        self.thermal_volts = 1.380649e-23 * self.kelvin / 1.602176634e-19

    def cells(self):
        """Instances of the netlist as simulated, read once."""
        if self.circuits is None:
            self.circuits = read_subckts(self.netlist)
        return self.circuits

    def internal(self, block, net):
        """Probe name of a net inside lna_core, or inside one of its blocks, as the core's netlist spells it."""
        if block is None:
            return f"xdut.xcore.{net}"
        if self.extracted:
            return f"xdut.xcore.{block}_{net}"
        return f"xdut.xcore.{block}.{net}"


PORT_NETS = ["base", "vb", "e1", "emit", "mid", "coll", "cb2", "vcc_lna", "gain_en", "gain_en_b", "atten_en",
             "switch_b_en", "switch_b_en_b"]
INNER_NETS = {"sw_gate": ("xswitch", "switch_gate"), "sw_b_gate": ("xswitch", "switch_b_gate"),
              "bias_mid": (None, "bias_mid"),
              **{f"leg{leg}_{end}": ("xlegs", f"leg{leg}_{end}") for leg in (1, 2) for end in ("top", "gate", "bottom")}}
MODE_PINS = {"gain": ("0", "0"), "bypass": ("{vdd}", "0"), "atten": ("{vdd}", "{vdd}")}


def operating_point(corner, mode):
    """Node voltages and currents of the whole circuit on transistors in one mode."""
    bypass_level, atten_level = MODE_PINS[mode]
    nets = {net: f"v(xdut.{net})" for net in PORT_NETS}
    nets["sw_drain"] = "v(xdut.switch_drain)"
    nets["sw_source"] = "v(xdut.switch_source)"
    nets.update({net: f"v({corner.internal(*where)})" for net, where in INNER_NETS.items()})
    body = f"""
.include {corner.netlist}
.include {ROOT}/spice/bypass_lna.spice
.include {ROOT}/benches/fixture.spice
vvdd vdd 0 {{vdd}}
vv12 v12 0 {{v12}}
vref_rail ref_rail 0 {{vdd}}
vmode mode_src 0 dc {bypass_level}
vatten atten_src 0 dc {atten_level}
rsource rf_in 0 50
rload rf_out 0 50
.control
op
{chr(10).join(f'let {name} = {probe}' for name, probe in nets.items())}
let i_vdd = -i(vvdd)
let i_v12 = -i(vv12)
let i_ref = i(vmeas_iref)
let v_iref = v(iref)
let v_vdd = v(vdd)
print {' '.join(nets)} i_vdd i_v12 i_ref v_iref v_vdd
.endc
"""
    printed = simulate(f"op_{mode}", body, corner.folder, corner.header)
    names = [*nets, "i_vdd", "i_v12", "i_ref", "v_iref", "v_vdd"]
    point = {name: printed_value(printed, name, f"op_{mode}") for name in names}
    progress(f"{mode} mode: base {point['base']:.3f} V, mid {point['mid']:.3f} V, coll {point['coll']:.3f} V, "
             f"supply {point['i_vdd'] * 1e3:.3f} mA")
    return point


def hbt_y(corner, name, collector, base_volts, emitter, unit):
    """Common-emitter Y of one unit at its terminal voltages, and its DC currents."""
    nodes, model, params = unit
    line = lambda tag, c, b, e: instance_line(f"xq_{tag}", [c, b, e, "0"], model, params)
    body = f"""
{line('b', 'cb', 'bb', 'eb')}
{line('c', 'cc', 'bc', 'ec')}
vbb bb 0 dc {base_volts} ac 1
vcb cb 0 dc {collector}
veb eb 0 dc {emitter}
vbc bc 0 dc {base_volts}
vcc cc 0 dc {collector} ac 1
vec ec 0 dc {emitter}
.control
set wr_singlescale
set wr_vecnames
op
let ib = -i(vbb)
let ic = -i(vcb)
print ib ic
ac lin {len(Y_FREQS)} {Y_FREQS[0]} {Y_FREQS[-1]}
let y11r = real(-i(vbb))
let y11i = imag(-i(vbb))
let y21r = real(-i(vcb))
let y21i = imag(-i(vcb))
let y12r = real(-i(vbc))
let y12i = imag(-i(vbc))
let y22r = real(-i(vcc))
let y22i = imag(-i(vcc))
wrdata {name}.dat y11r y11i y21r y21i y12r y12i y22r y22i
.endc
"""
    printed = simulate(name, body, corner.folder, corner.header)
    freq, y = read_y(corner.folder / f"{name}.dat")
    return freq, y, printed_value(printed, "ib", name), printed_value(printed, "ic", name)


def read_y(path):
    columns = read_columns(str(path), ["frequency", "y11r", "y11i", "y21r", "y21i", "y12r", "y12i",
                                       "y22r", "y22i"], min_rows=2)
    y = np.empty((len(columns["frequency"]), 2, 2), complex)
    for row, col in [(1, 1), (2, 1), (1, 2), (2, 2)]:
        key = f"y{row}{col}"
        y[:, row - 1, col - 1] = columns[f"{key}r"] + 1j * columns[f"{key}i"]
    return columns["frequency"], y


def hbt_compression(corner, name, collector, base_volts, emitter_current, unit):
    """Fundamental collector current of one unit at each base drive, at fixed mean emitter current."""
    nodes, model, params = unit
    body = f"""
{instance_line('xq', ['c', 'b', 'e', '0'], model, params)}
vb b 0 dc {base_volts} sin({base_volts} 1m {FREQ})
vc c 0 dc {collector}
ie e 0 dc {emitter_current}
ce e 0 20p
.control
set wr_singlescale
set wr_vecnames
save i(vc) v(b)
foreach level {' '.join(f'{level:g}' for level in VBE_LEVELS)}
  alter @vb[sin] = [ {base_volts} $level {FREQ} ]
  tran 1p 6n 0 1p
  wrdata {name}_{{$level}}.dat i(vc) v(b)
  destroy tran1
end
rusage time traniter tranpoints
.endc
"""
    simulate(name, body, corner.folder, corner.header)
    currents = []
    for level in VBE_LEVELS:
        path = corner.folder / f"{name}_{level:g}.dat"
        columns = read_columns(str(path), ["time", "i(vc)"])
        current, _ = fundamental(columns["time"], columns["i(vc)"], FREQ, 4e-9, what=str(path))
        currents.append(abs(current))
    return VBE_LEVELS, currents


def mos_y(corner, name, units, volts, ports):
    """Y at FREQ between the listed terminals of hv NMOS side by side; the others stay at their DC voltage."""
    terminals = ["d", "g", "s"]
    lines, prints = [], []
    for drive in ports:
        names = {t: f"{t}_{drive}" for t in terminals}
        for number, (pins, model, params) in enumerate(units):
            lines.append(instance_line(f"xm_{drive}_{number}", [names[pin] for pin in pins[:3]] + ["0"], model,
                                       params))
        for t in terminals:
            ac = " ac 1" if t == drive else ""
            lines.append(f"v{t}_{drive} {names[t]} 0 dc {volts[t]}{ac}")
        for t in ports:
            prints += [f"let y_{t}{drive}_r = real(-i(v{t}_{drive}))", f"let y_{t}{drive}_i = imag(-i(v{t}_{drive}))"]
    keys = [f"y_{a}{b}_{part}" for a in ports for b in ports for part in "ri"]
    body = "\n".join(lines) + f"""
.control
ac lin 1 {FREQ} {FREQ}
{chr(10).join(prints)}
print {' '.join(keys)}
.endc
"""
    printed = simulate(name, body, corner.folder, corner.header)
    y = np.empty((len(ports), len(ports)), complex)
    for i, a in enumerate(ports):
        for j, b in enumerate(ports):
            y[i, j] = printed_value(printed, f"y_{a}{b}_r", name) + 1j * printed_value(printed, f"y_{a}{b}_i", name)
    return y


def mos_channel(corner, name, units, gate, source, step=0.4, vds=0.01):
    """Triode k and threshold of hv NMOS side by side from their drain-source conductance at two gate voltages."""
    gates = [gate, gate - step]
    lines = []
    for index, gate in enumerate(gates):
        for number, (pins, model, params) in enumerate(units):
            lines.append(instance_line(f"xm_{index}_{number}", [f"{pin}_{index}" for pin in pins[:3]] + ["0"],
                                       model, params))
        lines.append(f"vd_{index} d_{index} 0 dc {source + vds / 2}")
        lines.append(f"vs_{index} s_{index} 0 dc {source - vds / 2}")
        lines.append(f"vg_{index} g_{index} 0 dc {gate}")
    body = "\n".join(lines) + f"""
.control
op
{chr(10).join(f'let g_{index} = -i(vd_{index}) / {vds}' for index in range(2))}
print g_0 g_1
.endc
"""
    printed = simulate(name, body, corner.folder, corner.header)
    return triode_fit(gates, [printed_value(printed, f"g_{index}", name) for index in range(2)], source)


def triode_fit(gates, conductances, source):
    """k and threshold of g = 2 k (vg - vth - vs) from two gate voltages."""
    (g1, g2), (v1, v2) = conductances, gates
    if not (g1 > 0 and g2 > 0 and v1 != v2 and g1 != g2):
        raise FitError("channel fit needs two distinct positive conductances at two gate voltages")
    k = (g1 - g2) / (2 * (v1 - v2))
    threshold = v1 - source - g1 / (2 * k)
    if not k > 0:
        raise FitError(f"channel conductance falls as the gate rises (k {k:g})")
    return k, threshold


def mos_junction(corner, name, units):
    """Drain and source junction current of hv NMOS devices side by side at each forward bias."""
    lines, prints = [], []
    for index, volts in enumerate(JUNCTION_VOLTS):
        for number, (pins, model, params) in enumerate(units):
            lines.append(instance_line(f"xm_{index}_{number}", [f"j_{index}"] * 3 + ["0"], model, params))
        lines.append(f"vj_{index} j_{index} 0 dc {volts}")
        prints.append(f"let i_{index} = -i(vj_{index})")
    body = "\n".join(lines) + f"""
.control
op
{chr(10).join(prints)}
print {' '.join(f'i_{index}' for index in range(len(JUNCTION_VOLTS)))}
.endc
"""
    printed = simulate(name, body, corner.folder, corner.header)
    return [printed_value(printed, f"i_{index}", name) for index in range(len(JUNCTION_VOLTS))]


def driver_output(corner, name, point, mode, net):
    """Admittance at FREQ into one output of mode_driver as simulated, with its pins at a mode's levels."""
    bypass_level, atten_level = MODE_PINS[mode]
    body = f"""
.include {corner.netlist}
xdriver bypass atten vdd vcc_lna gain_en gain_en_b bias_en atten_en switch_b_en switch_b_en_b 0 mode_driver
vvdd vdd 0 {{vdd}}
vbypass bypass 0 dc {bypass_level}
vatten atten 0 dc {atten_level}
vvcc vcc_lna 0 dc {point['vcc_lna']}
vout {net} 0 dc {point[net]} ac 1
.control
ac lin 1 {FREQ} {FREQ}
let y_r = real(-i(vout))
let y_i = imag(-i(vout))
print y_r y_i
.endc
"""
    printed = simulate(name, body, corner.folder, corner.header)
    return printed_value(printed, "y_r", name) + 1j * printed_value(printed, "y_i", name)


def passives(corner, circuits, names):
    """Capacitance at FREQ of each cap_cmim and DC resistance of each resistor, by instance."""
    lines, resistors, capacitors = [], [], []
    for key, (subckt, name) in names.items():
        nodes, model, params = instance(circuits, subckt, name)
        if model == "cap_cmim":
            lines.append(instance_line(f"x{key}", [f"a_{key}", "0"], model, params))
            lines.append(f"v{key} a_{key} 0 dc 0 ac 1")
            capacitors.append(f"let {key} = imag(-i(v{key})) / {2 * math.pi * FREQ}")
        elif model in ("rppd", "rhigh", "rsil"):
            lines.append(instance_line(f"x{key}", [f"a_{key}", "0", "0"], model, params))
            lines.append(f"v{key} a_{key} 0 dc 0.1")
            resistors.append(f"let {key} = 0.1 / -i(v{key})")
        else:
            raise FitError(f"{subckt}.{name}: {model} is not a kit capacitor or resistor")
    names_of = lambda group: " ".join(line.split()[1] for line in group)
    body = "\n".join(lines) + f"""
.control
op
{chr(10).join(resistors)}
print {names_of(resistors)}
ac lin 1 {FREQ} {FREQ}
{chr(10).join(capacitors)}
print {names_of(capacitors)}
.endc
"""
    printed = simulate("passives", body, corner.folder, corner.header)
    return {key: printed_value(printed, key, "passives") for key in names}


# The model's elements, from the schematic's instance names
CAPACITORS = {"c_in": ("cascode", "XC_in"), "c_out": ("cascode", "XC_out"), "c_f": ("cascode", "XC_F"),
              "c_e_1": ("cascode", "XC_E_1"), "c_e_2": ("cascode", "XC_E_2"), "c_b2": ("cascode", "XC_B2"),
              "c_b2b": ("cascode", "XC_B2B"), "c_vcc_1": ("cascode", "XC_VCC_1"),
              "c_vcc_2": ("cascode", "XC_VCC_2"), "c_vcc_3": ("cascode", "XC_VCC_3"),
              "c_vcc_4": ("cascode", "XC_VCC_4"), "c_vb_1": ("bias_mirror", "XC_VB_1"),
              "c_vb_2": ("bias_mirror", "XC_VB_2"), "c_s1": ("bypass_switch", "XC_S1"),
              "c_s2": ("bypass_switch", "XC_S2"), "c_mid": ("bypass_switch", "XC_MID"),
              "c_p1": ("atten_legs", "XC_P1"), "c_q1": ("atten_legs", "XC_Q1"),
              "c_p2": ("atten_legs", "XC_P2"), "c_q2": ("atten_legs", "XC_Q2")}
RESISTORS = {"r_f": ("cascode", "XR_F"), "r_e1": ("cascode", "XR_E1"), "r_o": ("cascode", "XR_O"),
             "r_bleed": ("cascode", "XR_BLEED"), "r_b2t": ("cascode", "XR_B2T"),
             "r_b2b": ("cascode", "XR_B2B"), "r_g": ("bypass_switch", "XR_G"),
             "r_bias_d": ("bypass_switch", "XR_BIAS_D"), "r_bias_s": ("bypass_switch", "XR_BIAS_S"),
             "r_div_top": ("bypass_switch", "XR_DIV_TOP"), "r_div_bot": ("bypass_switch", "XR_DIV_BOT"),
             "r_g_b": ("bypass_switch", "XR_G_B"), "r_eb": ("bias_mirror", "XR_EB_1"),
             "r_pb1": ("atten_legs", "XR_PB1"), "r_qb1": ("atten_legs", "XR_QB1"), "r_pg1": ("atten_legs", "XR_PG1"),
             "r_pb2": ("atten_legs", "XR_PB2"), "r_qb2": ("atten_legs", "XR_QB2"), "r_pg2": ("atten_legs", "XR_PG2")}
COILS = {"l_b": ("xlb", "r_lb"), "l_e": ("xle", "r_le"), "l_o": ("xlo", "r_lo"), "l_s": ("xls", "r_ls"),
         "l_in": ("xlin", "r_lin"), "l_out": ("xlout", "r_lout")}


def fit_corner(corner, schematic):
    circuits = read_subckts(schematic)
    values = {}

    # Operating point of the whole circuit in each mode
    points = {mode: operating_point(corner, mode) for mode in MODE_PINS}
    gain_point, bypass_point = points["gain"], points["bypass"]

    # Passives and coils
    measured = passives(corner, circuits, {**CAPACITORS, **RESISTORS})
    values.update({key: measured[key] for key in ["c_in", "c_out", "c_f", "c_b2", "c_b2b", "c_s1", "c_s2",
                                                   "c_mid", "c_p1", "c_q1", "c_p2", "c_q2", *RESISTORS]
                   if key != "r_eb"})
    values["c_e"] = measured["c_e_1"] + measured["c_e_2"]
    values["c_vcc"] = sum(measured[f"c_vcc_{k}"] for k in range(1, 5))
    values["c_vb"] = measured["c_vb_1"] + measured["c_vb_2"]
    coils = read_coils(ROOT / "spice" / "coil.spice")
    for key, (name, resistance) in COILS.items():
        if name not in coils:
            raise FitError(f"no coil {name} in lna_coils")
        values[key], values[resistance] = coils[name]

    # Mirror output at vb and the supply header, from the operating point
    mirror_units = count_units(circuits, "bias_mirror", "XQB")
    emitter_stripes = count_units(circuits, "bias_mirror", "XR_EB_")
    unit_current = gain_point["i_ref"] / mirror_units
    values["r_vb"] = (corner.thermal_volts / unit_current + emitter_stripes * measured["r_eb"]) / mirror_units
    divider = values["r_b2t"] + values["r_b2b"]
    values["r_header"] = max((gain_point["v_vdd"] - gain_point["vcc_lna"]) / gain_point["i_vdd"], 1e-3)
    values["i_vdd_gain"] = gain_point["i_vdd"] - gain_point["vcc_lna"] / divider
    values["i_vdd_bypass"] = bypass_point["i_vdd"]
    values["i_vdd_atten"] = points["atten"]["i_vdd"]
    values["g_iref_gain"] = gain_point["i_ref"] / gain_point["v_iref"]
    values["g_iref_bypass"] = max(bypass_point["i_ref"] / max(bypass_point["v_iref"], 1e-3), 1e-12)

    # Q1 and Q2, one unit at each bias, scaled by the unit count
    transistors = {"q1": ("XQ1_", "base", "e1", "mid"), "q2": ("XQ2_", "cb2", "mid", "coll")}
    for tag, (prefix, base, emitter, collector) in transistors.items():
        units = count_units(circuits, "cascode", prefix)
        unit = instance(circuits, "cascode", f"{prefix}1")
        p = gain_point
        freq, y, ib, ic = hbt_y(corner, f"{tag}_gain", p[collector], p[base], p[emitter], unit)
        fitted, worst = fit_hybrid_pi(freq, y, abs(ic) / corner.thermal_volts)
        progress(f"{tag} unit at {ic * 1e3:.3f} mA: gm {fitted['gm'] * 1e3:.2f} mS, "
                 f"cpi {fitted['cpi'] * 1e15:.1f} fF, cmu {fitted['cmu'] * 1e15:.2f} fF, "
                 f"rb {fitted['rb']:.1f} ohm, re {fitted['re']:.2f} ohm, fit within {100 * worst:.2f}%")
        amplitudes, currents = hbt_compression(corner, f"{tag}_compression", p[collector], p[base],
                                               ib + ic, unit)
        limit, miss = fit_current_limit(amplitudes, currents, abs(y[np.argmin(abs(freq - FREQ)), 1, 0]))
        progress(f"{tag} unit current limit {limit * 1e3:.3f} mA (tanh fit within {miss:.3f})")
        q = bypass_point
        freq_off, y_off, _, _ = hbt_y(corner, f"{tag}_bypass", q[collector], q[base], q[emitter], unit)
        off = fit_off_caps(FREQ, y_off[np.argmin(abs(freq_off - FREQ))])
        for name in ["gm", "gpi", "cpi", "cmu", "go", "ccs"]:
            values[f"{tag}_{name}"] = fitted[name] * units
        values[f"{tag}_rb"] = fitted["rb"] / units
        values[f"{tag}_re"] = fitted["re"] / units
        values[f"{tag}_tau"] = fitted["tau"]
        values[f"{tag}_ilim"] = limit * units
        values[f"{tag}_ib"] = abs(ib) * units
        values[f"{tag}_ic"] = abs(ic) * units
        for name in ["cpi", "cmu", "ccs"]:
            values[f"{tag}_{name}_off"] = off[name] * units

    # Switch fingers and legs off and on, each as a three-terminal admittance
    for tag, (block, name, drain, gate, source, off_mode, on_mode) in SWITCHES.items():
        units = device_units(corner, circuits, block, name, [drain, gate, source])
        check_gate(tag, points[off_mode][gate], points[on_mode][gate])
        for state, mode in [("off", off_mode), ("on", on_mode)]:
            p = points[mode]
            volts = {"d": p[drain], "g": p[gate], "s": p[source]}
            pairs = admittance_pair(mos_y(corner, f"{tag}_{state}", units, volts, ["d", "g", "s"]))
            for pair in PAIRS:
                parts = split_pair(pairs[f"{pair}_g"], pairs[f"{pair}_c"], pair_form(tag, pair, state))
                values.update({f"{tag}_{pair}_{part}_{state}": value for part, value in parts.items()})

        # Channel at DC, and the rest of the on admittance at 10 GHz
        p = points[on_mode]
        on = values[f"{tag}_ds_g_on"]
        k, threshold = mos_channel(corner, f"{tag}_channel", units, p[gate], p[source])
        channel = 2 * k * (p[gate] - threshold - p[source])
        inductance, rest = channel_inductance(on, values[f"{tag}_ds_c_on"], channel)
        values[f"{tag}_k"] = k
        values[f"{tag}_vth"] = threshold
        values[f"{tag}_l"] = inductance
        values[f"{tag}_ds_g_on"] = rest
        if inductance:
            values[f"{tag}_ds_c_on"] = 0.0
        progress(f"{tag} on {1 / on:.2f} ohm at 10 GHz, channel {1 / channel:.2f} ohm at DC "
                 f"(k {k * 1e3:.3f} mA/V2, threshold {threshold:.3f} V)")

    # Junctions of the two switch devices together, and of each leg
    for tag, devices in JUNCTIONS.items():
        units = [unit for device in devices
                 for unit in device_units(corner, circuits, *SWITCHES[device][:2], SWITCHES[device][2:5])]
        currents = mos_junction(corner, f"{tag}_junction", units)
        saturation, ideality = fit_junction(JUNCTION_VOLTS, currents, corner.kelvin)
        values[f"{tag}_js"] = saturation / 2
        values[f"{tag}_jn"] = ideality

    # Clamps from drain to vss, and to their gate where the model has it
    for tag, (block, name, drain, gate, off_mode, on_mode) in CLAMPS.items():
        units = device_units(corner, circuits, block, name, [drain, gate, "vss"])
        check_gate(tag, points[off_mode][gate], points[on_mode][gate])
        ports = ["d", "g"] if gate in MODEL_NETS else ["d"]
        for state, mode in [("off", off_mode), ("on", on_mode)]:
            p = points[mode]
            volts = {"d": p[drain], "g": p[gate], "s": 0.0}
            pairs = grounded_pairs(mos_y(corner, f"{tag}_{state}", units, volts, ports))
            for pair, (conductance, capacitance) in pairs.items():
                parts = split_pair(conductance, capacitance, pair_form(tag, pair, state))
                values.update({f"{tag}_{pair}_{part}_{state}": value for part, value in parts.items()})

    # mode_driver's output at gain_en_b
    for mode in ["gain", "bypass"]:
        y = driver_output(corner, f"driver_{mode}", points[mode], mode, "gain_en_b")
        if not y.real > 0:
            raise FitError(f"mode_driver's gain_en_b in {mode} mode has a conductance of {y.real:g} S")
        values[f"g_gain_en_b_{mode}"] = y.real
        values[f"c_gain_en_b_{mode}"] = y.imag / (2 * np.pi * FREQ)
        progress(f"gain_en_b in {mode} mode: {1 / y.real:.1f} ohm and {values[f'c_gain_en_b_{mode}'] * 1e15:.1f} fF "
                 "from mode_driver")

    # Wiring capacitance of the core as simulated
    values.update(wiring_caps(corner.netlist))
    return values


def check_gate(tag, off_volts, on_volts):
    """A device's gate must sit near vss where the table says off and well above it where it says on."""
    if not (off_volts < 0.3 and on_volts > off_volts + 1.0):
        raise FitError(f"{tag}: gate at {off_volts:.3f} V off and {on_volts:.3f} V on, "
                       "which does not match its modes")


def write_model(values, path, name="lna_model"):
    lines = [f".model {name} bypass_lna_model"]
    lines += [f"+ {key}={value:.8g}" for key, value in sorted(values.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = Parser(description="Behavioural model parameters from block simulations at one corner.")
    parser.add_argument("--header", required=True, help="models, temperature and parameters of the corner")
    parser.add_argument("--netlist", required=True, help="cells as simulated (lna_core drawn or schematic)")
    parser.add_argument("--schematic", default=str(ROOT / "build" / "xschem" / "lna_core.spice"),
                        help="schematic netlist of lna_core with its blocks")
    parser.add_argument("--folder", required=True, help="folder for the block simulations")
    parser.add_argument("--out", required=True, help="model card to write")
    args = parser.parse_args()
    corner = Corner(args.header, args.netlist, args.folder)
    values = fit_corner(corner, args.schematic)
    for key, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"{key} is not finite")
    write_model(values, args.out)
    progress(f"wrote {len(values)} parameters to {args.out}")


if __name__ == "__main__":
    run(main)
