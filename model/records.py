# Long records on the behavioural model

import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))

from bench import fixture  # noqa: E402
from noise_figure import noise_factor  # noqa: E402
from rfmeas import (ZERO_CELSIUS, MeasurementError, Parser, available_power_dbm,  # noqa: E402
                    check_scale, fundamental, progress, read_columns, read_two_port, run, to_db)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODES = ["gain", "bypass", "atten"]
MODE_PINS = {"gain": ("0", "0"), "bypass": ("{vdd}", "0"), "atten": ("{vdd}", "{vdd}")}
FREQ = 10e9
BAND = (8.5e9, 11.5e9)
SWEEP = "lin 291 1e9 30e9"
RSOURCE = 50.0

# Single tone
COMPRESSION_LEVELS = {"gain": list(range(-40, 21)), "bypass": list(range(-10, 21))}
COMPRESSION_STOP = 20e-9
SETTLE = 10e-9

# Two tones 100 MHz apart, whose products at 9.85 and 10.15 GHz share a 20 ns period with them
TONES = (9.95e9, 10.05e9)
COMMON_PERIOD = 20e-9
TONE_LEVELS = {"gain": [-40, -35, -30], "bypass": [-5, 0, 5]}

# Limits of the specification, by row of the locked limits file
LIMIT_ROWS = {("gain", "s21_min_db"): "gain", ("gain", "s11_max_db"): "gain_s11",
              ("gain", "nf_db"): "noise_figure", ("gain", "ip1db_dbm"): "gain_p1db",
              ("bypass", "s21_min_db"): "bypass_loss", ("bypass", "s11_max_db"): "bypass_s11",
              ("bypass", "ip1db_dbm"): "bypass_p1db",
              ("atten", "s21_min_db"): "atten_s21_least", ("atten", "s21_max_db"): "atten_s21_greatest",
              ("atten", "s11_max_db"): "atten_s11"}
LIMIT_FILES = ["signoff/bypass_lna.limits.toml", "signoff/bypass_lna.toml"]

SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                         r"no such command|Unable to (open|find)|^Undefined parameter|"
                         r"Too (few|many) parameters|could not find", re.I | re.M)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
PICTURES = ["records_response.png", "records_compression.png"]


# Measurements

def noise_figure_db(density, rsource, kelvin):
    """NF referred to a 290 K source from the input-referred EMF density of a source at kelvin."""
    factor = noise_factor(np.asarray(density, dtype=float), rsource, kelvin)
    if not np.all(factor > 0):
        raise MeasurementError("noise factor at or below zero, no dB value")
    return 10.0 * np.log10(factor)


def band_mask(frequency, low, high, what):
    slack = 1e-6
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise MeasurementError(f"{what}: data span {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"band needs {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - slack)) & (frequency <= high * (1 + slack))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{what}: fewer than 3 points in the band")
    return inside


def two_port_record(path, band=BAND, freq=FREQ):
    """|S21| and |S11| in dB at freq, least and greatest S21 and greatest S11 over the band, and the curves."""
    frequency, s = read_two_port(str(path))
    s21 = np.abs(s[:, 1, 0])
    s11 = np.abs(s[:, 0, 0])
    if np.any(s21 == 0) or np.any(s11 == 0):
        raise MeasurementError(f"{path}: zero S21 or S11, dB undefined")
    s21_db, s11_db = 20 * np.log10(s21), 20 * np.log10(s11)
    if not frequency[0] <= freq <= frequency[-1]:
        raise MeasurementError(f"{path}: {freq:g} Hz is outside the sweep")
    inside = band_mask(frequency, *band, path)
    return {"s21_db": float(np.interp(freq, frequency, s21_db)),
            "s21_min_db": float(s21_db[inside].min()),
            "s21_max_db": float(s21_db[inside].max()),
            "s11_db": float(np.interp(freq, frequency, s11_db)),
            "s11_max_db": float(s11_db[inside].max()),
            "curve": (frequency, s21_db, s11_db)}


