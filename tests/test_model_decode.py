# Model mode decode

import re
import subprocess

import pytest

from conftest import ROOT

# Gate levels over vdd of M_SW_A, M_SW_B and both legs, and gain_en_b's, for each pin state
DECODE = [("gain", 0, 0, [0, 0, 0, 0, 0]),
          ("gain with atten high", 0, 1, [0, 0, 0, 0, 0]),
          ("bypass", 1, 0, [1, 1, 0, 0, 1]),
          ("attenuated range", 1, 1, [1, 0, 1, 1, 1])]
PROBES = ["sw_gate", "sw_b_gate", "leg1_gate", "leg2_gate", "gain_en_b"]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "bypass_lna.va"), "-o", str(folder / "model.osdi")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "model.osdi"


def gate_levels(compiled, folder, vdd, bypass, atten):
    """DC gate voltages of the model with its pins held at the given levels."""
    deck = folder / "decode.sp"
    deck.write_text(f"""* Decode
.model lna_model bypass_lna_model
ndut rf_in rf_out bypass atten iref vdd v12 0 lna_model
vvdd vdd 0 {vdd}
vv12 v12 0 {vdd / 2}
vbypass bypass 0 {bypass}
vatten atten 0 {atten}
riref iref 0 10k
rin rf_in 0 50
rout rf_out 0 50
.control
pre_osdi {compiled}
op
print {' '.join(f'v(ndut#{probe})' for probe in PROBES)}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    levels = {match[1]: float(match[2]) for match in re.finditer(r"^v\(ndut#(\w+)\) = (\S+)$", log, re.M)}
    assert set(levels) == set(PROBES), log
    return [levels[probe] for probe in PROBES]


@pytest.mark.parametrize("name, bypass, atten, expected", DECODE)
@pytest.mark.parametrize("vdd", [2.28, 2.52])
def test_decode_of_the_pins(compiled, tmp_path, name, bypass, atten, expected, vdd):
    levels = gate_levels(compiled, tmp_path, vdd, bypass * vdd, atten * vdd)
    print(f"{name} at {vdd} V: {dict(zip(PROBES, levels))}")
    assert levels == pytest.approx([level * vdd for level in expected], abs=0.02)
