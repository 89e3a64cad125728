# Noise figure referred to 290 K

import math

import numpy as np
import pytest

BOLTZMANN = 1.380649e-23
RSOURCE = 50.0
FREQUENCY = np.arange(8e9, 12.01e9, 0.35e9)


def input_density(nf_db, temp_c):
    """Input-referred EMF density of a stage with this NF, fed by a source at temp_c."""
    factor = 10 ** (nf_db / 10)
    kelvin = temp_c + 273.15
    return math.sqrt(4 * BOLTZMANN * RSOURCE * (290 * factor + kelvin - 290))


@pytest.fixture
def spectrum(write_wrdata):
    def make(nf_db, temp_c, names=("frequency", "inoise_spectrum")):
        # Tilt the density linearly so that the value at 10 GHz comes from interpolation
        density = input_density(nf_db, temp_c) * (1 + 0.1 * (FREQUENCY - 10e9) / 1e9)
        return write_wrdata("nz.dat", list(names), [FREQUENCY, density])
    return make


def arguments(path, temp_c, freq=10e9):
    return [path, "--freq", freq, "--rsource", RSOURCE, "--temp-c", temp_c]


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_known_nf(run_script, spectrum, temp_c):
    result = run_script("noise_figure", *arguments(spectrum(1.8, temp_c), temp_c))
    assert result.returncode == 0
    assert result.figures == {"nf_db": pytest.approx(1.8, abs=1e-4)}


def test_hot_source_is_removed(run_script, spectrum):
    # Read at 85 C, a density made at -40 C must show a lower NF
    result = run_script("noise_figure", *arguments(spectrum(1.8, -40.0), 85.0))
    kelvin = 85 + 273.15
    four_k_r = 4 * BOLTZMANN * RSOURCE
    expected = 10 * math.log10(
        (input_density(1.8, -40.0) ** 2 - four_k_r * (kelvin - 290)) / (four_k_r * 290))
    assert result.figures["nf_db"] == pytest.approx(expected, abs=1e-4)
    assert expected < 1.0


def test_frequency_outside(expect_failure, spectrum):
    expect_failure("noise_figure", *arguments(spectrum(1.8, 27.0), 27.0, freq=13e9),
                   reason="outside")


def test_density_below_source(expect_failure, write_wrdata):
    path = write_wrdata("nz.dat", ["frequency", "inoise_spectrum"],
                        [FREQUENCY, np.full(len(FREQUENCY), 1e-10)])
    expect_failure("noise_figure", *arguments(path, 85.0), reason="no dB value")


def test_missing_file(expect_failure, tmp_path):
    expect_failure("noise_figure", *arguments(tmp_path / "absent.dat", 27.0),
                   reason="no such file")


def test_garbled_line(expect_failure, spectrum):
    path = spectrum(1.8, 27.0)
    path.write_text(path.read_text().replace("e-09", "e-0g", 1))
    expect_failure("noise_figure", *arguments(path, 27.0), reason="not a number")


def test_short_row(expect_failure, spectrum):
    path = spectrum(1.8, 27.0)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].split()[0]
    path.write_text("\n".join(lines) + "\n")
    expect_failure("noise_figure", *arguments(path, 27.0), reason="field count 1")


def test_missing_column(expect_failure, spectrum):
    path = spectrum(1.8, 27.0, names=("frequency", "onoise_spectrum"))
    expect_failure("noise_figure", *arguments(path, 27.0), reason="no column inoise_spectrum")
