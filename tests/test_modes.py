# Start-up and mode-change timing

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "analysis"))

import modes  # noqa: E402
import rfmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RAMP = 0.1e-6
EDGES = (2e-6, 4e-6, 6e-6, 8e-6, 10e-6, 12e-6)
CHAIN_STOP = 14.5e-6
ATTEN_STOP = 3e-6
VDD = 2.4
BIAS = 0.6
CURRENT = 4e-3
SECOND_CURRENT = 4.04e-3
FINAL_CURRENT = 4.08e-3
TAU_STARTUP = 80e-9
TAU_BYPASS = 50e-9
TAU_ATTEN_GAIN = 150e-9
TAU_GAIN_ATTEN = 20e-9
TAU_GAIN = 120e-9
TAU_SPIKE = 30e-9
GATE_TAU = 20e-9
KICK = 0.03
GATES = ["switch_b_gate", "leg1_gate", "leg2_gate"]
BIAS_NETS = [net for net in modes.NETS if net not in GATES]

# Chain stretches in order, from the power-up, and the gates that are high in each
MODES = ["gain", "bypass", "atten", "gain", "atten", "bypass", "gain"]
HIGH = {"gain": set(), "bypass": {"switch_b_gate"}, "atten": {"leg1_gate", "leg2_gate"}}

# Bias nets' time constants after each judged change, in us, and after the power-ups
BIAS_TAU = {2: 0.10e-6, 3: 0.15e-6, 4: 0.12e-6, 5: 0.08e-6}
POWER_UP_TAU = 0.2e-6


def level(net, mode):
    if net in GATES:
        return VDD if net in HIGH[mode] else 0.0
    return BIAS


def decay(time, start, tau):
    return np.exp(-np.clip(time - start, 0, None) / tau)


def step_response(time, segments):
    """Each segment (t0, target, kick, tau) starts from the level the last one reached."""
    values = np.zeros_like(time)
    previous = 0.0
    for t0, target, kick, tau in segments:
        inside = time > t0
        values[inside] = target + (previous - target + kick) * decay(time[inside], t0, tau)
        previous = target
    return values


def chain_nets(time, taus):
    nets = {}
    starts = [RAMP, *EDGES]
    for net in modes.NETS:
        segments = []
        for index, (t0, mode) in enumerate(zip(starts, MODES)):
            if index == 0:
                segments.append((t0, level(net, mode), 0.0, POWER_UP_TAU))
            elif net in GATES:
                segments.append((t0, level(net, mode), 0.0, taus.get((net, index), GATE_TAU)))
            else:
                tau = taus.get((net, index), BIAS_TAU.get(index, 0.1e-6))
                segments.append((t0, level(net, mode), KICK, tau))
        nets[net] = step_response(time, segments)
    return nets


def bump(time, peak, center):
    return 1.5 + (peak - 1.5) * np.clip(2 - np.abs(time - center) / 25e-9, 0, 1)


