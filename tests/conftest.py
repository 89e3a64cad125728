# Shared test helpers

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = ([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)")


class Result:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        self.progress = []
        for line in completed.stdout.splitlines():
            match = FIGURE.fullmatch(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))
            else:
                assert " = " not in line, f"malformed figure line {line!r}"
                self.progress.append(line)


@pytest.fixture
def run_script():
    def run(name, *args):
        command = [sys.executable, str(ROOT / "analysis" / f"{name}.py"), *map(str, args)]
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
        result = Result(completed)
        print(f"{name}: exit {result.returncode}, figures {result.figures}")
        if result.stderr:
            print(f"{name}: stderr {result.stderr.strip()}")
        if result.returncode == 0:
            assert result.progress, "no progress lines"
        return result
    return run


@pytest.fixture
def expect_failure(run_script):
    def run(name, *args, reason=""):
        result = run_script(name, *args)
        assert result.returncode != 0
        assert not result.figures
        lines = result.stderr.strip().splitlines()
        assert len(lines) == 1
        assert reason.lower() in lines[0].lower()
        return result
    return run


def format_wrdata(names, columns):
    """Text laid out the way ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_wrdata(tmp_path):
    def write(filename, names, columns):
        path = tmp_path / filename
        path.write_text(format_wrdata(names, columns))
        return path
    return write


@pytest.fixture
def uneven_time():
    def make(stop, finest, coarsest, seed=1):
        rng = np.random.default_rng(seed)
        steps = rng.uniform(finest, coarsest, int(4 * stop / (finest + coarsest)) + 16)
        time = np.concatenate(([0.0], np.cumsum(steps)))
        return np.append(time[time < stop], stop)
    return make
