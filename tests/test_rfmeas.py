# Shared reader and fundamental fit

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "analysis"))

import rfmeas  # noqa: E402

FREQ = 10e9


def test_fundamental_on_uneven_steps(uneven_time):
    time = uneven_time(1e-9, 0.2e-12, 1e-12, seed=7)
    phase = 2 * np.pi * FREQ * time
    values = 0.7 + 0.25 * np.cos(phase - 1.1) + 0.1 * np.sin(3 * phase)
    phasor, cycles = rfmeas.fundamental(time, values, FREQ, 0.133e-9)
    print(f"phasor {phasor:.6f} over {cycles} cycles")
    assert cycles == 8
    assert abs(phasor) == pytest.approx(0.25, rel=2e-4)
    assert np.angle(phasor) == pytest.approx(-1.1, abs=1e-3)


def test_fundamental_uses_whole_cycles(uneven_time):
    # A large offset leaks into the fit unless the window holds whole periods
    time = uneven_time(1e-9, 0.2e-12, 1e-12, seed=8)
    values = 5.0 + 0.01 * np.sin(2 * np.pi * FREQ * time)
    phasor, cycles = rfmeas.fundamental(time, values, FREQ, 0.1e-9, 0.67e-9)
    assert cycles == 5
    assert abs(phasor) == pytest.approx(0.01, rel=1e-3)


def test_time_mean_weights_steps():
    time = np.array([0.0, 0.1, 0.2, 1.0])
    values = np.array([1.0, 1.0, 1.0, 3.0])
    assert rfmeas.time_mean(time, values, 0.0, 1.0) == pytest.approx(0.2 + 0.8 * 2.0)


def test_columns_by_name(tmp_path, write_wrdata):
    path = write_wrdata("ok.dat", ["time", "v(a)", "i_lna"], [[0, 1, 2], [3, 4, 5], [6, 7, 8]])
    columns = rfmeas.read_columns(str(path), ["i_lna", "time"])
    assert list(columns["i_lna"]) == [6, 7, 8]
    assert list(columns["time"]) == [0, 1, 2]


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a)\n", "0 data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "no header"),
    (" time v(a)\n 0 1\n 1 nan\n", "not a number"),
    (" time v(a)\n 0 1\n\n 1 2\n", "field count 0"),
    (" time v(a)\n 0 1\n 1 2 3\n", "field count 3"),
    (" time v(a) v(a)\n 0 1 1\n 1 2 2\n", "repeated"),
    (" time v(b)\n 0 1\n 1 2\n", "no column v(a)"),
])
def test_reader_rejects(tmp_path, text, reason):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(rfmeas.MeasurementError, match=re.escape(reason)):
        rfmeas.read_columns(str(path), ["time", "v(a)"])


def test_report_prints_nothing_on_failure(capsys):
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.report({"good": 1.0, "bad": math.inf})
    assert capsys.readouterr().out == ""
