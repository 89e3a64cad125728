# Datasheet figures

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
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


# Band figures of the S-parameter benches
BAND_BENCHES = {
    "sp_gain": {"name": "sp_gain", "post": "python3 analysis/sparams.py x.s2p --band 8.5e9 11.5e9"},
    "sp_bypass": {"name": "sp_bypass", "post": "python3 analysis/sparams.py x.s2p --band 8.5e9 11.5e9"},
    "sp_atten": {"name": "sp_atten", "post": "python3 analysis/sparams.py x.s2p --band 8.5e9 11.5e9"},
}
BAND_ROWS = [dict(row("gain", min=12, unit="dB"), bench="sp_gain"),
             dict(row("bypass_loss", min=-6, unit="dB"), bench="sp_bypass")]


def write_post_logs(run, printed):
    """post.log of each bench and corner, as {bench: {corner: text}}."""
    for bench, corners in printed.items():
        for corner, text in corners.items():
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"reading {bench}.s2p\n{text}\n")


def band_case(order):
    """Two corners whose figures trade places with the order."""
    first, second = ("tt", "ss_hot") if order == "forward" else ("ss_hot", "tt")
    printed = {
        "sp_gain": {first: "s21_min_db = 13.76\ns22_max_db = -4.08\ns21_ripple_db = 2.81",
                    second: "s21_min_db = 12.18\ns22_max_db = -3.50\ns21_ripple_db = 3.24"},
        "sp_bypass": {first: "s22_max_db = -10.31\ns21_ripple_db = 0.69",
                      second: "s22_max_db = -9.12\ns21_ripple_db = 1.05"},
    }
    values = {"gain": {first: (13.76, "dB"), second: (12.18, "dB")},
              "bypass_loss": {first: (-4.57, "dB"), second: (-5.99, "dB")}}
    return printed, values


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_band_figures(datasheet, tmp_path, order):
    printed, values = band_case(order)
    write_post_logs(tmp_path, printed)
    figures = datasheet.band_figures(tmp_path, BAND_BENCHES, BAND_ROWS, values, CORNERS)
    print(f"band figures, {order}: {figures}")
    label, found = figures["sp_gain.s22_max_db"]
    assert label == "Gain-mode S22, greatest from 8.5 to 11.5 GHz"
    expected_tt, expected_ss_hot = (-4.08, -3.50) if order == "forward" else (-3.50, -4.08)
    assert found == {"tt": expected_tt, "ss_hot": expected_ss_hot}

    # Least, typical and greatest over the corners, with the corners that did not run
    sources = {"sp_gain": "extracted layout", "sp_bypass": "extracted layout"}
    body = datasheet.table_rows(BAND_ROWS, values, CORNERS, sources, {}, figures)
    rows = {line[0]: line for line in body}
    s22 = rows["Gain-mode S22, greatest from 8.5 to 11.5 GHz"]
    assert s22[1:5] == ["-4.08", f"{expected_tt:.2f}", "-3.50", "dB"]
    assert s22[5] == "" and s22[6] == "no value at ss_cold, ff_cold, ff_hot"
    ripple = rows["Bypass S21 ripple (greatest less least) from 8.5 to 11.5 GHz"]
    assert ripple[1] == "0.69" and ripple[3] == "1.05"
    assert ripple[2] == ("0.69" if order == "forward" else "1.05")


def test_band_figure_left_out_where_the_bench_failed(datasheet, tmp_path):
    printed, values = band_case("forward")
    printed["sp_gain"]["ss_hot"] = "ngspice stopped"
    write_post_logs(tmp_path, printed)
    del values["gain"]["ss_hot"]
    figures = datasheet.band_figures(tmp_path, BAND_BENCHES, BAND_ROWS, values, CORNERS)
    assert figures["sp_gain.s22_max_db"][1] == {"tt": -4.08}
    assert figures["sp_bypass.s22_max_db"][1] == {"tt": -10.31, "ss_hot": -9.12}


@pytest.mark.parametrize("garble, reason", [
    (lambda text: text.replace("s22_max_db = -4.08\n", ""), "no s22_max_db printed"),
    (lambda text: text.replace("-4.08", "-4.0.8"), "no s22_max_db printed"),
    (lambda text: text.replace("-4.08", "nan"), "no s22_max_db printed"),
])
def test_band_figure_missing_or_garbled(datasheet, tmp_path, garble, reason):
    printed, values = band_case("forward")
    printed["sp_gain"]["tt"] = garble(printed["sp_gain"]["tt"])
    write_post_logs(tmp_path, printed)
    with pytest.raises(datasheet.DatasheetError, match=reason):
        datasheet.band_figures(tmp_path, BAND_BENCHES, BAND_ROWS, values, CORNERS)


def test_band_figure_without_its_run_folder(datasheet, tmp_path):
    printed, values = band_case("forward")
    del printed["sp_bypass"]["ss_hot"]
    write_post_logs(tmp_path, printed)
    with pytest.raises(datasheet.DatasheetError, match="no such folder"):
        datasheet.band_figures(tmp_path, BAND_BENCHES, BAND_ROWS, values, CORNERS)


