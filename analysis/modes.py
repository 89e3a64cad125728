# Mode change and power-up timing

import numpy as np

from rfmeas import (MeasurementError, Parser, check_scale, progress, read_columns, report, run,
                    time_mean)

CURRENT_COLUMNS = ["time", "i_lna", "vce1", "vce2"]
NETS = ["switch_b_gate", "switch_drain", "switch_source",
        "leg1_gate", "leg1_top", "leg1_bottom", "leg2_gate", "leg2_top", "leg2_bottom"]
BAND_FRACTION = 0.01
BAND_FLOOR_V = 1e-3
STEADY_FRACTION = 0.1
AVERAGE_SECONDS = 0.5e-6
TAIL_SECONDS = 2e-6
CHANGES = ["to_bypass", "bypass_to_atten", "atten_to_gain", "gain_to_atten", "atten_to_bypass",
           "to_gain"]


def read_run(path, names):
    progress(f"reading {path}")
    columns = read_columns(path, names)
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


def net_settle(columns, start, stop, initial, what):
    """Latest time for the nets to stay within their band of the mean over the stretch's end.

    initial maps each net to its level before the change, which sets the band with the final
    level. Returns seconds from start, or None where no net ever leaves its band.
    """
    time = columns["time"]
    final_start = stop - AVERAGE_SECONDS
    latest, slowest = None, None
    for net in NETS:
        values = columns[net]
        final = time_mean(time, values, final_start, stop, f"{what}, {net}")
        band = max(BAND_FRACTION * max(abs(initial[net]), abs(final)), BAND_FLOOR_V)

        # Refuse a final level that is still moving
        tail = values[(time >= final_start) & (time <= stop)]
        if tail.size < 2:
            raise MeasurementError(f"{what}: fewer than 2 samples of {net} before {stop:g} s")
        span = float(tail.max() - tail.min())
        if span > STEADY_FRACTION * band:
            raise MeasurementError(
                f"{what}: {net} still moves by {span * 1e3:.3g} mV over the last "
                f"{AVERAGE_SECONDS * 1e6:g} us before {stop:g} s, band {band * 1e3:.3g} mV")

        elapsed = last_violation(time, np.abs(values - final) - band, start, stop, f"{what}, {net}")
        if elapsed is not None and (latest is None or elapsed > latest):
            latest, slowest = elapsed, net
    if latest is not None and start + latest > final_start:
        raise MeasurementError(f"{what}: {slowest} settles after {final_start:g} s, "
                               f"inside the final average")
    if latest is not None:
        progress(f"{what}: nets settled in {latest * 1e6:.4f} us, last {slowest}")
    return latest


def levels_before(columns, edge, what):
    time = columns["time"]
    return {net: time_mean(time, columns[net], edge - AVERAGE_SECONDS, edge, f"{what}, {net}")
            for net in NETS}


def later(what, *elapsed):
    known = [value for value in elapsed if value is not None]
    if not known:
        raise MeasurementError(f"{what}: already in band at the change, check the edge times")
    value = max(known)
    progress(f"{what}: {value * 1e6:.4f} us")
    return value * 1e6


