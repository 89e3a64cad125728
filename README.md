# X-band bypass LNA in IHP SG13G2

This IP is the first stage of the X-band receive path of a phased-array radio chip. In gain mode it is a single-stage npn13G2 cascode with inductive emitter degeneration, specified for at least 12 dB from 8.5 to 11.5 GHz. A shunt feedback resistor from the collector to the base widens both matches, so the gain holds across the band at every corner. For strong signals a static pin powers the cascode down and closes a series sg13_hv NMOS switch from rf_in to rf_out. The switch's gate is fed from the 2.4 V rail through a 20 kohm rhigh resistor, so it follows the signal and the switch keeps a constant gate-source voltage at large swing. Its source and drain sit at 0.6 V behind 5 pF DC blocks, so +6 dBm into 50 ohm never forward-biases its junctions.

```
 rf_in --+----------- Cs1 -- M_sw (hv nmos, bootstrapped gate) -- Cs2 -- sw_out --[L_S]--+-- rf_out
         |                    gate: Rg from gain_en_b, clamp to vss in gain mode          |
         +-- C_in -- base Q1 ----[L_B]---- vb (bias mirror, four QB units, iref)          |
                     |  Q2 (base 0.84 of vcc_lna)        R_F + C_F from coll to base      |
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

Figures from the schematic (xschem netlists of lna_core and mode_driver, with the lumped coils), from `make check` on 2026-12-22, whose `signoff run signoff/bypass_lna.toml` ended SIGNOFF OPEN. "Worst" is over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), or over the 20 fixed-seed mismatch samples at tt where the row says so. No layout is in the project yet, so there are no extracted figures.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| Gain-mode S21, least over 8.5 to 11.5 GHz | at least 12 dB | 13.58 dB | 12.52 dB (ff_hot) | met |
| Gain-mode S11, greatest over the band | at most -8 dB | -11.59 dB | -8.76 dB (ff_cold) | met |
| Noise figure at 10 GHz, 290 K source | at most 4 dB | 2.65 dB | 3.21 dB (ss_hot) | met |
| Gain-mode input P1dB at 10 GHz | at least -18 dBm | -10.85 dBm | -12.15 dBm (ss_hot) | met |
| Bypass S21 (loss), least over the band | at least -6 dB | -5.11 dB | -6.97 dB (ss_hot) | missed at ss_hot, pending |
| Bypass S11, greatest over the band | at most -7 dB | -8.70 dB | -8.27 dB (ss_hot) | met |
| Bypass input P1dB at 10 GHz | at least 3 dBm (stretch 6) | 15.95 dBm | 12.91 dBm (ss_cold) | met, stretch met |
| Gain-mode power, both rails and iref | at most 22 mW | 19.90 mW | | met |
| Bypass power | at most 20 uW | 7.20 uW | | met |
| Rollett K, least over 1 to 30 GHz | at least 1 | 1.136 | 1.099 (ff_cold) | met |
| abs(S11 S22 - S12 S21), greatest over 1 to 30 GHz | at most 1 | 0.975 | 0.980 (ss_cold) | met |
| Power-up to settled gain-mode bias | at most 5 us | 0.51 us | 0.73 us (ss_cold) | met |
| Power-up to settled bypass | at most 5 us | 0 us | 0 us | met |
| Bypass to gain, settled bias | at most 5 us | 0.46 us | 0.68 us (ss_cold) | met |
| Gain to bypass, settled | at most 5 us | 0.0015 us | 0.0018 us (ss_hot) | met |
| Largest VCE of Q1 and Q2, power-up and mode changes | at most 1.5 V | 1.27 V | 1.42 V (ff_hot) | met |
| Whole-circuit transient gain at 10 GHz, gain mode | at least 12 dB | 14.64 dB | 13.72 dB (ss_hot) | met |
| Whole-circuit transient gain at 10 GHz, bypass, 5 us after a change | at least -6 dB | -4.70 dB | -6.41 dB (ss_hot) | met at tt, missed at ss_hot, pending |
| Gain-mode S21 over 20 mismatch samples | at least 12 dB | | 13.45 dB (tt sample 6) | met |
| Gain-mode power over 20 mismatch samples | at most 22 mW | | 20.63 mW (tt sample 19) | met |
| Q1 and Q2 VCE in gain mode (own rows) | at most 1.5 V | 0.95 V, 1.26 V | 1.15 V (Q1, ff_hot), 1.32 V (Q2, ss_cold) | met |
| Q1 and Q2 base-collector forward bias (own rows) | at most +0.3 V | -0.08 V, -0.39 V | +0.20 V (Q1, ss_cold) | met |
| Model against transistors, S21 at 10 GHz, both modes | at most 1 dB | | | model not built, pending |

The core's own row core_gain (signoff/lna_core.toml, lna_core with its coils and bench-driven enables) is 13.38 dB at tt and 12.33 dB at worst (ss_hot) on the schematic, and waits for the layout.

The rows that miss, and why, are in `signoff/pending` and doc/design_notes.rst.

In bypass, keep the input at or below +15 dBm. Above that the off Q1's reverse base-emitter voltage nears and then passes 1.0 V (0.91 V at +17 dBm and 1.87 V at +19 dBm at ss_hot, 0.64 V at +15 dBm, from the same run's p1db_bypass log). doc/design_notes.rst gives the figures.

## Using it

You need `signoff`, the project's sign-off command, on your PATH, as well as xschem, ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages (numpy, scikit-rf, matplotlib, pytest) are installed into `build/venv` by the Makefile.

```
make sim      # every bench once at the typical corner, with a table of the figures
make check    # netlists, measurement tests and the whole sign-off
make crossings  # the shortest bench of each block at the crossings of the ranges, outside CI
```

`make check` runs `signoff run` on signoff/lna_core.toml (the drawn core alone) and on signoff/bypass_lna.toml, which simulates every bench at the five corners of process, supply and temperature, with a fixed-seed mismatch run where matching matters, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (lna_core with cascode, bypass_switch and bias_mirror; mode_driver) |
| spice/ | top level and coil model |
| benches/ | ngspice testbenches |
| analysis/ | Python measurements run after the benches, with their tests in tests/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
