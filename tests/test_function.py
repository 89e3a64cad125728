# Gain in named time windows

import numpy as np
import pytest

FREQ = 10e9
GAIN_DB = 12.0
BYPASS_DB = -2.5


@pytest.fixture
def mode_run(write_wrdata, uneven_time):
    def make(name="run.dat", finest=0.3e-12, coarsest=2e-12, names=("time", "vs", "v(out)"),
             later_db=BYPASS_DB):
        time = uneven_time(6e-9, finest, coarsest)
        phase = 2 * np.pi * FREQ * time
        source = 0.05 * np.sin(phase)

        # Switch from gain to bypass at 3 ns, with a DC step and some second harmonic
        gain = np.where(time < 3e-9, 10 ** (GAIN_DB / 20), 10 ** (later_db / 20))
        shift = np.where(time < 3e-9, 0.0, 0.7)
        output = 0.5 * gain * 0.05 * np.sin(phase - shift) + 0.02 * np.cos(2 * phase)
        output += np.where(time < 3e-9, 1.1, 0.2)
        return write_wrdata(name, list(names), [time, source, output])
    return make


def arguments(path, *windows):
    words = [path, "--freq", FREQ, "--source", "vs", "--output", "v(out)"]
    for window in windows:
        words += ["--window", *window]
    return words


def test_two_windows(run_script, mode_run):
    path = mode_run()
    result = run_script("function", *arguments(path, ("gain_db", 0.5e-9, 2.87e-9),
                                               ("bypass_db", 3.33e-9, 5.98e-9)))
    assert result.returncode == 0
    assert result.figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert result.figures["bypass_db"] == pytest.approx(BYPASS_DB, abs=0.01)


def test_windows_in_reverse_order(run_script, mode_run):
    path = mode_run()
    result = run_script("function", *arguments(path, ("bypass_db", 3.05e-9, 6e-9),
                                               ("gain_db", 0, 2.99e-9)))
    assert result.returncode == 0
    assert list(result.figures) == ["bypass_db", "gain_db"]
    assert result.figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert result.figures["bypass_db"] == pytest.approx(BYPASS_DB, abs=0.01)


def test_window_past_end(expect_failure, mode_run):
    expect_failure("function", *arguments(mode_run(), ("gain_db", 5e-9, 7e-9)), reason="outside")


def test_window_shorter_than_period(expect_failure, mode_run):
    expect_failure("function", *arguments(mode_run(), ("gain_db", 1e-9, 1.09e-9)),
                   reason="shorter than one period")


def test_coarse_time_step(expect_failure, mode_run):
    path = mode_run(finest=6e-12, coarsest=9e-12)
    expect_failure("function", *arguments(path, ("gain_db", 0.5e-9, 2.5e-9)), reason="coarser")


def test_repeated_window(expect_failure, mode_run):
    expect_failure("function", *arguments(mode_run(), ("gain_db", 0.5e-9, 1e-9),
                                          ("gain_db", 1e-9, 2e-9)), reason="twice")


def test_missing_file(expect_failure, tmp_path):
    expect_failure("function", *arguments(tmp_path / "absent.dat", ("gain_db", 0, 1e-9)),
                   reason="no such file")


def test_garbled_line(expect_failure, mode_run):
    path = mode_run()
    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    expect_failure("function", *arguments(path, ("gain_db", 0.5e-9, 2.5e-9)),
                   reason="field count 4")


def test_missing_column(expect_failure, mode_run):
    path = mode_run(names=("time", "vs", "v(load)"))
    expect_failure("function", *arguments(path, ("gain_db", 0.5e-9, 2.5e-9)),
                   reason="no column v(out)")


def test_difference_in_both_orders(run_script, mode_run):
    path = mode_run(later_db=GAIN_DB + 0.06)
    windows = [("gain_db", 0.5e-9, 2.87e-9), ("later_db", 3.33e-9, 5.98e-9)]
    for first, second in (("gain_db", "later_db"), ("later_db", "gain_db")):
        result = run_script("function", *arguments(path, *windows),
                            "--difference", "delta_db", first, second)
        assert result.returncode == 0
        assert result.figures["later_db"] - result.figures["gain_db"] == pytest.approx(0.06, abs=0.005)
        assert result.figures["delta_db"] == pytest.approx(0.06, abs=0.005)


def test_difference_of_two_modes(run_script, mode_run):
    result = run_script("function", *arguments(mode_run(), ("gain_db", 0.5e-9, 2.87e-9),
                                               ("bypass_db", 3.33e-9, 5.98e-9)),
                        "--difference", "delta_db", "bypass_db", "gain_db")
    assert result.returncode == 0
    assert result.figures["delta_db"] == pytest.approx(GAIN_DB - BYPASS_DB, abs=0.01)


def test_difference_of_unknown_window(expect_failure, mode_run):
    expect_failure("function", *arguments(mode_run(), ("gain_db", 0.5e-9, 2.5e-9)),
                   "--difference", "delta_db", "gain_db", "atten_db", reason="no window atten_db")


def test_difference_of_one_window(expect_failure, mode_run):
    expect_failure("function", *arguments(mode_run(), ("gain_db", 0.5e-9, 2.5e-9)),
                   "--difference", "delta_db", "gain_db", "gain_db", reason="against itself")


def test_difference_named_as_window(expect_failure, mode_run):
    expect_failure("function", *arguments(mode_run(), ("gain_db", 0.5e-9, 1.5e-9),
                                          ("bypass_db", 3.5e-9, 5e-9)),
                   "--difference", "gain_db", "gain_db", "bypass_db", reason="twice")


def test_difference_with_missing_operand(expect_failure, mode_run):
    expect_failure("function", *arguments(mode_run(), ("gain_db", 0.5e-9, 2.5e-9)),
                   "--difference", "delta_db", "gain_db", reason="expected 3 arguments")
