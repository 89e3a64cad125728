# S-parameter figures

import math
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BAND = ("--band", "8.5e9", "11.5e9")
STABILITY = ("--stability", "8e9", "12e9")

# Worst in-range rows of the committed cases, worked by hand:
# S21 = 1.2 + 1.6j at the S21 row, S11 = 0.3 + 0.4j at the S11 row,
# K = (1 - 0.09 - 0.49 + 0.09^2) / (2 * 0.1 * 3) at the K row (S11 0.3, S22 0.7),
# |D| = |0.3 * 0.2 - 0.2 * 3| at the |D| row.
EXPECTED = {
    "s21_min_db": 20 * math.log10(2.0),
    "s11_max_db": 20 * math.log10(0.5),
    "k_min": 0.4281 / 0.6,
    "delta_max": 0.54,
}


def write_copy(tmp_path, name, edit):
    lines = (CASES / "two_port_worst_first.s2p").read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("case", ["two_port_worst_first.s2p", "two_port_worst_last.s2p"])
def test_known_two_port(run_script, case):
    result = run_script("sparams", CASES / case, *BAND, *STABILITY)
    assert result.returncode == 0
    assert set(result.figures) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert result.figures[name] == pytest.approx(value, abs=1e-4), name


def test_band_only(run_script):
    result = run_script("sparams", CASES / "two_port_worst_first.s2p", *BAND)
    assert result.returncode == 0
    assert set(result.figures) == {"s21_min_db", "s11_max_db"}


def test_usage_error(expect_failure):
    expect_failure("sparams", CASES / "two_port_worst_first.s2p", reason="required")


def test_band_outside_file(expect_failure):
    expect_failure("sparams", CASES / "two_port_worst_first.s2p", "--band", "6e9", "11e9",
                   reason="needs")


def test_stability_outside_file(expect_failure):
    expect_failure("sparams", CASES / "two_port_worst_first.s2p", *BAND,
                   "--stability", "7e9", "14e9", reason="needs")


def test_too_few_points(expect_failure):
    expect_failure("sparams", CASES / "two_port_worst_first.s2p", "--band", "9.5e9", "11.5e9",
                   reason="at least 3")


def test_missing_file(expect_failure, tmp_path):
    expect_failure("sparams", tmp_path / "absent.s2p", *BAND, reason="no such file")


def test_empty_file(expect_failure, tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    expect_failure("sparams", path, *BAND, reason="empty")


def test_garbled_line(expect_failure, tmp_path):
    path = write_copy(tmp_path, "garbled.s2p",
                      lambda lines: [line.replace("1.2 1.6", "1.2 1.x6") for line in lines])
    expect_failure("sparams", path, *BAND, reason="not a number")


def test_missing_value(expect_failure, tmp_path):
    path = write_copy(tmp_path, "short.s2p",
                      lambda lines: [line.rsplit(" ", 1)[0] if line.startswith(" 10e9") else line
                                     for line in lines])
    expect_failure("sparams", path, *BAND, reason="9 expected")


def test_wrong_reference(expect_failure, tmp_path):
    path = write_copy(tmp_path, "ref75.s2p",
                      lambda lines: [line.replace("R 50", "R 75") for line in lines])
    expect_failure("sparams", path, *BAND, reason="reference impedance")
