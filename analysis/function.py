# Transducer gain in time windows

import re

from rfmeas import (MeasurementError, Parser, check_scale, fundamental, progress, read_columns,
                    report, run, transducer_gain_db)

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def check_name(name, taken, what):
    if not NAME.fullmatch(name):
        raise MeasurementError(f"{what} name {name!r} is not a plain identifier")
    if name in taken:
        raise MeasurementError(f"{what} {name} is given twice")


def main():
    parser = Parser(description="Transducer gain at one frequency in named time windows.")
    parser.add_argument("file", help="wrdata file of the transient run")
    parser.add_argument("--freq", type=float, required=True, help="test frequency (Hz)")
    parser.add_argument("--source", required=True, help="column of the source EMF")
    parser.add_argument("--output", required=True, help="column of the load voltage")
    parser.add_argument("--window", nargs=3, action="append", required=True,
                        metavar=("NAME", "T0", "T1"), help="named window (s)")
    parser.add_argument("--difference", nargs=3, action="append", default=[],
                        metavar=("NAME", "FIRST", "SECOND"),
                        help="absolute difference of two windows' gains (dB)")
    args = parser.parse_args()

    # Check the windows and differences before reading
    windows = []
    for name, start, stop in args.window:
        check_name(name, [known for known, _, _ in windows], "window")
        try:
            windows.append((name, float(start), float(stop)))
        except ValueError:
            raise MeasurementError(f"window {name}: times {start} {stop} are not numbers") from None
    window_names = [name for name, _, _ in windows]
    differences = []
    for name, first, second in args.difference:
        check_name(name, window_names + [known for known, _, _ in differences], "difference")
        for operand in (first, second):
            if operand not in window_names:
                raise MeasurementError(f"difference {name}: no window {operand}")
        if first == second:
            raise MeasurementError(f"difference {name}: window {first} against itself")
        differences.append((name, first, second))

    # Read the run
    progress(f"reading {args.file}")
    columns = read_columns(args.file, ["time", args.source, args.output])
    time = columns["time"]
    check_scale(time, args.file)
    progress(f"{len(time)} points from {time[0]:g} to {time[-1]:g} s")

    # Gain in each window
    results = {}
    for name, start, stop in windows:
        if not start < stop:
            raise MeasurementError(f"window {name}: {start:g} to {stop:g} s is empty")
        what = f"window {name}"
        source, cycles = fundamental(time, columns[args.source], args.freq, start, stop, what)
        output, _ = fundamental(time, columns[args.output], args.freq, start, stop, what)
        progress(f"window {name}: {cycles} cycles from {start:g} s")
        results[name] = transducer_gain_db(source, output, what)

    # Differences between windows
    for name, first, second in differences:
        progress(f"difference {name}: {first} against {second}")
        results[name] = abs(results[first] - results[second])

    report(results)


if __name__ == "__main__":
    run(main)