def noise_record(path, kelvin, band=BAND, freq=FREQ):
    """NF at freq and the greatest over the band, with the curve."""
    columns = read_columns(str(path), ["frequency", "inoise_spectrum"])
    frequency = columns["frequency"]
    check_scale(frequency, path, strict=True)
    if not frequency[0] <= freq <= frequency[-1]:
        raise MeasurementError(f"{path}: {freq:g} Hz is outside the sweep")
    nf = noise_figure_db(columns["inoise_spectrum"], RSOURCE, kelvin)
    inside = band_mask(frequency, *band, path)
    density = float(np.interp(freq, frequency, columns["inoise_spectrum"]))
    return {"nf_db": float(noise_figure_db(density, RSOURCE, kelvin)),
            "nf_max_db": float(nf[inside].max()),
            "curve": (frequency, nf)}


def compression_curve(paths, freq=FREQ, start=SETTLE, source="v(src)", output="v(rf_out)"):
    """Available input power, output power into the load and gain at every level, by input power."""
    points = []
    for path in paths:
        columns = read_columns(str(path), ["time", source, output])
        check_scale(columns["time"], path)
        emf, _ = fundamental(columns["time"], columns[source], freq, start, what=str(path))
        load, _ = fundamental(columns["time"], columns[output], freq, start, what=str(path))
        power_in = available_power_dbm(emf)
        if abs(load) == 0:
            raise MeasurementError(f"{path}: zero output at {freq:g} Hz")
        power_out = 10 * math.log10(abs(load)**2 / (2 * RSOURCE) / 1e-3)
        points.append((power_in, power_out, power_out - power_in))
    return np.array(sorted(points))


def compression_reached(curve):
    """True when the gain falls 1 dB below that of the lowest level somewhere on the curve."""
    return bool(np.any(curve[:, 2] <= curve[0, 2] - 1.0))


