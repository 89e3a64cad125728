# Shared RF measurement helpers

import argparse
import math
import os
import re
import sys

import numpy as np
import skrf

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
REFERENCE_OHM = 50.0

# Longest time step allowed in a fundamental fit, in periods
MAX_STEP_PERIODS = 1.0 / 20.0


class MeasurementError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Keep usage errors to one line on stderr like every other failure
    def error(self, message):
        sys.stderr.write(f"{self.prog}: {message}\n")
        sys.exit(2)


def progress(message):
    print(message, flush=True)


def report(figures):
    # Check every figure before printing any, so a failed run prints none
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def run(main):
    prog = os.path.basename(sys.argv[0])
    try:
        main()
    except MeasurementError as error:
        sys.stderr.write(f"{prog}: {error}\n")
        sys.exit(1)
    except Exception as error:
        text = " ".join(str(error).split())
        sys.stderr.write(f"{prog}: unexpected {type(error).__name__}: {text}\n")
        sys.exit(1)


def check_file(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise MeasurementError(f"{path}: file is empty")


def parse_number(text, path, line_number):
    if not NUMBER.fullmatch(text):
        raise MeasurementError(f"{path}:{line_number}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line_number}: value out of range: {text!r}")
    return value


def read_columns(path, names, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    check_file(path)
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()

    # Drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # Locate the requested columns in the header
    header = lines[0].split()
    if not header or any(NUMBER.fullmatch(field) for field in header):
        raise MeasurementError(f"{path}:1: no header line of vector names")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}:1: repeated column name in header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(
            f"{path}: no column {', '.join(missing)} (header has {' '.join(header)})")
    index = [header.index(name) for name in names]

    # Parse every row
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{line_number}: field count {len(fields)}, header has {len(header)}")
        rows.append([parse_number(field, path, line_number) for field in fields])
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    return {name: table[:, column] for name, column in zip(names, index)}


def check_scale(scale, path, strict=False):
    steps = np.diff(scale)
    if np.any(steps < 0) or (strict and np.any(steps == 0)):
        raise MeasurementError(f"{path}: scale column is not increasing")


def read_two_port(path):
    """Read a 2-port Touchstone file. Return frequency (Hz) and S with shape (n, 2, 2)."""
    check_file(path)
    if not path.lower().endswith(".s2p"):
        raise MeasurementError(f"{path}: expected a .s2p file")

    # Check the row layout first, because scikit-rf joins short rows silently
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    data_rows = 0
    for line_number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}:{line_number}: field count {len(fields)}, 9 expected")
        for field in fields:
            parse_number(field, path, line_number)
        data_rows += 1
    if data_rows == 0:
        raise MeasurementError(f"{path}: no data rows")

    # Load through scikit-rf
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone file ({error})") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, 2 expected")

    # Reject any reference but 50 ohm, which wrs2p takes from Rbase and not from the ports
    if not np.allclose(network.z0, REFERENCE_OHM):
        reference = network.z0[0, 0].real
        raise MeasurementError(
            f"{path}: reference impedance {reference:g} ohm, {REFERENCE_OHM:g} expected")
    check_scale(network.f, path, strict=True)
    return network.f, network.s


def select_range(frequency, low, high, path, what):
    if not low < high:
        raise MeasurementError(f"{what} range {low:g} to {high:g} Hz is empty")

    # Allow for the seven digits that wrs2p writes
    slack = 1e-6
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise MeasurementError(
            f"{path}: data span {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"{what} needs {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - slack)) & (frequency <= high * (1 + slack))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(
            f"{path}: {np.count_nonzero(inside)} points in the {what} range, at least 3 needed")
    return inside


def to_db(magnitude):
    return 20.0 * math.log10(magnitude)


def fundamental(time, values, freq, start, stop=None, what="signal"):
    """Complex amplitude at freq over the whole periods from start, up to stop."""
    period = 1.0 / freq
    if stop is None:
        stop = time[-1]
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"{what}: window {start:g} to {stop:g} s lies outside the data "
            f"({time[0]:g} to {time[-1]:g} s)")
    cycles = math.floor((stop - start) / period + 1e-6)
    if cycles < 1:
        raise MeasurementError(f"{what}: window {start:g} to {stop:g} s is shorter than one period")
    end = start + cycles * period

    # Clip to the window, with interpolated end points
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(end, time, values)]))
    step = np.diff(t)
    if step.max() > period * MAX_STEP_PERIODS:
        raise MeasurementError(
            f"{what}: time step {step.max():g} s is coarser than {MAX_STEP_PERIODS:g} period")

    # Integrate the piecewise-linear waveform exactly on each segment.
    # Writing each segment about its midpoint keeps short steps free of cancellation.
    omega = 2.0 * math.pi * freq
    theta = omega * step / 2.0
    middle = (t[:-1] + t[1:]) / 2.0
    mean = (v[:-1] + v[1:]) / 2.0
    rise = np.diff(v)
    sinc = np.sinc(theta / math.pi)
    odd = np.where(theta < 1e-3,
                   theta / 3.0 - theta**3 / 30.0,
                   (np.sin(theta) - theta * np.cos(theta)) / np.maximum(theta, 1e-3)**2)
    segment = np.exp(-1j * omega * middle) * (mean * step * sinc - 1j * rise * step / 2.0 * odd)
    return 2.0 * segment.sum() / (end - start), cycles


def transducer_gain_db(source, output, what="gain"):
    if abs(source) == 0 or abs(output) == 0:
        raise MeasurementError(f"{what}: zero amplitude at the test frequency")
    return to_db(2.0 * abs(output) / abs(source))


def available_power_dbm(source):
    power = abs(source)**2 / (8.0 * REFERENCE_OHM)
    if power <= 0:
        raise MeasurementError("source amplitude is zero at the test frequency")
    return 10.0 * math.log10(power / 1e-3)


def time_mean(time, values, start, stop, what="signal"):
    if start < time[0] or stop > time[-1] or not start < stop:
        raise MeasurementError(
            f"{what}: averaging window {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum((v[:-1] + v[1:]) / 2.0 * np.diff(t)) / (stop - start))
