# Model fit from block simulations

import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "analysis"))

import fit  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# One npn13G2 unit near its operating point, as a known device
UNIT = {"gm": 0.0375, "gpi": 6.4e-5, "cpi": 15e-15, "cmu": 1.9e-15, "go": 8e-6, "rb": 48.0, "re": 37.0,
        "ccs": 0.55e-15, "tau": 0.2e-12}


def test_hybrid_pi_comes_back():
    y = fit.hybrid_pi_y(fit.Y_FREQS, UNIT)
    fitted, worst = fit.fit_hybrid_pi(fit.Y_FREQS, y, UNIT["gm"])
    print(f"fitted {fitted}, worst {worst:.2e}")
    assert worst < 1e-4
    for name in ["gpi", "cpi", "cmu", "rb", "re", "ccs"]:
        assert fitted[name] == pytest.approx(UNIT[name], rel=0.02), name
    assert fitted["tau"] == pytest.approx(UNIT["tau"], rel=0.1)


def test_hybrid_pi_rejects_garbled_y():
    y = fit.hybrid_pi_y(fit.Y_FREQS, UNIT)
    y[3, 1, 0] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_hybrid_pi(fit.Y_FREQS, y, UNIT["gm"])
    with pytest.raises(fit.FitError):
        fit.fit_hybrid_pi(fit.Y_FREQS[:3], fit.hybrid_pi_y(fit.Y_FREQS[:3], UNIT), UNIT["gm"])
    with pytest.raises(fit.FitError):
        fit.fit_hybrid_pi(fit.Y_FREQS, fit.hybrid_pi_y(fit.Y_FREQS, UNIT), -UNIT["gm"])


def test_off_caps_come_back():
    omega = 2 * math.pi * fit.FREQ
    cpi, cmu, ccs = 19e-15, 1.9e-15, 1.5e-15
    y = 1j * omega * np.array([[cpi + cmu, -cmu], [-cmu, cmu + ccs]])
    values = fit.fit_off_caps(fit.FREQ, y)
    assert values["cpi"] == pytest.approx(cpi, rel=1e-9)
    assert values["cmu"] == pytest.approx(cmu, rel=1e-9)
    assert values["ccs"] == pytest.approx(ccs, rel=1e-9)

    # A sign slip in the reading gives a negative capacitance, which must fail
    with pytest.raises(fit.FitError):
        fit.fit_off_caps(fit.FREQ, -y)


def tanh_currents(limit, transconductance, amplitudes):
    return [limit * float(fit.tanh_describing(transconductance * a / limit)[0]) * transconductance * a / limit
            for a in amplitudes]


@pytest.mark.parametrize("reverse", [False, True])
def test_current_limit_comes_back_in_either_order(reverse):
    amplitudes = list(fit.VBE_LEVELS)
    currents = tanh_currents(1.6e-3, 0.0156, amplitudes)
    if reverse:
        amplitudes, currents = amplitudes[::-1], currents[::-1]
    limit, miss = fit.fit_current_limit(amplitudes, currents, 0.0156)
    print(f"limit {limit:.4e} A, miss {miss:.2e}")
    assert limit == pytest.approx(1.6e-3, rel=0.01)


def test_current_limit_needs_compression():
    amplitudes = fit.VBE_LEVELS
    with pytest.raises(fit.FitError):
        fit.fit_current_limit(amplitudes, [0.0156 * a for a in amplitudes], 0.0156)
    with pytest.raises(fit.FitError):
        fit.fit_current_limit(amplitudes[:2], [0.0156 * a for a in amplitudes[:2]], 0.0156)


@pytest.mark.parametrize("reverse", [False, True])
def test_junction_comes_back_in_either_order(reverse):
    kelvin = 358.15
    thermal = 1.380649e-23 * kelvin / 1.602176634e-19
    saturation, ideality = 8e-18, 1.03
    volts = [-0.55, -0.65]
    currents = [-saturation * math.exp(-v / (ideality * thermal)) for v in volts]
    if reverse:
        volts, currents = volts[::-1], currents[::-1]
    found_saturation, found_ideality = fit.fit_junction(volts, currents, kelvin)
    assert found_saturation == pytest.approx(saturation, rel=1e-6)
    assert found_ideality == pytest.approx(ideality, rel=1e-6)


