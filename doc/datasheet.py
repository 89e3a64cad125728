# Datasheet figures and table

import csv
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from noise_figure import noise_factor  # noqa: E402
from rfmeas import (REFERENCE_OHM, ZERO_CELSIUS, MeasurementError, Parser,  # noqa: E402
                    available_power_dbm, check_scale, fundamental, read_columns, read_two_port, run,
                    transducer_gain_db)

CONFIG = "signoff/bypass_lna.toml"
DOC = ROOT / "doc"
TABLE_FILE = "datasheet_table.rst"
VBE_FILE = "datasheet_bypass_vbe.rst"
GENERATOR = "doc/datasheet.py"
MODEL_BENCH = "model"
MODEL_LABELS = {
    "circuit_gain_s21_db": ("Gain-mode S21 at 10 GHz, whole circuit in the model bench", "transistors"),
    "circuit_bypass_s21_db": ("Bypass S21 at 10 GHz, whole circuit in the model bench", "transistors"),
    "model_gain_s21_db": ("Gain-mode S21 at 10 GHz", "model"),
    "model_bypass_s21_db": ("Bypass S21 at 10 GHz", "model"),
    "model_gain_nf_db": ("Gain-mode noise figure at 10 GHz", "model"),
    "model_bypass_nf_db": ("Bypass noise figure at 10 GHz", "model"),
    "model_gain_ip1db_dbm": ("Gain-mode input P1dB at 10 GHz", "model"),
    "model_bypass_ip1db_dbm": ("Bypass input P1dB at 10 GHz", "model"),
}
TYPICAL = "tt"

# Band figures that the S-parameter benches print and no row holds
BAND_FIGURES = [
    ("sp_gain", "s22_max_db", "Gain-mode S22, greatest"),
    ("sp_gain", "s21_ripple_db", "Gain-mode S21 ripple (greatest less least)"),
    ("sp_bypass", "s22_max_db", "Bypass S22, greatest"),
    ("sp_bypass", "s21_ripple_db", "Bypass S21 ripple (greatest less least)"),
    ("sp_atten", "s22_max_db", "Attenuated-range S22, greatest"),
    ("sp_atten", "s21_ripple_db", "Attenuated-range S21 ripple (greatest less least)"),
]

# Absolute maximum bypass input, set by the off Q1's reverse VBE
BYPASS_INPUT_MAX_DBM = 15.0

CSV_FIELDS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(\S+) sample (\d+)")
FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = ([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)")
LEVELS = re.compile(r"^\s*foreach\s+level\s+(.+)$", re.MULTILINE)
REVERSE_VBE = re.compile(r"reverse VBE of Q1 at (-?\d+) dBm: ([+-]?[\d.eE+-]+) V")
UNIT_SUFFIX = {"_db": "dB", "_dbm": "dBm", "_mw": "mW", "_uw": "uW", "_us": "us", "_v": "V",
               "_ghz": "GHz", "_ma": "mA"}

# Plot size, about 640 by 400 px
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan",
           "ff_hot": "tab:orange"}


class DatasheetError(MeasurementError):
    pass


