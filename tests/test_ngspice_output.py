# Readers on real ngspice output

import math
import shutil
import subprocess

import pytest



def test_ngspice_is_installed():
    print("looking for ngspice")
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"

WRDATA = "set num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
NET_COLUMNS = ["switch_b_gate", "switch_drain", "switch_source", "leg1_gate", "leg1_top",
               "leg1_bottom", "leg2_gate", "leg2_top", "leg2_bottom"]


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"ngspice {path.name}")
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                               text=True, timeout=60)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return folder


def test_touchstone_from_wrs2p(run_script, tmp_path):
    # Rbase sets the reference written in the option line, so it must match z0
    simulate(tmp_path, "series", """series resistor between ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in out 50
.control
set num_threads=1
sp lin 31 1e9 30e9
let Rbase = 50
wrs2p series.s2p
.endc
.end
""")
    result = run_script("sparams", tmp_path / "series.s2p", "--band", "8.5e9", "11.5e9",
                        "--stability", "1e9", "30e9")
    assert result.returncode == 0
    assert result.figures["s21_min_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-4)
    assert result.figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)
    assert result.figures["k_min"] == pytest.approx(1.0, abs=1e-4)
    assert result.figures["delta_max"] == pytest.approx(1 / 3, abs=1e-4)


def test_output_match_from_wrs2p(run_script, tmp_path):
    # 50 ohm in series, then 200 ohm to ground at port 2: S11 = 2/7, S22 = 1/7, S21 = 4/7
    simulate(tmp_path, "ell", """series and shunt resistors between ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in out 50
r2 out 0 200
.control
set num_threads=1
sp lin 31 1e9 30e9
let Rbase = 50
wrs2p ell.s2p
.endc
.end
""")
    result = run_script("sparams", tmp_path / "ell.s2p", "--band", "8.5e9", "11.5e9")
    assert result.returncode == 0
    assert result.figures["s11_max_db"] == pytest.approx(20 * math.log10(2 / 7), abs=1e-4)
    assert result.figures["s22_max_db"] == pytest.approx(20 * math.log10(1 / 7), abs=1e-4)
    assert result.figures["s21_max_db"] == pytest.approx(20 * math.log10(4 / 7), abs=1e-4)
    assert result.figures["s21_ripple_db"] == pytest.approx(0.0, abs=1e-4)


def test_transient_columns(run_script, tmp_path):
    simulate(tmp_path, "divider", f"""matched divider
vs src 0 sin(0 0.1 10e9)
rs src out 50
rl out 0 50
.control
{WRDATA}tran 1p 3n
wrdata divider.dat v(src) v(out)
.endc
.end
""")
    result = run_script("function", tmp_path / "divider.dat", "--freq", "10e9",
                        "--source", "v(src)", "--output", "v(out)",
                        "--window", "gain_db", "0.5e-9", "2.95e-9")
    assert result.returncode == 0
    assert result.figures["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_noise_spectrum(run_script, tmp_path):
    # Both resistors sit at 27 C, so F = (300.15 + 290) / 290
    simulate(tmp_path, "noise", f"""resistive source and load
vin in 0 dc 0 ac 1
rs in out 50
rl out 0 50
.control
{WRDATA}noise v(out) vin lin 11 9e9 11e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
""")
    result = run_script("noise_figure", tmp_path / "noise.dat", "--freq", "10e9",
                        "--rsource", "50", "--temp-c", "27")
    assert result.returncode == 0
    assert result.figures["nf_db"] == pytest.approx(10 * math.log10(590.15 / 290), abs=1e-3)


def test_mode_columns(run_script, tmp_path):
    # RC nodes settle with a 50 ns time constant after each 1 ns step of their sources.
    # The current's source steps with the cascode, the nets' source at every change.
    nets = " ".join(NET_COLUMNS)
    copies = "".join(f"let {name} = v(y)\n" for name in NET_COLUMNS)
    runs = [("chain",
             "pwl(0 0 100n 0 101n 1 2u 1 2.001u 0 4u 0 4.001u 1 5u 1 5.001u 0 7u 0 7.001u 1)",
             "pwl(0 0 100n 0 101n 1 2u 1 2.001u 2 3u 2 3.001u 1 4u 1 4.001u 2 5u 2 5.001u 1"
             " 6u 1 6.001u 2 7u 2 7.001u 1)", nets),
            ("bypass", "dc 0", "dc 0", ""),
            ("atten", "dc 0", "pwl(0 0 100n 0 101n 1)", nets)]
    for name, supply, steps, columns in runs:
        simulate(tmp_path, name, f"""supply steps into RC nodes
vdd vdd 0 {supply}
r1 vdd x 1k
r2 x 0 1k
c1 x 0 100p
vn n 0 {steps}
r3 n y 1k
r4 y 0 1k
c2 y 0 100p
.control
{WRDATA}tran 1n 9.5u
let i_lna = v(x) / 1k
let vce1 = v(vdd)
let vce2 = v(x)
{copies}wrdata {name}.dat i_lna vce1 vce2 {columns}
.endc
.end
""")
    result = run_script("modes", "--chain-run", tmp_path / "chain.dat",
                        "--bypass-run", tmp_path / "bypass.dat",
                        "--atten-run", tmp_path / "atten.dat",
                        "--edges", "2e-6", "3e-6", "4e-6", "5e-6", "6e-6", "7e-6",
                        "--ramp", "100e-9")
    assert result.returncode == 0

    # The current settles to 1% of its step, the nets' 0.5 V steps to 1% of 1 V
    current = 50e-9 * math.log(100) * 1e6
    nets_only = 50e-9 * math.log(50) * 1e6
    expected = {"gain_startup_us": current, "bypass_settle_us": current,
                "gain_settle_us": current, "bypass_atten_settle_us": nets_only,
                "atten_gain_settle_us": current, "gain_atten_settle_us": current,
                "atten_bypass_settle_us": nets_only, "atten_startup_us": current}
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, abs=0.003), name
    assert result.figures["bypass_startup_us"] == 0.0
    assert result.figures["vce_max_v"] == pytest.approx(1.0, abs=1e-6)
