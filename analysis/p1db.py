# Input 1 dB compression point

from rfmeas import (MeasurementError, Parser, available_power_dbm, check_scale, fundamental,
                    progress, read_columns, report, run, transducer_gain_db)

EXPANSION_REPORT_DB = 0.5
POWER_RESOLUTION_DB = 1e-3


def measure_level(path, args):
    columns = read_columns(path, ["time", args.source, args.output])
    time = columns["time"]
    check_scale(time, path)
    source, cycles = fundamental(time, columns[args.source], args.freq, args.start, what=path)
    output, _ = fundamental(time, columns[args.output], args.freq, args.start, what=path)
    power = available_power_dbm(source)
    gain = transducer_gain_db(source, output, what=path)
    progress(f"{path}: {cycles} cycles, input {power:.3f} dBm, gain {gain:.3f} dB")
    return power, gain


def main():
    parser = Parser(description="Input 1 dB compression point from transient runs.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="wrdata file, one per level")
    parser.add_argument("--freq", type=float, required=True, help="test frequency (Hz)")
    parser.add_argument("--source", required=True, help="column of the source EMF")
    parser.add_argument("--output", required=True, help="column of the load voltage")
    parser.add_argument("--from", dest="start", type=float, required=True, metavar="T0",
                        help="start of the steady state (s)")
    args = parser.parse_args()
    if len(args.files) < 3:
        raise MeasurementError(f"{len(args.files)} levels given, at least 3 needed")

    # Measure every level, then order by input power
    levels = sorted(measure_level(path, args) for path in args.files)
    for (low, _), (high, _) in zip(levels, levels[1:]):
        if high - low < POWER_RESOLUTION_DB:
            raise MeasurementError(f"two levels share the input power {low:.3f} dBm")

    # Walk up until the gain is 1 dB below the small-signal gain
    small_signal = levels[0][1]
    target = small_signal - 1.0
    expansion = 0.0
    for index in range(1, len(levels)):
        power, gain = levels[index]
        if gain <= target:
            break
        expansion = max(expansion, gain - small_signal)
    else:
        raise MeasurementError(
            f"gain falls only {small_signal - min(g for _, g in levels):.3f} dB "
            f"up to {levels[-1][0]:.3f} dBm, 1 dB point not reached")

    # Interpolate in dB between the two levels around the crossing
    low_power, low_gain = levels[index - 1]
    fraction = (low_gain - target) / (low_gain - gain)
    ip1db = low_power + fraction * (power - low_power)
    progress(f"1 dB crossing between {low_power:.3f} and {power:.3f} dBm")

    figures = {"ip1db_dbm": ip1db, "gain_ss_db": small_signal}
    if expansion > EXPANSION_REPORT_DB:
        progress("gain expands before it compresses")
        figures["gain_expansion_db"] = expansion
    report(figures)


if __name__ == "__main__":
    run(main)
