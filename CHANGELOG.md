# Changelog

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