def progress(message):
    print(message, flush=True)


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def read_config(path):
    """Rows, corners and benches of a configuration, with its included files first."""
    own = read_toml(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [(read_toml(ROOT / name), "specification") for name in includes] + [(own, "own")]

    rows, corners, benches = [], [], {}
    for data, origin in parts:
        corners += data.get("corner", [])
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row has no name or figure")
            rows.append(dict(row, origin=origin, bench=row["figure"].split(".", 1)[0]))
    cells = own.get("cell", [])
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return rows, corners, benches, cells


def post_option(bench, option, count):
    """Values that follow an option in a bench's post command."""
    words = shlex.split(bench.get("post", ""))
    if option not in words:
        raise DatasheetError(f"bench {bench['name']}: post command has no {option}")
    start = words.index(option) + 1
    try:
        return [float(word) for word in words[start:start + count]]
    except ValueError:
        raise DatasheetError(f"bench {bench['name']}: {option} takes {count} numbers") from None


# Values of the run

def read_values(path):
    """Rows of spec/values.csv as {row: {where: (value, unit)}}."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="", encoding="utf-8", errors="replace") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != CSV_FIELDS:
            raise DatasheetError(f"{path}:1: header {header}, expected {','.join(CSV_FIELDS)}")
        for line_number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(CSV_FIELDS):
                raise DatasheetError(
                    f"{path}:{line_number}: {len(fields)} fields, {len(CSV_FIELDS)} expected")
            row, where, text, unit, _ = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line_number}: value is not finite: {text!r}")
            if not row or not where:
                raise DatasheetError(f"{path}:{line_number}: empty row or corner name")
            if where in values.setdefault(row, {}):
                raise DatasheetError(f"{path}:{line_number}: second value of {row} at {where}")
            values[row][where] = (value, unit)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    if row["origin"] == "own":
        text += " (own row)"
    return text


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def summarise(row, found, corner_names):
    """Least, typical and greatest of a row, or its worst mismatch sample, with its misses."""
    samples = row.get("samples")
    wanted = row.get("corners", corner_names)
    summary = {"min": None, "typ": None, "max": None, "note": "", "missed": [], "absent": []}

    # Pick the mismatch samples or the corners
    if samples:
        points = {where: value for where, value in found.items() if SAMPLE.fullmatch(where)}
        if len(points) != samples:
            summary["absent"].append(f"{samples - len(points)} of {samples} samples")
    else:
        points = {where: found[where] for where in wanted if where in found}
        summary["absent"] = [where for where in wanted if where not in found]
        extra = sorted(set(found) - set(wanted))
        if extra:
            raise DatasheetError(f"row {row['name']}: values at {', '.join(extra)}, "
                                 f"which the row does not list")
    summary["missed"] = [where for where, value in points.items() if misses(row, value)]
    if not points:
        return summary

    # Worst sample, on the side that the limit bounds
    if samples:
        if "min" in row and "max" not in row:
            where = min(points, key=points.get)
            summary["min"] = points[where]
        elif "max" in row and "min" not in row:
            where = max(points, key=points.get)
            summary["max"] = points[where]
        else:
            summary["min"] = min(points.values())
            summary["max"] = max(points.values())
            where = None
        summary["note"] = f"worst of {len(points)} samples"
        if where:
            summary["note"] += f" ({where})"
        return summary

    # Spread over the corners
    summary["typ"] = points.get(TYPICAL)
    if len(points) > 1:
        summary["min"] = min(points.values())
        summary["max"] = max(points.values())
    return summary


def format_value(value, unit):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if unit == "":
        return f"{value:.3f}"
    if abs(value) < 0.1:
        return f"{value:.2g}"
    return f"{value:.2f}"


def result_text(row, summary):
    words = []
    if summary["missed"]:
        words.append("unmet at " + ", ".join(summary["missed"]))
    else:
        words.append("met")
    if row.get("stretch"):
        words[0] = "stretch " + words[0]
    if summary["absent"]:
        words.append("no value at " + ", ".join(summary["absent"]))
    return "; ".join(words)


# Run folder

def run_folder_facts(run):
    report_path = run / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path}: no such file")
    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{report_path}: unreadable ({error})") from None
    for key in ("name", "version", "verdict", "inputs"):
        if key not in report:
            raise DatasheetError(f"{report_path}: no {key}")
    when = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return report, when.strftime("%Y-%m-%d %H:%M UTC")


def git(*arguments):
    try:
        completed = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                                   check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed ({error})") from None
    return completed.stdout.strip()


def changed_inputs(report):
    """Inputs of the run whose content differs from the working tree."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def netlist_kind(run):
    """Extracted and schematic cells of the run, from its netlist folder."""
    folder = run / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        cell = path.name.split(".")[0]
        with open(path, encoding="ascii", errors="replace") as handle:
            first = handle.readline()
        if path.name.endswith(".schematic.spice"):
            schematic.append(cell)
        elif "extracted" in first:
            extracted.append(cell)
        else:
            raise DatasheetError(f"{path}: neither a schematic nor an extracted netlist")
    if not extracted and not schematic:
        raise DatasheetError(f"{folder}: no netlists")
    return extracted, schematic


def source_label(extracted, schematic):
    """Source of the transistor figures, short enough for the table's Source column."""
    if not schematic:
        return "extracted layout"
    if not extracted:
        return "schematic"
    return "extracted layout and schematic"


def netlist_text(extracted, schematic):
    return ", ".join([f"{cell} extracted" for cell in extracted] +
                     [f"{cell} schematic" for cell in schematic])


def bench_folder(run, bench, where):
    folder = run / "spec" / bench / where
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    return folder


def printed_figures(folder):
    """Figures that a command bench or a post script printed in one run folder."""
    figures = {}
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.fullmatch(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def band_figures(run, benches, rows, values, corner_names):
    """Band figures that no row holds, as {figure: (label, {corner: value})}.

    A corner where the bench's rows have values must print the figure too. A corner without
    them (a failed run) is left out, and the table then says that it has no value there.
    """
    figures = {}
    for bench, name, label in BAND_FIGURES:
        if bench not in benches:
            raise DatasheetError(f"the configuration has no bench {bench}")
        if not (run / "spec" / bench).is_dir():
            continue
        low, high = post_option(benches[bench], "--band", 2)
        measured = {where for row in rows if row["bench"] == bench
                    for where in values.get(row["name"], {})}
        found = {}
        for corner in corner_names:
            if corner not in measured:
                continue
            folder = bench_folder(run, bench, corner)
            printed = printed_figures(folder)
            if name not in printed:
                raise DatasheetError(f"{folder}: no {name} printed in post.log")
            found[corner] = printed[name]
        figures[f"{bench}.{name}"] = (f"{label} from {low / 1e9:g} to {high / 1e9:g} GHz", found)
    return figures


# Plots

def finish(figure, path, credit):
    figure.text(0.99, 0.005, credit, ha="right", va="bottom", fontsize=6, color="0.3")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    progress(f"wrote {path.relative_to(ROOT)} ({size // 1024} kB)")
    if size > 150 * 1024:
        raise DatasheetError(f"{path}: {size} bytes, over 150 kB")


def new_figure(columns=1, rows=1, **options):
    plt.rcParams.update({"font.size": 7})
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, **options)


def limit_of(rows, name, key):
    for row in rows:
        if row["name"] == name and key in row:
            return row[key]
    raise DatasheetError(f"the configuration has no {key} limit on row {name}")


def draw_limit(axis, level):
    axis.axhline(level, color="0.4", linestyle=":", linewidth=0.8)


def plot_sparams(run, corners, rows, band, credit):
    figure, axes = new_figure(3)
    panels = [("sp_gain", "Gain mode", [("gain", "min"), ("gain_s11", "max")], (-30, 20)),
              ("sp_bypass", "Bypass", [("bypass_loss", "min"), ("bypass_s11", "max")], (-30, 0)),
              ("sp_atten", "Attenuated", [("atten_s21_least", "min"), ("atten_s21_greatest", "max"),
                                          ("atten_s11", "max")], (-30, 0))]
    for axis, (bench, title, limit_rows, limits) in zip(axes, panels):
        for corner in corners:
            path = bench_folder(run, bench, corner) / f"{bench}.s2p"
            frequency, s = read_two_port(str(path))
            ghz = frequency / 1e9
            colour = COLOURS.get(corner)
            axis.plot(ghz, 20 * np.log10(np.abs(s[:, 1, 0])), color=colour)
            axis.plot(ghz, 20 * np.log10(np.abs(s[:, 0, 0])), color=colour, linestyle="--")
            axis.plot(ghz, 20 * np.log10(np.abs(s[:, 1, 1])), color=colour, linestyle="-.",
                      linewidth=0.8)

        # Mark the band and the limits
        axis.axvspan(band[0] / 1e9, band[1] / 1e9, color="0.92", zorder=0)
        for name, key in limit_rows:
            draw_limit(axis, limit_of(rows, name, key))
        axis.set_ylim(*limits)
        axis.set_title(f"{title}, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz",
                       fontsize="medium")
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("dB (S21 solid, S11 dashed, S22 dash-dot)")
    handles = [plt.Line2D([], [], color=COLOURS.get(corner)) for corner in corners]
    axes[2].legend(handles, corners, loc="lower left", fontsize="small")
    figure.suptitle("S21, S11 and S22 at every corner (band shaded, limits dotted)")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, DOC / "datasheet_sparams.png", credit)


