# Changelog

## Unreleased (the attenuated range, meant as 1.2)

The IP gains a third mode, the attenuated range, selected by a second static pin, atten, while bypass is at vdd. It passes about 14 dB of loss with the input matched. atten is ignored in gain mode, so tying it to vss keeps the two-mode IP. Release 1.2 is not signed off, because two of the attenuated range's rows are not met and stand in signoff/pending (see the README).

- A shunt leg at each port (xschem/atten_legs.sch): a 2 pF block, an hv NMOS (30 um at rf_in, 50 um at rf_out) and a 2 pF block to vss, with its nodes biased at 0.6 V from the switch's divider through 65 kohm and its gate fed from atten_en through 20 kohm.
- The series switch is split into M_SW_A (3 fingers, on in bypass and in the attenuated range) and M_SW_B (11 fingers, on in bypass only), with M_SW_B's own 20 kohm feed and a 96 um clamp. One strip of 14 fingers keeps one drain and one source bar, and only its gate strap is cut.
- mode_driver decodes atten into atten_en, switch_b_en and switch_b_en_b, in four more hv gates.
- The port coils were retuned on the drawn core with the legs in place, to L_IN 1.08 nH and L_OUT 0.855 nH.
- The switch's divider is now 2 x 50 kohm (12 uA from v12), so the legs' bias settles within 5 us of power-up at the slow corners. Bypass and the attenuated range draw 16.5 uW at tt.
- New benches and rows: sp_atten (S21 between -15.7 and -11.7 dB over the band, S11 at most -7 dB, at every corner, crossing and tolerance case), p1db_atten (input P1dB and Q1's reverse VBE at +15 dBm), the attenuated range in function, power, junctions and the modes chain, which makes every change among the three modes in one run. driver_decode checks mode_driver's levels and edges.
- The behavioural model has the atten pin and the attenuated range, with every hv NMOS fitted from its extracted fingers, and the model_atten row.
- New planted fault legs_gate_on_gain_en_b. The clamp fault of M_SW_A is now caught in the attenuated range.
- The datasheet and README say that the +15 dBm bypass rating covers the off Q1 alone, with the switch and the off legs stressed below it, and that the change to bypass in 1.6 ns is the cascode current's, followed by a supply surge of a few hundred ns.
- The datasheet gives the retuned port coils, the drawn sizes and contents of both cells with the header's place and bars, and the model's instance line with atten.

## 1.1 (2026-12-24)

Release 1.1 gives the two-mode IP room in its matches. Every row of the specification now holds with each coil 3% off its value, alone or all together, and with 25 fF from each port to vss, and gain-mode S22 is at most -10 dB.

Release sign-off: `make release` on a clean clone of commit 381c473 with an empty HOME, beside the project's shared lock, on 2026-12-24 (started 17:33 UTC, ended 17:47 UTC, 14 min 1 s on the 8-core machine). It runs `signoff run --release` on each configuration, which admits no open item and compares the locked limits. Its last lines:

```
SIGNOFF PASS lna_core: 7 passed; not applicable: rebuilt, goals
SIGNOFF PASS mode_driver: 7 passed; not applicable: rebuilt, goals
SIGNOFF PASS bypass_lna: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
SIGNOFF PASS tolerance: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
signoff run --release signoff/lna_core.toml exited 0
signoff run --release signoff/mode_driver.toml exited 0
signoff run --release signoff/bypass_lna.toml exited 0
signoff run --release signoff/crossings.toml exited 0
signoff run --release signoff/tolerance.toml exited 0
```

- A shunt coil from each port to vss (L_IN 1.8372 nH at rf_in, L_OUT 1.1232 nH at rf_out, lumped with a Q of 10 like the others) widens both matches, takes up the port capacitance in both modes and gives each port a DC path to vss. rf_in and rf_out are now at DC ground, so the stages around the IP must be AC-coupled.
- lna_core's C_in (11.51 um), C_out (12.715 um), C_S1 (42.325 um), C_S2 (40.75 um) and R_F (2.63 um, about 1.5 kohm) were redrawn, and the coils retuned on the drawn core (L_B 1.128, L_E 0.193, L_O 0.716, L_S 0.5935 nH), from a joint search on n-port models of the extracted core for the least margin over the tolerance set.
- signoff/tolerance.toml runs sp_gain and sp_bypass with the coils 3% off and the ports loaded at ss_hot, ff_cold, ss_bcs_hot and ff_wcs_cold, 60 cases in all, against the specification's limits. benches/fixture.spice carries the coil scales and the port load as parameters, at 1 and 0 in every other configuration.
- A new own row, output_match, holds gain-mode S22 to at most -10 dB at the five corners (-10.31 dB at ss_hot).
- mode_driver's header is drawn as 36 fingers of 36.5 um (1314 um), so the extracted driver holds 58 hv MOS instead of 142. The header's drop is 54.7 mV at ss_hot against 60 mV.
- The bypass P1dB levels stop at +16 dBm, since the off Q1's 1.9 V of reverse VBE at +17 dBm stalled the run at ss_hot. The modes bench has corners 0.2 ns apart on the edge back to gain mode.
- The Verilog-A model holds the two port coils.

Every row of the specification and of the project is met in the clean-clone CI run of 381c473 (SIGNOFF PASS on lna_core, mode_driver, bypass_lna, crossings and tolerance). The least margins over the tolerance set are 0.31 dB of gain (ss_bcs_hot with L_O 3% low), 0.31 dB of bypass loss (ss_hot with 25 fF at the ports) and 0.053 of K (ff_wcs_cold with L_E 3% low). The thinnest margin of all is the off Q1's reverse VBE at +15 dBm in bypass, 0.97 V at ss_hot against 1.0 V. The whole sign-off took 0.86 times the analysis time of release 1.0's, side by side on one machine, with the tolerance configuration included.

Not in this release: the attenuated range, a third mode on its own pin.

## 1.0 (2026-12-24)

The first release of the two-mode IP: gain mode (npn13G2 cascode) and bypass (bootstrapped sg13_hv NMOS series switch), chosen by the static pin `bypass`.

Release sign-off: `make release` on a clean clone of commit cc7d98a with an empty HOME, on 2026-12-24 (ended 08:41 UTC, 14 min 22 s on the 8-core machine). It runs `signoff run --release` on each configuration, which also compares the locked limits. Its last lines:

```
SIGNOFF PASS lna_core: 7 passed; not applicable: rebuilt, goals
SIGNOFF PASS mode_driver: 7 passed; not applicable: rebuilt, goals
SIGNOFF PASS bypass_lna: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
signoff run --release signoff/lna_core.toml exited 0
signoff run --release signoff/mode_driver.toml exited 0
signoff run --release signoff/bypass_lna.toml exited 0
signoff run --release signoff/crossings.toml exited 0
```

- lna_core and mode_driver are drawn by Magic Tcl scripts (layout/lna_core.tcl, layout/mode_driver.tcl) and signed off with DRC, LVS, LEF and extraction. Every whole-circuit figure is simulated with both cells extracted (capacitance only).
- `make layout` writes a GDS and a LEF of each cell into build/layout.
- signoff/mode_driver.toml holds the header's drop at the core's greatest current to 60 mV at every corner (59.0 mV at ss_hot) and plants a layout fault that LVS catches.
- The core's passives and coils were redrawn for the project's design targets, which are now met at every corner, crossing and sample: gain at least 12.3 dB (12.31 dB at ss_hot), bypass S11 at most -7.3 dB (-7.31 dB at ss_hot) and K at least 1.05 at the crossings (1.051 at ff_wcs_cold).
- The S-parameter benches print S22, the greatest gain and the gain's ripple over the band, and the datasheet gives them in both modes with a list of the views that an integrator takes.
- `make sim` prints its table whether or not a row misses, names the rows not met and exits with signoff's status. `make release` runs the release sign-off.

Every row of the specification is met in the clean-clone CI run of cc7d98a (SIGNOFF PASS on lna_core, mode_driver, bypass_lna and crossings). The thinnest margins are gain-mode S11 (0.010 dB at ff_cold), bypass loss (0.010 dB at ss_hot) and the header's drop (1.0 mV at ss_hot). README.md gives every row with its margin.

Not in this release: the attenuated range, a third mode on its own pin.
