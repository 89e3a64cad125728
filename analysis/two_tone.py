# Two-tone third-order intercept

import math

import numpy as np

from rfmeas import (REFERENCE_OHM, MeasurementError, Parser, available_power_dbm, check_scale,
                    fundamental, progress, read_columns, report, run)

SLOPE_TOLERANCE = 0.2
TONE_BALANCE_DB = 0.1
POWER_RESOLUTION_DB = 1e-3
SIDES = ("lower", "upper")


def output_power_dbm(amplitude, load=REFERENCE_OHM):
    power = abs(amplitude)**2 / (2.0 * load)
    if not power > 0:
        raise MeasurementError("zero output amplitude at a measured frequency")
    return 10.0 * math.log10(power / 1e-3)


def tone_amplitudes(time, values, frequencies, start, period, what):
    """Complex amplitude of each frequency over one common period from start."""
    amplitudes = []
    for freq in frequencies:
        cycles = round(freq * period)
        if cycles < 1 or abs(freq * period - cycles) > 1e-6:
            raise MeasurementError(f"{freq:g} Hz has no whole number of cycles in {period:g} s")
        amplitude, found = fundamental(time, values, freq, start, start + period, what=what)
        if found != cycles:
            raise MeasurementError(f"{what}: {found} cycles of {freq:g} Hz in the window, {cycles} expected")
        amplitudes.append(amplitude)
    return amplitudes


def measure_level(path, source, output, tones, start, period):
    """Input power, fundamental and IM3 output power and IIP3 of each side at one level."""
    columns = read_columns(path, ["time", source, output])
    time = columns["time"]
    check_scale(time, path)
    low, high = tones
    products = (2 * low - high, 2 * high - low)

    # Tones at the source, tones and products at the load
    inputs = tone_amplitudes(time, columns[source], tones, start, period, path)
    outputs = tone_amplitudes(time, columns[output], (*tones, *products), start, period, path)
    powers = [available_power_dbm(amplitude) for amplitude in inputs]
    if abs(powers[0] - powers[1]) > TONE_BALANCE_DB:
        raise MeasurementError(f"{path}: tones differ by {abs(powers[0] - powers[1]):.3f} dB at the source")

    # Lower side pairs the lower tone with 2 f1 - f2, upper side the upper tone with 2 f2 - f1
    level = {}
    for index, side in enumerate(SIDES):
        fund = output_power_dbm(outputs[index])
        im3 = output_power_dbm(outputs[2 + index])
        level[side] = {"pin": powers[index], "fund": fund, "im3": im3,
                       "iip3": powers[index] + (fund - im3) / 2.0}
    progress(f"{path}: tones {powers[0]:.3f} dBm, "
             + ", ".join(f"{side} IM3 {level[side]['fund'] - level[side]['im3']:.2f} dBc, "
                         f"IIP3 {level[side]['iip3']:.3f} dBm" for side in SIDES))
    return level


def intercept(levels):
    """IIP3 of each side as the mean over the levels, with the IM3 slope and the spread."""
    if len(levels) < 2:
        raise MeasurementError(f"{len(levels)} levels given, at least 2 needed")
    levels = sorted(levels, key=lambda level: level["lower"]["pin"])
    for below, above in zip(levels, levels[1:]):
        if above["lower"]["pin"] - below["lower"]["pin"] < POWER_RESOLUTION_DB:
            raise MeasurementError(f"two levels share the input power {below['lower']['pin']:.3f} dBm")
    figures = {}
    for side in SIDES:
        powers = np.array([level[side]["pin"] for level in levels])
        im3 = np.array([level[side]["im3"] for level in levels])
        iip3 = np.array([level[side]["iip3"] for level in levels])
        figures[f"iip3_{side}_dbm"] = float(iip3.mean())
        figures[f"im3_slope_{side}"] = float(np.polyfit(powers, im3, 1)[0])
        figures[f"iip3_spread_{side}_db"] = float(iip3.max() - iip3.min())

    # Worse side, with the lower one on a tie
    worse = min(SIDES, key=lambda side: figures[f"iip3_{side}_dbm"])
    figures["iip3_dbm"] = figures[f"iip3_{worse}_dbm"]
    figures["worse_side_upper"] = float(worse == "upper")
    agree = all(abs(figures[f"im3_slope_{side}"] - 3.0) <= SLOPE_TOLERANCE for side in SIDES)
    figures["levels_agree"] = float(agree)
    return figures


def main():
    parser = Parser(description="Input third-order intercept from two-tone transient runs.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="wrdata file, one per level")
    parser.add_argument("--tones", nargs=2, type=float, required=True, metavar=("F1", "F2"),
                        help="tone frequencies (Hz)")
    parser.add_argument("--period", type=float, required=True,
                        help="common period of the tones and their products (s)")
    parser.add_argument("--source", required=True, help="column of the source EMF")
    parser.add_argument("--output", required=True, help="column of the load voltage")
    parser.add_argument("--from", dest="start", type=float, required=True, metavar="T0",
                        help="start of the steady state (s)")
    args = parser.parse_args()
    tones = tuple(sorted(args.tones))
    if not 0 < tones[0] < tones[1] < 2 * tones[0]:
        raise MeasurementError(f"tones {tones[0]:g} and {tones[1]:g} Hz do not give a lower product")
    if not args.period > 0:
        raise MeasurementError(f"period {args.period:g} s must be positive")

    # Measure every level, then fit the sides
    levels = [measure_level(path, args.source, args.output, tones, args.start, args.period)
              for path in args.files]
    figures = intercept(levels)
    for side in SIDES:
        progress(f"{side} side: IM3 slope {figures[f'im3_slope_{side}']:.3f}, "
                 f"IIP3 spread {figures[f'iip3_spread_{side}_db']:.3f} dB")
    if not figures["levels_agree"]:
        progress(f"levels disagree: an IM3 slope is more than {SLOPE_TOLERANCE} away from 3")
    report(figures)


if __name__ == "__main__":
    run(main)