def plot_noise(run, corners, rows, credit):
    figure, axis = new_figure()
    for corner in corners:
        path = bench_folder(run, "noise", corner["name"]) / "noise.dat"
        columns = read_columns(str(path), ["frequency", "inoise_spectrum"])
        check_scale(columns["frequency"], str(path), strict=True)
        factor = noise_factor(columns["inoise_spectrum"], REFERENCE_OHM,
                              corner["temp"] + ZERO_CELSIUS)
        if np.any(factor <= 0):
            raise DatasheetError(f"{path}: noise factor at or below zero, no dB value")
        axis.plot(columns["frequency"] / 1e9, 10 * np.log10(factor),
                  color=COLOURS.get(corner["name"]), label=corner["name"])
    draw_limit(axis, limit_of(rows, "noise_figure", "max"))
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB), 290 K source")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title("Gain-mode noise figure at every corner")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, DOC / "datasheet_noise.png", credit)


def deck_levels(folder):
    """Input levels that the deck as run steps through."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no such file")
    match = LEVELS.search(deck.read_text(errors="replace"))
    if not match:
        raise DatasheetError(f"{deck}: no foreach over the levels")
    return match.group(1).split()


def compression_levels(folder, freq, start, complete):
    """Available input power and transducer gain at every level of one run."""
    levels = []
    names = deck_levels(folder)
    for name in names:
        path = folder / f"level_{name}.dat"
        if not path.is_file():
            if complete:
                raise DatasheetError(f"{path}: no such file")
            continue
        columns = read_columns(str(path), ["time", "v(src)", "v(rf_out)"])
        check_scale(columns["time"], str(path))
        source, _ = fundamental(columns["time"], columns["v(src)"], freq, start, what=str(path))
        output, _ = fundamental(columns["time"], columns["v(rf_out)"], freq, start,
                                what=str(path))
        levels.append((available_power_dbm(source), transducer_gain_db(source, output, str(path))))
    if len(levels) < len(names):
        progress(f"{folder}: {len(levels)} of {len(names)} levels, no P1dB")
    return sorted(levels)


def plot_compression(run, corners, benches, values, credit):
    figure, axes = new_figure(3)
    for axis, bench, row, title in zip(axes, ("p1db_gain", "p1db_bypass", "p1db_atten"),
                                       ("gain_p1db", "bypass_p1db", "atten_p1db"),
                                       ("Gain mode", "Bypass", "Attenuated")):
        freq = post_option(benches[bench], "--freq", 1)[0]
        start = post_option(benches[bench], "--from", 1)[0]
        ran = []
        for corner in corners:
            folder = run / "spec" / bench / corner
            measured = corner in values.get(row, {})
            if measured and not folder.is_dir():
                raise DatasheetError(f"{folder}: no such folder")
            levels = compression_levels(folder, freq, start, measured) if folder.is_dir() else []
            if not levels:
                progress(f"{bench}: no levels at {corner}")
                continue
            ran.append(corner)
            power, gain = np.array(levels).T
            axis.plot(power, gain, marker=".", color=COLOURS.get(corner), label=corner)
            if corner in values.get(row, {}):
                p1db = values[row][corner][0]
                axis.plot([p1db], [np.interp(p1db, power, gain)], marker="o", mfc="none",
                          color=COLOURS.get(corner))
        if not ran:
            raise DatasheetError(f"{bench}: no corner has level files")
        if bench in ("p1db_bypass", "p1db_atten"):
            axis.axvline(BYPASS_INPUT_MAX_DBM, color="0.4", linestyle=":", linewidth=0.8,
                         label="absolute maximum")
        axis.set_title(f"{title} at {freq / 1e9:g} GHz", fontsize="medium")
        axis.set_xlabel("Available input power (dBm)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize="small")
    axes[0].set_ylabel("Transducer gain (dB), circle at P1dB")
    figure.suptitle("Compression")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, DOC / "datasheet_compression.png", credit)


def plot_modes(run, bench, credit):
    edges = post_option(bench, "--edges", 6)
    ramp = post_option(bench, "--ramp", 1)[0]
    path = bench_folder(run, "modes", TYPICAL) / "modes_chain.dat"
    nets = ["leg1_gate", "leg2_gate", "switch_b_gate"]
    columns = read_columns(str(path), ["time", "i_lna", "vce1", "vce2"] + nets)
    check_scale(columns["time"], str(path))
    time = columns["time"]
    if time[-1] < edges[2] + 1.5e-6:
        raise DatasheetError(f"{path}: run ends at {time[-1]:g} s, before the last window")

    # Show each event in its own window: power-up, then gain to bypass to
    # attenuated range to gain
    windows = [("Power-up, gain mode", ramp, 1.5e-6), ("Gain to bypass", edges[0], 0.05e-6),
               ("Bypass to attenuated", edges[1], 0.05e-6),
               ("Attenuated to gain", edges[2], 1.5e-6)]
    figure, axes = new_figure(4, 3, sharex="col")
    for column, (title, event, length) in enumerate(windows):
        inside = (time >= event - 0.1 * length) & (time <= event + length)
        shown = (time[inside] - event) * 1e6
        axes[0, column].plot(shown, columns["i_lna"][inside] * 1e3, color="black")
        axes[1, column].plot(shown, columns["vce1"][inside], label="Q1")
        axes[1, column].plot(shown, columns["vce2"][inside], label="Q2")
        for net, label in zip(nets, ["leg at rf_in", "leg at rf_out", "M_SW_B"]):
            axes[2, column].plot(shown, columns[net][inside], label=label)
        axes[0, column].set_title(title, fontsize="medium")
        axes[2, column].set_xlabel("Time from the edge (us)")
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("Q1 emitter current (mA)")
    axes[1, 0].set_ylabel("VCE (V)")
    axes[2, 0].set_ylabel("Gate (V)")
    axes[1, 0].legend(fontsize="small")
    axes[2, 2].legend(fontsize="small")
    figure.suptitle(f"Power-up and mode changes at {TYPICAL}")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, DOC / "datasheet_modes.png", credit)


# Generated text

def escape(text):
    """Text safe in reStructuredText, where |, * and ` start markup."""
    for character in "\\|*`":
        text = text.replace(character, "\\" + character)
    return text


