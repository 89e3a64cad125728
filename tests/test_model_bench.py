# Model bench: agreement at 10 GHz

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "analysis"))

import bench  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402


def write_s2p(path, s21_db_by_freq):
    """Touchstone file whose S21 has the given magnitude in dB at each frequency."""
    lines = ["# Hz S RI R 50"]
    for freq, level in s21_db_by_freq:
        s21 = 10 ** (level / 20) * np.exp(1j * 0.7)
        lines.append(f"{freq:.6e} 0.1 0.0 {s21.real:.9e} {s21.imag:.9e} 0.01 0.0 0.2 0.0")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def pair(tmp_path):
    model = write_s2p(tmp_path / "model.s2p", [(9e9, 14.0), (10e9, 14.5), (11e9, 13.0)])
    circuit = write_s2p(tmp_path / "circuit.s2p", [(9e9, 13.0), (10e9, 13.7), (11e9, 12.0)])
    return model, circuit


def test_s21_reads_back_and_interpolates(tmp_path):
    path = write_s2p(tmp_path / "a.s2p", [(9e9, -6.0), (11e9, -4.0)])
    assert bench.s21_db(path) == pytest.approx(-5.0, abs=1e-6)
    assert bench.s21_db(path, 9e9) == pytest.approx(-6.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_agreement_is_the_size_of_the_difference(pair, swap):
    model, circuit = pair[::-1] if swap else pair
    error, model_db, circuit_db = bench.agreement_db(model, circuit)
    print(f"error {error:.4f} dB, model {model_db:.3f} dB, circuit {circuit_db:.3f} dB")
    assert error == pytest.approx(0.8, abs=1e-6)
    assert model_db - circuit_db == pytest.approx(-0.8 if swap else 0.8, abs=1e-6)


def test_agreement_rejects_missing_and_garbled_files(pair, tmp_path):
    model, circuit = pair
    with pytest.raises(MeasurementError):
        bench.agreement_db(model, tmp_path / "missing.s2p")
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text(circuit.read_text().replace("0.01 0.0 0.2", "0.01 0.2"))
    with pytest.raises(MeasurementError):
        bench.agreement_db(model, garbled)
    with pytest.raises(MeasurementError, match="outside"):
        bench.s21_db(model, 20e9)


def test_fixture_takes_the_model_line():
    text = bench.fixture(bench.MODEL_LINE)
    assert "ndut rf_in rf_out bypass atten iref vdd v12 0 lna_model" in text
    assert "bypass_lna" not in text


def test_fixture_keeps_the_coil_scales_of_the_circuit():
    text = bench.fixture(bench.CIRCUIT_LINE)
    line = next(line for line in text.splitlines() if line.startswith("xdut "))
    assert line.startswith("xdut rf_in rf_out bypass atten iref vdd v12 0 bypass_lna scale_b={coil_scale_b}")
    assert line.endswith("scale_out={coil_scale_out}")


def test_model_pins_follow_the_top_level():
    module = re.search(r"^module bypass_lna_model\((.*?)\);", (ROOT / "model" / "bypass_lna.va").read_text(), re.M)
    subckt = re.search(r"^\.subckt bypass_lna (.*)$", (ROOT / "spice" / "bypass_lna.spice").read_text(), re.M)
    assert module and subckt
    pins = [pin.strip() for pin in module[1].split(",")]
    print(f"model pins {pins}")
    assert pins == subckt[1].split()
    assert pins.index("atten") == pins.index("bypass") + 1


@pytest.mark.parametrize("mode, bypass_level, atten_level", [("gain", "0", "0"), ("bypass", "{vdd}", "0"),
                                                             ("atten", "{vdd}", "{vdd}")])
def test_rails_set_both_mode_pins(mode, bypass_level, atten_level):
    lines = bench.rails(mode).splitlines()
    assert f"vmode mode_src 0 dc {bypass_level}" in lines
    assert f"vatten atten_src 0 dc {atten_level}" in lines
    assert bench.MODES == ["gain", "bypass", "atten"]


def test_rails_reject_an_unknown_mode():
    with pytest.raises(MeasurementError, match="unknown mode"):
        bench.rails("attenuated")


def test_bench_fails_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "SIGNOFF_HEADER is not set" in done.stderr