@pytest.fixture
def runs(write_wrdata, uneven_time):
    def make(stop=CHAIN_STOP, tau_bypass=TAU_BYPASS, tau_gain_atten=TAU_GAIN_ATTEN, taus=None,
             spike=0.2, atten_spike=0.0, leak=0.0, peaks=(2.5,) * 6, drop=None):
        taus = taus or {}
        names = [*modes.CURRENT_COLUMNS, *modes.NETS]
        columns_of = {
            "chain": names, "bypass": modes.CURRENT_COLUMNS, "atten": names}
        if drop:
            columns_of[drop[0]] = [name for name in columns_of[drop[0]] if name != drop[1]]
        t1, t2, t3, t4, t5, t6 = EDGES

        # Chain run: power-up in gain mode and every change
        # Each change starts on a time point, as on the mode source's corners in the deck.
        time = np.union1d(uneven_time(stop, 1e-9, 3e-9, seed=5), [t for t in EDGES if t < stop])
        current = np.select(
            [time < RAMP, time < t1, time < t3, time < t4, time < t6],
            [0.0,
             CURRENT * (1 - decay(time, RAMP, TAU_STARTUP)),
             CURRENT * decay(time, t1, tau_bypass),
             SECOND_CURRENT * (1 - decay(time, t3, TAU_ATTEN_GAIN)),
             SECOND_CURRENT * decay(time, t4, tau_gain_atten)],
            FINAL_CURRENT * (1 - decay(time, t6, TAU_GAIN)))
        data = {"time": time, "i_lna": current, "vce1": bump(time, peaks[0], 1e-6),
                "vce2": bump(time, peaks[1], 6.2e-6), **chain_nets(time, taus)}
        chain = write_wrdata("chain.dat", columns_of["chain"],
                             [data[name] for name in columns_of["chain"]])

        # Bypass power-up with a short current spike
        time = uneven_time(3e-6, 1e-9, 3e-9, seed=6)
        current = np.where(time < RAMP, 0.0,
                           (leak + spike * decay(time, RAMP, TAU_SPIKE)) * CURRENT)
        data = {"time": time, "i_lna": current, "vce1": bump(time, peaks[2], 0.5e-6),
                "vce2": bump(time, peaks[3], 2e-6)}
        bypass = write_wrdata("bypass.dat", columns_of["bypass"],
                              [data[name] for name in columns_of["bypass"]])

        # Attenuated power-up, the nets rising from zero
        time = uneven_time(ATTEN_STOP, 1e-9, 3e-9, seed=7)
        current = np.where(time < RAMP, 0.0,
                           atten_spike * decay(time, RAMP, TAU_SPIKE) * CURRENT)
        data = {"time": time, "i_lna": current, "vce1": bump(time, peaks[4], 0.7e-6),
                "vce2": bump(time, peaks[5], 1.5e-6)}
        for net in modes.NETS:
            tau = taus.get((net, "atten"), POWER_UP_TAU)
            data[net] = step_response(time, [(RAMP, level(net, "atten"), 0.0, tau)])
        atten = write_wrdata("atten.dat", columns_of["atten"],
                             [data[name] for name in columns_of["atten"]])
        return chain, bypass, atten
    return make


def arguments(paths, edges=EDGES):
    return ["--chain-run", paths[0], "--bypass-run", paths[1], "--atten-run", paths[2],
            "--edges", *edges, "--ramp", RAMP]


def test_known_settling(run_script, runs):
    result = run_script("modes", *arguments(runs()))
    assert result.returncode == 0
    log100 = math.log(100)
    expected = {
        "gain_startup_us": TAU_STARTUP * log100 * 1e6,
        "bypass_settle_us": TAU_BYPASS * log100 * 1e6,
        "gain_settle_us": TAU_GAIN * log100 * 1e6,
        "bypass_startup_us": TAU_SPIKE * math.log(20) * 1e6,
        "bypass_atten_settle_us": BIAS_TAU[2] * math.log(KICK / 0.006) * 1e6,
        "atten_gain_settle_us": TAU_ATTEN_GAIN * log100 * 1e6,
        "gain_atten_settle_us": BIAS_TAU[4] * math.log(KICK / 0.006) * 1e6,
        "atten_bypass_settle_us": BIAS_TAU[5] * math.log(KICK / 0.006) * 1e6,
        "atten_startup_us": POWER_UP_TAU * log100 * 1e6,
        "vce_max_v": 2.5,
    }
    assert set(result.figures) == set(expected)
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, abs=2e-3), name


@pytest.mark.parametrize("slow", ["leg1_top", "switch_source"])
def test_slowest_net_sets_change(run_script, runs, slow):
    # Two nets slower than the rest, the one named slower still
    other = "switch_source" if slow == "leg1_top" else "leg1_top"
    taus = {(slow, 2): 0.25e-6, (other, 2): 0.18e-6}
    result = run_script("modes", *arguments(runs(taus=taus)))
    assert result.returncode == 0
    assert result.figures["bypass_atten_settle_us"] == pytest.approx(
        0.25 * math.log(KICK / 0.006), abs=2e-3)
    assert any(slow in line for line in result.progress if line.startswith("bypass to attenuated"))