def test_junction_needs_current():
    with pytest.raises(fit.FitError):
        fit.fit_junction([-0.55, -0.65], [0.0, 1e-7], 300.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_triode_comes_back_in_either_order(reverse):
    k, threshold, source = 0.0225, 0.68, 0.6
    gates = [2.4, 2.0]
    conductances = [2 * k * (gate - threshold - source) for gate in gates]
    if reverse:
        gates, conductances = gates[::-1], conductances[::-1]
    found_k, found_threshold = fit.triode_fit(gates, conductances, source)
    assert found_k == pytest.approx(k, rel=1e-9)
    assert found_threshold == pytest.approx(threshold, rel=1e-9)


def test_triode_rejects_a_falling_conductance():
    with pytest.raises(fit.FitError):
        fit.triode_fit([2.4, 2.0], [0.03, 0.05], 0.6)


def test_pairs_of_a_known_network():
    # Drain-gate 100 fF with 2 mS loss, gate-source 90 fF, drain-source 50 mS, drain to ground 8 fF
    omega = 2 * math.pi * fit.FREQ
    dg = 2e-3 + 1j * omega * 100e-15
    gs = 1j * omega * 90e-15
    ds = 0.05
    d0 = 1j * omega * 8e-15
    y = np.array([[dg + ds + d0, -dg, -ds], [-dg, dg + gs, -gs], [-ds, -gs, gs + ds]])
    values = fit.admittance_pair(y)
    assert values["dg_g"] == pytest.approx(2e-3, rel=1e-9)
    assert values["dg_c"] == pytest.approx(100e-15, rel=1e-9)
    assert values["gs_c"] == pytest.approx(90e-15, rel=1e-9)
    assert values["ds_g"] == pytest.approx(0.05, rel=1e-9)
    assert values["d0_c"] == pytest.approx(8e-15, rel=1e-9)
    assert abs(values["s0_c"]) < 1e-21

    # Each part of the element keeps the pair's admittance at 10 GHz
    for conductance, capacitance, form in [(2e-3, 100e-15, "series"), (0.05, -3e-15, "conducting"),
                                           (-4.5e-4, 3.7e-15, "series"), (1e-3, -3.7e-15, "series"),
                                           (2e-3, 100e-15, "parallel"), (-4.5e-4, 3.7e-15, "parallel")]:
        parts = fit.split_pair(conductance, capacitance, form)
        admittance = parts["g"] + parts["ga"] + 1j * omega * parts["c"]
        if parts["cs"]:
            admittance += 1 / (parts["rs"] + 1 / (1j * omega * parts["cs"]))
        assert admittance == pytest.approx(conductance + 1j * omega * capacitance, rel=1e-9)
        assert parts["g"] == (conductance if form == "conducting" else 0.0)
    assert fit.split_pair(2e-3, 100e-15, "series")["cs"] > 0
    assert fit.split_pair(2e-3, 100e-15, "parallel")["cs"] == 0
    with pytest.raises(fit.FitError):
        fit.split_pair(2e-3, 100e-15, "sideways")


def test_pair_forms_of_switches_legs_and_clamps():
    assert fit.pair_form("m_sw_a", "ds", "off") == "parallel"
    assert fit.pair_form("m_sw_b", "dg", "on") == "series"
    assert fit.pair_form("m_sw_b", "ds", "on") == "conducting"
    assert fit.pair_form("m_p1", "gs", "off") == "parallel"
    assert fit.pair_form("m_p2", "ds", "on") == "conducting"
    assert fit.pair_form("m_cc", "ds", "on") == "conducting"
    assert fit.pair_form("m_cc", "dg", "off") == "series"
    assert fit.pair_form("m_clamp_b", "ds", "off") == "series"
    with pytest.raises(fit.FitError):
        fit.pair_form("m_sw_a", "ds", "bypass")


def test_grounded_pairs_of_a_known_clamp():
    # Drain to vss 40 mS and 30 fF, drain to gate 70 fF with 0.3 mS, gate to vss 260 fF
    omega = 2 * math.pi * fit.FREQ
    ds = 0.04 + 1j * omega * 30e-15
    dg = 3e-4 + 1j * omega * 70e-15
    gs = 1j * omega * 260e-15
    pairs = fit.grounded_pairs(np.array([[ds + dg, -dg], [-dg, dg + gs]]))
    assert pairs["ds"] == pytest.approx((0.04, 30e-15), rel=1e-9)
    assert pairs["dg"] == pytest.approx((3e-4, 70e-15), rel=1e-9)
    assert pairs["gs"][0] == pytest.approx(0.0, abs=1e-12)
    assert pairs["gs"][1] == pytest.approx(260e-15, rel=1e-9)
    assert set(fit.grounded_pairs(np.array([[ds]]))) == {"ds"}
    with pytest.raises(fit.FitError):
        fit.grounded_pairs(np.eye(3))


@pytest.mark.parametrize("inductance, rest", [(20e-12, 1e-3), (60e-12, -2e-4)])
def test_channel_inductance_comes_back(inductance, rest):
    # A channel of 40 mS behind its inductance, with a conductance beside it
    omega = 2 * math.pi * fit.FREQ
    admittance = rest + 1 / (1 / 0.04 + 1j * omega * inductance)
    found, beside = fit.channel_inductance(admittance.real, admittance.imag / omega, 0.04)
    print(f"inductance {found:.4e} H, beside {beside:.4e} S")
    assert found == pytest.approx(inductance, rel=1e-9)
    assert beside == pytest.approx(rest, rel=1e-9)


def test_channel_inductance_keeps_a_positive_capacitance():
    assert fit.channel_inductance(0.05, 3e-15, 0.04) == pytest.approx((0.0, 0.01))
    with pytest.raises(fit.FitError, match="too large"):
        fit.channel_inductance(0.05, -2e-12, 0.04)
    with pytest.raises(fit.FitError):
        fit.channel_inductance(0.05, -3e-15, 0.0)


def test_wiring_caps_of_a_core():
    values = fit.wiring_caps(CASES / "wiring_core.spice")
    assert values["cw_base"] == pytest.approx(30e-15 + 0.5e-15)
    assert values["cw_base_gain_en_b"] == pytest.approx(4e-15)
    assert values["cw_coll_rf_out"] == pytest.approx(1.5e-15)
    assert values["cw_base_rf_in"] == pytest.approx(1.1e-15)
    assert values["cw_sw_drain_sw_source"] == pytest.approx(7e-15)
    assert values["cw_rf_in"] == pytest.approx(2e-15)

    # A pair that the model does not join goes to ground at both ends
    assert values["cw_emit"] == pytest.approx(0.2e-15 + 20e-15)
    assert values["cw_vb"] == pytest.approx(0.2e-15 + 0.4e-15)


def test_wiring_caps_of_the_legs_and_the_split_switch():
    values = fit.wiring_caps(CASES / "switch_fingers.spice")
    assert values["cw_rf_in_leg1_top"] == pytest.approx(3.5e-15)
    assert values["cw_leg1_top_leg1_bottom"] == pytest.approx(2e-15)
    assert values["cw_coll_gain_en_b"] == pytest.approx(7e-15)

    # atten_en is driven, so its share goes to ground
    assert values["cw_sw_b_gate"] == pytest.approx(1e-15)
    assert values["cw_leg1_top"] == 0


def test_wiring_caps_reject_an_unknown_net(tmp_path):
    text = (CASES / "wiring_core.spice").read_text().replace("gain_en_b", "mystery_net")
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(fit.FitError, match="mystery_net"):
        fit.wiring_caps(path)
    with pytest.raises(fit.FitError):
        fit.wiring_caps(tmp_path / "missing.spice")
    path.write_text(text.replace("lna_core", "other_core"))
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.wiring_caps(path)


def test_coils_of_the_project():
    coils = fit.read_coils(ROOT / "spice" / "coil.spice")
    inductance, resistance = coils["xlb"]
    assert inductance == pytest.approx(1.128e-9)
    assert resistance == pytest.approx(2 * math.pi * 10e9 * 1.128e-9 / 10)
    assert set(coils) == {"xlb", "xle", "xlo", "xls", "xlin", "xlout"}


def test_coils_take_the_drawn_value_under_a_scale(tmp_path):
    text = """.subckt coil p n l=1n q=10 f0=10e9 scale=1
.ends coil
.subckt lna_coils base vb emit coll vcc_lna sw_out rf_out rf_in vss
+ scale_b=1
xlb base vb coil l=2n scale={scale_b}
xle emit vss coil l=0.5n q=5
.ends lna_coils
"""
    path = tmp_path / "coil.spice"
    path.write_text(text)
    coils = fit.read_coils(path)
    assert coils["xlb"][0] == pytest.approx(2e-9)
    assert coils["xlb"][1] == pytest.approx(2 * math.pi * 10e9 * 2e-9 / 10)
    assert coils["xle"][1] == pytest.approx(2 * math.pi * 10e9 * 0.5e-9 / 5)
    assert set(coils) == {"xlb", "xle"}


def test_coils_reject_a_garbled_line(tmp_path):
    text = (ROOT / "spice" / "coil.spice").read_text().replace("xle emit vss coil l=0.193n", "xle emit vss l=0.193n")
    path = tmp_path / "coil.spice"
    path.write_text(text)
    with pytest.raises(fit.FitError, match="unexpected line"):
        fit.read_coils(path)
    with pytest.raises(fit.FitError):
        fit.spice_number("1.2x3")


def test_schematic_instances():
    circuits = fit.read_subckts(CASES / "wiring_core.spice")
    nodes, model, params = fit.instance(circuits, "lna_core", "XC_in")
    assert nodes == ["rf_in", "base"] and model == "cap_cmim" and params["w"] == "12.18u"
    with pytest.raises(fit.FitError):
        fit.instance(circuits, "lna_core", "XC_missing")
    with pytest.raises(fit.FitError):
        fit.read_subckts(CASES / "no_such_file.spice")


def test_y_file_must_be_whole(write_wrdata):
    names = ["frequency", "y11r", "y11i", "y21r", "y21i", "y12r", "y12i", "y22r", "y22i"]
    columns = [np.array([1e9, 2e9])] + [np.array([1.0, 2.0]) * (k + 1) for k in range(8)]
    frequency, y = fit.read_y(write_wrdata("y.dat", names, columns))
    assert y[1, 1, 0] == pytest.approx(6.0 + 8.0j)
    assert y[0, 0, 1] == pytest.approx(5.0 + 6.0j)
    with pytest.raises(MeasurementError):
        fit.read_y(write_wrdata("short.dat", names[:-1], columns[:-1]))


class ExtractedCorner:
    """A corner whose netlist is the cut-down extracted core of the test cases."""
    extracted = True

    def __init__(self, path):
        self.path = path

    def cells(self):
        return fit.read_subckts(self.path)


def test_fingers_of_the_split_switch_and_a_leg():
    corner = ExtractedCorner(CASES / "switch_fingers.spice")
    circuits = fit.read_subckts(CASES / "switch_schematic.spice")
    units = fit.device_units(corner, circuits, "bypass_switch", "XM_SW_A", ["sw_drain", "sw_gate", "sw_source"])
    assert len(units) == 3

    # A finger drawn the other way round joins its first pin and its drain area to the switch's source
    pins = {params["as"]: pins for pins, _, params in units}
    assert pins == {"2.17p": ["d", "g", "s", "b"], "3.88p": ["s", "g", "d", "b"]}
    units = fit.device_units(corner, circuits, "atten_legs", "XM_P1", ["leg1_top", "leg1_gate", "leg1_bottom"])
    assert [pins for pins, _, _ in units] == [["s", "g", "d", "b"]]
    assert units[0][2]["ad"] == "1.9p"
    units = fit.device_units(corner, circuits, "bypass_switch", "XM_CLAMP", ["sw_gate", "gain_en", "vss"])
    assert sorted(pins[0] for pins, _, _ in units) == ["d", "s"]


def test_fingers_must_add_up_to_the_drawn_width():
    corner = ExtractedCorner(CASES / "switch_fingers.spice")
    circuits = fit.read_subckts(CASES / "switch_schematic.spice")
    with pytest.raises(fit.FitError, match="1 found"):
        fit.device_units(corner, circuits, "bypass_switch", "XM_SW_B", ["sw_drain", "sw_b_gate", "sw_source"])
    with pytest.raises(fit.FitError, match="0 found"):
        fit.device_units(corner, circuits, "bypass_switch", "XM_SW_A", ["sw_drain", "sw_b_gate", "sw_gate"])


def test_schematic_device_stands_alone():
    corner = ExtractedCorner(CASES / "switch_fingers.spice")
    corner.extracted = False
    circuits = fit.read_subckts(CASES / "switch_schematic.spice")
    units = fit.device_units(corner, circuits, "bypass_switch", "XM_SW_B", ["sw_drain", "sw_b_gate", "sw_source"])
    assert len(units) == 1 and units[0][0] == ["d", "g", "s", "b"] and units[0][2]["ng"] == "11"


def test_gates_must_match_their_modes():
    fit.check_gate("m_p1", 0.0, 2.28)
    with pytest.raises(fit.FitError, match="m_p1"):
        fit.check_gate("m_p1", 2.28, 0.0)
    with pytest.raises(fit.FitError):
        fit.check_gate("m_sw_b", 0.0, 0.6)