def test_sparams_plot_draws_s22(datasheet, tmp_path, monkeypatch):
    for bench, case in (("sp_gain", "two_port_match_first.s2p"),
                        ("sp_bypass", "two_port_match_last.s2p"),
                        ("sp_atten", "two_port_match_first.s2p")):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / f"{bench}.s2p").write_text((CASES / case).read_text())
    drawn = []
    monkeypatch.setattr(datasheet, "finish", lambda figure, path, credit: drawn.append(figure))
    rows = [row("gain", min=12), row("gain_s11", max=-8), row("bypass_loss", min=-6),
            row("bypass_s11", max=-7), row("atten_s21_least", min=-15.7),
            row("atten_s21_greatest", max=-11.7), row("atten_s11", max=-7)]
    datasheet.plot_sparams(tmp_path, ["tt"], rows, (8.5e9, 11.5e9), "test")

    # |S22| at 8.5 GHz is 0.6 in the first and third case and 0.1 in the second
    assert len(drawn[0].axes) == 3
    for axis, expected in zip(drawn[0].axes, (0.6, 0.1, 0.6)):
        curves = [line for line in axis.get_lines() if line.get_linestyle() == "-."]
        assert len(curves) == 1
        print(f"S22 curve of {axis.get_title()}: {curves[0].get_ydata()}")
        assert curves[0].get_ydata()[1] == pytest.approx(20 * np.log10(expected), abs=1e-9)


def write_netlist(folder, name, first_line):
    folder.mkdir(exist_ok=True)
    (folder / name).write_text(f"{first_line}\n.subckt {name.split('.')[0]} a b\n.ends\n")


def test_sources_name_the_run_cells(datasheet, tmp_path):
    netlists = tmp_path / "netlists"
    write_netlist(netlists, "lna_core.spice", "* lna_core, extracted by Magic")
    write_netlist(netlists, "mode_driver.schematic.spice", "* mode_driver")
    extracted, schematic = datasheet.netlist_kind(tmp_path)
    print(f"mixed run: {extracted}, {schematic}")
    assert (extracted, schematic) == (["lna_core"], ["mode_driver"])
    assert datasheet.source_label(extracted, schematic) == "extracted layout and schematic"
    assert datasheet.netlist_text(extracted, schematic) == \
        "lna_core extracted, mode_driver schematic"

    # Both cells drawn
    (netlists / "mode_driver.schematic.spice").unlink()
    write_netlist(netlists, "mode_driver.spice", "* mode_driver, extracted by Magic")
    extracted, schematic = datasheet.netlist_kind(tmp_path)
    assert (extracted, schematic) == (["lna_core", "mode_driver"], [])
    assert datasheet.source_label(extracted, schematic) == "extracted layout"
    assert datasheet.netlist_text(extracted, schematic) == \
        "lna_core extracted, mode_driver extracted"
    assert datasheet.source_label([], ["lna_core"]) == "schematic"


def test_unknown_netlist_fails(datasheet, tmp_path):
    write_netlist(tmp_path / "netlists", "mode_driver.spice", "* mode_driver")
    with pytest.raises(datasheet.DatasheetError, match="neither"):
        datasheet.netlist_kind(tmp_path)


def test_modes_plot_shows_each_change(datasheet, tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "modes" / "tt"
    folder.mkdir(parents=True)
    time = np.linspace(0, 40e-6, 4001)
    current = np.where(time < 12e-6, 8e-3, 0.0)
    names = ["time", "i_lna", "vce1", "vce2", "leg1_gate", "leg2_gate", "switch_b_gate"]
    data = np.column_stack([time, current, 0.9 + 0 * time, 1.2 + 0 * time,
                            np.where((time > 16e-6) & (time < 20e-6), 2.4, 0.0), 0 * time, 0 * time])
    np.savetxt(folder / "modes_chain.dat", data, header=" ".join(names), comments="")
    bench = {"name": "modes", "post": "python3 analysis/modes.py --edges 12e-6 16e-6 20e-6 26e-6 "
                                      "32e-6 36e-6 --ramp 10e-9"}
    drawn = []
    monkeypatch.setattr(datasheet, "finish", lambda figure, path, credit: drawn.append(figure))
    datasheet.plot_modes(tmp_path, bench, "test")
    axes = drawn[0].axes
    print(f"modes plot: {len(axes)} panels, titles {[axis.get_title() for axis in axes[:4]]}")
    assert len(axes) == 12
    assert [axis.get_title() for axis in axes[:4]] == [
        "Power-up, gain mode", "Gain to bypass", "Bypass to attenuated", "Attenuated to gain"]

    # 8 mA in gain mode, shown in mA before the change to bypass
    current_line = axes[0].get_lines()[0]
    assert current_line.get_ydata()[-1] == pytest.approx(8.0)


def test_modes_plot_fails_on_a_short_run(datasheet, tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "modes" / "tt"
    folder.mkdir(parents=True)
    time = np.linspace(0, 15e-6, 101)
    names = ["time", "i_lna", "vce1", "vce2", "leg1_gate", "leg2_gate", "switch_b_gate"]
    np.savetxt(folder / "modes_chain.dat", np.column_stack([time] + [0 * time] * 6),
               header=" ".join(names), comments="")
    bench = {"name": "modes", "post": "python3 analysis/modes.py --edges 12e-6 16e-6 20e-6 26e-6 "
                                      "32e-6 36e-6 --ramp 10e-9"}
    monkeypatch.setattr(datasheet, "finish", lambda figure, path, credit: None)
    with pytest.raises(datasheet.DatasheetError, match="before the last window"):
        datasheet.plot_modes(tmp_path, bench, "test")
