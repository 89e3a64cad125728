# Records: two-tone intercept, band and noise figures, compression

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, format_wrdata

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "analysis"))

import records  # noqa: E402
from rfmeas import BOLTZMANN, MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOW, HIGH = 9.95e9, 10.05e9
PERIOD = 20e-9
START = 1e-9
TONE_ARGUMENTS = ["--tones", LOW, HIGH, "--period", PERIOD, "--source", "v(src)", "--output", "v(out)",
                  "--from", START]


def emf_amplitude(power_dbm):
    """Source EMF amplitude of a tone with this available power into 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def power_dbm_of_emf(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * 50) / 1e-3)


@pytest.fixture
def two_tone_levels(write_wrdata, uneven_time):
    """One file a level, the load voltage given by output(time, x) of the input voltage x = EMF / 2."""
    def make(levels, output, finest=0.2e-12, coarsest=0.6e-12):
        paths = []
        for index, power in enumerate(levels):
            time = uneven_time(START + PERIOD + 0.05e-9, finest, coarsest, seed=index)
            emf = emf_amplitude(power) * (np.cos(2 * np.pi * LOW * time + 0.4)
                                          + np.cos(2 * np.pi * HIGH * time - 1.1))
            paths.append(write_wrdata(f"level{index}.dat", ["time", "v(src)", "v(out)"],
                                      [time, emf, output(time, emf / 2, power)]))
        return paths
    return make


def cubic(linear, third):
    return lambda time, x, power: 0.2 + linear * x + third * x**3


def tone_sum(fund, lower, upper):
    """Tones and products at the load whose amplitudes fund(power), lower(power) and upper(power) are given."""
    def output(time, x, power):
        return (fund(power) * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
                + lower(power) * np.cos(2 * np.pi * (2 * LOW - HIGH) * time + 0.3)
                + upper(power) * np.cos(2 * np.pi * (2 * HIGH - LOW) * time - 0.7))
    return output


@pytest.mark.parametrize("iip3_dbm", [-2.0, 7.0])
def test_cubic_intercept(run_script, two_tone_levels, iip3_dbm):
    # A tone of amplitude A at the input meets its third-order product when A^2 = 4/3 |a1 / a3|
    linear = 4.0
    input_amplitude = emf_amplitude(iip3_dbm) / 2
    third = -4.0 / 3.0 * linear / input_amplitude**2
    levels = [iip3_dbm - 35, iip3_dbm - 30, iip3_dbm - 25]
    result = run_script("two_tone", *two_tone_levels(levels, cubic(linear, third)), *TONE_ARGUMENTS)
    assert result.returncode == 0
    for side in ["lower", "upper"]:
        assert result.figures[f"iip3_{side}_dbm"] == pytest.approx(iip3_dbm, abs=0.1)
        assert result.figures[f"im3_slope_{side}"] == pytest.approx(3.0, abs=0.05)
    assert result.figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.1)
    assert result.figures["levels_agree"] == 1


@pytest.mark.parametrize("weak_side", ["lower", "upper"])
def test_worse_side_in_either_order(run_script, two_tone_levels, weak_side):
    # Tones grow with the input and products as its cube, one side 6 dB stronger than the other
    levels = [-30.0, -25.0, -20.0]

    def growth(scale, order):
        return lambda power: scale * 10 ** (order * (power + 30) / 20)
    fund = growth(1.0, 1)
    strong, weak = growth(2e-3, 3), growth(1e-3, 3)
    lower, upper = (strong, weak) if weak_side == "lower" else (weak, strong)
    result = run_script("two_tone", *two_tone_levels(levels, tone_sum(fund, lower, upper)), *TONE_ARGUMENTS)
    assert result.returncode == 0

    # IIP3 = Pin + (Pfund - PIM3) / 2, at -30 dBm where the tones are 1 V and the products 1 and 2 mV
    expected = {"strong": -30 + 20 * math.log10(1 / 2e-3) / 2,
                "weak": -30 + 20 * math.log10(1 / 1e-3) / 2}
    other = "upper" if weak_side == "lower" else "lower"
    assert result.figures[f"iip3_{weak_side}_dbm"] == pytest.approx(expected["strong"], abs=0.01)
    assert result.figures[f"iip3_{other}_dbm"] == pytest.approx(expected["weak"], abs=0.01)
    assert result.figures["iip3_dbm"] == pytest.approx(expected["strong"], abs=0.01)
    assert result.figures["worse_side_upper"] == (1 if weak_side == "upper" else 0)


def test_flat_products_disagree(run_script, two_tone_levels):
    # Products that do not grow with the tones, as from a numerical floor, fail the slope check
    floor = lambda power: 1e-4  # noqa: E731
    tones = lambda power: 10 ** ((power + 30) / 20)  # noqa: E731
    result = run_script("two_tone", *two_tone_levels([-30.0, -20.0], tone_sum(tones, floor, floor)),
                        *TONE_ARGUMENTS)
    assert result.returncode == 0
    assert result.figures["im3_slope_lower"] == pytest.approx(0.0, abs=0.01)
    assert result.figures["levels_agree"] == 0
    assert any("disagree" in line for line in result.progress)


def test_one_level(expect_failure, two_tone_levels):
    paths = two_tone_levels([-30.0], cubic(4.0, -1.0))
    expect_failure("two_tone", *paths, *TONE_ARGUMENTS, reason="at least 2")


def test_missing_file(expect_failure, two_tone_levels, tmp_path):
    paths = two_tone_levels([-30.0], cubic(4.0, -1.0))
    expect_failure("two_tone", *paths, tmp_path / "absent.dat", *TONE_ARGUMENTS, reason="no such file")


def test_garbled_file(expect_failure, two_tone_levels):
    paths = two_tone_levels([-30.0, -20.0], cubic(4.0, -1.0))
    lines = paths[1].read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    paths[1].write_text("\n".join(lines) + "\n")
    expect_failure("two_tone", *paths, *TONE_ARGUMENTS, reason="not a number")


def test_window_past_the_data(expect_failure, two_tone_levels):
    paths = two_tone_levels([-30.0, -20.0], cubic(4.0, -1.0))
    arguments = TONE_ARGUMENTS[:-1] + [5e-9]
    expect_failure("two_tone", *paths, *arguments, reason="outside the data")


def test_period_not_common(expect_failure, two_tone_levels):
    paths = two_tone_levels([-30.0, -20.0], cubic(4.0, -1.0))
    arguments = list(TONE_ARGUMENTS)
    arguments[arguments.index("--period") + 1] = 15e-9
    expect_failure("two_tone", *paths, *arguments, reason="whole number of cycles")


# Band and noise figures of the records

@pytest.mark.parametrize("case", ["two_port_worst_first.s2p", "two_port_worst_last.s2p"])
def test_band_worst_in_either_order(case):
    record = records.two_port_record(CASES / case)
    print(f"{case}: {record['s21_min_db']:.4f} dB, {record['s11_max_db']:.4f} dB")
    assert record["s21_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    assert record["s21_min_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-4)
    assert record["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)


@pytest.mark.parametrize("case", ["two_port_peak_first.s2p", "two_port_peak_last.s2p"])
def test_band_window_in_either_order(case):
    # The 5.0 outside the band must not count
    record = records.two_port_record(CASES / case)
    print(f"{case}: {record['s21_min_db']:.4f} to {record['s21_max_db']:.4f} dB")
    assert record["s21_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    assert record["s21_max_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-4)
    assert record["s21_min_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-4)


def test_band_outside_the_sweep():
    with pytest.raises(MeasurementError, match="band needs"):
        records.two_port_record(CASES / "two_port_worst_first.s2p", band=(6e9, 11e9))


def density_of(nf_db, kelvin):
    return math.sqrt(4 * BOLTZMANN * 50 * (290 * 10 ** (nf_db / 10) + kelvin - 290))


@pytest.mark.parametrize("peak_first", [True, False])
def test_noise_worst_in_either_order(tmp_path, peak_first):
    kelvin = 358.15
    frequency = np.arange(8e9, 12.01e9, 0.5e9)
    nf = np.full(len(frequency), 2.0)
    nf[1 if peak_first else -2] = 3.5
    path = tmp_path / "noise.dat"
    path.write_text(format_wrdata(["frequency", "inoise_spectrum"],
                                  [frequency, [density_of(value, kelvin) for value in nf]]))
    record = records.noise_record(path, kelvin)
    print(f"NF {record['nf_db']:.4f} dB, greatest {record['nf_max_db']:.4f} dB")
    assert record["nf_db"] == pytest.approx(2.0, abs=1e-4)
    assert record["nf_max_db"] == pytest.approx(3.5, abs=1e-4)


def test_noise_garbled(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum\n 8e9 1e-9\n 9e9 1e-9 3\n")
    with pytest.raises(MeasurementError, match="field count"):
        records.noise_record(path, 300.15)


# Compression curve and the bound above the highest level

class FakeRun:
    source = "test"


@pytest.fixture
def tone_levels(write_wrdata, uneven_time):
    def make(levels, third):
        paths = []
        for index, power in enumerate(levels):
            time = uneven_time(12e-9, 1e-12, 3e-12, seed=index)
            emf = emf_amplitude(power) * np.sin(2 * np.pi * 10e9 * time)
            x = emf / 2
            paths.append(write_wrdata(f"single{index}.dat", ["time", "v(src)", "v(rf_out)"],
                                      [time, emf, 3 * (x + third * x**3)]))
        return paths
    return make


def test_compression_found(tone_levels):
    levels = [-30.0, -10.0, -5.0, 0.0, 5.0]
    record = records.record_compression(FakeRun(), "gain", tone_levels(levels, -0.5))
    print(f"P1dB {record['ip1db_dbm']} dBm")
    assert record["ip1db_dbm"] is not None and -5.0 < record["ip1db_dbm"] < 5.0
    assert record["curve"][0, 2] == pytest.approx(20 * math.log10(3.0), abs=1e-3)


def test_compression_above_the_levels(tone_levels):
    record = records.record_compression(FakeRun(), "bypass", tone_levels([-30.0, -20.0, -10.0], -0.5))
    print(f"compression {record['compression_db']:.4f} dB at {record['top_dbm']:.2f} dBm")
    assert record["ip1db_dbm"] is None
    assert 0 < record["compression_db"] < 1
    assert record["top_dbm"] == pytest.approx(-10.0, abs=0.05)


def test_compression_garbled_level_fails(tone_levels):
    paths = tone_levels([-30.0, -20.0, -10.0], -0.5)
    paths[1].write_text(paths[1].read_text()[:-40])
    with pytest.raises(MeasurementError):
        records.record_compression(FakeRun(), "bypass", paths)


# Limits and inputs

def test_limits_and_misses():
    limits = records.read_limits([ROOT / path for path in records.LIMIT_FILES])
    assert limits[("gain", "s21_min_db")]["min"] == 12
    assert limits[("gain", "nf_db")]["max"] == 4.0
    assert "max" not in limits[("bypass", "ip1db_dbm")]
    assert limits[("atten", "s21_min_db")]["min"] < limits[("atten", "s21_max_db")]["max"]
    assert "min" not in limits[("atten", "s11_max_db")]
    assert records.misses(11.9, {"min": 12}) and not records.misses(12.1, {"min": 12})
    assert records.misses(4.1, {"max": 4}) and not records.misses(3.9, {"max": 4})
    assert records.shown(-6.2, {"min": -6}) == "-6.20 (miss)"
    assert records.shown(-5.8, {"min": -6}) == "-5.80"


def test_limits_need_the_attenuated_rows():
    with pytest.raises(MeasurementError, match="no row atten_s21_least"):
        records.read_limits([ROOT / "signoff" / "bypass_lna.limits.toml"])


def test_missing_card(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        records.Run(tmp_path, "tt", False, tmp_path / "work")


def test_missing_card_log(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        records.card_log(tmp_path / "absent.log", ["tt"])