def read_limits(paths):
    """Limits of LIMIT_ROWS from the rows of the given configurations together."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows |= {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    limits = {}
    for key, name in LIMIT_ROWS.items():
        if name not in rows:
            raise MeasurementError(f"{', '.join(map(str, paths))}: no row {name}")
        limits[key] = {bound: rows[name][bound] for bound in ("min", "max") if bound in rows[name]}
        limits[key] |= {"about": rows[name].get("about", name), "unit": rows[name].get("unit", "")}
    return limits


def misses(value, limit):
    """True when value lies outside a limit {min or max: number}."""
    return ("min" in limit and value < limit["min"]) or ("max" in limit and value > limit["max"])


# Decks

class Run:
    """One corner's model card, or its transistors, and the folder for its decks."""

    def __init__(self, runs, corner, transistors, out):
        self.corner = corner
        self.transistors = transistors
        self.source = f"{corner}/{'extracted' if transistors else 'model'}"
        folder = Path(runs).resolve() / "spec" / "model" / corner
        self.header = folder / "header.spice"
        self.card = folder / "model.params"
        self.cells = folder / "cells.spice"
        needed = [self.header, self.cells] if transistors else [self.header, self.card]
        for path in needed:
            if not path.is_file() or path.stat().st_size == 0:
                raise MeasurementError(f"{path}: no such file or empty; run signoff sim on the model bench")
        temperature = re.search(r"^\.temp\s+(\S+)", self.header.read_text(), re.M)
        if not temperature:
            raise MeasurementError(f"{self.header}: no .temp line")
        self.temp_c = float(temperature[1])
        self.folder = Path(out).resolve() / corner / ("extracted" if transistors else "model")
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, title, mode, ports, control, options=""):
        if self.transistors:
            device = [f".include {self.cells}", f".include {ROOT}/spice/bypass_lna.spice",
                      fixture(r"xdut \1 bypass_lna\2")]
        else:
            device = [f".include {self.card}", fixture(r"ndut \1 lna_model")]
        return "\n".join([f"* {title}", f".include {self.header}", *device,
                          "vvdd vdd 0 {vdd}", "vv12 v12 0 {v12}", "vref_rail ref_rail 0 {vdd}",
                          f"vmode mode_src 0 dc {MODE_PINS[mode][0]}", f"vatten atten_src 0 dc {MODE_PINS[mode][1]}",
                          ports, options,
                          ".control", "set wr_singlescale", "set wr_vecnames", control, "rusage time traniter tranpoints",
                          ".endc", ".end", ""])

    def sp(self, mode):
        ports = ("vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50\nvp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50\n"
                 ".csparam Rbase=50")
        return f"sp_{mode}", self.deck(f"{mode}-mode S-parameters", mode, ports,
                                       f"sp {SWEEP}\nwrs2p sp_{mode}.s2p"), [f"sp_{mode}.s2p"]

    def noise(self, mode):
        ports = "vin src 0 dc 0 ac 1\nrsrc src rf_in 50\nrload rf_out 0 50 noisy=0"
        control = f"op\nnoise v(rf_out) vin {SWEEP}\nsetplot noise1\nwrdata noise_{mode}.dat inoise_spectrum"
        return f"noise_{mode}", self.deck(f"{mode}-mode noise", mode, ports, control), [f"noise_{mode}.dat"]

    def compression(self, mode):
        levels = COMPRESSION_LEVELS[mode]
        ports = f"vin src 0 dc 0 sin(0 1m {FREQ:g})\nrsrc src rf_in 50\nrload rf_out 0 50"
        control = f"""save v(src) v(rf_out)
foreach level {' '.join(map(str, levels))}
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vin[sin] = [ 0 $&amplitude {FREQ:g} ]
  tran 2p {COMPRESSION_STOP:g} 0 2p
  wrdata compression_{mode}_level_{{$level}}.dat v(src) v(rf_out)
  destroy tran1
end"""
        files = [f"compression_{mode}_level_{level}.dat" for level in levels]
        return f"compression_{mode}", self.deck(f"{mode}-mode compression", mode, ports, control,
                                                self.options()), files

    def two_tone(self, mode):
        levels = TONE_LEVELS[mode]
        low, high = TONES
        ports = (f"vlow src_mid 0 dc 0 sin(0 1m {low:g})\nvhigh src src_mid dc 0 sin(0 1m {high:g})\n"
                 "rsrc src rf_in 50\nrload rf_out 0 50")
        control = f"""save v(src) v(rf_out)
foreach level {' '.join(map(str, levels))}
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vlow[sin] = [ 0 $&amplitude {low:g} ]
  alter @vhigh[sin] = [ 0 $&amplitude {high:g} ]
  tran 2p {SETTLE + COMMON_PERIOD:g} 0 2p
  wrdata two_tone_{mode}_level_{{$level}}.dat v(src) v(rf_out)
  destroy tran1
end"""
        files = [f"two_tone_{mode}_level_{level}.dat" for level in levels]
        return f"two_tone_{mode}", self.deck(f"{mode}-mode two-tone intercept", mode, ports, control,
                                             self.options()), files

    def options(self):
        # Loose charge tolerance as in the P1dB decks, which keeps the extracted RF fingers from
        # forcing steps far below the 2 ps that the deck holds
        return ".option chgtol=1e-12" if self.transistors else ""


# ngspice

