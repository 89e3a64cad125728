# Transducer gain in time windows

import re

from rfmeas import (MeasurementError, Parser, check_scale, fundamental, progress, read_columns,
                    report, run, transducer_gain_db)

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def main():
    parser = Parser(description="Transducer gain at one frequency in named time windows.")
    parser.add_argument("file", help="wrdata file of the transient run")
    parser.add_argument("--freq", type=float, required=True, help="test frequency (Hz)")
    parser.add_argument("--source", required=True, help="column of the source EMF")
    parser.add_argument("--output", required=True, help="column of the load voltage")
    parser.add_argument("--window", nargs=3, action="append", required=True,
                        metavar=("NAME", "T0", "T1"), help="named window (s)")
    args = parser.parse_args()

    # Check the windows before reading
    windows = []
    for name, start, stop in args.window:
        if not NAME.fullmatch(name):
            raise MeasurementError(f"window name {name!r} is not a plain identifier")
        if name in (known for known, _, _ in windows):
            raise MeasurementError(f"window {name} is given twice")
        try:
            windows.append((name, float(start), float(stop)))
        except ValueError:
            raise MeasurementError(f"window {name}: times {start} {stop} are not numbers") from None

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

    report(results)


if __name__ == "__main__":
    run(main)
