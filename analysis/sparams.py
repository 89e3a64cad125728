# Two-port band and stability figures

import numpy as np

from rfmeas import (MeasurementError, Parser, progress, read_two_port, report, run, select_range,
                    to_db)


def main():
    parser = Parser(description="Gain, ripple, matches and stability from a .s2p file.")
    parser.add_argument("file", help="Touchstone file written by wrs2p")
    parser.add_argument("--band", nargs=2, type=float, required=True, metavar=("LOW", "HIGH"),
                        help="band edges (Hz)")
    parser.add_argument("--stability", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="range for Rollett K and |D| (Hz)")
    args = parser.parse_args()

    # Read the network
    progress(f"reading {args.file}")
    frequency, s = read_two_port(args.file)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    progress(f"{len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz")

    # Gain, its ripple and both matches in band
    band = select_range(frequency, *args.band, args.file, "band")
    progress(f"band holds {np.count_nonzero(band)} points")
    for name, values in (("S21", s21), ("S11", s11), ("S22", s22)):
        if np.any(values[band] == 0):
            raise MeasurementError(f"{args.file}: zero {name} in band, dB undefined")
    gain = np.abs(s21[band])
    figures = {
        "s21_min_db": to_db(gain.min()),
        "s21_max_db": to_db(gain.max()),
        "s21_ripple_db": to_db(gain.max()) - to_db(gain.min()),
        "s11_max_db": to_db(np.abs(s11[band]).max()),
        "s22_max_db": to_db(np.abs(s22[band]).max()),
    }

    # Rollett stability over the wider range
    if args.stability:
        wide = select_range(frequency, *args.stability, args.file, "stability")
        progress(f"stability range holds {np.count_nonzero(wide)} points")
        delta = s11[wide] * s22[wide] - s12[wide] * s21[wide]
        loop = np.abs(s12[wide] * s21[wide])
        if np.any(loop == 0):
            raise MeasurementError(f"{args.file}: S12 S21 is zero, so K is undefined")
        k = (1 - np.abs(s11[wide])**2 - np.abs(s22[wide])**2 + np.abs(delta)**2) / (2 * loop)
        figures["k_min"] = float(k.min())
        figures["delta_max"] = float(np.abs(delta).max())

    report(figures)


if __name__ == "__main__":
    run(main)