def simulate(run_, job, init_dir, minutes):
    name, text, files = job
    deck = run_.folder / f"{name}.sp"
    deck.write_text(text)
    for old in files:
        (run_.folder / old).unlink(missing_ok=True)
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_.folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"SPICE_USERINIT_DIR": str(init_dir)})
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice on {deck} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (run_.folder / f"{name}.log").write_text(log)
    errors = [match[0] for match in SPICE_ERROR.finditer(log)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {deck}: {(errors or [f'exit {done.returncode}'])[0].strip()}")
    missing = [path for path in files if not (run_.folder / path).is_file()]
    if missing:
        raise MeasurementError(f"ngspice wrote no {missing[0]} for {deck}")
    seconds = time.monotonic() - started
    progress(f"{run_.source} {name}: {seconds:.0f} s")
    return [run_.folder / path for path in files], seconds


def figures_of(command, what):
    """Figures that a measurement script prints; a failure raises with its message."""
    done = subprocess.run([sys.executable, *map(str, command)], capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        message = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else f"exit {done.returncode}"
        raise MeasurementError(f"{what}: {message}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if not figures:
        raise MeasurementError(f"{what}: no figures printed")
    return figures


# Records of one run

def record_sp(run_, mode, paths):
    record = two_port_record(paths[0])
    progress(f"{run_.source} {mode}: S21 {record['s21_db']:.2f} dB at 10 GHz, "
             f"least {record['s21_min_db']:.2f} dB in band")
    return record


def record_noise(run_, mode, paths):
    record = noise_record(paths[0], run_.temp_c + ZERO_CELSIUS)
    script = figures_of([ROOT / "analysis" / "noise_figure.py", paths[0], "--freq", FREQ, "--rsource",
                         RSOURCE, "--temp-c", run_.temp_c], f"{run_.source} {mode} noise")
    # Cross-check the curve against the project's own noise figure script
    if abs(script["nf_db"] - record["nf_db"]) > 0.01:
        raise MeasurementError(f"{run_.source} {mode}: NF {record['nf_db']:.3f} dB, "
                               f"noise_figure.py {script['nf_db']:.3f} dB")
    progress(f"{run_.source} {mode}: NF {record['nf_db']:.2f} dB at 10 GHz, "
             f"greatest {record['nf_max_db']:.2f} dB in band")
    return record


def record_compression(run_, mode, paths):
    curve = compression_curve(paths)
    record = {"curve": curve, "pout_max_dbm": float(curve[:, 1].max()), "top_dbm": float(curve[-1, 0])}
    try:
        figures = figures_of([ROOT / "analysis" / "p1db.py", "--freq", FREQ, "--source", "v(src)", "--output",
                              "v(rf_out)", "--from", SETTLE, *paths], f"{run_.source} {mode} compression")
        record["ip1db_dbm"] = figures["ip1db_dbm"]
    except MeasurementError as error:
        # The 1 dB point may lie above the highest level, which is a bound and not a failure
        if compression_reached(curve) or "not reached" not in str(error):
            raise
        record["ip1db_dbm"] = None
        record["compression_db"] = float(curve[0, 2] - curve[-1, 2])
    shown = "not reached" if record["ip1db_dbm"] is None else f"{record['ip1db_dbm']:.2f} dBm"
    progress(f"{run_.source} {mode}: input P1dB {shown}")
    return record


def record_two_tone(run_, mode, paths):
    figures = figures_of([ROOT / "analysis" / "two_tone.py", "--tones", *TONES, "--period", COMMON_PERIOD,
                          "--source", "v(src)", "--output", "v(rf_out)", "--from", SETTLE, *paths],
                         f"{run_.source} {mode} two-tone")
    progress(f"{run_.source} {mode}: IIP3 {figures['iip3_lower_dbm']:.2f} and "
             f"{figures['iip3_upper_dbm']:.2f} dBm, IM3 slopes {figures['im3_slope_lower']:.2f} "
             f"and {figures['im3_slope_upper']:.2f}")
    return figures


RECORDS = {"sp": record_sp, "noise": record_noise, "compression": record_compression,
           "two_tone": record_two_tone}

# Records of each mode; the attenuated range has small-signal ones only
KINDS = {"gain": ["compression", "two_tone", "sp", "noise"], "bypass": ["compression", "two_tone", "sp", "noise"],
         "atten": ["sp"]}


# Document

def shown(value, limit=None, digits=2):
    if value is None:
        return ""
    text = f"{value:.{digits}f}"
    return f"{text} (miss)" if limit and misses(value, limit) else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def source_label(run_):
    return "extracted core" if run_.transistors else "model"


def p1db_cell(record, limit):
    if record is None:
        return "not run"
    if record["ip1db_dbm"] is None:
        return f"above {record['top_dbm']:+.0f} ({record['compression_db']:.2f} dB there)"
    return shown(record["ip1db_dbm"], limit)


def iip3_cells(figures):
    if figures is None:
        return ["not run"] * 4
    worse_side = "upper" if figures["worse_side_upper"] else "lower"
    check = (f"{figures['im3_slope_lower']:.2f}, {figures['im3_slope_upper']:.2f}"
             + ("" if figures["levels_agree"] else " (levels disagree)"))
    return [f"{figures['iip3_lower_dbm']:.2f}", f"{figures['iip3_upper_dbm']:.2f}",
            f"{figures['iip3_dbm']:.2f} ({worse_side})", check]


def write_document(path, results, limits, context):
    lines = [".. Generated by model/records.py (make records). Edit the script, not this file.", "",
             "Records", "=======", ""]
    lines += [
        "These records sweep further than CI does. They are taken on the behavioural model "
        "(model/bypass_lna.va), whose card ``signoff sim signoff/bypass_lna.toml model`` fits at each corner "
        "from block simulations of the extracted lna_core and mode_driver. Where the same "
        "record runs on the transistors in a few minutes, it is also given at tt on the extracted lna_core "
        "and mode_driver, from the kit models and cells.spice of that corner's run "
        "folder. Every deck feeds rf_in from a 50 ohm source and loads rf_out with 50 ohm through "
        "benches/fixture.spice.", ""]
    lines += ["A figure that misses a limit is marked (miss) and kept. The limits are those of the "
              "specification in signoff/bypass_lna.limits.toml, and for the attenuated range the project's "
              "own rows in signoff/bypass_lna.toml:", ""]
    lines += list_table(["Row", "Limit"], [
        [limit["about"], f"{'at least' if 'min' in limit else 'at most'} "
                         f"{limit.get('min', limit.get('max')):g} {limit['unit']}".strip()]
        for limit in limits.values()])

    # Run
    lines += ["Run", "---", ""]
    lines += list_table(["Item", "Value"], [
        ["Commit", f"{context['commit']}{' with uncommitted changes' if context['dirty'] else ' (clean tree)'}"],
        ["Command", f"``{context['command']}``"],
        ["Started (UTC)", context["date"]],
        ["Model cards", f"``signoff sim -j 2 signoff/bypass_lna.toml model --corner {','.join(context['corners'])}``"],
        ["Duration", context["duration"]],
    ])

    # Small signal and noise
    lines += ["Small signal and noise", "----------------------", ""]
    lines += ["S21 and S11 come from ``sp`` and the NF from ``.noise`` (50 ohm source, referred to 290 K), "
              "both swept from 1 to 30 GHz in 100 MHz steps. \"Band\" is 8.5 to 11.5 GHz, where S21 is "
              "the least, S11 and NF the greatest.", ""]
    rows = []
    for run_, mode, record in results.rows():
        if mode == "atten":
            continue
        sp, noise = record.get("sp"), record.get("noise")
        rows.append([run_.corner, mode, source_label(run_),
                     shown(sp["s21_db"]), shown(sp["s21_min_db"], limits.get((mode, "s21_min_db"))),
                     shown(sp["s11_max_db"], limits.get((mode, "s11_max_db"))),
                     shown(noise["nf_db"], limits.get((mode, "nf_db"))), shown(noise["nf_max_db"])])
    lines += list_table(["Corner", "Mode", "From", "S21 at 10 GHz (dB)", "S21 in band (dB)",
                         "S11 in band (dB)", "NF at 10 GHz (dB)", "NF in band (dB)"], rows)

    # Attenuated range
    lines += ["Attenuated range", "----------------", ""]
    lines += ["The attenuated range (bypass and atten at vdd) is swept as above. Its S21 must stay inside a "
              "window over the band, so the table gives both its least and its greatest value there.", ""]
    rows = []
    for run_, mode, record in results.rows():
        if mode != "atten":
            continue
        sp = record["sp"]
        rows.append([run_.corner, source_label(run_), shown(sp["s21_db"]),
                     shown(sp["s21_min_db"], limits.get((mode, "s21_min_db"))),
                     shown(sp["s21_max_db"], limits.get((mode, "s21_max_db"))),
                     shown(sp["s11_max_db"], limits.get((mode, "s11_max_db")))])
    lines += list_table(["Corner", "From", "S21 at 10 GHz (dB)", "S21 least in band (dB)",
                         "S21 greatest in band (dB)", "S11 in band (dB)"], rows)

    # Large signal
    lines += ["Compression and intercept", "-------------------------", ""]
    lines += [
        "The input P1dB is measured at 10 GHz by analysis/p1db.py from single-tone transients of 20 ns, "
        "measured after 10 ns, in 1 dB steps from -40 to +20 dBm in gain mode and from -10 to +20 dBm "
        "in bypass. Where the gain has not fallen by 1 dB at +20 dBm, the cell gives the compression "
        "reached there.",
        "",
        "The intercept comes from two equal tones at 9.95 and 10.05 GHz (analysis/two_tone.py). Each "
        "level runs 30 ns, and the tones and the third-order products at 9.85 and 10.15 GHz are measured "
        f"over the last 20 ns, which is a whole period of all four. The levels are "
        f"{', '.join(map(str, TONE_LEVELS['gain']))} dBm a tone in gain mode and "
        f"{', '.join(map(str, TONE_LEVELS['bypass']))} dBm in bypass. At each level the input IP3 is "
        "the tone's available power plus half the difference between the tone and its product at the "
        "load. The lower side pairs 9.95 GHz with 9.85 GHz, the upper side 10.05 GHz with 10.15 GHz. "
        "Each figure is the mean over the levels, and the levels agree when the product's slope against "
        "the input power lies within 0.2 of 3.",
        ""]
    rows = []
    for run_, mode, record in results.rows():
        compression, two_tone = record.get("compression"), record.get("two_tone")
        if compression is None and two_tone is None:
            continue
        rows.append([run_.corner, mode, source_label(run_),
                     p1db_cell(compression, limits.get((mode, "ip1db_dbm"))),
                     "not run" if compression is None else f"{compression['pout_max_dbm']:.2f}",
                     *iip3_cells(two_tone)])
    lines += list_table(["Corner", "Mode", "From", "Input P1dB (dBm)", "Largest output (dBm)",
                         "IIP3 lower (dBm)", "IIP3 upper (dBm)", "IIP3 worse (dBm)", "IM3 slopes"], rows)
    lines += [
        "The transistors' P1dB is that of the p1db_gain and p1db_bypass benches of ``signoff run``, which "
        "stop at ten levels, and is not repeated here. The transistor intercept is run in gain mode only.",
        ""]
    soft = [run_.corner for run_, mode, record in results.rows()
            if mode == "bypass" and not run_.transistors and record.get("compression")
            and record["compression"]["ip1db_dbm"] is None]
    if soft:
        lines += [f"The model's bypass 1 dB point lies above +20 dBm at {', '.join(soft)}, while the drawn "
                  "core's p1db_bypass bench reaches it well below +20 dBm (the bypass P1dB row of the "
                  "README's results). The model's bypass P1dB and IIP3 there are optimistic and are not "
                  "figures of the IP.", ""]

    # Agreement with the transistors
    lines += ["Model against the transistors", "-----------------------------", ""]
    lines += ["The model bench checks the model against the extracted core at 10 GHz only. The table "
              "compares the band figures as well, against the S-parameters of the extracted core that "
              "the same bench writes at each corner (circuit_gain.s2p, circuit_bypass.s2p and "
              "circuit_atten.s2p in its run folder). Each entry is the model's figure less the transistors'.", ""]
    rows = []
    for run_, mode, record in results.rows():
        if run_.transistors or "sp" not in record:
            continue
        circuit = two_port_record(run_.card.parent / f"circuit_{mode}.s2p")
        rows.append([run_.corner, mode] + [f"{record['sp'][key] - circuit[key]:+.2f}"
                                           for key in ["s21_db", "s21_min_db", "s11_max_db"]])
    lines += list_table(["Corner", "Mode", "S21 at 10 GHz (dB)", "S21 in band (dB)", "S11 in band (dB)"], rows)

    # Mode changes
    lines += ["Mode changes", "------------", ""]
    lines += ["The model changes mode at once, as a smooth function of the bypass and atten pins, so it has no "
              "supply ramp, bias delay or switch gate time constant. Mode-change and start-up timing "
              "come from the modes bench on the transistors only.", ""]

    # Model cards
    lines += ["Model cards", "-----------", ""]
    lines += ["The model bench printed the lines below while it wrote the cards. A card is used even when "
              "a later step of its bench failed, because the card is written before the bench compares "
              "the model with the transistors.", ""]
    lines += ["::", ""] + [f"   {line}" for line in context["card_log"]] + [""]

    # Figures
    if context["pictures"]:
        lines += ["Plots", "-----", ""]
        for picture, alt in context["pictures"]:
            lines += [f".. image:: {picture}", f"   :alt: {alt}", ""]
    Path(path).write_text("\n".join(lines))
    progress(f"wrote {path}")


class Results:
    def __init__(self):
        self.records = {}

    def add(self, run_, mode, kind, record):
        self.records.setdefault((run_, mode), {})[kind] = record

    def rows(self):
        order = sorted(self.records, key=lambda key: (CORNERS.index(key[0].corner) if key[0].corner in CORNERS
                                                      else len(CORNERS), key[0].corner, MODES.index(key[1]),
                                                      key[0].transistors))
        for run_, mode in order:
            yield run_, mode, self.records[(run_, mode)]


# Plots

def plot(results, folder, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    note = f"Generated by model/records.py at {commit}"
    colours = dict(zip(CORNERS, ["k", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))
    pictures = []

    # Draw the responses
    figure, axes = plt.subplots(4, 1, figsize=(7, 9.5), sharex=True)
    for run_, mode, record in results.rows():
        style = {"linestyle": "--" if run_.transistors else "-", "lw": 1,
                 "color": colours.get(run_.corner, "grey"),
                 "label": f"{run_.corner} {'extracted' if run_.transistors else 'model'}"}
        if "sp" in record:
            frequency, s21, _ = record["sp"]["curve"]
            axes[MODES.index(mode)].plot(frequency / 1e9, s21, **style)
        if "noise" in record and mode == "gain":
            frequency, nf = record["noise"]["curve"]
            axes[3].plot(frequency / 1e9, nf, **style)
    for axis, name in zip(axes, ["gain-mode S21 (dB)", "bypass S21 (dB)", "attenuated S21 (dB)",
                                 "gain-mode NF (dB)"]):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.set_ylabel(name)
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=6, ncol=3)
    axes[3].set_ylim(0, 10)
    axes[3].set_xlabel("frequency (GHz)")
    figure.suptitle("Model at each corner (solid), extracted lna_core and mode_driver (dashed)",
                    fontsize=9)
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    path = folder / PICTURES[0]
    figure.savefig(path, dpi=80, metadata={"Software": "model/records.py"})
    plt.close(figure)
    pictures.append((path, "S21 in the three modes and gain-mode NF from 1 to 30 GHz"))

    # Draw the compression curves
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for run_, mode, record in results.rows():
        if "compression" not in record:
            continue
        curve = record["compression"]["curve"]
        axis = axes[MODES.index(mode)]
        axis.plot(curve[:, 0], curve[:, 1], color=colours.get(run_.corner, "grey"), lw=1, label=run_.corner)
    for axis, mode in zip(axes, MODES):
        axis.set_title(f"{mode} mode, model, 10 GHz", fontsize=9)
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel("output power into 50 ohm (dBm)")
        axis.grid(True, lw=0.3)
        if axis.get_lines():
            axis.legend(fontsize=6)
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = folder / PICTURES[1]
    figure.savefig(path, dpi=80, metadata={"Software": "model/records.py"})
    plt.close(figure)
    pictures.append((path, "output against input power at 10 GHz"))
    return pictures


# Main

def git_state(outputs):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0:
        raise MeasurementError("git cannot read the commit of the tree")

    # Leave out the files that this run rewrites, which a previous run may have left changed
    changed = [line[3:] for line in status.stdout.splitlines()]
    return commit.stdout.strip(), any(ROOT / path not in outputs for path in changed)


def card_log(path, corners):
    if not path:
        return ["(no log given)"]
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines()
             if line.startswith(("signoff sim exited", "row model_"))
             or any(line.startswith(f"model {corner}:") for corner in corners)]
    if not lines:
        raise MeasurementError(f"{path}: no line of the model bench")
    return lines


def duration(seconds):
    return f"{seconds / 60:.1f} min"


def main():
    parser = Parser(description="Long records of the bypass LNA on the behavioural model.")
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "bypass_lna.sim.model"),
                        help="output folder of signoff sim on the model bench")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--transistors", default="", help="corners to run on the transistors too")
    parser.add_argument("--card-log", help="output of the signoff sim that wrote the cards")
    parser.add_argument("--since", type=float, help="epoch second at which make records started")
    parser.add_argument("--work", default=str(ROOT / "build" / "records"), help="folder for the decks")
    parser.add_argument("--out", default=str(ROOT / "doc" / "records.rst"), help="document to write")
    parser.add_argument("--limits", nargs="+", default=[str(ROOT / path) for path in LIMIT_FILES],
                        help="configurations whose rows give the limits")
    args = parser.parse_args()
    started = time.time()
    out = Path(args.out).resolve()
    commit, dirty = git_state({out, *(out.parent / name for name in PICTURES)})
    corners = [corner for corner in args.corners.split(",") if corner]
    transistor_corners = [corner for corner in args.transistors.split(",") if corner]
    limits = read_limits(args.limits)
    init_dir = Path(args.runs).resolve() / "spice"
    if not (init_dir / ".spiceinit").is_file():
        raise MeasurementError(f"{init_dir}/.spiceinit: no such file; run signoff sim on the model bench")
    progress(f"records at {commit}{' (dirty tree)' if dirty else ''}, corners {', '.join(corners)}")

    # List the decks, longest first so that the transistor runs overlap the model's
    jobs = []
    for corner in transistor_corners:
        run_ = Run(args.runs, corner, True, args.work)
        jobs.append((run_, "gain", "two_tone", run_.two_tone("gain"), 20))
        for mode in MODES:
            jobs += [(run_, mode, kind, getattr(run_, kind)(mode), 10) for kind in ["sp", "noise"] if kind in KINDS[mode]]
    for corner in corners:
        run_ = Run(args.runs, corner, False, args.work)
        for mode in MODES:
            jobs += [(run_, mode, kind, getattr(run_, kind)(mode), 10) for kind in KINDS[mode]]

    # Run them two at a time, since the machine is shared, and drop the queue on the first failure
    pool = ThreadPoolExecutor(2)
    try:
        futures = [pool.submit(simulate, run_, deck, init_dir, minutes) for run_, _, _, deck, minutes in jobs]
        outcomes = [future.result() for future in futures]
    finally:
        pool.shutdown(cancel_futures=True)

    # Measure every run
    results = Results()
    for (run_, mode, kind, _, _), (paths, seconds) in zip(jobs, outcomes):
        results.add(run_, mode, kind, RECORDS[kind](run_, mode, paths))
        if run_.transistors and kind == "two_tone":
            progress(f"{run_.source} two-tone run took {seconds:.0f} s")

    # Write the plots and the document
    pictures = plot(results, out.parent, commit)
    for picture, _ in pictures:
        progress(f"wrote {picture} ({picture.stat().st_size / 1024:.0f} kB)")
    finished = time.time()
    timing = f"records {duration(finished - started)}"
    if args.since:
        timing = f"make records {duration(finished - args.since)} in all, of which {timing}"
    command = " ".join(["build/venv/bin/python", "model/records.py", *sys.argv[1:]])
    context = {"commit": commit, "dirty": dirty, "command": command, "corners": corners,
               "date": datetime.fromtimestamp(started, timezone.utc).strftime("%Y-%m-%d %H:%M"),
               "duration": timing, "card_log": card_log(args.card_log, corners),
               "pictures": [(picture.name, alt) for picture, alt in pictures]}
    write_document(out, results, limits, context)


if __name__ == "__main__":
    run(main)
