Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked limits and the plan. They worked each case by hand from the kit's model cards. A second review of the plan added one case (S1), which was then run on the switch alone. A third review, of the work that closes the corners, draws lna_core and adds the model, read the sign-off command's help and source and the first cut's runs, and added cases T1 to T5 and the minor cases t1 to t7. A fourth review, of the work that cuts the sign-off's cost and keeps the crossings as rows, read a clean-clone CI run with its run folders and added cases U1 to U4. A fifth review, of the work on the bias and the bypass network, added cases W1 to W5. Case X1 was found while drawing the fifth attempt on gain, bypass loss and K. A sixth review, of the plan for margins and an attenuated range, ran its own decks on copies of the CI's extracted netlists and added cases Y1 to Y5. Y3 and Y4 bore on release 1.0, and Y1, Y2 and Y5, with the minor cases y1 to y4, on the attenuated range that the IP now holds. A seventh review, of release 1.0 itself, ran its own decks on copies of that release's CI run and added four cases of its own. They are listed as R1 (1.0) to R4 (1.0), to keep them apart from the first review's R1 to R6. Reviews of the datasheet and README of the attenuated range's work added the minor cases z1 and z2. The table gives each failing case, its severity, the fix taken and the row or test that covers it. Rows named here are rows of ``signoff/bypass_lna.limits.toml`` and are run by ``signoff run`` at every corner unless the row names fewer. Rows named with ``crossings`` are rows of ``signoff/crossings.toml``, run at its six crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In bypass the off cascode's input match (C_in in series with L_B) resonates near 9 GHz as a 11 to 25 ohm shunt at rf_in, and C_out with L_O does the same at rf_out. Bypass S21 falls to -7.6 to -12 dB and S11 to about -3.5 dB.
     - serious
     - hv NMOS clamps from the Q1 base and the Q2 collector to vss, on in bypass, well below 110 ohm. Their off capacitance is absorbed into the gain-mode match.
     - sp_bypass (bypass_loss, bypass_s11), function (function_bypass)
   * - R2
     - In bypass the off Q1 base swings 2.6 to 6 times the rf_in voltage. At +3 dBm the base-emitter junction conducts and its reverse peak passes BVEBO (1.0 V), which the VBIC model does not show.
     - serious
     - The base clamp of R1 holds the Q1 base near vss in bypass.
     - p1db_bypass (bypass_p1db), which also prints the largest reverse VBE of Q1
   * - R3
     - The off switch with a floating gate couples the ports through 16 to 20 fF in gain mode. abs(S12 S21) reaches 0.7, so K cannot exceed 1.06 and falls below 1 at 11.5 GHz and ff_cold.
     - serious
     - An hv NMOS clamp holds the switch gate at vss in gain mode, so the ports couple through at most 7 fF.
     - sp_gain (stability_k, stability_delta)
   * - R4
     - The gain-mode P1dB is limited by the collector current, and the mirror gave 6.0 to 6.2 mA where 7 mA was planned, because R_EB left out the models' emitter resistance, L_E's resistance and self-heating.
     - serious
     - 8 mA in the cascode with iref cut to 0.25 mA, R_EB set with all three included, target -15 dBm.
     - p1db_gain (gain_p1db), power (gain_power, power_mismatch), sp_gain (gain_mismatch)
   * - R5
     - A 300 um header drops 0.14 to 0.24 V, and the headroom table left out the Q2 base-current droop. Q1's base-collector junction is forward-biased by 0.16 to 0.31 V at both slow corners.
     - serious
     - A header of about 1.2 mm, and a Q2 base divider ratio of 0.84 with the droop included.
     - power at every corner: the project's rows q1_vce_bias and q2_vce_bias (at most 1.5 V) and q1_vbc_bias and q2_vbc_bias (at most +0.3 V of forward bias); gain and gain_p1db at every corner; vce_max (modes) at every corner
   * - R6
     - A fast header raises vcc_lna in about 1 ns while the Q2 base lags, so Q2 carries rising current at 1.7 to 2.0 V collector-emitter.
     - minor
     - The header gate is driven through an RC of about 100 ns, and the mirror is released after vcc_lna is up.
     - modes (vce_max, settle_gain)
   * - R7
     - A 10 um iref switch has about 0.2 V of overdrive at ss_cold and starves the mirror.
     - minor
     - The iref switch is at least 30 um wide.
     - power and sp_gain at ss_cold
   * - R8
     - The switch's on-resistance is about 25 ohm at tt and up to 40 ohm at ss_hot, not 18 ohm.
     - minor
     - The bypass budget counts 2 to 3 dB for the switch.
     - sp_bypass (bypass_loss) at ss_hot
   * - R9
     - The noise budget had no line items. L_B at Q = 10 costs 1.3 to 2.2 dB of NF, leaving under 1 dB of margin at ss_hot.
     - minor
     - The budget lists L_B, Q1, L_E, the clamp and the switch, and noise is run at ss_hot first.
     - noise (noise_figure)
   * - R10
     - ngspice's .noise gives the 50 ohm source the corner's temperature, so at 85 C a true 4.0 dB reads as about 3.5 dB.
     - minor
     - The noise figure is referred to a 290 K source from the input-referred noise density.
     - noise (noise_figure), and the known-answer tests of ``analysis/noise_figure.py``
   * - R11
     - The 0.6 V switch-bias node settles in about 6 us to 1% behind 100 kohm.
     - minor
     - A 2 x 100 kohm divider halves the time constant, and bypass_db is taken 3 us after a change from gain mode. Bursts at several delays after the change at ss_cold read 0.025 dB below the 5 us figure after 1 us and 0.002 dB below it after 3 us.
     - function (function_bypass)
   * - S1
     - The bypass path has no inductance to absorb C_in and C_out, which the clamps turn into shunt capacitors at both ports. Worked from the plan's figures, S11 is -5.3 dB at 11.5 GHz, and clamp resistance trades it against loss at ss_hot. A switch-alone deck with 145 fF in series with 20 ohm at each port and no series coil gave S11 of -6.5 dB and S21 of -5.4 dB at 11.5 GHz at ss_hot.
     - serious
     - A series coil L_S (0.56 nH, Q = 10, outside the drawn core) from the switch to rf_out forms a low-pass pi section with the two shunt capacitors. The DC blocks were raised to 5 pF so that L_S stays small, and on the drawn core cut to 2.4 pF with L_S at 0.765 nH, since their bottom plates load both ports; with the 160 um switch of the fifth attempt they are 3.0 and 2.8 pF with L_S at 0.703 nH. Bypass S11 is met at every corner on the drawn core (worst -7.20 dB, ss_cold), and the bypass loss at ss_hot is -5.99 dB against -6 (CI run of 9ee8a2b).
     - sp_bypass (bypass_loss, bypass_s11) at every corner, and the fault series_coil_left_out, which wires the core's switch pin straight to rf_out in spice/bypass_lna.spice and must fail bypass_s11
   * - T1
     - Once lna_core is drawn, the models configuration simulates the netlist extracted from its layout, so a fault patched into a schematic inside the core no longer reaches any simulation. The switch clamp fault of the first cut would then catch nothing.
     - serious
     - A slip inside the core is planted in both views (schematic and layout script, both built), or in a part that stays a schematic.
     - The fault switch_clamp_enable_swapped patches xschem/bypass_switch.sch and layout/lna_core.tcl alike and rebuilds both (``make netlist layout``), so the extracted core carries the slip. It must fail bypass_s11 in the faults check of signoff/bypass_lna.toml, which reruns that row at every corner. The fault series_coil_left_out is planted in spice/bypass_lna.spice, which stays a netlist.
   * - T2
     - The extracted core is one flat subcircuit, so a model fitted to it has no cascode, switch or mirror to characterise, and would agree with the circuit whatever it is.
     - serious
     - The model takes the whole circuit's operating point, then characterises the kit's devices alone at that point, with element values from the netlists and wiring capacitance from the extracted netlist.
     - model (model_gain, model_bypass) at every corner, and the model fault base_coil_decimal_slip, which must fail model_gain_at_10ghz
   * - T3
     - power, modes and p1db_bypass probed the cascode's inner nets (mid, e1, cb2). signoff renames such probes into a drawn cell only where the deck places the cell itself, so every run of the three benches would fail on the extracted core.
     - serious
     - mid, e1 and cb2 are ports of lna_core, and the benches probe them in bypass_lna (xdut.mid and so on).
     - power, modes and p1db_bypass at every corner
   * - T4
     - A layout fault aimed at core_gain catches nothing while gain is open, since a fault must turn a passing item into a failing one.
     - serious
     - The layout fault fails lvs in signoff/lna_core.toml, or a row that passes at every corner in signoff/bypass_lna.toml.
     - The fault emitter_cap_via_missing stops the e1 via stack to the C_E bottom plates one via short in layout/lna_core.tcl. It must fail lvs in the faults check of signoff/lna_core.toml.
   * - T5
     - A crossing kept as a project corner runs every locked row there, about 7 CPU-minutes a corner.
     - minor
     - The crossings are the corners of their own configuration, signoff/crossings.toml, with the short benches only (sp_gain, sp_bypass, power and modes) and the specification's limits. Each row that missed at a crossing has a row of its own there, which was listed in ``signoff/pending`` while it missed; after the fifth attempt all are met.
     - crossings rows gain, gain_ff_hot_low, gain_ss_bcs_cold, gain_ss_bcs_hot, gain_s11, stability_k, stability_k_ff_wcs_cold, stability_delta, bypass_loss, bypass_loss_ss_bcs_hot, bypass_s11, bypass_s11_ss_bcs_hot, the four headroom rows, and the modes rows with their ss_bcs_hot entries, in CI
   * - t1
     - Headroom rows whose figures are negative meet a lone maximum only by being negative.
     - minor
     - The power bench lists q1_vbc_v and q2_vbc_v in as_printed.
     - q1_vbc_bias, q2_vbc_bias
   * - t2
     - The model changes mode at once, so it cannot give mode-change timing.
     - minor
     - doc/records.rst and doc/datasheet.rst take power-up and mode-change timing from the modes bench on the transistors only.
     - modes at every corner
   * - t3
     - The mirror's spread was about 2.8 times the degeneration arithmetic.
     - minor
     - The shares were measured first (QB 1.95%, Q1 1.18%, resistors 0.83%), then QB became four units with their own R_EB.
     - power_mismatch and gain_mismatch over 20 samples at tt
   * - t4
     - core_gain with mode_driver included would only repeat gain.
     - minor
     - The core bench drives gain_en, gain_en_b and bias_en through 1 kohm and vcc_lna through 6.6 ohm from bench sources.
     - core_gain (signoff/lna_core.toml)
   * - t5
     - The typical bypass P1dB of about +16 dBm lies above the +15 dBm largest bypass input that the off Q1's reverse VBE allows.
     - minor
     - doc/datasheet.rst gives +15 dBm as the absolute maximum bypass input and states where the bypass P1dB lies against it. On the drawn core it is +13.6 dBm at tt, below the rating, and +15.4 dBm at ff_cold, above it.
     - the project's row q1_vbe_reverse (case U4); p1db_bypass also writes the off Q1's reverse VBE at each level into its log at every corner
   * - t6
     - The core holds about 41,000 um2 of MIM, more than the 35,000 planned.
     - minor
     - The floor plan gives the twelve large capacitors 66 um slots around the transistor rows. With the DC blocks at 3.0 and 2.8 pF the core holds about 38,000 um2 of MIM in 86,000 um2 (330 by 261 um).
     - drc and lvs of signoff/lna_core.toml
   * - t7
     - signoff gives an extracted MOS rfmode=1 by its gate net, so M_PD, which shares gain_en_b with the clamps, gets the RF model too.
     - minor
     - The schematic gives M_PD rfmode=1 as well, so both views agree. Its RF model stalled the modes bench, which now sets rshunt and chgtol.
     - modes at every corner

   * - U1
     - signoff judges a row as one item over all its corners, and one run that prints no value voids the row at every corner. Kept as whole rows, gain, bypass_loss, bypass_s11 and stability_k would be pending from the start, so K could fall below 1 at another crossing with CI still green, and the modes run that stops at ss_bcs_hot would void vce_max (1.44 V at ff_wcs_hot) at every crossing.
     - serious
     - Each crossing row that misses is split by ``corners`` into the crossings where it is met and one row for each crossing where it missed, and only the latter were pending; after the fifth attempt none is. The modes rows of ss_bcs_hot are entries of their own.
     - signoff/crossings.toml in CI
   * - U2
     - The P1dB figures still drift at the end of their 10 to 20 ns window, by up to 0.23 dB between windows at ff_hot, so a shorter settle moves the corners unevenly, and a check at tt and the slowest corner alone would pass it. One transient that steps through the levels would carry the pumped switch nets from one level into the next.
     - serious
     - The window stays, every level starts from the operating point, and the saving comes from the levels above the one that brackets the highest 1 dB point and from the step. The figures are compared at all five corners.
     - gain_p1db and bypass_p1db at every corner, and the side-by-side table in doc/design_notes.rst
   * - U3
     - Magic's IHP extraction has no isolbox device and no well-junction capacitance, so an isolated-body switch drawn without the isolbox would show a body that follows the signal completely, and with the isolbox in the schematic signoff refuses the extraction. The extracted core would show a bypass loss that the silicon lacks.
     - serious
     - An isolated-body switch is judged first on a switch-alone deck with the kit's isolbox at its drawn size, and kept only with the isolbox in the schematic and a netlist that the project extracts itself, named as lna_core's ``extracted``. No isolated-body switch is in the design yet.
     - sp_bypass on that netlist, and a switch-alone record in doc/design_notes.rst, once such a switch is tried
   * - V1
     - The bias mirror did not mirror. Q1 ran at 7.78 mA at tt but at 5.42 mA at ss_bcs_hot and 10.30 mA at ff_wcs_cold, because QB dropped 0.17 to 0.24 V on R_EB at a sixteenth of a Q1 unit's density while Q1 dropped 0.07 to 0.15 V on a contact-dominated R_E1. The ratio to iref moved by -27% and +30%.
     - serious
     - One QB unit with about 0.2 V of drop on three rppd stripes of 2 by 2 um, R_E1 one rppd stripe 28 um wide and 2 um long, so both sides drop the same voltage across the same sheet and contact share. A 66 kohm rppd base resistor on QB cancels Q1's base current as beta falls when hot. The Q2 base divider stays at 0.85 of vcc_lna, since 0.9 left Q1 at 1.57 V at ff_hot before the mirror's release. The ratio now moves by -5.2% and +6.4% (doc/design_notes.rst, "Mirror that mirrors").
     - power at every corner and sample and at the crossings: the project's rows bias_ratio, bias_ratio_mismatch and crossings bias_ratio (within 12% of 30.6), with q1_vbc_bias, vce_max and power_mismatch
   * - W1
     - The bench's reference (hv PMOS 20/5 um) needed 2.85 V of VSG, so its output was in triode and delivered 0.228 to 0.248 mA. A base-current follower between QB and vb left 0.9 uA of iref at ss_cold, because M_EN needs its source below about 1.2 V.
     - serious
     - The reference is an hv PMOS mirror of 160/2 um, which delivers 0.250 mA at every corner with the pin at up to 1.16 V. No follower is used; QB's base resistor compensates the base current instead, and M_EN grew to 128 um for the higher vb. The datasheet gives the pin's compliance.
     - power at every corner and crossing, which prints iref_v, iref_ma and iref_headroom_v
   * - W2
     - A window on Q1's current alone fails with a perfect mirror, since the delivered iref moves and the VT term of the density ratio moves the emitter drop with temperature.
     - minor
     - The rows hold the ratio of Q1's current to the delivered iref, both averaged over 1 to 2 us of the power bench's transient, within 12% of its tt value. The emitter drop was set against q1_vbc_bias at ss_cold (+0.23 V) and ss_bcs_cold (+0.17 V).
     - bias_ratio, bias_ratio_mismatch and crossings bias_ratio
   * - V2
     - The switch's channel, not the clamps, is most of the bypass loss, and the switch cannot grow while its off capacitance sets K. A DC-coupled shunt lifted K but pulled the switch's bias (case W3).
     - serious
     - Measured on the extracted core (doc/design_notes.rst, "Budgets on the drawn core"): shorting M_SW's channel gains 3.8 dB of the 7.14 dB at ss_hot, and 7.07 fF of drain-source wiring on M_SW, not the channels, couples the ports and sets K. It is mostly the device's own Metal1 strips (case Y3). The bound of a series hv switch with series-shunt isolation and today's clamps is -5.08 dB at 260 to 275 um with bypass S11 held at -7 dB. The shunt sets missed by 0.9 to 1.4 dB in the scratch search, since the shunt's on-resistance loads rf_out in gain mode. The fifth attempt drew a 160 um switch in 14 longer fingers instead, and M_CB cut from 104 to 80 um: on the extracted core bypass S21 is -5.99 dB at ss_hot and K 1.048 at ff_wcs_cold (doc/design_notes.rst, "Fifth attempt").
     - sp_bypass (bypass_loss, bypass_s11), function (function_bypass), sp_gain (stability_k) at every corner and crossing, and crossings stability_k_ff_wcs_cold; the project's target rows stability_k_target (met at the corners and in the samples) and bypass_s11_target, and crossings stability_k_target_ff_wcs_cold, the last two pending
   * - V3
     - The gain peaks at 9.8 to 10.5 GHz as the capacitor corner moves, and the least S21 falls at 8.5 GHz (ff_hot, ss_bcs_hot) or 11.5 GHz (ss_hot).
     - serious
     - With Q1's current held by the mirror (case V1) the least gain rose from 11.71 to 11.95 dB at ss_hot and from 10.47 to 10.89 dB at ss_bcs_hot. The budget puts most of the band-edge loss in the Q of L_B and L_O (1.2 to 2.0 dB each at the edge that sets the least gain). With less capacitance on base and coll (M_CB at 80 um, C_F at 75 fF) and lighter damping (R_F and R_O at 3.9 kohm), the fifth attempt gives 12.18 dB at ss_hot and 12.25 dB at ss_bcs_hot on the extracted core, with the coils tuned again on the drawn core. The 12.3 dB aimed at for the corners is not reached at ss_hot.
     - gain and core_gain at every corner and the crossing gain rows; the project's row gain_target (12.3 dB), pending at ss_hot
   * - W4
     - A wider switch and a shunt add RF fingers, each simulated with its own non-quasi-static model, and 30 more made the function deck 1.56 times slower.
     - minor
     - The finger count is kept in doc/design_notes.rst: 58 after the fifth attempt (M_SW 14, M_CB 8), from 74. The sign-off's work is compared as ngspice's counts against 3def47d, the new junctions bench included.
     - the counts in the run logs of every transient bench
   * - U5
     - The top gain-mode P1dB level passed the 1 dB point by only 0.26 dB at ff_cold, so less compression would leave it unreached and fail a met row.
     - minor
     - With the mirror, the gain-mode 1 dB points lie from -11.44 dBm (ff_cold) to -10.70 dBm (ss_hot), so the levels of -13 to -7 dBm bracket every point with at least 3.7 dB above it. The bypass points (+11.26 to +15.35 dBm) are bracketed by +10 to +17 dBm as before. After the fifth attempt the gain-mode points lie from -11.58 to -10.69 dBm and the bypass points from +13.11 to +15.92 dBm (ff_cold), which +17 dBm passes by 1.1 dB, so the levels stay (CI run of 9ee8a2b).
     - gain_p1db and bypass_p1db at every corner
   * - U4, W5
     - No row held the off Q1's reverse base-emitter voltage, and the printed figure, taken over the levels up to +6 dBm, was a DC floor that read the same at -10 and +6 dBm (0.268 V at ss_hot). At ss_hot the peak is 0.64 V at +15 dBm, the largest rated bypass input, and 1.22 V at +17 dBm, so a lighter or moved base clamp could pass BVEBO (1.0 V) unseen.
     - serious
     - q1_vbe_reverse_v is the largest reverse VBE of the off Q1 at the +15 dBm level after its first nanosecond, and +15 dBm stays in the level set.
     - p1db_bypass at every corner: the project's row q1_vbe_reverse (at most 1.0 V)
   * - X1
     - The fourth attempt's best set (a 160 um switch with M_CB at 60 um) was searched without Q1's base swing in bypass. A scratch p1db_bypass run of that set (on the edited extracted netlist of 3def47d, read from the earlier search's logs) gave 1.04 V of reverse VBE at +15 dBm at ss_hot, past the 1.0 V row, since a narrower base clamp leaves more of rf_in's swing on the base through C_in.
     - serious
     - The fifth attempt's search held the base swing at 10 GHz to 0.37 of the incident wave, set from two p1db_bypass runs (0.300 with 0.62 V in the CI run of a97a05e, 0.403 with 1.04 V in that scratch run), and kept M_CB at 80 um. The drawn core gives 0.71 V at ss_hot.
     - p1db_bypass at every corner: the project's row q1_vbe_reverse
   * - W3
     - A shunt switch DC-coupled from switch_source to vss pulls the switch's 0.6 V bias down (0.095 V in gain mode at ss_cold), and after a change to bypass the drain reaches 0.55 V only after 2.7 us. A +6 dBm input in that time forward-biases the switch's junctions by about 0.5 V, and no row watched them.
     - serious
     - A shunt at the switch's inner nets is blocked by a cap_cmim or biased at 0.6 V. switch_drain and switch_source are ports of lna_core, labelled in the layout, so that a bench can probe them on the extracted core.
     - junctions at every corner: the project's row junction_forward_bias (at most 0.2 V of forward bias to vss), over a +6 dBm burst at rf_in that starts 100 ns after a change from gain mode to bypass
   * - Y3
     - Drawing M_SW's straps apart cannot raise K, because the drain-source coupling belongs to the device. The 14 fingers of 160 um extract 8.41 fF, more than the 7.07 fF of the earlier 22 fingers of 130 um, and the device cell extracted alone gives 8.19 fF from its adjacent Metal1 drain and source strips (0.051 fF per um of width). Ideally separated straps would lift K at ff_wcs_cold only from 1.048 to 1.078, and K would reach 1.847 only without the device's own coupling.
     - serious
     - The strap lever was dropped. The design notes give the coupling as part of the switch (doc/design_notes.rst, "K at ff_wcs_cold and ff_cold"), the bound of a series switch says that it took today's coupling at every width, which favours a wide switch ("Least loss of a series hv switch"), and the note beside M_SW in xschem/bypass_switch.sch gives the extracted figures of both switches. The third attempt's search counts the coupling at every width (case Y4).
     - sp_gain at ff_cold (stability_k and the project's row stability_k_target) and at the crossing ff_wcs_cold (crossings stability_k_ff_wcs_cold and stability_k_target_ff_wcs_cold)
   * - Y4
     - A wider switch costs more gain and K than it saves in bypass loss, and more bias current buys little. Scaled from the 14 extracted fingers with the device's own coupling, 200 um gives -5.63 dB of bypass S21 at ss_hot, but the gain there falls to 11.36 dB and K at ff_wcs_cold to 0.845 (260 um: -5.37 dB, 9.64 dB and 0.658). At 200 um K reaches 1.05 only with L_S at 0.62 nH or less, which leaves bypass S11 at -6.3 to -6.7 dB. The bound's -5.31 and -4.96 dB at 200 and 260 um took L_S as lossless. Because the worst mismatch sample draws 4.5% more power than tt, only 1.65 mW is left for Q1's current, not 2.6 mW, and 8.5% more current gives 12.26 dB at ss_hot while K at ff_wcs_cold falls to 1.038.
     - serious
     - The margin plan no longer promises the targets. The third attempt aimed at the targets searches every lever together on the drawn core's n-port, with the switch's own coupling, L_S at a Q of 10 and the current budget of the worst sample (doc/design_notes.rst, "Third attempt aimed at the targets"). The search found one set of passives and coils that meets the three targets together, with the switch and clamps unchanged and Q1's current as before. It was drawn, and the coils were tuned again on the drawn core, so every target row is met (doc/design_notes.rst, "Drawn").
     - the project's rows gain_target, stability_k_target and bypass_s11_target at every corner, crossings stability_k_target and stability_k_target_ff_wcs_cold, and power_mismatch over the 20 samples; the third attempt's search in doc/design_notes.rst, "Third attempt aimed at the targets"
   * - Y1
     - Any capacitance at switch_source or sw_out costs gain mode its gain, because with L_S it forms a series trap from rf_out to vss whose reactance is part of the output match. 25 fF at switch_source lowers the least gain at ss_hot from 12.18 to 11.37 dB, and the planned 200 um off leg there broke gain, bypass S11 and bypass loss. Elsewhere 25 fF costs 0.11 to 0.14 dB of gain and up to 0.6 dB of gain-mode S11.
     - serious
     - Nothing of the attenuated range touches switch_source or sw_out. The legs sit at the ports, their off capacitance was budgeted per node on two-ports of the extracted core (34.6 fF at rf_in and 40.3 fF at rf_out at ss_hot), and the port coils were retuned with the legs in place, first on the search's legs and again on the drawn ones (L_IN 1.08 nH, L_OUT 0.855 nH). The split switch keeps one drain and one source bar, and the extracted capacitance at switch_drain, switch_source and sw_out is within 0.05 fF of release 1.1's (doc/design_notes.rst, "Attenuated range").
     - sp_gain and sp_bypass at every corner, crossing and tolerance case with the legs drawn and extracted (gain, gain_s11, stability_k, stability_delta, bypass_loss, bypass_s11 and the project's output_match and target rows)
   * - Y2
     - A shunt leg behind the series switch cannot hold the attenuated range's S11, since rf_in sees the switch's 16 to 25 ohm into a low shunt. Its loss was -13.4 to -11.2 dB at 200 um with S11 of -6.3 to -4.0 dB.
     - serious
     - A shunt leg at each port, AC-coupled by 2 pF blocks and biased at 0.6 V, and the switch split into M_SW_A (3 fingers) and M_SW_B (11 fingers), so that the legs and M_SW_A form a pi attenuator inside the low-pass section of C_in, L_S and C_out. The sizes came from the search on the extracted core at every corner and crossing, which also set the rows: S21 between -15.7 and -11.7 dB over the band and S11 at most -7 dB.
     - the project's rows atten_s21_least, atten_s21_greatest and atten_s11 of sp_atten at the five corners, the six crossings and the 60 tolerance cases, and function_atten_least and function_atten_greatest of the whole-circuit bench
   * - Y5
     - The attenuated range's CPU cost was planned in iterations alone, while each added RF finger raises the cost of every iteration. Six attenuated P1dB levels and a modes deck with three power-ups and six changes would add about 1.6 times the iterations.
     - serious
     - The cost is held as summed analysis time side by side on one machine against release 1.0's CI run, with the iterations and the RF fingers counted. p1db_atten runs six levels, each about a sixth of a bypass level's iterations, and every change among the three modes is chained in one modes run.
     - the cost table of README.md and doc/design_notes.rst, "Cost of the attenuated range"
   * - y1
     - At the width that the old window needed, the attenuated input P1dB was about +11.9 dBm, under the planned +12.
     - minor
     - p1db_atten takes the attenuated P1dB from single-tone transients at levels that bracket it at every corner. The drawn set gives 7.4 dBm at ss_hot and 13.4 dBm at ff_cold, so the row is not met. The switch's and the legs' gates follow only a third of the swing through their 20 kohm, and their junctions to vss forward-bias at the trough. The row is in signoff/pending with its figures.
     - the project's row atten_p1db (pending)
   * - y2
     - A 3 pF DC block is 6.2 ohm at 8.5 GHz.
     - minor
     - The legs' 2 pF blocks, 9.4 ohm each at 8.5 GHz, are part of each leg's impedance in the search, simulated with the kit's cap_cmim, and 1 pF blocks were dropped because no set with them met the attenuated range's S11.
     - sp_atten at every corner and crossing
   * - y3
     - A leg's capacitors on bias_mid lengthen its power-up, and the start-up rows watch only Q1's current.
     - minor
     - The modes bench's attenuated power-up and every change that leaves the cascode off are judged on the legs' gate, drain and source nodes, M_SW_B's gate and the switch's drain and source, within 1% of their final level. With the divider at 2 x 100 kohm that power-up took 7.6 us at ss_cold, so the divider is now 2 x 50 kohm (16.5 uW in bypass and in the attenuated range at tt, against 20 uW). function_atten bursts 2 us after the change from bypass.
     - the project's rows startup_atten and the four settle rows of the attenuated range in both configurations, atten_power, and function_atten_least and function_atten_greatest
   * - y4
     - The plan's layout section still expected 250 by 250 um, where the drawn core was 86,000 um2.
     - minor
     - The core with its legs is 438 by 263 um (115,000 um2), and the datasheet gives the drawn size.
     - drc and lvs of signoff/lna_core.toml
   * - R1 (1.0)
     - The matches held only at their nominal coils, given to 0.1 pH. 1 pH of L_E moves K at ff_wcs_cold by 0.015, so L_E 3% low takes K there from 1.051 to 0.944. With each coil alone or all four 3% off at ss_hot, ff_cold, ss_bcs_hot and ff_wcs_cold, the release's gain falls to 11.60 dB, gain-mode S11 rises to -7.14 dB and K falls to 0.943.
     - serious
     - signoff/tolerance.toml runs sp_gain and sp_bypass at those four corners and crossings with each coil alone 3% high and low and all coils together, against the specification's limits. The matches were searched for the least margin over that set, with shunt coils at both ports and a stronger shunt feedback (doc/design_notes.rst, "Room in the matches").
     - signoff/tolerance.toml: gain, gain_s11, stability_k, stability_delta, bypass_loss and bypass_s11 at its 60 corners
   * - R2 (1.0)
     - 25 fF from switch_source or sw_out to vss lowers the least K at ff_cold from 1.221 to 0.788 and 0.761, besides the 0.8 dB of gain of case Y1.
     - serious
     - Nothing is added at switch_source or sw_out. The port coils sit at rf_in and rf_out, and the redrawn C_S2 is smaller, so the wiring at sw_out shrinks with it (doc/design_notes.rst, "Room in the matches").
     - sp_gain at ff_cold (stability_k, stability_k_target) and at the crossing ff_wcs_cold (crossings stability_k_ff_wcs_cold and stability_k_target_ff_wcs_cold)
   * - R3 (1.0)
     - Gain-mode S11 had under 1 fF of margin at rf_in. At ss_hot it moves 0.025 dB per fF there, so 25 fF takes it from -8.01 to -7.38 dB, and bypass S11 and loss break as well.
     - serious
     - The tolerance set holds 25 fF from each port to vss, through the kit's parasitic capacitor held at 25 fF in every corner. The shunt coils at the ports take up that capacitance in both modes.
     - signoff/tolerance.toml, its ports corners: gain_s11, bypass_loss and bypass_s11
   * - R4 (1.0)
     - The extracted mode_driver, with 142 hv MOS of which 120 are the header's fingers, made every whole-circuit iteration about 1.5 times dearer than the driver's schematic.
     - minor
     - The header is drawn in fewer, wider fingers, and the cost of a whole sign-off, the tolerance configuration included, is compared side by side on one machine with release 1.0 (doc/design_notes.rst, "Cost of the room").
     - the header_drop row of signoff/mode_driver.toml and the cost table of the design notes
   * - z1
     - The bypass rating named the off Q1 alone, though the switch and legs are stressed below +15 dBm, and "settled" bypass timed only the cascode current.
     - minor
     - Both documents now say so.
     - no row, documents only
   * - z2
     - The datasheet kept release 1.1's port coils, release 1.0's cell sizes and header place, and a model line without atten.
     - minor
     - The three passages now match the netlists and the drawn cells.
     - no row, documents only
