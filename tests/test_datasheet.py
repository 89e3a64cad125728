# Datasheet figures

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


@pytest.fixture(scope="module")
def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(name, samples=None, **limits):
    entry = {"name": name, "figure": f"bench.{name}", "origin": "specification", **limits}
    if samples:
        entry["samples"] = samples
    return entry


def case_lines(order):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    return [lines[0]] + (lines[1:] if order == "forward" else lines[:0:-1])


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_corner_spread(datasheet, tmp_path, order):
    values = datasheet.read_values(write_values(tmp_path, case_lines(order)))
    found = {where: value for where, (value, _) in values["gain"].items()}
    summary = datasheet.summarise(row("gain", min=12), found, CORNERS)
    print(f"gain, {order}: {summary}")
    assert (summary["min"], summary["typ"], summary["max"]) == (11.6, 12.7, 13.1)
    assert sorted(summary["missed"]) == ["ff_hot", "ss_hot"]
    assert datasheet.result_text(row("gain", min=12), summary).startswith("unmet at ")

    # A max limit misses on the other side
    found = {where: value for where, (value, _) in values["gain_s11"].items()}
    summary = datasheet.summarise(row("gain_s11", max=-9.2), found, CORNERS)
    print(f"gain_s11, {order}: {summary}")
    assert (summary["min"], summary["typ"], summary["max"]) == (-10.3, -9.9, -8.2)
    assert sorted(summary["missed"]) == ["ss_cold", "ss_hot"]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_sample(datasheet, tmp_path, order):
    values = datasheet.read_values(write_values(tmp_path, case_lines(order)))

    # Least gain for a min limit
    found = {where: value for where, (value, _) in values["gain_mismatch"].items()}
    summary = datasheet.summarise(row("gain_mismatch", samples=3, min=12), found, CORNERS)
    print(f"gain_mismatch, {order}: {summary}")
    assert summary["min"] == 12.64 and summary["max"] is None and summary["typ"] is None
    assert "tt sample 2" in summary["note"]

    # Greatest power for a max limit
    found = {where: value for where, (value, _) in values["power_mismatch"].items()}
    summary = datasheet.summarise(row("power_mismatch", samples=3, max=20), found, CORNERS)
    print(f"power_mismatch, {order}: {summary}")
    assert summary["max"] == 20.3 and summary["min"] is None
    assert "tt sample 2" in summary["note"]
    assert summary["missed"] == ["tt sample 2"]


def test_typical_only(datasheet, tmp_path):
    values = datasheet.read_values(write_values(tmp_path, case_lines("forward")))
    found = {where: value for where, (value, _) in values["gain_power"].items()}
    summary = datasheet.summarise(row("gain_power", corners=["tt"], max=22), found, CORNERS)
    assert (summary["min"], summary["typ"], summary["max"]) == (None, 19.7, None)
    assert datasheet.result_text(row("gain_power", max=22), summary) == "met"


def test_absent_corner_is_reported(datasheet):
    found = {"tt": 12.7, "ss_cold": 13.1}
    summary = datasheet.summarise(row("gain", min=12), found, CORNERS)
    text = datasheet.result_text(row("gain", min=12), summary)
    print(f"absent corners: {text}")
    assert "no value at ss_hot, ff_cold, ff_hot" in text


def test_missing_values_file(datasheet, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("garble, reason", [
    (lambda line: line.replace(",dB,", ",dB,", 1) + ",extra", "fields"),
    (lambda line: line.replace("12.7", "12.7.1"), "not a number"),
    (lambda line: line.replace("12.7", "nan"), "not finite"),
    (lambda line: line.replace("gain,tt", "gain,"), "empty"),
])
def test_garbled_row(datasheet, tmp_path, garble, reason):
    lines = case_lines("forward")
    lines[1] = garble(lines[1])
    print(f"garbled row: {lines[1]}")
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.read_values(write_values(tmp_path, lines))


def test_repeated_value(datasheet, tmp_path):
    lines = case_lines("forward")
    with pytest.raises(datasheet.DatasheetError, match="second value"):
        datasheet.read_values(write_values(tmp_path, lines + [lines[1]]))


def test_wrong_header(datasheet, tmp_path):
    lines = case_lines("forward")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(write_values(tmp_path, ["row,value,unit"] + lines[1:]))


def run_script(*arguments):
    command = [sys.executable, str(ROOT / "doc" / "datasheet.py"), *map(str, arguments)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"datasheet: exit {completed.returncode}, stderr {completed.stderr.strip()}")
    return completed


def test_script_fails_without_values(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps(
        {"name": "bypass_lna", "version": "test", "verdict": "OPEN", "inputs": {}}))
    completed = run_script(tmp_path)
    assert completed.returncode != 0
    lines = completed.stderr.strip().splitlines()
    assert len(lines) == 1 and "values.csv: no such file" in lines[0]


def test_script_fails_without_run(tmp_path):
    completed = run_script(tmp_path / "nowhere")
    assert completed.returncode != 0
    assert len(completed.stderr.strip().splitlines()) == 1


def test_model_figures_have_model_source(datasheet):
    rows = [dict(row("model_gain", max=1, unit="dB"), figure="model.gain_error_db",
                 bench="model")]
    values = {"model_gain": {"tt": (0.3, "dB")}}
    figures = {"gain_error_db": {"tt": 0.3}, "gain_db": {"tt": 12.9}}
    body = datasheet.table_rows(rows, values, CORNERS, {"model": "model"}, figures)
    print(f"model rows: {body}")
    assert len(body) == 2
    assert body[0][2] == "0.30" and body[0][-1] == "model"
    assert body[1][0] == "Model bench figure gain_db" and body[1][2] == "12.90"
    assert body[1][4] == "dB" and body[1][-1] == "model"

    # The whole circuit's own figure in the model bench keeps the transistors' source
    figures["circuit_gain_s21_db"] = {"tt": 14.5}
    body = datasheet.table_rows(rows, values, CORNERS, {"model": "model", "sp_gain": "extracted layout"},
                                figures)
    circuit = [line for line in body if line[0].startswith("Gain-mode S21 at 10 GHz, whole circuit")]
    assert len(circuit) == 1 and circuit[0][-1] == "extracted layout"