def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header] + body:
        cells = [escape(cell) for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def table_rows(rows, values, corner_names, sources, model_figures, printed=None):
    body = []
    for row in rows:
        if row["name"] not in values:
            continue
        found = {where: value for where, (value, _) in values[row["name"]].items()}
        summary = summarise(row, found, corner_names)
        parameter = row.get("about", row["name"])
        if set(row.get("corners", corner_names)) != set(corner_names):
            parameter += ", at " + ", ".join(row["corners"])
        if summary["note"]:
            parameter += f", {summary['note']}"
        unit = row.get("unit", "")
        body.append([parameter,
                     format_value(summary["min"], unit),
                     format_value(summary["typ"], unit),
                     format_value(summary["max"], unit),
                     unit, limit_text(row), result_text(row, summary), sources[row["bench"]]])

    # Band figures without a limit, greatest over the corners in Max
    for figure, (label, found) in (printed or {}).items():
        bench, name = figure.split(".", 1)
        unit = next((unit for suffix, unit in UNIT_SUFFIX.items() if name.endswith(suffix)), "")
        summary = summarise({"name": figure}, found, corner_names)
        absent = f"no value at {', '.join(summary['absent'])}" if summary["absent"] else ""
        body.append([label, format_value(summary["min"], unit), format_value(summary["typ"], unit),
                     format_value(summary["max"], unit), unit, "", absent, sources[bench]])

    # Figures of the model bench that no row holds. Those named circuit_ are the transistors'
    # own, which the bench simulates to compare with.
    held = {row["figure"].split(".", 1)[1] for row in rows if row["bench"] == MODEL_BENCH}
    transistors = next((source for bench, source in sources.items() if bench != MODEL_BENCH), None)
    for name in sorted(set(model_figures) - held):
        found = model_figures[name]
        unit = next((unit for suffix, unit in UNIT_SUFFIX.items() if name.endswith(suffix)), "")
        summary = summarise({"name": name, "origin": "model"}, found, corner_names)
        label, source = MODEL_LABELS.get(name, (f"Model bench figure {name}", "model"))
        if source == "transistors" and transistors is None:
            raise DatasheetError(f"model bench figure {name} is a transistor figure, but no transistor "
                                 f"bench names the netlists")
        body.append([label, format_value(summary["min"], unit),
                     format_value(summary["typ"], unit), format_value(summary["max"], unit),
                     unit, "", "", transistors if source == "transistors" else source])
    return body


def write_table(path, header_comment, caption, body, not_measured):
    header = ["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Result", "Source"]
    lines = [f".. {line}" if line else ".." for line in header_comment]
    lines += ["", caption, ""]
    lines += list_table("Electrical characteristics", header, body, [34, 8, 8, 8, 5, 14, 13, 10])
    if not_measured:
        lines += ["", "Not measured in this run: " + "; ".join(not_measured) + "."]
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {path.relative_to(ROOT)} ({len(body)} rows)")


def write_vbe_table(path, run, corners, header_comment, caption):
    levels = {}
    for corner in corners:
        log = bench_folder(run, "p1db_bypass", corner) / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no such file")
        for match in REVERSE_VBE.finditer(log.read_text(errors="replace")):
            levels.setdefault(int(match.group(1)), {})[corner] = float(match.group(2))
    if not levels:
        raise DatasheetError("p1db_bypass: no reverse VBE lines in any run log")
    body = [[f"{level:+d}"] + [f"{levels[level][corner]:.2f}" if corner in levels[level] else
                               "no run" for corner in corners] for level in sorted(levels)]
    lines = [f".. {line}" if line else ".." for line in header_comment]
    lines += ["", caption, ""]
    lines += list_table("Largest reverse VBE of the off Q1 in bypass (V)",
                        ["Input (dBm)"] + corners, body)
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {path.relative_to(ROOT)} ({len(body)} levels)")


def main():
    parser = Parser(description="Datasheet plots and tables from a signoff run.")
    parser.add_argument("run", help="run folder, such as build/signoff/bypass_lna")
    parser.add_argument("--allow-missing", action="append", default=[], metavar="BENCH",
                        help="bench whose absence is reported in the table, not an error")
    parser.add_argument("--config", default=CONFIG, help="configuration of the run")
    args = parser.parse_args()
    run = Path(args.run).resolve()
    if not run.is_dir():
        raise DatasheetError(f"{args.run}: no such folder")

    # Read the configuration and the run
    rows, corners, benches, cells = read_config(ROOT / args.config)
    corner_names = [corner["name"] for corner in corners]
    report, when = run_folder_facts(run)
    values = read_values(run / "spec" / "values.csv")
    progress(f"{run}: {report['name']}, verdict {report['verdict']}, {len(values)} rows")
    known = {row["name"] for row in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"values.csv has rows that the configuration lacks: {unknown}")
    for row in rows:
        for where, (_, unit) in values.get(row["name"], {}).items():
            if unit != row.get("unit", ""):
                raise DatasheetError(
                    f"values.csv: {row['name']} at {where} in {unit!r}, the row says "
                    f"{row.get('unit', '')!r}")

    # Check that every bench ran
    needed = sorted({row["bench"] for row in rows} | set(benches))
    not_measured = []
    for bench in needed:
        if (run / "spec" / bench).is_dir():
            continue
        if bench not in args.allow_missing:
            raise DatasheetError(f"{run / 'spec' / bench}: bench {bench} did not run")
        names = [row["name"] for row in rows if row["bench"] == bench]
        not_measured.append(f"bench {bench} (rows {', '.join(names)})")
        progress(f"bench {bench} missing, allowed")

    # Name the source of every bench
    extracted, schematic = netlist_kind(run)
    drawn = {cell["name"] for cell in cells if "layout" in cell}
    if drawn - set(extracted):
        raise DatasheetError(f"cells {sorted(drawn - set(extracted))} are drawn but the run "
                             f"simulated their schematics")
    transistors = source_label(extracted, schematic)
    netlists = netlist_text(extracted, schematic)
    described = netlists if extracted and schematic else transistors
    sources = {bench: "model" if bench == MODEL_BENCH else transistors for bench in needed}

    # Collect the model bench's own figures
    model_figures = {}
    if (run / "spec" / MODEL_BENCH).is_dir():
        for folder in sorted((run / "spec" / MODEL_BENCH).iterdir()):
            where = folder.name.replace("_sample_", " sample ")
            for name, value in printed_figures(folder).items():
                model_figures.setdefault(name, {})[where] = value
        if not model_figures:
            raise DatasheetError(f"{run / 'spec' / MODEL_BENCH}: no printed figures")

    # Collect the band figures that no row holds
    printed = band_figures(run, benches, rows, values, corner_names)

    # Describe the run
    head = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain"))
    changed = changed_inputs(report)
    if changed:
        origin = f"{when} on a circuit that differs from commit {head} in {', '.join(changed)}"
    else:
        origin = f"{when} on the circuit of commit {head}"
        if dirty:
            origin += " (working tree dirty outside the run's inputs)"
    credit = f"Generated by {GENERATOR}: signoff run of {origin}, {described}"
    header_comment = [
        f"Generated by {GENERATOR} from {os.path.relpath(run, ROOT)}. Do not edit.",
        f"Run: signoff {report['version']} run of {report['name']}, verdict {report['verdict']}, "
        f"finished {when}.",
        f"Working tree: commit {head}, {'dirty' if dirty else 'clean'}. "
        + (f"Run inputs changed since: {', '.join(changed)}." if changed else
           f"All {len(report['inputs'])} run inputs match the working tree."),
        f"Netlists: {netlists}.",
    ]

    # Plot the curves
    band = post_option(benches["sp_gain"], "--band", 2)
    plot_sparams(run, corner_names, rows, band, credit)
    plot_noise(run, corners, rows, credit)
    plot_compression(run, corner_names, benches, values, credit)
    plot_modes(run, benches["modes"], credit)

    # Write the tables
    body = table_rows(rows, values, corner_names, sources, model_figures, printed)
    caption = (f"Generated by {GENERATOR} from the signoff run of {origin}. "
               f"Transistor figures are from the {transistors} ({netlists}).")
    if (run / "spec" / MODEL_BENCH).is_dir():
        caption += " Figures of the model bench are from the behavioural model."
    write_table(DOC / TABLE_FILE, header_comment, caption, body, not_measured)
    write_vbe_table(DOC / VBE_FILE, run, corner_names, header_comment,
                    f"Generated by {GENERATOR} from the p1db_bypass logs of the signoff run of "
                    f"{origin}, {described}.")


if __name__ == "__main__":
    run(main)