@pytest.mark.parametrize("tau_current, tau_net", [(0.3e-6, 0.05e-6), (0.01e-6, 0.2e-6)])
def test_current_or_nets_later(run_script, runs, tau_current, tau_net):
    taus = {(net, 4): tau_net for net in BIAS_NETS}
    result = run_script("modes", *arguments(runs(tau_gain_atten=tau_current, taus=taus)))
    assert result.returncode == 0
    expected = max(tau_current * math.log(100), tau_net * math.log(KICK / 0.006)) * 1e6
    assert result.figures["gain_atten_settle_us"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("atten_spike, tau_net", [(0.9, 0.02e-6), (0.3, 0.2e-6)])
def test_atten_startup_current_or_nets(run_script, runs, atten_spike, tau_net):
    taus = {(net, "atten"): tau_net for net in modes.NETS}
    result = run_script("modes", *arguments(runs(atten_spike=atten_spike, taus=taus)))
    assert result.returncode == 0
    expected = max(TAU_SPIKE * math.log(atten_spike / 0.01), tau_net * math.log(100)) * 1e6
    assert result.figures["atten_startup_us"] == pytest.approx(expected, abs=2e-3)


def test_gate_sets_change(run_script, runs):
    # A slow gate outlasts the bias nets
    taus = {("switch_b_gate", 5): 0.1e-6}
    result = run_script("modes", *arguments(runs(taus=taus)))
    assert result.returncode == 0
    assert result.figures["atten_bypass_settle_us"] == pytest.approx(
        0.1 * math.log(100), abs=2e-3)


@pytest.mark.parametrize("column", range(6))
def test_highest_vce(run_script, runs, column):
    peaks = [2.5] * 6
    peaks[column] = 2.63
    result = run_script("modes", *arguments(runs(peaks=peaks)))
    assert result.returncode == 0
    assert result.figures["vce_max_v"] == pytest.approx(2.63, abs=1e-4)


def test_quiet_bypass_startup(run_script, runs):
    result = run_script("modes", *arguments(runs(spike=0.0)))
    assert result.returncode == 0
    assert result.figures["bypass_startup_us"] == 0.0


def test_bypass_never_settles(expect_failure, runs):
    expect_failure("modes", *arguments(runs(tau_bypass=600e-9)), reason="bypass settle")


def test_spike_never_settles(expect_failure, runs):
    expect_failure("modes", *arguments(runs(leak=0.02)), reason="bypass start-up")


def test_net_still_moving(expect_failure, runs):
    expect_failure("modes", *arguments(runs(taus={("leg2_bottom", 3): 0.6e-6})),
                   reason="leg2_bottom still moves")


def test_short_chain_run(expect_failure, runs):
    expect_failure("modes", *arguments(runs(stop=13e-6)), reason="needs")


def test_edges_out_of_order(expect_failure, runs):
    edges = (EDGES[1], EDGES[0], *EDGES[2:])
    expect_failure("modes", *arguments(runs(), edges=edges), reason="in order")


def test_edges_too_close(expect_failure, runs):
    edges = (*EDGES[:3], EDGES[2] + 0.5e-6, *EDGES[4:])
    expect_failure("modes", *arguments(runs(), edges=edges), reason="at least")


def test_missing_file(expect_failure, runs, tmp_path):
    paths = (*runs()[:2], tmp_path / "absent.dat")
    expect_failure("modes", *arguments(paths), reason="no such file")


def test_garbled_line(expect_failure, runs):
    paths = runs()
    lines = paths[0].read_text().splitlines()
    lines[500] = lines[500].replace("e", "q", 1)
    paths[0].write_text("\n".join(lines) + "\n")
    expect_failure("modes", *arguments(paths), reason="not a number")


def test_missing_column(expect_failure, runs):
    expect_failure("modes", *arguments(runs(drop=("atten", "leg2_top"))),
                   reason="no column leg2_top")


def test_deck_columns():
    # Rows of a chain run at tt, as ngspice wrote them
    columns = rfmeas.read_columns(str(CASES / "modes_chain_rows.dat"),
                                  modes.CURRENT_COLUMNS + modes.NETS)
    assert len(columns["time"]) == 4
    assert columns["leg2_bottom"][0] == pytest.approx(-4.7126882863e-10)
