# Mode change and power-up timing

import numpy as np

from rfmeas import (MeasurementError, Parser, check_scale, progress, read_columns, report, run,
                    time_mean)

COLUMNS = ["time", "i_lna", "vce1", "vce2"]
BAND_FRACTION = 0.01
AVERAGE_SECONDS = 0.5e-6
TAIL_SECONDS = 2e-6


def read_run(path):
    progress(f"reading {path}")
    columns = read_columns(path, COLUMNS)
    check_scale(columns["time"], path)
    time = columns["time"]
    progress(f"{len(time)} points from {time[0]:g} to {time[-1]:g} s")
    return columns


def last_violation(time, excess, start, stop, what, inclusive=False):
    """Time from start to the last exit from the violating region within [start, stop)."""
    inside = np.flatnonzero((time >= start) & (time < stop))
    if inside.size < 2:
        raise MeasurementError(f"{what}: fewer than 2 samples from {start:g} to {stop:g} s")
    violating = excess[inside] >= 0 if inclusive else excess[inside] > 0
    outside = inside[violating]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == inside[-1]:
        raise MeasurementError(f"{what}: not settled by {time[last]:g} s")

    # Place the crossing between the last sample out of band and the next one
    following = last + 1
    fraction = excess[last] / (excess[last] - excess[following])
    crossing = time[last] + fraction * (time[following] - time[last])
    return crossing - start


def settle_time(time, excess, start, stop, what, inclusive=False):
    elapsed = last_violation(time, excess, start, stop, what, inclusive)
    if elapsed is None:
        raise MeasurementError(f"{what}: already in band at {start:g} s, check the edge times")
    progress(f"{what}: {elapsed * 1e6:.4f} us")
    return elapsed * 1e6


def main():
    parser = Parser(description="Start-up and mode-change settling of the cascode current.")
    parser.add_argument("--gain-run", required=True, metavar="A", help="wrdata file, gain mode")
    parser.add_argument("--bypass-run", required=True, metavar="B", help="wrdata file, bypass mode")
    parser.add_argument("--edges", nargs=2, type=float, required=True,
                        metavar=("T_BYP", "T_GAIN"), help="mode change times in run A (s)")
    parser.add_argument("--ramp", type=float, default=0.0, metavar="T0",
                        help="start of the supply ramp (s)")
    args = parser.parse_args()
    start = args.ramp
    to_bypass, to_gain = args.edges
    if not start + AVERAGE_SECONDS <= to_bypass < to_gain:
        raise MeasurementError(
            f"edges {to_bypass:g} and {to_gain:g} s must follow the ramp at {start:g} s "
            f"by at least {AVERAGE_SECONDS:g} s and be in order")

    # Read both runs and check their spans
    gain_run = read_run(args.gain_run)
    bypass_run = read_run(args.bypass_run)
    time, current = gain_run["time"], gain_run["i_lna"]
    if time[0] > start or time[-1] < to_gain + TAIL_SECONDS:
        raise MeasurementError(
            f"{args.gain_run}: run spans {time[0]:g} to {time[-1]:g} s, "
            f"needs {start:g} to {to_gain + TAIL_SECONDS:g} s")
    if bypass_run["time"][0] > start:
        raise MeasurementError(f"{args.bypass_run}: run starts after {start:g} s")

    # Settled gain-mode currents before the bypass edge and at the end
    before_edge = to_bypass - AVERAGE_SECONDS
    gain_current = time_mean(time, current, before_edge, to_bypass, args.gain_run)
    final_current = time_mean(time, current, time[-1] - AVERAGE_SECONDS, time[-1], args.gain_run)
    progress(f"gain-mode current {gain_current * 1e3:.4f} mA, "
             f"at the end {final_current * 1e3:.4f} mA")
    if gain_current == 0 or final_current == 0:
        raise MeasurementError(f"{args.gain_run}: settled gain-mode current is zero")
    limit = BAND_FRACTION * abs(gain_current)
    final_limit = BAND_FRACTION * abs(final_current)

    # Power-up and mode changes in run A
    gain_startup = settle_time(time, np.abs(current - gain_current) - limit,
                               start, to_bypass, "gain start-up")
    bypass_settle = settle_time(time, np.abs(current) - limit, to_bypass, to_gain,
                                "bypass settle", inclusive=True)
    gain_settle = settle_time(time, np.abs(current - final_current) - final_limit,
                              to_gain, np.inf, "gain settle")

    # Power-up in bypass. A current that never reaches the limit settles in zero time.
    bypass_time = bypass_run["time"]
    excess = np.abs(bypass_run["i_lna"]) - limit
    elapsed = last_violation(bypass_time, excess, start, np.inf, "bypass start-up", inclusive=True)
    if elapsed is None:
        progress("bypass start-up: current stays below 1% of gain mode")
        elapsed = 0.0
    bypass_startup = elapsed * 1e6

    # Highest collector-emitter voltage in both runs
    vce_max = max(float(run_data[name].max())
                  for run_data in (gain_run, bypass_run) for name in ("vce1", "vce2"))

    report({
        "gain_startup_us": gain_startup,
        "bypass_settle_us": bypass_settle,
        "gain_settle_us": gain_settle,
        "bypass_startup_us": bypass_startup,
        "vce_max_v": vce_max,
    })


if __name__ == "__main__":
    run(main)