def main():
    parser = Parser(
        description="Start-up and mode-change settling of the cascode, switch and legs.")
    parser.add_argument("--chain-run", required=True, metavar="A",
                        help="wrdata file, power-up in gain mode and every mode change")
    parser.add_argument("--bypass-run", required=True, metavar="B",
                        help="wrdata file, power-up in bypass")
    parser.add_argument("--atten-run", required=True, metavar="C",
                        help="wrdata file, power-up in the attenuated range")
    parser.add_argument("--edges", nargs=6, type=float, required=True,
                        metavar=("T_BYP", "T_ATT", "T_GAIN", "T_ATT2", "T_BYP2", "T_GAIN2"),
                        help="change times in run A (s): bypass, attenuated, gain, attenuated, "
                             "bypass, gain")
    parser.add_argument("--ramp", type=float, default=0.0, metavar="T0",
                        help="start of the supply ramp (s)")
    args = parser.parse_args()
    start = args.ramp
    edges = dict(zip(CHANGES, args.edges))
    times = [start, *args.edges]
    shortest = 2 * AVERAGE_SECONDS * (1 - 1e-9)
    if any(later_edge - earlier_edge < shortest
           for earlier_edge, later_edge in zip(times, times[1:])):
        raise MeasurementError(
            f"edges {' '.join(f'{edge:g}' for edge in args.edges)} s must follow the ramp at "
            f"{start:g} s and each other by at least {2 * AVERAGE_SECONDS:g} s, in order")

    # Read the three runs and check their spans
    chain = read_run(args.chain_run, CURRENT_COLUMNS + NETS)
    bypass_run = read_run(args.bypass_run, CURRENT_COLUMNS)
    atten_run = read_run(args.atten_run, CURRENT_COLUMNS + NETS)
    time, current = chain["time"], chain["i_lna"]
    if time[0] > start or time[-1] < edges["to_gain"] + TAIL_SECONDS:
        raise MeasurementError(
            f"{args.chain_run}: run spans {time[0]:g} to {time[-1]:g} s, "
            f"needs {start:g} to {edges['to_gain'] + TAIL_SECONDS:g} s")
    for path, data in ((args.bypass_run, bypass_run), (args.atten_run, atten_run)):
        if data["time"][0] > start:
            raise MeasurementError(f"{path}: run starts after {start:g} s")
    if atten_run["time"][-1] < start + 2 * AVERAGE_SECONDS:
        raise MeasurementError(f"{args.atten_run}: run ends at {atten_run['time'][-1]:g} s")

    # Settled gain-mode currents before each change out of gain and at the end
    gain_current = time_mean(time, current, edges["to_bypass"] - AVERAGE_SECONDS,
                             edges["to_bypass"], args.chain_run)
    second_current = time_mean(time, current, edges["gain_to_atten"] - AVERAGE_SECONDS,
                               edges["gain_to_atten"], args.chain_run)
    final_current = time_mean(time, current, time[-1] - AVERAGE_SECONDS, time[-1], args.chain_run)
    progress(f"gain-mode current {gain_current * 1e3:.4f} mA, then {second_current * 1e3:.4f} mA, "
             f"at the end {final_current * 1e3:.4f} mA")
    if gain_current == 0 or second_current == 0 or final_current == 0:
        raise MeasurementError(f"{args.chain_run}: settled gain-mode current is zero")
    limit = BAND_FRACTION * abs(gain_current)
    second_limit = BAND_FRACTION * abs(second_current)
    final_limit = BAND_FRACTION * abs(final_current)

    # Power-up, change to bypass and last return to gain, on the cascode current
    gain_startup = settle_time(time, np.abs(current - gain_current) - limit,
                               start, edges["to_bypass"], "gain start-up")
    bypass_settle = settle_time(time, np.abs(current) - limit,
                                edges["to_bypass"], edges["bypass_to_atten"],
                                "bypass settle", inclusive=True)
    gain_settle = settle_time(time, np.abs(current - final_current) - final_limit,
                              edges["to_gain"], np.inf, "gain settle")

    # Bypass to attenuated range, on the switch and legs
    what = "bypass to attenuated"
    nets = net_settle(chain, edges["bypass_to_atten"], edges["atten_to_gain"],
                      levels_before(chain, edges["bypass_to_atten"], what), what)
    bypass_atten = later(what, nets)

    # Attenuated range to gain, on the current and the nets
    what = "attenuated to gain"
    edge, stop = edges["atten_to_gain"], edges["gain_to_atten"]
    nets = net_settle(chain, edge, stop, levels_before(chain, edge, what), what)
    flow = last_violation(time, np.abs(current - second_current) - second_limit, edge, stop, what)
    atten_gain = later(what, nets, flow)

    # Gain to attenuated range, on the current and the nets
    what = "gain to attenuated"
    edge, stop = edges["gain_to_atten"], edges["atten_to_bypass"]
    nets = net_settle(chain, edge, stop, levels_before(chain, edge, what), what)
    flow = last_violation(time, np.abs(current) - second_limit, edge, stop, what, inclusive=True)
    gain_atten = later(what, nets, flow)

    # Attenuated range to bypass, on the switch and legs
    what = "attenuated to bypass"
    edge, stop = edges["atten_to_bypass"], edges["to_gain"]
    nets = net_settle(chain, edge, stop, levels_before(chain, edge, what), what)
    atten_bypass = later(what, nets)

    # Power-up in bypass. A current that never reaches the limit settles in zero time.
    bypass_time = bypass_run["time"]
    excess = np.abs(bypass_run["i_lna"]) - limit
    elapsed = last_violation(bypass_time, excess, start, np.inf, "bypass start-up", inclusive=True)
    if elapsed is None:
        progress("bypass start-up: current stays below 1% of gain mode")
        elapsed = 0.0
    bypass_startup = elapsed * 1e6

    # Power-up in the attenuated range, on the current and the nets from zero
    what = "attenuated start-up"
    atten_time = atten_run["time"]
    nets = net_settle(atten_run, start, atten_time[-1], {net: 0.0 for net in NETS}, what)
    flow = last_violation(atten_time, np.abs(atten_run["i_lna"]) - limit, start, np.inf, what,
                          inclusive=True)
    if flow is None:
        progress(f"{what}: current stays below 1% of gain mode")
    atten_startup = later(what, nets, flow)

    # Highest collector-emitter voltage in every run
    vce_max = max(float(run_data[name].max())
                  for run_data in (chain, bypass_run, atten_run) for name in ("vce1", "vce2"))

    report({
        "gain_startup_us": gain_startup,
        "bypass_settle_us": bypass_settle,
        "gain_settle_us": gain_settle,
        "bypass_startup_us": bypass_startup,
        "bypass_atten_settle_us": bypass_atten,
        "atten_gain_settle_us": atten_gain,
        "gain_atten_settle_us": gain_atten,
        "atten_bypass_settle_us": atten_bypass,
        "atten_startup_us": atten_startup,
        "vce_max_v": vce_max,
    })


if __name__ == "__main__":
    run(main)
