# Input 1 dB compression point

import math

import numpy as np
import pytest

FREQ = 10e9
START = 0.15e-9
STOP = 1.2e-9
VOLTAGE_GAIN = 10.0
LEVELS_DBM = [-20.0] + list(np.arange(-4.0, 4.01, 0.25))


def amplitude(power_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def compression(third, fifth, amplitude):
    """Fundamental ratio of x + third x^3 + fifth x^5 for a sine of this amplitude."""
    return 1 + 0.75 * third * amplitude**2 + 0.625 * fifth * amplitude**4


def exact_ip1db(third, fifth):
    ratio = 10 ** (-1 / 20) * compression(third, fifth, amplitude(LEVELS_DBM[0]))
    roots = np.roots([0.625 * fifth, 0.75 * third, 1 - ratio])
    squares = sorted(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    return 10 * math.log10(squares[0] / (8 * 50 * 1e-3))


@pytest.fixture
def make_levels(write_wrdata, uneven_time):
    def make(third, fifth, levels=LEVELS_DBM, seed=3):
        rng = np.random.default_rng(seed)
        paths = []
        for index, power in enumerate(levels):
            time = uneven_time(STOP, 0.3e-12, 2e-12, seed=index)
            source = amplitude(power) * np.sin(2 * np.pi * FREQ * time + 0.3)
            output = 0.4 + VOLTAGE_GAIN / 2 * (source + third * source**3 + fifth * source**5)
            paths.append(write_wrdata(f"level{index}.dat", ["time", "v(src)", "v(out)"],
                                      [time, source, output]))

        # Hand the files over out of power order
        return [paths[index] for index in rng.permutation(len(paths))]
    return make


def arguments(paths, start=START):
    return ["--freq", FREQ, "--source", "v(src)", "--output", "v(out)", "--from", start, *paths]


def test_cubic_compression(run_script, make_levels):
    third = -1 / 3
    result = run_script("p1db", *arguments(make_levels(third, 0.0)))
    assert result.returncode == 0
    small_signal = 20 * math.log10(VOLTAGE_GAIN * compression(third, 0, amplitude(-20)))
    assert result.figures["gain_ss_db"] == pytest.approx(small_signal, abs=0.01)
    assert result.figures["ip1db_dbm"] == pytest.approx(exact_ip1db(third, 0.0), abs=0.02)
    assert "gain_expansion_db" not in result.figures


def test_expansion_then_compression(run_script, make_levels):
    third, fifth = 1.0, -1.844
    result = run_script("p1db", *arguments(make_levels(third, fifth)))
    assert result.returncode == 0

    # Peak of the sampled gain below the 1 dB drop
    small_signal = compression(third, fifth, amplitude(LEVELS_DBM[0]))
    rise = [20 * math.log10(compression(third, fifth, amplitude(power)) / small_signal)
            for power in LEVELS_DBM]
    drop = next(index for index, value in enumerate(rise) if value <= -1)
    assert result.figures["gain_expansion_db"] == pytest.approx(max(rise[:drop]), abs=0.01)
    assert result.figures["gain_expansion_db"] > 0.9
    assert result.figures["ip1db_dbm"] == pytest.approx(exact_ip1db(third, fifth), abs=0.02)


def test_no_compression(expect_failure, make_levels):
    expect_failure("p1db", *arguments(make_levels(0.0, 0.0)), reason="not reached")


def test_two_levels(expect_failure, make_levels):
    paths = make_levels(-1 / 3, 0.0, levels=[-20.0, 3.0])
    expect_failure("p1db", *arguments(paths), reason="at least 3")


def test_repeated_level(expect_failure, make_levels):
    paths = make_levels(-1 / 3, 0.0, levels=[-20.0, 0.0, 0.0, 3.0])
    expect_failure("p1db", *arguments(paths), reason="share")


def test_start_after_end(expect_failure, make_levels):
    expect_failure("p1db", *arguments(make_levels(-1 / 3, 0.0), start=1.15e-9), reason="period")


def test_missing_file(expect_failure, make_levels, tmp_path):
    paths = make_levels(-1 / 3, 0.0)
    expect_failure("p1db", *arguments(paths + [tmp_path / "absent.dat"]), reason="no such file")


def test_garbled_line(expect_failure, make_levels):
    paths = make_levels(-1 / 3, 0.0)
    lines = paths[2].read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    paths[2].write_text("\n".join(lines) + "\n")
    expect_failure("p1db", *arguments(paths), reason="not a number")


def test_missing_column(expect_failure, make_levels):
    paths = make_levels(-1 / 3, 0.0)
    paths[0].write_text(paths[0].read_text().replace("v(out)", "v(load)", 1))
    expect_failure("p1db", *arguments(paths), reason="no column v(out)")
