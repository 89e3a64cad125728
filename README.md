# X-band bypass LNA in IHP SG13G2

This IP is the first stage of the X-band receive path of a phased-array radio chip. In gain mode it is a single-stage npn13G2 cascode with inductive emitter degeneration that gives at least 12 dB from 8.5 to 11.5 GHz. For strong signals a static pin powers the cascode down and closes a series sg13_hv NMOS switch from rf_in to rf_out. The switch's gate is fed from the 2.4 V rail through a 20 kohm rhigh resistor, so it follows the signal and the switch keeps a constant gate-source voltage at large swing. Its source and drain sit at 0.6 V behind 5 pF DC blocks, so +6 dBm into 50 ohm never forward-biases its junctions.

```
 rf_in --+----------- Cs1 -- M_sw (hv nmos, bootstrapped gate) -- Cs2 -- sw_out --[L_S]--+-- rf_out
         |                    gate: Rg from gain_en_b, clamp to vss in gain mode          |
         +-- C_in -- base Q1 ----[L_B]---- vb (bias mirror, iref)                         |
                     |  Q2 (base 0.84 of vcc_lna)                                         |
                     |  coll --[L_O || R_O]-- vcc_lna --- C_out ---------------------------+
                     emit --[L_E]-- vss         (base and coll clamped to vss in bypass)
 bypass -- mode_driver -- gain_en, gain_en_b, bias_en, hv PMOS header vdd -> vcc_lna
```

The cascode, the switch and the bias mirror form one drawn cell, lna_core. The coils L_B, L_E, L_O and L_S are lumped models with a Q of 10 at 10 GHz (spice/coil.spice) and lie outside it. The mode and supply driver (mode_driver) stays a schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, AC-coupled |
| rf_out | output | RF output, 50 ohm, AC-coupled |
| bypass | input | static mode pin: 0 V for gain mode, vdd for bypass |
| iref | input | bias reference current, 0.25 mA into the pin |
| vdd | supply | 2.4 V, plus or minus 5% |
| v12 | supply | 1.2 V, plus or minus 5%, bias of the switch's source and drain |
| vss | ground | |

## Results

RESULTS_TABLE

## Using it

You need `signoff`, the project's sign-off command, on your PATH, as well as xschem, ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages (numpy, scikit-rf, matplotlib, pytest) are installed into `build/venv` by the Makefile.

```
make sim      # every bench once at the typical corner, with a table of the figures
make check    # netlists, measurement tests and the whole sign-off
```

`make check` runs `signoff run signoff/bypass_lna.toml`, which simulates every bench at the five corners of process, supply and temperature, with a fixed-seed mismatch run where matching matters, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (lna_core with cascode, bypass_switch and bias_mirror; mode_driver) |
| spice/ | top level and coil model |
| benches/ | ngspice testbenches |
| analysis/ | Python measurements run after the benches, with their tests in tests/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
