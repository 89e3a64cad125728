# Behavioural model against the transistors

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
from rfmeas import MeasurementError, Parser, progress, read_two_port, report, run, to_db  # noqa: E402

FREQ = 10e9
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
GAIN_LEVELS = [-40, -30, -24, -20, -17, -14, -11, -8, -5, -2, 1, 4, 7, 10]
BYPASS_LEVELS = [-10, 0, 6, 10, 13, 15, 17, 19, 21, 23, 25, 27]
MODES = ["gain", "bypass", "atten"]
CIRCUIT_LINE = r"xdut \1 bypass_lna\2"
MODEL_LINE = r"ndut \1 lna_model"


def s21_db(path, freq=FREQ):
    """|S21| in dB at freq, interpolated in dB between the two nearest points."""
    frequency, s = read_two_port(str(path))
    if not frequency[0] <= freq <= frequency[-1]:
        raise MeasurementError(f"{path}: {freq:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(s[:, 1, 0])
    if np.any(magnitude <= 0):
        raise MeasurementError(f"{path}: S21 is zero at some frequency")
    return float(np.interp(freq, frequency, 20 * np.log10(magnitude)))


def agreement_db(model_path, circuit_path, freq=FREQ):
    """Size of the |S21| difference between model and circuit at freq, in dB."""
    model, circuit = s21_db(model_path, freq), s21_db(circuit_path, freq)
    return abs(model - circuit), model, circuit


def figures_of(command, what):
    """Run a measurement script and return the figures it prints; a failure raises."""
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise MeasurementError(f"{what}: {done.stderr.strip() or f'exit {done.returncode}'}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def fixture(device):
    """The benches' fixture with the given device line in place of the transistor circuit."""
    text = (ROOT / "benches" / "fixture.spice").read_text()
    text, count = re.subn(r"(?m)^xdut (.*?) bypass_lna((?: \S+=\S+)*)$", device, text)
    if count != 1:
        raise MeasurementError("benches/fixture.spice: no single xdut line of bypass_lna")
    return text


def rails(mode):
    if mode not in fit.MODE_PINS:
        raise MeasurementError(f"unknown mode {mode}")
    bypass_level, atten_level = fit.MODE_PINS[mode]
    return f"""vvdd vdd 0 {{vdd}}
vv12 v12 0 {{v12}}
vref_rail ref_rail 0 {{vdd}}
vmode mode_src 0 dc {bypass_level}
vatten atten_src 0 dc {atten_level}
"""


PORTS = """vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50"""


def s_parameters(corner, name, device, mode):
    body = f"""
{device}
{rails(mode)}
{PORTS}
.control
sp lin 291 1e9 30e9
wrs2p {name}.s2p
.endc
"""
    fit.simulate(name, body, corner.folder, corner.header)
    return corner.folder / f"{name}.s2p"


def circuit_sp(corner, mode):
    device = f".include {corner.netlist}\n.include {ROOT}/spice/bypass_lna.spice\n{fixture(CIRCUIT_LINE)}"
    return s_parameters(corner, f"circuit_{mode}", device, mode)


def model_sp(corner, card, mode):
    return s_parameters(corner, f"model_{mode}", f".include {card}\n{fixture(MODEL_LINE)}", mode)


def model_deck(card, mode, ports):
    return f"""
.include {card}
{fixture(MODEL_LINE)}
{rails(mode)}
{ports}
"""


def model_noise(corner, card, mode):
    ports = """vin src 0 dc 0 ac 1
rsrc src rf_in 50
rload rf_out 0 50 noisy=0"""
    body = model_deck(card, mode, ports) + f"""
.control
set wr_singlescale
set wr_vecnames
op
noise v(rf_out) vin lin 21 9e9 11e9
setplot noise1
wrdata model_noise_{mode}.dat inoise_spectrum
.endc
"""
    fit.simulate(f"model_noise_{mode}", body, corner.folder, corner.header)
    return corner.folder / f"model_noise_{mode}.dat"


def model_compression(corner, card, mode, levels):
    ports = f"""vin src 0 dc 0 sin(0 1m {FREQ})
rsrc src rf_in 50
rload rf_out 0 50"""
    body = model_deck(card, mode, ports) + f"""
.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out)
foreach level {' '.join(map(str, levels))}
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vin[sin] = [ 0 $&amplitude {FREQ} ]
  tran 2p 20n 0 2p
  wrdata model_{mode}_level_{{$level}}.dat v(src) v(rf_out)
  destroy tran1
end
rusage time traniter tranpoints
.endc
"""
    fit.simulate(f"model_compression_{mode}", body, corner.folder, corner.header)
    return [corner.folder / f"model_{mode}_level_{level}.dat" for level in levels]


def main():
    parser = Parser(description="Fit the behavioural model at one corner and compare it with the transistors.")
    parser.add_argument("--schematic", default=str(ROOT / "build" / "xschem" / "lna_core.spice"),
                        help="schematic netlist of lna_core with its blocks")
    args = parser.parse_args()
    environment = {}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]:
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
        environment[name] = os.environ[name]
    folder = Path(environment["SIGNOFF_DIR"])

    # Fit from the blocks at this corner
    corner = fit.Corner(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], folder)
    values = fit.fit_corner(corner, Path(args.schematic))
    card = folder / "model.params"
    fit.write_model(values, card)
    progress(f"model card {card} with {len(values)} parameters")

    # Whole circuit and model, small signal
    figures = {}
    python = sys.executable
    for mode in MODES:
        circuit = circuit_sp(corner, mode)
        model = model_sp(corner, card, mode)
        error, model_db, circuit_db = agreement_db(model, circuit)
        progress(f"{mode} mode S21 at 10 GHz: model {model_db:.3f} dB, transistors {circuit_db:.3f} dB")
        figures[f"{mode}_error_db"] = error
        figures[f"circuit_{mode}_s21_db"] = circuit_db
        figures[f"model_{mode}_s21_db"] = model_db

    # The model's own noise figure and compression
    for mode in ["gain", "bypass"]:
        noise = model_noise(corner, card, mode)
        nf = figures_of([python, str(ROOT / "analysis" / "noise_figure.py"), str(noise), "--freq", str(FREQ),
                         "--rsource", "50", "--temp-c", environment["SIGNOFF_TEMP"]], f"{mode} noise")
        figures[f"model_{mode}_nf_db"] = nf["nf_db"]
        levels = model_compression(corner, card, mode, GAIN_LEVELS if mode == "gain" else BYPASS_LEVELS)
        p1db = figures_of([python, str(ROOT / "analysis" / "p1db.py"), "--freq", str(FREQ), "--source", "v(src)",
                           "--output", "v(rf_out)", "--from", "10e-9", *map(str, levels)], f"{mode} compression")
        figures[f"model_{mode}_ip1db_dbm"] = p1db["ip1db_dbm"]
    report(figures)


if __name__ == "__main__":
    run(main)
