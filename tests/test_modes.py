# Start-up and mode-change timing

import math

import numpy as np
import pytest

RAMP = 0.1e-6
TO_BYPASS = 2e-6
TO_GAIN = 3e-6
CURRENT = 4e-3
FINAL_CURRENT = 4.08e-3
TAU_STARTUP = 80e-9
TAU_BYPASS = 50e-9
TAU_GAIN = 120e-9
TAU_SPIKE = 30e-9
COLUMNS = ["time", "i_lna", "vce1", "vce2"]


def bump(time, peak, center):
    return 1.5 + (peak - 1.5) * np.clip(2 - np.abs(time - center) / 25e-9, 0, 1)


@pytest.fixture
def runs(write_wrdata, uneven_time):
    def make(stop=5.5e-6, tau_bypass=TAU_BYPASS, spike=0.2, leak=0.0, peaks=(2.5, 2.5, 2.5, 2.5),
             names=COLUMNS):
        # Gain run with power-up, bypass and return to gain
        time = uneven_time(stop, 1e-9, 3e-9, seed=5)
        current = np.select(
            [time < RAMP, time < TO_BYPASS, time < TO_GAIN],
            [0.0,
             CURRENT * (1 - np.exp(-(time - RAMP) / TAU_STARTUP)),
             CURRENT * np.exp(-(time - TO_BYPASS) / tau_bypass)],
            FINAL_CURRENT * (1 - np.exp(-(time - TO_GAIN) / TAU_GAIN)))
        gain_path = write_wrdata("gain.dat", list(names),
                                 [time, current, bump(time, peaks[0], 1e-6),
                                  bump(time, peaks[1], 3.2e-6)])

        # Bypass run with a short current spike at power-up
        time = uneven_time(3e-6, 1e-9, 3e-9, seed=6)
        current = np.where(time < RAMP, 0.0,
                           (leak + spike * np.exp(-(time - RAMP) / TAU_SPIKE)) * CURRENT)
        bypass_path = write_wrdata("bypass.dat", list(names),
                                   [time, current, bump(time, peaks[2], 0.5e-6),
                                    bump(time, peaks[3], 2e-6)])
        return gain_path, bypass_path
    return make


def arguments(paths, edges=(TO_BYPASS, TO_GAIN)):
    return ["--gain-run", paths[0], "--bypass-run", paths[1], "--edges", *edges, "--ramp", RAMP]


def test_exponential_settling(run_script, runs):
    result = run_script("modes", *arguments(runs()))
    assert result.returncode == 0
    expected = {
        "gain_startup_us": TAU_STARTUP * math.log(100) * 1e6,
        "bypass_settle_us": TAU_BYPASS * math.log(100) * 1e6,
        "gain_settle_us": TAU_GAIN * math.log(100) * 1e6,
        "bypass_startup_us": TAU_SPIKE * math.log(20) * 1e6,
        "vce_max_v": 2.5,
    }
    assert set(result.figures) == set(expected)
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("column", range(4))
def test_highest_vce(run_script, runs, column):
    peaks = [2.5, 2.5, 2.5, 2.5]
    peaks[column] = 2.63
    result = run_script("modes", *arguments(runs(peaks=peaks)))
    assert result.returncode == 0
    assert result.figures["vce_max_v"] == pytest.approx(2.63, abs=1e-4)


def test_quiet_bypass_startup(run_script, runs):
    result = run_script("modes", *arguments(runs(spike=0.0)))
    assert result.returncode == 0
    assert result.figures["bypass_startup_us"] == 0.0


def test_bypass_never_settles(expect_failure, runs):
    expect_failure("modes", *arguments(runs(tau_bypass=400e-9)), reason="bypass settle")


def test_spike_never_settles(expect_failure, runs):
    expect_failure("modes", *arguments(runs(leak=0.02)), reason="bypass start-up")


def test_short_gain_run(expect_failure, runs):
    expect_failure("modes", *arguments(runs(stop=4.5e-6)), reason="needs")


def test_edges_out_of_order(expect_failure, runs):
    expect_failure("modes", *arguments(runs(), edges=(TO_GAIN, TO_BYPASS)), reason="in order")


def test_missing_file(expect_failure, runs, tmp_path):
    paths = (runs()[0], tmp_path / "absent.dat")
    expect_failure("modes", *arguments(paths), reason="no such file")


def test_garbled_line(expect_failure, runs):
    paths = runs()
    lines = paths[0].read_text().splitlines()
    lines[500] = lines[500].replace("e", "q", 1)
    paths[0].write_text("\n".join(lines) + "\n")
    expect_failure("modes", *arguments(paths), reason="not a number")


def test_missing_column(expect_failure, runs):
    paths = runs(names=["time", "i_lna", "vce1", "v(c2)"])
    expect_failure("modes", *arguments(paths), reason="no column vce2")
