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
# In the band |S21| is 2, 3 and 3 and S22 is 0.2 throughout.
EXPECTED = {
    "s21_min_db": 20 * math.log10(2.0),
    "s21_max_db": 20 * math.log10(3.0),
    "s21_ripple_db": 20 * math.log10(1.5),
    "s11_max_db": 20 * math.log10(0.5),
    "s22_max_db": 20 * math.log10(0.2),
    "k_min": 0.4281 / 0.6,
    "delta_max": 0.54,
}

# Band rows of the match cases: |S21| 5 (3 + 4j), 3.5, 3 (3j) and 2 (-2),
# |S22| 0.6 (0.36 + 0.48j), 0.3, 0.2 (-0.2j) and 0.1, S11 0.1 throughout.
# The rows just outside the band hold |S21| of 10 and 0.5 and S22 of 0.9.
MATCH_EXPECTED = {
    "s21_min_db": 20 * math.log10(2.0),
    "s21_max_db": 20 * math.log10(5.0),
    "s21_ripple_db": 20 * math.log10(2.5),
    "s11_max_db": -20.0,
    "s22_max_db": 20 * math.log10(0.6),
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


@pytest.mark.parametrize("case", ["two_port_match_first.s2p", "two_port_match_last.s2p"])
def test_output_match_and_ripple(run_script, case):
    result = run_script("sparams", CASES / case, *BAND)
    assert result.returncode == 0
    assert set(result.figures) == set(MATCH_EXPECTED)
    for name, value in MATCH_EXPECTED.items():
        assert result.figures[name] == pytest.approx(value, abs=1e-4), name


def test_band_only(run_script):
    result = run_script("sparams", CASES / "two_port_worst_first.s2p", *BAND)
    assert result.returncode == 0
    assert set(result.figures) == {"s21_min_db", "s21_max_db", "s21_ripple_db", "s11_max_db",
                                   "s22_max_db"}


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


def write_match_copy(tmp_path, name, old, new):
    text = (CASES / "two_port_match_first.s2p").read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_zero_output_match(expect_failure, tmp_path):
    path = write_match_copy(tmp_path, "s22_zero.s2p", "0.1  0.0\n 12e9", "0.0  0.0\n 12e9")
    expect_failure("sparams", path, *BAND, reason="zero S22")


def test_garbled_output_match(expect_failure, tmp_path):
    path = write_match_copy(tmp_path, "s22_garbled.s2p", "0.36 0.48", "0.36 0,48")
    expect_failure("sparams", path, *BAND, reason="not a number")


def test_missing_output_match(expect_failure, tmp_path):
    path = write_match_copy(tmp_path, "s22_short.s2p", "0.36 0.48", "0.36")
    expect_failure("sparams", path, *BAND, reason="9 expected")
