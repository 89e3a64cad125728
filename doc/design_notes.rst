Design notes
============

Each note records a design failure met while the circuit was built, with its cause and the fix taken. Figures are from the schematic unless a note says otherwise, and name the run that made them.

Bypass switch DC blocks
-----------------------

With Cs1 and Cs2 of 1.5 to 1.74 pF, no width of M_sw met bypass S21 of -4 dB, S11 of -11 dB and a port coupling of 7 fF in gain mode together at tt. The blocks' series reactance (about -10 ohm each at 10 GHz) had to be cancelled by L_S, and the larger L_S raised the gain-mode coupling through the off switch. The blocks were raised to 3 pF (45 um square), M_sw to 150 um in 22 fingers and the gate clamp to 120 um, with L_S at 0.65 nH. The switch-alone bench then gave -3.90 dB, -11.6 dB and 6.8 fF at tt. The bottom-plate capacitance of the larger blocks is not in the kit's model and is left to extraction. The corner search of the input-match note below later set the blocks to 5 pF, M_sw to 130 um and L_S to 0.56 nH, and the retune on the drawn core set them to 2.4 pF with L_S at 0.765 nH.

Bypass path without a series coil
---------------------------------

The off cascode leaves C_in and C_out as shunt capacitors of about 145 fF at the two ports in bypass. Without a series coil between them, the switch-alone deck (3 pF blocks, 150 um switch, 145 fF in series with 20 ohm at each port) gave S11 of -6.5 dB and S21 of -5.4 dB at 11.5 GHz at ss_hot, against -7 dB and -6 dB. A coil L_S of 0.65 nH (Q = 10) from the switch to rf_out forms a low-pass pi section with the two shunt capacitors. The same deck then gave -10.5 dB and -4.7 dB.

Supply header gate
------------------

A 30 kohm gate resistor gave a 24 ns rise of vcc_lna, far short of the 100 ns that keeps Q2 below 1.5 V while its base follows the divider. The resistor was raised to 120 kohm, which with the 0.94 pF capacitor and the header's own gate capacitance gives a 99 ns rise (10 to 90%) at tt on the driver bench.

Bias enable delay
-----------------

A 240 kohm delay resistor released the mirror 220 ns after vcc_lna started to rise. It was raised to about 290 kohm (287 ns at tt). The delay capacitor is emptied by an NMOS in bypass, and bias_en is formed by a NOR with gain_en_b, so the mirror is removed one gate after a change to bypass and does not wait for the capacitor.

Mirror emitter resistor
-----------------------

With R_EB near 500 ohm the mirror gave Q1 only 6.7 mA at tt, because Q1 runs at four times the current density of QB and the models' emitter resistance, L_E's resistance and self-heating shift the balance. R_EB was raised to 700 ohm (rppd 1 um by 2.46 um), which gives 7.8 mA with the bench's reference mirror (0.242 mA into iref) in sp_gain at tt. QB's emitter then sits at about 167 mV and Q1's at about 107 mV.

Mirror spread
-------------

The 20 fixed-seed mismatch samples of the first cut spread Q1's current by 3.3% (one sigma of q1_ic_ma in sp_gain at tt), and the worst sample drew 21.6 mW. Scratch reruns of the same 20 sample decks, with the kit's mismatch switched off (mm_ok=0) on all devices but one group, gave the share of each:

.. list-table::
   :header-rows: 1

   * - Mismatch left on
     - Sigma of Q1's current
   * - QB alone
     - 1.95%
   * - the eight Q1 units alone
     - 1.18%
   * - resistors alone
     - 0.83%

QB was the largest share. The reference current fixes QB's emitter drop, so a change in QB's VBE moves vb in full, and only Q1's own degeneration (R_E1 and L_E, about 105 mV) divides it down. QB is now four separate units, each with its own R_EB of 3.56 kohm (rppd 1 um by 13.6 um), so the reference averages four draws. The spread fell to 1.9% and the worst of the 20 samples draws 20.6 mW (``signoff sim`` of sp_gain and power on the schematic).

Q1's current at each corner, from q1_ic_ma of sp_gain on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Q1 current (mA)
     - 7.85
     - 8.32
     - 6.31
     - 9.07
     - 7.26

The current falls when hot, because the VBE difference between QB (at a sixteenth of a Q1 unit's current density) and Q1 grows with absolute temperature and is taken from the emitter drops. A current that rises with temperature was not pursued, since the gain hardly depends on it (see the gain note below) and the gain-mode P1dB at ss_hot is -12.15 dBm against -18. The four units lower QB's density by a factor of four, which adds about 36 mV to that difference at 27 C, so R_EB was raised with them.

R_E1 is 11.9 ohm in the kit's model (rppd 20 um by 0.65 um, where the contacts take most of it), read from the operating point at tt (96 mV at 8.06 mA). It is one resistor under all eight Q1 units, so it cannot even out their currents, as its comment used to say. The comment now says that it degenerates the mirror. The units are not ballasted one by one, since they lie side by side in one row of the layout at about 1 mA each.

Mirror that mirrors
-------------------

The first drawn mirror did not hold Q1's current to the reference. Its four QB units each ran at about a sixteenth of a Q1 unit's current density and dropped 0.17 to 0.24 V on their own R_EB, while the eight Q1 units dropped 0.07 to 0.15 V on R_E1, whose 11.9 ohm were mostly contacts. The ratio of Q1's current to iref was then set by the difference of two unequal drops against VT, and it moved with temperature and with the resistor corner. The bench's reference made it worse. Its hv PMOS mirror (20/5 um) needed 2.85 V of VSG at ss_cold, so its output was in triode and delivered 0.228 to 0.248 mA.

Scratch operating points of the schematic netlists at the five corners and six crossings, with one element changed at a time, separated three causes:

- The VT term of the density ratio and the difference of the units' own emitter resistance at a quarter and at the full current density together set Q1's VBE about 50 to 60 mV above QB's. That offset falls from the drops unevenly when the drops differ.
- Q1's base current comes out of iref. Beta falls when hot, so the base current rises from 4.8% of iref at tt to 10.8% at ss_hot, and the ratio falls by the difference.
- R_E1 and R_EB were of one material but of unlike geometry, so the contacts' share of each moved apart over the resistor corner.

The mirror is now one QB unit whose emitter drops about 0.2 V across R_EB, three rppd stripes of 2 um by 2 um in series, while Q1 drops about the same across R_E1, one rppd stripe 28 um wide and 2 um long, so both sides hold the same sheet and contact resistance for each um of width. A 66 kohm rppd string (R_BC, five stripes of 0.5 um by 25 um) lies between vb and QB's base. QB's base current then raises vb by as much as Q1's base current lowers the reference, and the compensation follows beta over the corners. A single QB unit keeps QB's density at about a quarter of a Q1 unit's, so the VT term moves the ratio by only about 2% from -40 to 85 C. M_EN had to grow from 32 to 128 um, because vb now sits near 1.16 V at ss_cold and its gate only about 1.1 V above it. The bench's reference is now an hv PMOS mirror of 160/2 um, which delivers 0.250 mA with its output at 1.16 V at ss_cold.

The larger drop raised Q1's base, and with it Q1's base-collector forward bias at ss_cold. A first cut with 0.27 V of drop and the Q2 base divider at 0.9 of vcc_lna met q1_vbc_bias (+0.18 V at ss_cold), but Q1 reached 1.57 V at ff_hot in the modes bench. Before the mirror is released, Q1 carries no current, and Q2, held only by R_BLEED, leaves the Q1 collector a small VBE (about 0.68 V at 85 C) below its base. Releasing the mirror earlier (R_DELAY cut to 15 um) still left 1.52 V, since vcc_lna rises faster than vb. The divider went back to 0.85 of vcc_lna (R_B2T 2.1 um, C_B2B 24.2 um square to keep the capacitive ratio), and the drop to about 0.2 V. vce_max at ff_hot is then 1.45 V, and q1_vbc_bias +0.23 V at ss_cold.

Q1's current and the ratio of Q1's current to the delivered iref, both averaged over 1 to 2 us of the power bench's transient, from ``signoff sim`` of power at every corner and crossing with lna_core extracted. The old circuit was run as commit 3def47d with only its power deck replaced by today's, so that it prints the same figures through its own reference.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Q1 before (mA)
     - Ratio before
     - Q1 after (mA)
     - Ratio after
     - V(iref) after (V)
   * - tt
     - 7.78
     - 32.1
     - 7.67
     - 30.6
     - 1.06
   * - ss_cold
     - 8.25
     - 35.0
     - 7.81
     - 31.3
     - 1.16
   * - ss_hot
     - 6.26
     - 27.4
     - 7.67
     - 30.7
     - 1.05
   * - ff_cold
     - 8.97
     - 36.2
     - 7.83
     - 31.3
     - 1.08
   * - ff_hot
     - 7.19
     - 29.4
     - 7.42
     - 29.6
     - 0.97
   * - ss_cold_high
     - 8.79
     - 35.7
     - 7.87
     - 31.4
     - 1.14
   * - ff_hot_low
     - 6.69
     - 28.4
     - 7.36
     - 29.4
     - 0.97
   * - ss_bcs_cold
     - 7.26
     - 30.4
     - 7.44
     - 29.8
     - 1.11
   * - ss_bcs_hot
     - 5.42
     - 23.5
     - 7.26
     - 29.0
     - 1.01
   * - ff_wcs_cold
     - 10.30
     - 41.6
     - 8.16
     - 32.6
     - 1.12
   * - ff_wcs_hot
     - 8.44
     - 34.6
     - 7.81
     - 31.2
     - 1.01

The ratio now stays within -5.2% and +6.4% of its tt value, against -27% and +30% before. The rows bias_ratio, bias_ratio_mismatch (20 samples at tt) and the crossings' bias_ratio hold it within 12% of 30.6. The iref pin sits at most at 1.16 V (ss_cold) with 2.28 V on vdd, so the reference source must deliver 0.25 mA with 1.12 V across it. Gain-mode power at tt is 19.5 mW.

Input match bandwidth
---------------------

The input match is C_in in series with L_B to AC ground, a single L section. It must transform the Q1 base (about 520 ohm in parallel form at 10 GHz) to 50 ohm, so its loaded Q is near 3. The first cut had S11 of -29 dB at 10 GHz but -7.0 dB at 8.5 GHz at tt and -4.8 dB at ff_cold, where the match moves up to 10.5 GHz. A search over C_in, C_out, R_O, L_B, L_E, L_O, L_S, the clamp widths, the switch width and its DC blocks at all five corners (scratch decks, sp only) centred the match lower and widened it by loading the output more (R_O from 155 to about 230 ohm). Gain-mode S11 is now at most -8.8 dB at every corner in ``signoff run``. The price is gain at the band edges, which is the open item below.

Gain at ss_hot
--------------

Two attempts came first. The first tuned the coils, C_in, C_out and the clamps on the block bench and gave a least S21 of 12.6 dB at ss_hot, with S11 of -6.4 dB at tt. The second was the corner search of the note above, which held every gain-mode S11 and K row but left a least S21 of 11.33 dB at ss_hot.

The third attempt started from where the gain goes. At ss_hot the response peaked at 8.8 GHz (14.1 dB) and fell to 11.1 dB at 11.5 GHz, and K was least at ff_cold (1.05, near 14 GHz). With the RF model on the switch and clamps the least gain at ss_hot fell to 11.11 dB. Scratch runs of the sp_gain decks that ``signoff sim`` wrote, edited and run again at the five corners, showed:

- Q1's current barely moves the gain. 0.45 mA more at ss_hot raised the least gain by 0.09 dB.
- The off switch sets K. With M_SW removed K was 2.9 at every corner, and with its gate tied straight to vss it was still 1.12 at ff_cold, so the drain-source capacitance of the 130 um switch couples the ports, not the gate clamp.
- A search over C_in, C_out, R_O, L_B, L_E and L_O (Nelder-Mead over the five corners with S11 at most -8.7 dB and K at least 1.08) reached 11.0 dB at best. R_O in series with a capacitor, so that it loads only above the band, reached 11.1 dB.
- Shunt feedback from the Q2 collector to the Q1 base (R_F of 2 kohm in series with C_F of 600 fF) widens both matches and lets R_O rise from 230 to 450 ohm without losing K. The same search with R_F added reached 12.5 dB with K of at least 1.10.

The feedback is kept, with C_in 227 fF, C_out 280 fF, L_B 1.21 nH, L_E 0.188 nH and L_O 0.80 nH. ``signoff sim`` of sp_gain and noise on the schematic gives a least S21 of 12.52 dB (ff_hot) and 12.53 dB at ss_hot, S11 of at most -8.76 dB (ff_cold), K of at least 1.099 (ff_cold) and NF of at most 3.21 dB (ss_hot). The feedback and the new match add about 0.3 dB of NF at every corner.

Bypass loss at ss_hot
---------------------

The first two attempts on the bypass loss were the block-bench tuning and the corner search of the input-match note, which left -6.97 dB at ss_hot. The third attempt on the bypass loss looked for where the loss arises, with ``signoff sim`` of sp_bypass and sp_gain at tt, ss_hot and ff_cold on scratch copies of the schematic:

- S11 in bypass is nearly flat at -8.3 dB at ss_hot and -8.7 dB at tt, and S21 falls with frequency from -5.4 dB at 7.5 GHz. The loss is dissipation in series and shunt resistance, not mismatch, which costs only about 0.7 dB.
- M_sw at 200 um (34 fingers) gave -5.80 dB at ss_hot and -4.29 dB at tt, but its off capacitance coupled the ports in gain mode: K fell to 0.79 at tt and 0.73 at ff_cold, and the least gain to 10.68 dB at ss_hot.
- M_sw at 1000 um gave -4.03 dB at ss_hot and -3.24 dB at tt. About 3 dB of the loss at ss_hot is therefore outside the switch: C_in and C_out in series with the on-resistance of the base and collector clamps, shunted to vss at both ports.
- The clamps at 400 um (base) and 1200 um (collector) with the 130 um switch gave -6.00 dB at ss_hot and S11 of -7.23 dB, but their off capacitance detuned the gain-mode match: the least gain fell to 5.8 dB at ss_hot.

A small-signal scratch deck (not kept) of the devices alone at 1 GHz (kit models, gate at the rail) gave the on-resistances behind this: M_sw 19.9 ohm at tt and 29.7 ohm at ss, 85 C and 2.28 V; the base clamp 16.6 and 23.1 ohm; the collector clamp 4.3 and 5.9 ohm. At 11.5 GHz C_in is about 62 ohm, so C_in in series with the base clamp is a shunt of about 5 mS at rf_in at ss_hot, a quarter of the port's 20 mS.

The loss is set by the on-resistance times the off capacitance of the hv switch and of the hv clamps, each traded against the gain-mode match and K. None of the three attempts meets the row, and the switch and clamps stay as they were. After the gain retune of the note above, bypass_loss is -6.97 dB and function_bypass (the whole-circuit transient) -6.41 dB at ss_hot, both from ``signoff sim`` on the schematic. Both stay in ``signoff/pending`` until the whole specification is built. A retune of both matches with larger clamps is the next candidate.

Budgets on the drawn core
-------------------------

Three rows miss on the extracted core: the gain at the band edges, the bypass loss at ss_hot and K at the ff_wcs_cold crossing. The budgets below show where those decibels go, element by element. Every figure comes from scratch copies of the run folders of ``signoff sim`` at commit 3def47d (run.sp and cells.spice, lna_core extracted, mode_driver from its schematic), edited and run again with ``ngspice -b``. Each table names the command whose decks were copied. The circuit in the repository was not changed. In the edits an ideal short is a 1 mohm resistor, a lossless coil has a Q of 10^6, and a gate or body is taken off at RF by a 1 H inductor, which keeps its DC path.

Bypass loss at ss_hot
~~~~~~~~~~~~~~~~~~~~~

The decks are those of ``signoff sim signoff/bypass_lna.toml sp_bypass --corner ss_hot --samples 0`` at commit 3def47d, lna_core extracted. S21 at 11.5 GHz is -7.14 dB, the least over the band, with S11 of -7.07 dB and S22 of -10.13 dB. The switch's on-resistance was measured first, on its 22 extracted fingers alone with the gate fed through R_G from 2.28 V and drain and source at the deck's 0.57 V. It is 29.66 ohm at 10 MHz and 29.80 ohm from the drain-source admittance at 11.5 GHz. The clamp branches, measured in the same deck as the current into C_in and C_out over the port voltage, are 22.4 ohm in series with 245 fF at rf_in and 5.5 ohm in series with 346 fF at rf_out at 11.5 GHz.

Each row changes one element of the unchanged deck and gives the change of S21 at 11.5 GHz. The last column is the share of the available power that each part dissipates in the unchanged deck, from an AC run at 11.5 GHz with current probes at C_in, C_S1, C_S2, L_S and C_out. Those shares add up exactly, with 19.3% reaching the load.

.. list-table::
   :header-rows: 1

   * - Element
     - Change
     - Change of S21 (dB)
     - Share of available power (%)
   * - M_SW, whole device
     - 22 fingers replaced by a plain 29.66 ohm resistor
     - +0.41
     - 27.0 (switch path with C_S1, C_S2 and the gate)
   * - M_SW channel
     - that resistor replaced by a short
     - +3.78
     -
   * - M_SW channel
     - short across the fingers, device kept
     - +3.61
     -
   * - M_SW junctions
     - body of the fingers floated at RF
     - +0.37
     -
   * - R_G
     - open at RF
     - +0.01
     -
   * - M_CLAMP
     - 8 fingers removed (off capacitance)
     - +0.10
     -
   * - Gate network
     - R_G open, M_CLAMP and the gate's wiring removed
     - +0.16
     -
   * - C_S1 and C_S2
     - lossless capacitors of the same value (2.69 pF)
     - +0.00 and +0.01
     -
   * - C_S1 and C_S2
     - both shorted
     - +1.06
     -
   * - Base clamp branch
     - M_CB ideal (base shorted to vss)
     - +0.81
     - 25.1
   * - Base clamp branch
     - C_in removed
     - +2.34
     -
   * - Collector clamp branch
     - M_CC ideal (coll shorted to vss)
     - +0.57
     - 3.2
   * - Collector clamp branch
     - C_out removed
     - +0.85
     -
   * - L_S
     - lossless (Q of 10 in the deck)
     - +0.77
     - 5.6
   * - L_B, L_O and L_E
     - lossless
     - -0.02
     - 0.2 (with wiring and bias)
   * - Switch-net wiring
     - extracted capacitance of switch_drain, switch_source and sw_out to vss removed (59 fF)
     - +0.05
     -
   * - Port wiring
     - extracted capacitance of rf_in and rf_out to vss and bias_mid removed (31 fF)
     - +0.17
     -
   * - Input mismatch
     - 10 log(1 - abs(S11)^2)
     - -0.95
     - 19.6 (reflected)
   * - Output mismatch
     - 10 log(1 - abs(S22)^2)
     - -0.44
     -

The switch's channel dominates. Taken one at a time, the channel (+3.61 dB with the device kept), the junctions and gate network (+0.53 dB), the loss of the DC blocks (+0.01 dB), the two clamps (+0.81 and +0.57 dB), L_S (+0.77 dB), the other coils (-0.02 dB) and the wiring (+0.22 dB) add up to 6.50 dB of the 7.14 dB lost, so they fall 0.64 dB short. Applied one after another in the order L_S, M_CC, M_CB, gate network, junctions, channel, DC blocks and other coils, the same changes raise S21 to -0.08 dB with S11 of -23.5 dB, in steps of +0.77, +0.58, +0.88, +0.14, +0.29, +4.38, +0.02 and 0.00 dB. The channel's step grows from 3.61 to 4.38 dB once the shunt losses are gone, which is most of the shortfall. The mismatch is a result of the losses and is not added to the sum: with every loss removed it costs 0.02 dB. Note that the base clamp branch dissipates almost as much as the switch path, but an ideal M_CB recovers only 0.81 dB, because C_in then stays at rf_in as a plain 245 fF shunt that detunes the input side of the pi. Shorting the DC blocks gains 1.06 dB by retuning, not by removing loss, since their series resistance costs 0.01 dB. The extracted core agrees with the schematic figures of case V2 in the design review. The switch as a short gives -2.95 dB (-2.94 dB on the schematic), and as a plain resistor -6.72 dB, 0.41 dB above the deck (0.55 dB on the schematic).

Gain at the band edges
~~~~~~~~~~~~~~~~~~~~~~

The decks are those of ``signoff sim signoff/bypass_lna.toml sp_gain --corner ff_hot,ss_hot --samples 0`` and ``signoff sim signoff/crossings.toml sp_gain --corner ss_bcs_hot --samples 0`` at commit 3def47d, lna_core extracted. The least S21 sits at 8.5 GHz at ff_hot (11.67 dB) and ss_bcs_hot (10.47 dB), and at 11.5 GHz at ss_hot (11.71 dB). The table gives the change of S21 at that edge. Where the change moves the least to the other edge, the new least follows in parentheses. Q1's current was set by changing the bench's reference (iref_set) until q1_ic_ma read 7.70 mA, from 7.19, 6.26 and 5.42 mA.

.. list-table::
   :header-rows: 1

   * - Element
     - Change
     - ff_hot, 8.5 GHz (dB)
     - ss_hot, 11.5 GHz (dB)
     - ss_bcs_hot, 8.5 GHz (dB)
   * - L_O
     - lossless
     - +1.21
     - +1.30
     - +1.30
   * - L_O
     - +5% and -5%
     - +0.47 and -0.52
     - -0.17 and +0.14
     - +0.49 and -0.55
   * - L_B
     - lossless
     - +1.90
     - +0.71
     - +1.99
   * - L_B
     - +5% and -5%
     - +0.24 and -0.33
     - -0.17 and +0.17
     - +0.18 and -0.27
   * - L_E
     - lossless (Q1's current rises by 0.3 to 0.5 mA, since its resistance degenerates the mirror)
     - +0.37
     - +0.42
     - +0.37
   * - R_O
     - removed
     - +0.79
     - +1.09
     - +0.84
   * - R_F
     - removed (1 Gohm)
     - +3.10 (13.59 at 11.5 GHz)
     - +0.07
     - +2.82 (11.75 at 11.5 GHz)
   * - M_CC
     - 20 fingers removed
     - -1.86
     - +0.60 (10.44 at 8.5 GHz)
     - -2.03
   * - coll wiring
     - capacitance to vss, gain_en_b and vcc_lna removed
     - -0.80
     - +0.50 (11.59 at 8.5 GHz)
     - -0.82
   * - M_CB
     - 16 fingers removed
     - -0.77
     - +1.25 (12.02 at 8.5 GHz)
     - -0.63
   * - base wiring
     - capacitance to vss, gain_en_b and vb removed
     - -0.57
     - +0.80 (12.12 at 8.5 GHz)
     - -0.45
   * - rf_in wiring
     - capacitance to vss, bias_mid and gain_en_b removed (19.5 fF)
     - +0.07
     - +0.07
     - +0.06
   * - rf_out wiring
     - capacitance to vss, cb2, vcc_lna and gain_en_b removed (13.9 fF)
     - +0.09
     - +0.03
     - +0.08
   * - Switch-net wiring
     - capacitance of switch_drain, switch_source and sw_out to vss removed (59 fF)
     - +0.38
     - +0.35
     - +0.36
   * - Off bypass path
     - C_S1 and C_S2 removed
     - +0.61
     - +0.56
     - +0.63
   * - Q1's current
     - set to 7.70 mA
     - +0.08
     - +0.28
     - +0.46

The coils' Q dominates. L_B's loss costs 1.9 to 2.0 dB at the 8.5 GHz edges and L_O's 1.3 dB at the 11.5 GHz edge of ss_hot, where R_O costs another 1.1 dB. The capacitance of coll and base does not cost gain as such. It is part of the tuning, so removing it raises the 11.5 GHz edge and lowers the 8.5 GHz edge, as a shorter coil does. The carriers, measured as the fingers alone at the corner's operating point and read from the extracted netlist, are these:

.. list-table::
   :header-rows: 1

   * - Net
     - Carrier
     - Capacitance (fF)
   * - coll
     - M_CC, 20 fingers of 20 um, off
     - 116 (ff_hot), 123 (ss_hot and ss_bcs_hot)
   * - coll
     - wiring to vss, gain_en_b and vcc_lna
     - 53
   * - coll
     - C_out, in series towards rf_out (its bottom plate lies on rf_out)
     - 282 (bcs) to 344 (wcs)
   * - base
     - M_CB, 16 fingers of 6.5 um, off
     - 35 to 36
   * - base
     - wiring to vss, gain_en_b and vb, with the bottom plates of C_in and C_F (about 3 and 5 fF by the Metal5 area and fringe figures of the kit's Magic rules)
     - 35
   * - base
     - C_in, in series towards rf_in
     - 202 (bcs) to 247 (wcs)

The layout's own capacitance at the ports is 19.5 fF at rf_in and 13.9 fF at rf_out. With the off bypass path, measured with C_in and C_out removed, the ports see at the edge frequencies 102 to 105 fF at rf_in and 127 to 161 fF at rf_out, and that load costs 0.56 to 0.63 dB at the edges. Setting Q1 to 7.70 mA gains only 0.08 to 0.46 dB.

K at ff_wcs_cold and ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks are those of ``signoff sim signoff/crossings.toml sp_gain --corner ff_wcs_cold --samples 0`` and ``signoff sim signoff/bypass_lna.toml sp_gain --corner ff_cold --samples 0`` at commit 3def47d, lna_core extracted. K is least at 23.2 GHz (0.879) and 23.3 GHz (1.110), well above the band, where S11 is -0.7 dB, S21 -8.1 dB and S12 -20.6 dB at ff_wcs_cold.

.. list-table::
   :header-rows: 1

   * - Path
     - Change
     - Least K, ff_wcs_cold
     - Least K, ff_cold
   * - none
     - deck as run
     - 0.879 at 23.2 GHz
     - 1.110 at 23.3 GHz
   * - M_SW drain-source wiring
     - extracted 7.07 fF between switch_drain and switch_source removed
     - 2.008 at 10.7 GHz
     - 1.870 at 10.9 GHz
   * - M_SW fingers
     - 22 fingers removed, wiring kept
     - 1.246 at 20.8 GHz
     - 1.284 at 20.2 GHz
   * - M_SW and its wiring
     - fingers and their drain-source, drain-gate and gate-source wiring removed
     - 1.902 at 13.2 GHz
     - 1.836 at 12.6 GHz
   * - Gate path
     - switch_gate shorted to vss
     - 0.548
     - 0.762
   * - Substrate
     - body of the M_SW fingers floated at RF
     - 0.694
     - 0.942
   * - R_F path
     - R_F removed (1 Gohm)
     - 0.722
     - 0.927
   * - R_O
     - removed
     - 0.630
     - 0.792
   * - Port wiring
     - base to rf_in, coll to rf_out and rf_in to fb_mid removed
     - 0.880
     - 1.112
   * - Bypass path
     - C_S1 and C_S2 removed
     - 1.852 at 14.1 GHz
     - 1.785 at 13.5 GHz
   * - L_S
     - lossless
     - 0.074 at 22.4 GHz
     - 0.245 at 22.6 GHz
   * - L_S
     - +5% and -5%
     - 0.785 at 22.7 GHz and 1.000 at 23.7 GHz
     - 0.997 at 22.8 GHz and 1.255 at 23.8 GHz
   * - L_E
     - +5% and -5%
     - 1.005 and 0.768 (23.1 and 23.3 GHz)
     - 1.261 and 0.977
   * - L_O and L_B
     - +5% and -5%
     - 0.870 to 0.890 at 23.2 GHz
     - 1.100 to 1.121 at 23.3 GHz

The ports are coupled by M_SW's drain-source wiring. The off channels themselves couple only 0.3 fF from drain to source (0.002 fF/um, measured as in the bound below), so the 7.07 fF of extracted wiring is the path. Most of it is the device's own adjacent Metal1 drain and source strips, about 0.051 fF per um of width (review case Y3), and not the straps drawn above them, and removing it alone lifts K to 2.0. Grounding the gate, floating the body or removing R_F or R_O lowers K, since each removes loss that damps the resonance, and the port wiring does not matter. The deck ties every body and vss to the bench's ideal ground, so shared-ground coupling appears only through L_E, and 5% on L_E moves K by 0.11 to 0.15.

The frequency is set by L_S. With C_in and C_out removed, the off bypass path is a series trap at rf_out at 19.1 GHz (L_S with about 91 fF at switch_source and sw_out: the off fingers' 49 fF, 34 fF of wiring and the gate-source and drain-source straps) and is inductive above it. The least K lies just above the trap, where the path carries 2.26 mS from rf_in to rf_out at 23.2 GHz (0.94 mS without the drain-source wiring). L_S raised and lowered by 5% moves that frequency by -2.2% and +2.2%, as an LC resonance of L_S would, while L_E moves it by 0.4% and L_O and L_B not at all. L_S's own loss is what holds K near 1 there.

Least loss of a series hv switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One finger of M_SW (sg13_hv_nmos, rfmode=1, 5.905 um by 0.45 um, the extracted junction areas) was measured alone at ss_hot, with the corner's model lines of ``signoff sim signoff/bypass_lna.toml sp_bypass --corner ss_hot --samples 0`` at commit 3def47d. With drain and source at 0.6 V and the gate at 2.28 V it gives 3998 ohm um of on-resistance at 10 MHz (4016 ohm um at 11.5 GHz with the gate fed through its share of R_G). Off, with the gate at 0 V through its share of M_CLAMP and R_G, it gives 0.374 fF/um at the drain and at the source and 0.003 fF/um from drain to source at 11.5 GHz. On, the shunt capacitance is 0.436 fF/um at each side.

The bound was computed by nodal analysis of the bypass network at ss_hot from these measured admittances, scaled with the width W of the series switch:

- rf_in with 19.5 fF of wiring and the base clamp branch as measured today (22.4 ohm and 245 fF at 11.5 GHz, measured from 8.5 to 11.5 GHz).
- C_S1 and C_S2 as today (2.69 pF, 55 mohm), with today's 26, 13.9 and 19.6 fF of wiring at switch_drain, switch_source and sw_out.
- The series switch on, with R_G and M_CLAMP scaled with it.
- A 40 um shunt hv NMOS at switch_source, off, AC-coupled to vss by a 2 pF cap_cmim.
- L_S lossless, and rf_out with 13.9 fF of wiring and the collector clamp branch as measured today (5.5 ohm and 346 fF).

For each W, L_S and a lossless capacitance added at each port were chosen for the most S21 at 11.5 GHz, so that the switch's capacitance is absorbed into the low-pass pi. The same network with today's switch, no shunt switch and L_S at a Q of 10 gives -7.10 dB against the extracted deck's -7.14 dB, and a SPICE deck of the kit's devices at 561 um (95 fingers) with the optimum network gives -4.56 dB, as the calculation does.

.. list-table::
   :header-rows: 1

   * - W (um)
     - S21 at 11.5 GHz (dB)
     - L_S (nH)
     - Capacitance added at rf_out (fF)
   * - 130
     - -6.30
     - 0.778
     - 0
   * - 200
     - -5.31
     - 0.709
     - 0
   * - 260
     - -4.96
     - 0.674
     - 0
   * - 400
     - -4.64
     - 0.597
     - 142
   * - 560
     - -4.57
     - 0.528
     - 265
   * - 800
     - -4.66
     - 0.454
     - 428

The bound is -4.57 dB at 11.5 GHz, reached at about 560 um and within 0.1 dB from 400 to 800 um. No capacitance was wanted at rf_in, where the base clamp branch is already more than the pi needs. Tuned for the least S21 over the band instead, it is -4.61 dB at 440 um. Both optimums leave bypass S11 at -6.7 to -6.8 dB at 11.5 GHz and at -3.9 to -4.8 dB at 8.5 GHz, past the -7 dB row. With bypass S11 held at -7 dB or below over the band, the bound is -5.08 dB over the band at 260 to 275 um, with L_S at 0.74 nH and 56 to 76 fF added at rf_out.

The clamps set the bound. With both clamp branches removed it would be -1.97 dB at 400 um, while the shunt switch's off capacitance costs under 0.01 dB and L_S at today's Q of 10 costs 1.2 dB (-5.75 dB at 400 um). The bound leaves gain mode aside. The series switch's off capacitance at the drain grows as 0.374 fF/um (49 fF at 130 um, 210 fF at 560 um) and loads rf_in through C_S1 in gain mode. The drain-source wiring was taken as today's at every width, although it is mostly the device's own Metal1 strips and grows as about 0.051 fF/um (review case Y3), so a wider switch couples the ports in gain mode more than this bound assumes.

Isolated-body switch, switch alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch of the bypass LNA in "A SiGe BiCMOS Bypass Low-Noise Amplifier for X-Band Phased Array RADARs" (section II) sits in an isolated p-well whose body is tied through a large resistor. It was judged on a switch-alone deck only (case U3), with the corner's model lines of ``signoff sim signoff/bypass_lna.toml sp_bypass --corner ss_hot --samples 0`` at commit 3def47d. The deck holds M_SW's 22 extracted fingers, M_CLAMP's 8 fingers, R_G, the bias divider with C_MID and R_BIAS_D and R_BIAS_S as in the schematic, C_S1 and C_S2, and 50 ohm ports. The box is the kit's isolbox of 24.1 um by 12.1 um outside (292 um2, 72.4 um of perimeter), which leaves 2 um around the switch's 18 um by 6 um of active inside the 1.05 um ring. Its isolation junction holds 150 fF at 2.28 V of reverse bias, and the nBuLay 34 fF to the substrate. The body is tied to vss through rhigh of 21.8 kohm (or 100 kohm), and the isolation is biased from vdd through 21.8 kohm of rhigh.

.. list-table::
   :header-rows: 1

   * - Switch
     - Bypass S21 at 11.5 GHz (dB)
     - Off S21 at 11.5 GHz (dB)
     - Off drain, source (fF)
     - Off drain-source (fF)
     - On drain, source (fF)
   * - body on vss (as drawn)
     - -3.00
     - -39.0
     - 50.7, 49.0
     - 0.34
     - 60.2, 58.5
   * - isolbox, body through 21.8 kohm
     - -2.56
     - -29.8
     - 42.2, 41.1
     - 4.43
     - 28.5, 28.1
   * - isolbox, body through 100 kohm
     - -2.55
     - -29.8
     - 42.3, 41.2
     - 4.40
     - 28.8, 28.4
   * - isolbox, isolation also decoupled by 1 pF of cap_cmim
     - -2.73
     - -33.5
     - 45.8, 44.4
     - 2.70
     - 43.7, 42.7

The isolated body halves the on switch's shunt capacitance and gains 0.44 dB of bypass S21 on the switch alone (0.27 dB with the isolation decoupled), but it raises the off drain-source capacitance from 0.3 to 4.4 fF and the off switch's coupling by 9 dB. That adds more than half again to the 7.07 fF of drain-source wiring that set K at ff_wcs_cold, so the isolbox was not put into any schematic.

Crossings of the ranges
-----------------------

The shortest bench of each block runs at the crossings of the specification's ranges that the five corners leave out: sp_gain for the cascode, sp_bypass for the switch, power for the mirror and modes for the drivers. The crossings are the corners of signoff/crossings.toml, which CI runs after the two other configurations (``make crossings`` runs it alone). The table was made before that configuration existed, by ``signoff sim`` of the four benches at the six crossings with lna_core as drawn and extracted, on the retuned drawn core of the drawn-core note below and before the solver options of the power and P1dB decks in the bench-trap note were set. "no value" marks a run that stopped on its time step. The first run of signoff/crossings.toml, with the decks of that time, gave the same S-parameter figures to the last digit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Gain S11 (dB)
     - K
     - Bypass S21 (dB)
     - Bypass S11 (dB)
     - Q1 (mA)
     - Q1 VBC (V)
     - Largest VCE (V)
     - Power-up (us)
   * - ss, -40 C, 2.52 V (ss_cold_high)
     - 12.94
     - -8.94
     - 1.245
     - -5.03
     - -7.35
     - 8.80
     - +0.01
     - 1.38
     - 0.73
   * - ff, 85 C, 2.28 V (ff_hot_low)
     - 11.61
     - -9.36
     - 1.460
     - -5.55
     - -7.18
     - 6.69
     - -0.16
     - 1.22
     - 0.36
   * - ss transistors, bcs passives, -40 C (ss_bcs_cold)
     - 11.59
     - -9.22
     - 1.501
     - -4.68
     - -7.19
     - 7.27
     - +0.13
     - 1.31
     - 0.42
   * - ss transistors, bcs passives, 85 C (ss_bcs_hot)
     - 10.47
     - -8.65
     - 1.619
     - -6.26
     - -6.92
     - 5.42
     - -0.11
     - no value
     - no value
   * - ff transistors, wcs passives, -40 C (ff_wcs_cold)
     - 14.19
     - -10.03
     - 0.879
     - -4.55
     - -7.48
     - 10.30
     - -0.06
     - 1.32
     - 0.72
   * - ff transistors, wcs passives, 85 C (ff_wcs_hot)
     - 13.44
     - -9.40
     - 1.153
     - -5.98
     - -7.35
     - 8.44
     - -0.28
     - 1.44
     - 0.61

The crossings find four misses beyond the open gain row. Each is a row of signoff/crossings.toml for its own crossing (gain_ff_hot_low, gain_ss_bcs_cold, gain_ss_bcs_hot, stability_k_ff_wcs_cold, bypass_loss_ss_bcs_hot and bypass_s11_ss_bcs_hot), listed in ``signoff/pending``, while the same rows over the other crossings gate CI:

- K falls to 0.879 at ff_wcs_cold, where fast transistors at -40 C meet the slow corner's higher R_O and R_F, so the cascode has its most gain and least loading. The drawn core is not unconditionally stable there. A scratch run with R_O cut to 360 ohm raised K only to 0.99 there and pushed gain-mode S11 past -8 dB at the corners, so no mend was found in this pass.
- At ss_bcs_hot the bypass S11 is -6.92 dB against -7 and the bypass S21 -6.26 dB against -6. Q1 runs at 5.42 mA there, because the low R_EB lowers the mirror's emitter drop while the VBE difference of the mirror note stays, and the fast capacitors move both matches up.
- The power run at ss_bcs_cold and the modes run at ss_bcs_hot stopped on their time step. The power run passed once its deck had 1 Gohm shunts and first-order steps, and the table gives that run's Q1 VBC. The modes run at ss_bcs_hot stopped 0.24 us after the change to gain mode, at the release of the mirror. The modes note under the bench traps gives the cause and the fix, and the crossing's modes rows are entries of their own (startup_gain_ss_bcs_hot and the like). With the cut modes deck, the clean-clone CI run of b50f28e gives power-up in 0.36 us and a largest VCE of 1.22 V at ss_bcs_hot.

Power rises to 27.0 mW at ff_wcs_cold, where Q1 runs at 10.3 mA. The specification holds power at the typical corner only, so this is no miss, but you should allow for it in the supply budget.

Reverse VBE of Q1 above the bypass P1dB
---------------------------------------

The bypass P1dB bench of the first cut ran to +23 dBm to reach the 1 dB point. Its log gives the largest reverse base-emitter voltage of the off Q1 at each level (``signoff run`` of ``make check`` on the first cut, schematic): 0.13 V at +6 dBm at tt and 0.19 V at ss_hot, but 1.03 V at +17 dBm at ss_hot, 1.87 V at +21 dBm at tt and 1.18 V at +23 dBm at ff_cold, past the 1.0 V BVEBO of the review's case R2. The base clamp's on-resistance (23 ohm at ss_hot) leaves part of the rf_in swing on the base through C_in, and that swing grows once the switch compresses. The printed figure q1_vbe_reverse_v was first kept over the levels up to +6 dBm, the largest signal the specification names for bypass, but there it read the same at -10 and +6 dBm, a floor that could not fail. It is now the largest reverse VBE at the +15 dBm level after the first nanosecond of that level's transient, and the project's row q1_vbe_reverse holds it to 1.0 V at every corner. Not fixed: the datasheet must give an absolute maximum input in bypass of +15 dBm, and that item is on the pending list with the datasheet. With the retuned matches of the gain note, ``make check`` gives 0.64 V at +15 dBm, 0.91 V at +17 dBm and 1.87 V at +19 dBm at ss_hot, so the limit stands. The levels now stop at +17 dBm, where the clean-clone CI run of b50f28e gives 0.64 V at +15 dBm and 1.22 V at +17 dBm at ss_hot.

Q1 collector on a change to gain mode
-------------------------------------

The modes bench gave a VCE of 1.71 V on Q1 at tt about 0.4 us after each change to gain mode. The Q2 base follows vcc_lna at once, but the mirror is released only after the header is up, so Q1 carries no current and Q2 leaves its emitter (the Q1 collector) a few hundred mV below its base. A 10 kohm rhigh bleed (R_BLEED, about 0.1 mA in gain mode) from the Q1 collector to vss holds that node a full VBE below the Q2 base.

Q2 during the header ramp
-------------------------

With the bleed in place, Q2 reached 1.68 V while vcc_lna rose. The 5 pF base capacitor to vss made the Q2 base lag vcc_lna by about 0.6 V through the 20 kohm divider. The capacitor now goes from the Q2 base to vcc_lna (C_B2, 5 pF), with 1 pF (C_B2B) to vss, in the ratio of the resistors. The base then follows vcc_lna without lag, and vcc_lna is itself decoupled by 20 pF, so the base stays at AC ground. The largest VCE in ``signoff run`` is 1.42 V, at ff_hot.

Bypass input rating beside the switch
-------------------------------------

The datasheet gave the +15 dBm bypass rating as set by the off Q1's reverse VBE, because p1db_bypass prints that figure at each level and nothing of the switch. The switch is stressed at lower levels. Its source and drain sit at 0.6 V, so a swing of more than 0.6 V forward-biases their junctions and the off legs' drains to vss at the troughs, and its bootstrapped gate rises above vdd by the swing, past the kit's 3.0 V limit for sg13_hv devices (VGB_MAX and VDS_MAX in the model card). A review's runs of the whole circuit, extracted, showed both from +6 to +15 dBm (doc/design_review.rst, case z1), and the project's own run at +16 dBm in "Behavioural model" below shows them too, with the junctions rectifying and the gate at 3.4 V. No rating was changed. The datasheet and README now say that +15 dBm covers the off Q1 alone, and where the switch and the legs are stressed below it.

Change to bypass
----------------

The figure "change to bypass, settled" (1.6 ns at tt) is the time for the cascode current to fall below 1% of its gain-mode value, and the modes bench watches nothing else on that edge. gain_en_b closes the collector clamp M_CC within a few ns, while the header's gate rises through R_HEADER's 120 kohm, so until the header is off vdd drives the header, L_O and M_CC in series. A review's runs of the whole circuit, extracted (doc/design_review.rst, case z1), showed that surge and a bypass loss above its settled value for a few hundred ns. The function bench reads bypass 3 us after the change, so it does not see them either. The pin is static and the rows hold for a settled mode, so the circuit was not changed. The README and datasheet now name the figure as the cascode current and tell you to size the decoupling on vdd for the surge.

Drawn core
----------

layout/lna_core.tcl draws lna_core in Magic from device cells that layout/devices.py builds with KLayout: the kit's npn13G2 cell from sg13g2_pr.gds and the SG13_dev PCells for the hv NMOS, MIM and resistors, read in after ``gds readonly true``. The Q1 row holds the eight Q1 units with the four QB units in the middle and a dummy at each end, and the Q2 row lies above it. The switch (C_S1, M_SW, C_S2) forms the top row, rf_in enters on the left edge on TopMetal1 and rf_out leaves on the right edge on TopMetal2. The twelve large capacitors sit in 66 um slots around the rows.

The first cut matched LVS and passed DRC, but its extracted gain at tt on the core bench was 10.27 dB against 12.77 dB on the schematic. Deleting groups of capacitors from the extracted deck traced the loss to the switch nodes (the bottom plates of the 5 pF DC blocks and the drain-source coupling of M_SW's fingers, about 1.6 dB), coll (1.2 dB, mostly inside M_CC), base (1.0 dB) and emit, e1 and gain_en_b (0.3 to 0.4 dB each). The second cut narrowed the via and Metal2 straps on every MOS to the top 1 um of each finger, which cut M_SW's drain-source coupling from 8.4 to 7.1 fF and raised K at tt from 1.28 to 1.34, shortened the fb_mid run from 137 to 54 um, moved bias_mid out from under C_S1 and turned C_E so that its bottom plates sit on e1, which costs less gain than on emit. The remaining capacitance of coll and base lies mostly inside M_CC and M_CB.

The first extraction of the second cut, with the schematic's values, lost about 1 dB of least gain, and S11 in bypass rose to -6.4 dB against -7, since the layout adds about 80 fF at each port (the switch nodes through the DC blocks, rf_in, sw_out and rf_out). The matches were retuned on the extracted netlist, with the same search as the gain note run on the decks of ``signoff sim`` with the drawn core: the DC blocks C_S1 and C_S2 fell from 5 pF to 2.4 pF (40.3 um square), which removes half their bottom-plate load, and L_S rose from 0.56 to 0.765 nH, L_B went to 1.134 nH, L_E to 0.22 nH, L_O to 0.637 nH, R_O to 550 ohm and R_F to 2.1 kohm, with C_in 12.18 um and C_out 14.4 um square. Every gain-mode S11 and bypass S11 row is then met on the extracted core, with K of at least 1.11, but the least gain is 11.67 dB (ff_hot) and 11.71 dB (ss_hot). The gain's third attempt therefore meets the row on the schematic (12.52 dB) and misses it on the drawn core, and the row stays in ``signoff/pending`` with that record. The band's two edges and the two bypass rows cannot all be held by the lumped matches once the layout's port capacitance is added. A matching network with a second element at each port, or a smaller M_CC and M_CB (their own drain capacitance loads coll and base), are the candidates.

Traps met while drawing:

- Tcl's ``expr {104 / 16}`` divides integers, so the gate strap of M_CB and M_SW landed on the diffusion and LVS showed base shorted to gain_en_b and vss. Finger widths are computed with ``double()``.
- The hv NMOS PCell leaves its gate fingers and source and drain strips apart. The script draws a contacted poly strap, which must reach 0.1 um past its contacts (Cnt.d), and the drain and source bars.
- TopMetal1 must reach 0.42 um past TopVia1, where Magic's via gives 0.1 um, and a narrower wire joining a wider pad leaves notches (TM1.b). Via stacks grow TopMetal1 by 0.4 um, and joining wires take the pad's full width.
- LU.b asks for a substrate tie within 20 um of every device. The middle of M_SW and M_CC were too far, and tie strips were added beside them.
- The npn13G2 cell's substrate ring has no contacts. They are painted on the ring in the top cell (see the GDS write reports below).
- Magic moves a label drawn on a via to the via layer, so every port label sits on plain metal.

GDS write reports
~~~~~~~~~~~~~~~~~

When ``make layout`` writes lna_core's GDS, Magic prints "46 problems occurred. See feedback entries." Every one of the 46 feedback entries reads "CIF error in cell lna_core, layer PSD: parent and child disagree on CIF". The kit's npn13G2 cell is read in as a read-only cell, and its substrate ring carries pSD but no contacts. layout/lna_core.tcl therefore paints a psc contact strip on the ring at each side of every unit in the top cell (``npn_unit``). The pSD that Magic generates over each strip overlaps the ring's own pSD inside the npn cell, and Magic reports each overlap as a disagreement between parent and child. The 23 npn13G2 units with two strips each give the 46 reports.

The reports are harmless, because pSD covers each contact whether it comes from the top cell or from the npn cell. ``signoff run signoff/lna_core.toml --only drc`` on the GDS from ``make layout`` passes with no violation in the kit's DRC deck. The written GDS was also read with KLayout's Python module: every one of the 46 top-cell Activ pieces beside the 23 units lies inside pSD, and the top cell's pSD overlaps the npn cell's pSD in exactly 46 places. If the count printed by ``make layout`` changes, the new reports are not these and must be read (Magic's ``feedback why`` gives their text).

Behavioural model
-----------------

model/bypass_lna.va holds the cascode, the switch and the mirror's output as small-signal elements between nets named as in the schematics, with the coils, capacitors and resistors at their own values. model/fit.py takes the whole circuit's operating point at the corner and then simulates the kit's devices alone at that point: one npn13G2 unit at Q1's and at Q2's bias (common-emitter Y from 1 to 20 GHz and a six-level drive at 10 GHz), the units off at the bypass bias, M_SW and the three clamps at both biases (Y at 10 GHz), M_SW's channel at two gate voltages and its junctions at two forward biases, and each capacitor and resistor of the schematic alone. It never sees the whole circuit's S-parameters. The model bench compares the two at 10 GHz. In the clean-clone CI run of commit aecf0e1 (drawn core extracted) the model's |S21| agreed with the transistors within 0.26 dB in gain mode (ff_cold) and 0.21 dB in bypass (ss_hot).

The first fit of the HBT unit let gm float with the other elements. It matched the unit's Y within 0.3% with gm at 246 mS and re at 60 ohm for a unit at 0.97 mA, because gm and re trade against each other in Y alone. The fit now takes gm as IC/VT from the unit's own collector current and fits the rest. The kit's unit then shows 37 ohm of emitter resistance, which is why the low-frequency transconductance of a unit is only 15.6 mS.

The off switch's three-terminal Y at 10 GHz, split into elements between terminal pairs, gives a negative conductance from drain to source and a negative capacitance from gate to ground, because the device's distributed gate sits in series with its capacitances. Taken as plain conductances they also conducted at DC and pulled the switch's nets off their bias, and the model's bypass S21 fell to -17.9 dB against -4.8 dB on the transistors at tt. The conductances of capacitive pairs were then held off DC, the positive ones as series R and C. The model's gain-mode two-tone run at tt then gave third-order products with a slope of 3.9 and an IIP3 of -13.7 dBm (+2.0 dBm on the transistors), and with every nonlinear element taken out the products still rose with a slope of 1. The off switch's negative drain-source conductance was then beside series R and C elements whose loss falls as the square of frequency, so the switch was no longer passive off 10 GHz, and the model held a slowly settling response that leaked into every frequency of the run. Dropping the negative conductance cost 0.68 dB of gain at 10 GHz. The off switch now keeps every pair in parallel form, C with its conductance behind a 100 pF DC block, so its real part is the device's at 10 GHz at every frequency above the block's corner and the switch stays passive. Its two-tone run then gave slopes of 3.02 and an IIP3 of +1.57 dBm at tt. In bypass the gate pairs stay series R and C, because the gate then follows the signal.

The pair form is exact at 10 GHz only. The model's reverse isolation in gain mode at 1 GHz is -28 dB against -48 dB on the transistors, and its gain at 11.5 GHz is about 1 dB low (12.15 against 13.17 dB at tt, from the model bench's S-parameter files of a run by hand at tt). A small-signal hv NMOS with a physical topology was tried in place of the pair form (gate resistance to an intrinsic gate, gate capacitances to drain, source, a bulk node and a lossy branch to the substrate tie, the junctions behind their own resistances and the channel with a series inductance), fitted to the device's Y from 1 to 20 GHz with the band weighted. It held the device's Y within 0.2% in bypass and within 2% from 8 to 12 GHz in gain mode, and a compiled copy of its network gave the same Y as the fit, but the whole model then missed the transistors at 10 GHz by up to 0.67 dB in gain mode and 1.10 dB in bypass (ff_cold), against 0.26 and 0.21 dB with the pair form, and the cause was not found. The pair form stays, and doc/records.rst gives how far the model's response departs from the transistors' outside 10 GHz.

The model's bypass P1dB is the figure that the model reproduces least well. Against the transistors' +13.6 dBm at tt on the drawn core:

#. With a linear on-resistance and the switch's junctions as the only limit, the model had compressed by only 0.54 dB at +23 dBm. A run of the transistors at +16 dBm with the switch's nets probed showed why: the drain's mean rises from 0.60 to 1.00 V as the junctions rectify, its peaks reach 3.0 V while the gate peaks at 3.4 V, and the channel pinches off at the drain end.
#. The channel is now a triode law, i = k((vg - vth - vs)^2 - (vg - vth - vd)^2), with k and vth fitted from the device's conductance at two gate voltages (22.5 mA/V2 and 0.68 V at tt), and the gate is fed through R_G from the mode so that it sits at vdd in bypass. The P1dB stayed at +22.1 dBm, because the gate's losses sat behind 100 pF blocks that pumped the gate's mean up with the drain's.
#. With the gate's losses as series R and C, the model's bypass P1dB is +15.7 dBm at tt. At +16 dBm the model's drain mean (0.96 V) and peak (2.82 V) are close to the transistors', but its gate follows the source with 1.14 V of swing against 0.98 V. The model's gate capacitances are linear, while the device's gate-drain capacitance falls as the drain end pinches off, so the model keeps more overdrive at the peaks. The remaining 2 dB is recorded in doc/records.rst, and the bypass P1dB row is judged on the transistors only.

The gain-mode compression comes from a tanh transconductance, i = I_lim tanh(gm v / I_lim), whose I_lim is fitted to the unit's fundamental collector current at six drive levels with its mean emitter current held. This is an assumption: it takes the mirror to hold Q1's mean current under drive.

OpenVAF compiles ``c * ddt(V(a, b))`` and ngspice then sees no current through it, so a test series RC passed nothing. Every capacitance in the model is written ``ddt(c * V(a, b))``, as the capacitor macro notes.

The model bench failed at ff_cold at first, because the bypass levels stopped at +23 dBm and the model's 1 dB point lay above it. The levels now run to +27 dBm in bypass and +10 dBm in gain mode, which the model runs in seconds.

Fourth attempt on gain, bypass loss and K
-----------------------------------------

The fourth attempt started from the budgets above and changed the bias first, since every other figure moves with Q1's current. With the mirror of the note "Mirror that mirrors" and nothing else changed, the clean-clone CI run of 3b3a92c (lna_core extracted) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (3def47d)
     - After (3b3a92c)
   * - gain, ss_hot
     - 11.71 dB
     - 11.95 dB
   * - gain, ff_hot
     - 11.67 dB
     - 11.74 dB
   * - gain, ss_bcs_hot
     - 10.47 dB
     - 10.89 dB
   * - gain, ss_bcs_cold
     - 11.59 dB
     - 11.63 dB
   * - gain, ff_hot_low
     - 11.61 dB
     - 11.76 dB
   * - core_gain, ff_hot
     - 11.60 dB
     - 11.64 dB
   * - K, ff_wcs_cold
     - 0.879
     - 0.984
   * - K, ff_cold
     - 1.110
     - 1.222
   * - bypass S21, ss_hot
     - -7.14 dB
     - -7.14 dB

The bypass figures do not move, since the cascode is off in bypass.

The structural candidates were then searched on scratch decks: the extracted netlist of 3def47d, with M_SW, a shunt hv NMOS at switch_source (AC-coupled through a cap_cmim and biased from the switch's bias_mid) and the clamps edited in the netlist, reduced to n-port models of the core at each corner so that the passives and coils could be searched in milliseconds an evaluation, with Q1's current held near 7.7 mA by the bench's reference. Switches of 160 to 260 um in 14 to 20 fingers, shunts of 20 to 60 um, and base and collector clamps of other widths were searched together with C_S1, C_S2, C_in, C_out, C_F, R_F, R_O and the four coils against every row's limit at the five corners and six crossings. The best set found, a 160 um switch in 14 fingers with M_CB cut to 60 um and retuned passives, met every limit of that reduced model, but by 0.07 dB or less at ss_hot, inside the spread between a reduced model and the whole extracted circuit. The search with the shunt (a 260 um switch with a 20, 40 or 60 um shunt, the shunt at switch_source or at switch_drain) did not reach the gain and bypass targets together: its best sets still missed the targets of the fourth attempt (gain 12.3 dB at every corner, bypass S21 -5.7 dB, bypass S11 -7.3 dB) by 0.9 to 1.4 dB at ss_hot, because the shunt's on-resistance loads rf_out through C_S2 and L_S in gain mode (case V2). No candidate was drawn or simulated as a whole circuit in this pass, so the switch, the clamps and the matches are as before, and gain, core_gain, bypass_loss, function_bypass and the crossing rows stay in ``signoff/pending`` with the figures above.

The isolated-body switch was judged on its switch-alone deck only (see "Budgets on the drawn core"). It gains 0.44 dB of bypass S21 at ss_hot but adds about 4 fF of drain-source capacitance through the body, over half again the 7 fF that sets K, so it was not put into the schematic.

Fifth attempt: a 160 um switch on the drawn core
------------------------------------------------

The fifth attempt drew the structure that the fourth attempt's search had pointed to, after one more check that the search had left out: the swing on Q1's base in bypass, which sets the row q1_vbe_reverse. The n-port scratch models were built again from the extracted core of a97a05e (mirror in place, iref of 0.25 mA from the bench's reference), and the unchanged design closed by the models agreed with whole ``signoff sim`` decks of the same netlist within 0.01 dB in gain, S11 and bypass S21 and within 0.002 in K at all five corners and six crossings. The base's swing at 10 GHz per unit incident wave was compared with the largest reverse VBE at +15 dBm at ss_hot from two p1db_bypass runs: 0.300 with 0.62 V (the drawn core of a97a05e, its clean-clone CI run) and 0.403 with 1.04 V (the fourth attempt's best set, with M_CB at 60 um; a scratch run of the earlier search on the edited extracted netlist of 3def47d, read from its logs and not run again). That set therefore breaks the 1.0 V row and was not drawn: a 60 um clamp leaves too much of rf_in's swing on the base through C_in. With M_CB at 80 um in 8 fingers and the swing held to 0.37, the search of C_S1, C_S2, C_in, C_out, C_F, R_F, R_O and the four coils against the specification's limits gave a least margin of 0.017 dB (bypass S21 at ss_hot) in the reduced model.

Drawn: M_SW of 160 um in 14 fingers of 11.4 um (from 130 um in 22), M_CB of 80 um in 8 fingers of 10 um (from 104 um in 16), C_S1 44.94 um (3.0 pF) and C_S2 42.9 um (2.8 pF) square, C_in 11.33 um (195 fF), C_out 13.07 um (258 fF), C_F 7 um (75 fF), R_F 3.9 kohm and R_O 3.9 kohm, each one 0.5 um rppd stripe so that it fits where the old one stood. The coils were then tuned again on an n-port of the drawn, extracted core with only the four coils outside it, for the largest least margin to the specification's limits: L_B 1.263 nH, L_E 0.245 nH, L_O 0.684 nH and L_S 0.703 nH. Figures from the clean-clone CI run of 9ee8a2b (lna_core extracted), which gave the same values as the ``signoff sim`` runs of the working tree during the attempt, against the clean-clone CI run of a97a05e:

.. list-table::
   :header-rows: 1

   * - Figure
     - a97a05e
     - Fifth attempt
   * - gain, ss_hot
     - 11.95 dB
     - 12.18 dB
   * - gain, ff_hot
     - 11.74 dB
     - 13.01 dB
   * - gain, ss_bcs_hot
     - 10.89 dB
     - 12.25 dB
   * - gain, ff_wcs_cold
     - 13.99 dB
     - 14.46 dB
   * - gain S11, worst corner
     - -8.37 dB (ff_cold)
     - -8.18 dB (ss_hot)
   * - K, ff_wcs_cold
     - 0.984
     - 1.048
   * - K, least corner
     - 1.222 (ff_cold)
     - 1.223 (ff_cold)
   * - noise figure, ss_hot
     - 3.14 dB
     - 3.07 dB
   * - bypass S21, ss_hot
     - -7.14 dB
     - -5.99 dB
   * - bypass S21, ss_bcs_hot
     - -6.26 dB
     - -5.37 dB
   * - bypass S11, worst corner
     - -7.07 dB (ss_hot)
     - -7.20 dB (ss_cold)
   * - bypass S11, ss_bcs_hot
     - -6.92 dB
     - -7.06 dB
   * - Q1 reverse VBE at +15 dBm, ss_hot
     - 0.62 V
     - 0.71 V

Every row of the specification is met on the drawn core with these values, at the five corners, in the 20 mismatch samples (K 1.262 at least) and at the six crossings, and the ten rows of ``signoff/pending`` were taken off it; the CI run of 9ee8a2b ends in SIGNOFF PASS on all three configurations. Q1's reverse VBE at +17 dBm, above the rating, is 1.50 V at ss_hot (1.22 V before). The bypass 1 dB points now lie from +13.11 dBm (ss_cold) to +15.92 dBm (ff_cold), so the +17 dBm level passes the highest by 1.1 dB, and the gain-mode points from -11.58 dBm (ff_cold) to -10.69 dBm (ss_hot), bracketed by -13 to -7 dBm as before; the levels were not moved. The margins are thin: bypass_loss by 0.013 dB at ss_hot (-5.987 dB), gain_s11 by 0.18 dB. The targets set for this attempt beyond the specification are not all met: gain is 12.18 dB at ss_hot against 12.3, K is 1.048 at ff_wcs_cold against 1.05, and bypass S11 is -7.20 dB at ss_cold against -7.3. The coil search aimed at those targets instead ended at best 0.075 dB short of them (bypass S11 at ss_cold), with the least gain 0.06 dB short at ss_hot and bypass S21 0.01 dB inside its limit, so with this core the targets trade against one another and the specification's limits were chosen. The targets are the project's own rows gain_target (12.3 dB), stability_k_target and stability_k_target_mismatch (1.10) and bypass_s11_target (-7.3 dB) in signoff/bypass_lna.toml, and stability_k_target (1.05) in signoff/crossings.toml with its ff_wcs_cold entry apart; gain_target, bypass_s11_target and the ff_wcs_cold entry are listed in ``signoff/pending`` with these figures. A narrower base clamp buys gain and costs bypass loss: in the reduced model, M_CB at 72 um raised the least gain by 0.14 dB and lowered bypass S21 at ss_hot by 0.05 dB, since the clamp's on-resistance in series with C_in is a shunt loss at rf_in in bypass.

Layout: the switch's ring rose from y 256 to 260 and R_G, M_CLAMP and the gate street moved above the longer fingers; M_CB is placed so that its fingers end at y 145.5 whatever their length, where its upper bar meets the base bar; C_F, R_O and the rf_out run moved with the new sizes. The first extraction with the reduced model's coils (L_B 1.248, L_E 0.244, L_O 0.677 and L_S 0.704 nH) missed gain_s11 at ff_cold (-7.95 dB against -8), since the drawn resistors and the moved C_F and M_CB differ from the reduced model's estimates by about 0.1 to 0.2 dB; the coil retune on the drawn core's n-port fixed it (-8.23 dB there, CI run of 9ee8a2b). The first build after the resize failed LVS: C_out's smaller bottom plate no longer reached the rf_out run on Metal5, which left rf_out without the plate; the run now starts at x 248. The resized layout also broke the planted fault switch_clamp_enable_swapped, whose layout hunk pointed at the old gate street; it was written again for the new street, in the schematic and the layout, and is caught (bypass S11 -1.27 dB at tt). The reduced models also showed that an odd finger count leaves the last odd strip off the upper bar of ``mos_wiring``, floating (a 70 um clamp in 7 fingers), so the script's devices keep even counts. DRC is clean and LVS matches with 19 ports.

The RF fingers that ngspice simulates with the non-quasi-static model are now 58: M_SW 14, M_CLAMP 8, M_CC 20, M_CB 8 and M_PD 8, against 74 before.

Third attempt aimed at the targets
----------------------------------

The third attempt aimed at the three target rows that the fifth attempt left in ``signoff/pending`` (gain_target, bypass_s11_target and the K target at ff_wcs_cold). It searched every lever together on n-port models of the drawn, extracted core, and it changed nothing in the design.

The models were built from the extracted netlist of lna_core at commit 7522068, as written by ``signoff sim`` of sp_gain and sp_bypass at the five corners and the six crossings. In a scratch copy, C_in, C_out, C_F, R_F, R_O, C_S1 and C_S2 were cut out, and the core's Z matrix was taken at eleven nodes (rf_in, rf_out, base, coll, xcascode_fb_mid, vcc_lna, switch_drain, switch_source, sw_out, vb and emit) from eleven AC sweeps, each driving one node with a current source, on the frequency points of the two benches. The Z matrix is taken this way because ngspice-45's ``.sp`` never finishes with ten or more ports. The coils and the cut resistors keep their DC paths through 1 kH inductors in series with their own resistance. These ideal elements are part of the scratch analysis only and never of a bench of the product. The kit's cap_cmim and rppd were simulated alone at each corner. A resized MIM capacitor adds or removes Metal5 bottom-plate capacitance at its second pin (7.1 aF/um2 and 27.5 aF/um from Magic's extraction rules, with the plate 0.6 um beyond the MIM). The coils are series L and R with Q = 10 at 10 GHz, as in spice/coil.spice. numpy closes the models with the levers and reduces them to the two ports, which takes about 25 ms for the 22 pairs of corner and mode.

Closed with today's values, the models agree with the figures that ``signoff sim`` printed for the same netlist at all eleven corners and crossings:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
   * - gain, least in band
     - 0.0001 dB
   * - gain-mode S11, greatest in band
     - under 0.0001 dB
   * - K, least from 1 to 30 GHz
     - under 0.0001
   * - delta, greatest
     - under 0.0001
   * - bypass S21, least in band
     - 0.0002 dB
   * - bypass S11, greatest in band
     - 0.0001 dB

For a changed set the models were checked against whole scratch decks of the extracted netlist with the passives resized in place, the bottom-plate estimates added and the coils changed. They agree within 0.001 dB and 0.0003 in K for the set of all passives below. What the models cannot give is how the layout itself changes when a part is resized or moved. In the fifth attempt the drawn resistors and the moved C_F differed from such estimates by 0.1 to 0.2 dB.

Device grid
~~~~~~~~~~~

The device levers were simulated again as new n-port models on this grid:

.. list-table::
   :header-rows: 1

   * - Lever
     - Values
     - Edit in the scratch netlist
   * - M_SW
     - 140, 160 and 180 um in 14 fingers
     - finger width and junction areas scaled, with the device's own drain-source coupling of 0.051 fF per um of width added or removed between switch_drain and switch_source
   * - M_CB
     - 80 and 96 um in 8 fingers
     - finger width and junction areas scaled (80 um is the least that holds q1_vbe_reverse)
   * - M_CC
     - 320 and 400 um in 20 fingers
     - finger width and junction areas scaled
   * - Q1's current
     - +0, +4.5, +8.45 and +9.0% (7.60 to 8.28 mA at tt)
     - the bench's reference raised by 0, 4, 7.5 and 8%

+8.45% is the most that the worst mismatch sample leaves under power_mismatch (1.65 mW), so the +9.0% points break that row by about 0.04 mW and were kept only to show the trend. The 36 points of the full grid and the +8.45% point at today's switch and clamps took 539 n-port runs, each of eleven AC sweeps. Bypass was run once for each switch and clamp, since the cascode is off in bypass. The wiring capacitance that a resized device brings with it in the layout was not scaled.

Search
~~~~~~

At each device point the search varied C_in, C_out, C_F, C_S1 and C_S2 (side of the square, C_F from its drawn 7 um up to 12 um), R_F and R_O (length of a 0.5 um rppd stripe, 2 to 14 um) and the four coils. Every set was judged at every corner and crossing against gain of 12 dB, gain-mode S11 of -8 dB, bypass S21 of -6 dB, bypass S11 of -7 dB, K of 1 and delta of 1 (each with 0.01 dB or 0.002 to spare), K of 1.10 at the five corners (stability_k_target) and the base's swing in bypass. The swing at 10 GHz per unit incident wave was held to 0.36. It is 0.327 today at ss_hot, where q1_vbe_reverse is 0.71 V, and the line through the fifth attempt's two points reaches 1.0 V at 0.393. K over the mismatch samples was judged from the margin of K at the corners (1.20 or more in every set below, against 1.10). The noise figure was left to the decks of the chosen set.

The search ran differential evolution (scipy, seed 1, a population of 66, 12 or 25 generations) and a Nelder-Mead polish, once for each target alone and once for the three together, where the score is the least of the gain margin, the bypass S11 margin and ten times the K margin. SLSQP then started from the best joint set of every point, with each limit and each target margin as a constraint. Two more starts (seed 2, and the best set of a neighbouring point) checked the joint search at today's devices, where differential evolution alone ended between 0.022 and 0.045 dB short and SLSQP reached the same set from two starts. All told, about 245,000 sets were evaluated.

Results
~~~~~~~

Figures are from the n-port models of the extracted core of 7522068, for today's switch and clamps unless a row names another device point. The gain is the least over the five corners, bypass S11 the greatest over the five corners, and K is at ff_wcs_cold, which is the least crossing in every row.

.. list-table::
   :header-rows: 1

   * - Set
     - Changed values
     - Gain
     - Bypass S11
     - K
     - Limits within 0.015 dB
     - Gain S22
   * - Today
     - none
     - 12.178 dB (ss_hot)
     - -7.198 dB (ss_cold)
     - 1.048
     - bypass S21 (0.013 dB)
     - -3.48 dB
   * - Gain alone, coils
     - L_B 1.243, L_E 0.236, L_O 0.667, L_S 0.671 nH
     - 12.701 dB
     - -7.017 dB
     - 1.081
     - gain at ss_bcs_hot, gain S11, bypass S21, bypass S11
     - -3.29 dB
   * - Gain alone, every passive
     - C_F 8.41 um, C_S2 40.23 um, R_O 11.41 um and others
     - 12.716 dB
     - -7.020 dB
     - 1.103
     - gain S11, bypass S21, bypass S11
     - -3.28 dB
   * - Bypass S11 alone, coils
     - L_B 1.279, L_E 0.248, L_S 0.719 nH
     - 12.010 dB
     - -7.280 dB
     - 1.014
     - gain, gain S11, bypass S21
     - -3.44 dB
   * - Bypass S11 alone, every passive
     - R_F 9.81 um, R_O 11.64 um, L_S 0.735 nH and others
     - 12.027 dB
     - -7.386 dB
     - 1.003
     - gain at ss_bcs_hot, bypass S21, K (1.003)
     - -3.21 dB
   * - K alone, coils
     - L_B 1.260, L_E 0.255, L_S 0.684 nH
     - 12.010 dB
     - -7.093 dB
     - 1.246
     - gain, gain S11
     - -3.47 dB
   * - Three together, coils
     - L_B 1.260, L_E 0.247, L_O 0.676, L_S 0.709 nH
     - 12.227 dB
     - -7.227 dB
     - 1.043
     - gain at ss_bcs_hot, bypass S21
     - -3.34 dB
   * - Gain and K, coils, bypass S11 held close
     - L_B 1.255, L_E 0.244, L_O 0.675, L_S 0.700 nH
     - 12.330 dB
     - -7.180 dB
     - 1.053
     - bypass S21
     - -3.34 dB
   * - Three together, every passive
     - C_in 11.24, C_out 13.24, C_S1 46.35, C_S2 42.67 um, R_F 7.99, R_O 14.0 um, L_E 0.249, L_O 0.664, L_S 0.707 nH
     - 12.319 dB
     - -7.319 dB
     - 1.052
     - gain at ss_bcs_hot, gain S11, bypass S21
     - -3.30 dB
   * - The same with Q1 at +4.5%
     - as above, retuned
     - 12.333 dB
     - -7.333 dB
     - 1.053
     - gain at ss_bcs_hot, gain S11, bypass S21
     - -3.27 dB
   * - The same with Q1 at +8.45%
     - as above, retuned
     - 12.344 dB
     - -7.344 dB
     - 1.054
     - gain at ss_bcs_hot, gain S11, bypass S21
     - -3.24 dB
   * - M_CC of 320 um, every passive
     - C_in 11.18, C_out 12.93, C_S2 44.25 um, R_F 7.22, R_O 14.0 um, L_B 1.287, L_E 0.259, L_O 0.719, L_S 0.711 nH
     - 12.344 dB
     - -7.344 dB
     - 1.054
     - gain at ss_bcs_hot, gain S11, bypass S21
     - -3.27 dB
   * - The same with Q1 at +4.5%
     - as above, retuned
     - 12.356 dB
     - -7.356 dB
     - 1.056
     - gain at ss_bcs_hot, gain S11, bypass S21
     - -3.25 dB

Each target can be met alone, the gain and K targets even with the coils alone, but every such set pays for it with the other targets and with the margins to the specification's limits. The gain rises at ss_hot only as the band is pulled up, which costs gain at ss_bcs_hot (12.25 dB today) and gain-mode S11 at ss_hot and ff_cold. With the coils alone the three targets miss together by 0.073 dB and 0.007 of K, the same trade that the fifth attempt's coil search found. The gain and K targets can be met together by the coils alone if bypass S11 gives up 0.018 dB at ss_cold (to -7.180 dB), with the gain at ss_bcs_hot falling to 12.016 dB. ``signoff sim`` of sp_gain and sp_bypass on the working tree of 309921d with those four coils in spice/coil.spice, at every corner and crossing, gave 12.330 dB at ss_hot, K of 1.0521 at ff_wcs_cold, bypass S11 of -7.180 dB at ss_cold, bypass S21 of -5.989 dB at ss_hot and gain of 12.018 dB at ss_bcs_hot. The coils were then put back, because that set still misses bypass_s11_target. K is 0.001 under the model's figure there, because the models' DC paths keep today's coil resistance, so a changed L_E moves Q1's bias a little.

The three targets are met together only when the drawn passives change as well: by 0.019 dB and 0.002 of K with today's devices, by 0.033 and 0.044 dB with Q1's current raised by 4.5 and 8.45%, and by 0.044 and 0.056 dB with M_CC cut to 320 um at today's current and at +4.5%. In every such set the gain at ss_bcs_hot, gain-mode S11 and bypass S21 sit at the 0.01 dB kept to spare, and R_O ran to the top of its range (14 um, about 7.3 kohm), so a lighter load on coll is what the search asks for. With R_F and R_O allowed up to 40 um, R_O went to 40 um (about 21 kohm, close to leaving it out) and the margins rose to 0.030 dB and 0.003 of K with today's devices, and to 0.071 dB and 0.007 with M_CC of 320 um and Q1 at +4.5%. The same R_O with only the coils retuned still misses by 0.049 dB. The noise figure of the set for today's devices, from scratch copies of the noise deck, is 2.47 dB at tt and 3.08 dB at ss_hot (2.46 and 3.07 dB today), and its base swing is 0.323 at ss_hot. These margins are far above the models' agreement but well inside the 0.1 to 0.2 dB by which a redraw moved the figures in the fifth attempt, and every such set needs C_in, C_out, C_S1 or C_S2, R_F and R_O drawn again. None was drawn.

With today's passives M_CC of 320 um takes K at ff_wcs_cold to 0.92 and bypass S21 to -6.09 dB, so it pays only with the passives retuned. A 140 um switch loses 0.28 dB of bypass S21 at ss_hot (-6.26 dB with today's passives), and with the passives retuned it meets the three targets by 0.010 and 0.016 dB at Q1 +4.5 and +9.0% and misses them by 0.005 dB at today's current. A 180 um switch (K of 0.92 at ff_wcs_cold with today's passives) misses the targets by 0.17 to 0.25 dB with every limit held. An M_CB of 96 um (0.24 dB less gain at ss_hot and 0.56 dB worse gain-mode S11 with today's passives) holds the limits only with the gain 0.29 dB short of its target. With today's passives, Q1's current raised by 4.5% adds 0.040 dB to the least gain and takes 0.005 from K at ff_wcs_cold (0.071 dB and 0.010 at +8.45%), as case Y4 of the plan's review found. With the passives retuned it adds 0.012 to 0.025 dB to the margin of the three targets.

Sensitivity and the attenuated range's legs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

25 fF added from one node to vss at ss_hot, with today's values (n-port models of the extracted core of 7522068):

.. list-table::
   :header-rows: 1

   * - Node
     - Least gain
     - Change
     - Gain-mode S11
     - Change
   * - none
     - 12.178 dB
     -
     - -8.180 dB
     -
   * - base
     - 11.387 dB
     - -0.791 dB
     - -5.938 dB
     - +2.242 dB
   * - coll
     - 11.376 dB
     - -0.802 dB
     - -8.292 dB
     - -0.112 dB
   * - switch_source
     - 11.371 dB
     - -0.807 dB
     - -8.923 dB
     - -0.742 dB
   * - sw_out
     - 11.290 dB
     - -0.888 dB
     - -8.985 dB
     - -0.805 dB
   * - rf_in
     - 12.053 dB
     - -0.125 dB
     - -7.542 dB
     - +0.639 dB
   * - rf_out
     - 12.044 dB
     - -0.134 dB
     - -8.405 dB
     - -0.225 dB

The figures for switch_source, sw_out, rf_in and rf_out agree with case Y1 of the plan's review. The attenuated range's legs put about 25 fF each at rf_in and rf_out when off. With both in place and nothing retuned, the worst figures over the five corners and six crossings are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Today
     - With 25 fF at rf_in and rf_out
     - Three together, every passive
     - The same with 25 fF at rf_in and rf_out
   * - gain
     - 12.178 dB (ss_hot)
     - 11.923 dB (ss_hot)
     - 12.010 dB (ss_bcs_hot)
     - 11.737 dB (ss_bcs_hot)
   * - gain-mode S11
     - -8.180 dB (ss_hot)
     - -7.553 dB (ss_bcs_hot)
     - -8.010 dB (ss_hot)
     - -7.345 dB (ss_bcs_hot)
   * - gain-mode S22
     - -3.48 dB (ff_cold)
     - -3.28 dB (ff_cold)
     - -3.30 dB (ff_cold)
     - -3.12 dB (ff_cold)
   * - K
     - 1.048 (ff_wcs_cold)
     - 1.048 (ff_wcs_cold)
     - 1.052 (ff_wcs_cold)
     - 1.052 (ff_wcs_cold)
   * - bypass S21
     - -5.987 dB (ss_hot)
     - -6.205 dB (ss_hot)
     - -5.990 dB (ss_hot)
     - -6.211 dB (ss_hot)
   * - bypass S11
     - -7.061 dB (ss_bcs_hot)
     - -6.662 dB (ss_bcs_hot)
     - -7.155 dB (ss_bcs_hot)
     - -6.750 dB (ss_bcs_hot)

The legs' off capacitance breaks four limits of the specification (gain, gain-mode S11, bypass S21 and bypass S11) before the matches are retuned, with today's values and with the set above. The attenuated range therefore needs its retune on the drawn core with the legs in place, as the plan's margin section says.

At this point the target rows stayed in ``signoff/pending``, with the best figures of the table above. A redraw of the passives, with R_O lighter or left out and M_CC possibly narrower, is the one lever left, and its margin of a few hundredths of a dB must be confirmed on the drawn core before any target can be called met.

With the drawn mode driver
~~~~~~~~~~~~~~~~~~~~~~~~~~

The models above were taken while mode_driver was still simulated from its schematic. At fe46d36 both lna_core and mode_driver are extracted, and the driver's wiring (about 20 fF on gain_en_b) lowers K at ff_wcs_cold from 1.048 to 1.038 with today's values. The scratch n-port models were therefore taken again in the same way from the decks that ``signoff sim`` of sp_gain and sp_bypass wrote at fe46d36 for the five corners and the six crossings, for today's devices only (M_SW 160 um, M_CB 80 um, M_CC 400 um and Q1's current as drawn). Closed with today's values they agree with those decks within 0.0002 dB in every figure and under 0.0001 in K and delta at all eleven corners and crossings.

The table gives the figures of these n-port models of the extracted lna_core and mode_driver of fe46d36. The columns are those of the results table above.

.. list-table::
   :header-rows: 1

   * - Set
     - Changed values
     - Gain
     - Bypass S11
     - K
     - Limits within 0.015 dB
     - Gain S22
   * - Today
     - none
     - 12.189 dB (ss_hot)
     - -7.198 dB (ss_cold)
     - 1.038
     - bypass S21 (0.014 dB)
     - -3.48 dB
   * - Three together, every passive, as found above
     - as in the results table
     - 12.329 dB
     - -7.319 dB
     - 1.042
     - gain-mode S11 at ff_cold (0.009 dB), bypass S21
     - -3.30 dB
   * - Gain and K, coils, as found above
     - as in the results table
     - 12.341 dB
     - -7.181 dB
     - 1.042
     - bypass S21
     - -3.34 dB
   * - Three together, every passive, searched again
     - C_in 11.23, C_out 13.26, C_S1 46.43, C_S2 42.85 um, R_F 7.91, R_O 14.0 um, L_B 1.265, L_E 0.249, L_O 0.664, L_S 0.705 nH
     - 12.322 dB
     - -7.322 dB
     - 1.052
     - gain at ss_bcs_hot, gain-mode S11 at ss_hot, ff_cold and ss_bcs_hot, bypass S21
     - -3.31 dB
   * - Three together, coils, searched again
     - L_B 1.255, L_E 0.247, L_O 0.677, L_S 0.708 nH
     - 12.226 dB
     - -7.226 dB
     - 1.043
     - gain at ss_bcs_hot, bypass S21
     - -3.37 dB
   * - Gain and K, coils, searched again
     - L_B 1.255, L_E 0.245, L_O 0.674, L_S 0.700 nH
     - 12.330 dB
     - -7.179 dB
     - 1.053
     - gain at ss_bcs_hot, bypass S21
     - -3.34 dB

Both earlier sets still hold every limit, but with the drawn driver they miss the K target at ff_wcs_cold by 0.008. The set of all passives still meets the gain and bypass S11 targets (by 0.029 and 0.019 dB).

The search was run again with the bounds, limits, margins and score given above. Differential evolution of 25 generations with seeds 1 and 2 and its Nelder-Mead polish took 2,116 evaluations for each seed. SLSQP then started from that result and from four sets of the earlier search, and it took 61 to 109 evaluations from each. Every start reached the same set, which meets the three targets together by 0.022 dB and 0.0022 of K. Gain at ss_bcs_hot, gain-mode S11 at ss_hot, ff_cold and ss_bcs_hot and bypass S21 at ss_hot are held at the 0.01 dB kept to spare, and R_O is again at the top of its range. The set differs from the earlier one by 0.2 um or less in every capacitor, 0.08 um in R_F and 0.003 nH or less in every coil. Runs of 12 generations with the same seeds reached the same set. Whole scratch decks of the extracted netlist of fe46d36 with this set agree with the models within 0.0017 dB and 0.0003 in K. They give 12.322 dB at ss_hot, bypass S11 of -7.322 dB at ss_hot and K of 1.0519 at ff_wcs_cold, and every limit holds in them, the closest being gain of 12.009 dB at ss_bcs_hot. With the coils alone (792 and 909 evaluations for the two seeds, then SLSQP), the three targets still miss together by 0.074 dB and 0.007 of K. The coils meet the gain and K targets only when bypass S11 is allowed to fall to -7.179 dB (845 evaluations).

The joint set of every passive therefore still meets all three targets in the models with the drawn driver, but only after it is retuned, and with the same few hundredths of a dB as before. None of these sets was drawn at this stage, so the target rows stayed in ``signoff/pending`` until the drawn set below met them.

Drawn
~~~~~

The joint set of every passive was drawn at 00e80f4, with each side or length rounded to the 0.005 um grid and the coils to 1 pH:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Drawn
   * - C_in
     - 11.33 um (195 fF)
     - 11.23 um (191 fF)
   * - C_out
     - 13.07 um (258 fF)
     - 13.26 um (266 fF)
   * - C_S1
     - 44.94 um (3.0 pF)
     - 46.425 um (3.24 pF)
   * - C_S2
     - 42.9 um (2.8 pF)
     - 42.845 um (2.76 pF)
   * - R_F
     - 7.33 um (3.9 kohm)
     - 7.91 um (4.25 kohm)
   * - R_O
     - 7.43 um (3.9 kohm)
     - 14.0 um (7.4 kohm)

C_F stays at 7 um. R_O's origin moved down from y 160.6 to 153.9, so that its upper end stays under the C_out tap at y 168 and its lower end reaches the vcc_lna stack at y 150 to 152. C_S1 grows into free space to the right and above, and the switch drain's Metal5 run follows its edge. DRC is clean and LVS matches with 58 devices and 19 ports, and ``signoff run signoff/lna_core.toml`` ends in SIGNOFF PASS (core_gain 12.23 dB at ss_hot with the retuned coils, against 12.10 dB in the CI run of 9ee8a2b).

The first extraction missed two rows. ``signoff sim -j 5`` of sp_gain and sp_bypass on the working tree of 00e80f4 (lna_core and mode_driver extracted, five corners and six crossings) gave gain-mode S11 of -7.998 dB at ss_hot against the -8 dB limit, and K of 1.0497 at ff_wcs_cold against the 1.05 target. On the n-port models of fe46d36, rounding the coils to 1 pH alone takes K at ff_wcs_cold from 1.0519 to 1.0499 and gain-mode S11 at ss_hot from -8.010 to -8.007 dB, since 1 pH of L_E moves the least gain by 0.022 dB and K at ff_wcs_cold by 0.015. The K miss therefore comes from the rounding. The drawn layout moved gain-mode S11 at ss_hot by a further 0.008 dB and K by 0.0002. The n-port models were taken again from the decks of that run. Closed with the drawn values, they agree with the decks within 0.0002 dB and 0.0001 in K at all eleven corners and crossings. SLSQP on the four coils alone from the drawn values (27 evaluations), then a grid of 0.1 pH steps around its result, gave L_B 1.2646, L_E 0.2483, L_O 0.6662 and L_S 0.7029 nH. Differential evolution of the coils (20 generations, seed 1) followed by SLSQP reached the same set. spice/coil.spice now gives the coils to 0.1 pH.

The table gives the worst figure over the five corners and six crossings, from ``signoff sim`` of sp_gain and sp_bypass with lna_core and mode_driver extracted. The first column is from the reference decks of fe46d36, the second from the working tree of 00e80f4 and the third from the working tree of 7213dd1 (retuned coils).

.. list-table::
   :header-rows: 1

   * - Figure
     - fe46d36
     - Drawn
     - Drawn, coils retuned
   * - gain, least at the corners (target 12.3 dB)
     - 12.189 dB (ss_hot)
     - 12.316 dB (ss_hot)
     - 12.314 dB (ss_hot)
   * - gain, least at the crossings
     - 12.256 dB (ss_bcs_hot)
     - 12.024 dB (ss_bcs_hot)
     - 12.090 dB (ss_bcs_hot)
   * - gain-mode S11, worst
     - -8.196 dB (ss_hot)
     - -7.998 dB (ss_hot)
     - -8.010 dB (ss_hot, ff_cold)
   * - K, least at the corners
     - 1.221 (ff_cold)
     - 1.223 (ff_cold)
     - 1.221 (ff_cold)
   * - K, ff_wcs_cold (target 1.05)
     - 1.0385
     - 1.0497
     - 1.0513
   * - delta, worst
     - 0.9830 (ff_wcs_cold)
     - 0.9830 (ff_wcs_cold)
     - 0.9830 (ff_wcs_cold)
   * - bypass S21, least
     - -5.986 dB (ss_hot)
     - -5.991 dB (ss_hot)
     - -5.990 dB (ss_hot)
   * - bypass S11, worst corner (target -7.3 dB)
     - -7.198 dB (ss_cold)
     - -7.320 dB (ss_hot)
     - -7.312 dB (ss_hot)
   * - bypass S11, worst crossing
     - -7.061 dB (ss_bcs_hot)
     - -7.159 dB (ss_bcs_hot)
     - -7.158 dB (ss_bcs_hot)
   * - gain-mode S22, worst
     - -3.48 dB (ff_cold)
     - -3.31 dB (ff_cold)
     - -3.35 dB (ff_cold)

With the retuned coils the three targets are met together, by 0.014 dB in gain, 0.012 dB in bypass S11 and 0.0013 in K, and every limit holds. The closest limits are bypass S21 at ss_hot (0.010 dB) and gain-mode S11 at ss_hot and ff_cold (0.010 dB). The other benches were run on the working tree of 7213dd1 with ``signoff sim``, lna_core and mode_driver extracted. Their figures are compared with the CI run of 9ee8a2b, where mode_driver was still a schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - 9ee8a2b
     - Drawn, coils retuned
   * - K over 20 mismatch samples at tt (target 1.10)
     - 1.262
     - 1.260 (sample 1)
   * - gain over 20 mismatch samples at tt
     - 13.74 dB (sample 14)
     - 13.87 dB (sample 2)
   * - noise figure at 10 GHz, worst of five corners
     - 3.07 dB (ss_hot)
     - 3.08 dB (ss_hot)
   * - bypass input P1dB, ss_cold and ss_hot
     - 13.11 dBm (ss_cold)
     - 13.07 dBm (ss_cold), 13.12 dBm (ss_hot)
   * - Q1 reverse VBE at +15 dBm, ss_hot
     - 0.71 V
     - 0.70 V (0.45 V at ss_cold)
   * - Q1 reverse VBE at +17 dBm, ss_hot
     - 1.50 V
     - 1.48 V
   * - model against transistors, gain, at 10 GHz
     - 0.28 dB (tt)
     - 0.30 dB (tt), 0.17 dB (ss_hot)
   * - model against transistors, bypass, at 10 GHz
     - 0.33 dB (ss_hot)
     - 0.34 dB (ss_hot), 0.30 dB (tt)
   * - model's own gain at 10 GHz, ss_hot
     - 15.44 dB
     - 15.47 dB

The whole-circuit bench (function) at ss_hot gives 15.63 dB in gain mode and -5.55 dB in bypass.

The rows gain_target and bypass_s11_target of signoff/bypass_lna.toml and the ff_wcs_cold entry of stability_k_target in signoff/crossings.toml were taken off ``signoff/pending``. base_coil_decimal_slip now plants 12.646 nH in place of 1.2646 nH. ``signoff run -j 3 signoff/bypass_lna.toml --only faults`` on the tree of 7213dd1 catches every planted fault:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure
   * - switch_clamp_enable_swapped
     - bypass_s11
     - -0.79 dB (ff_cold)
   * - series_coil_left_out
     - bypass_s11
     - -3.04 dB (ff_cold)
   * - base_coil_decimal_slip
     - model_gain_at_10ghz
     - 9.24 dB (ss_hot)

The clean run inside that check simulates every row of signoff/bypass_lna.toml at the five corners and in the mismatch samples, and every row is met in it. Its only failures are the two pending rows above, which it read before they were taken off. It also gives the model against the transistors at every corner: 0.60 dB in gain mode (ff_cold) and 0.34 dB in bypass (ss_hot). The power, modes, junctions and p1db_gain benches at the five corners, and power and modes at the six crossings, hold every row on the same tree. The closest figures are 20.89 mW of gain-mode power (ff_cold), 16.8 uW in bypass (ff_hot), a VCE peak of 1.469 V (ff_wcs_hot crossing), Q1's base-collector forward bias of +0.23 V (ss_cold), gain-mode settling in 0.70 us (ss_cold), a switch junction forward bias of -0.050 V (ss_hot) and a gain-mode input P1dB of -11.56 dBm (ff_cold). Over the 20 mismatch samples at tt the gain-mode power is at most 20.20 mW (sample 4). Noise and p1db_bypass were not run at the crossings.

Drawn set with 25 fF at both ports
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attenuated range will add about 25 fF of off capacitance at rf_in and at rf_out. As a record, and not as a row, the sp_gain and sp_bypass decks of the clean-clone CI run of cc7d98a (the drawn set with its retuned coils, lna_core and mode_driver extracted) were run again in a scratch copy with an ideal 25 fF capacitor from each port to ground, at the five corners and the six crossings. The worst figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - CI run of cc7d98a
     - With 25 fF at rf_in and rf_out
   * - gain, least at the corners
     - 12 dB
     - 12.31 dB (ss_hot)
     - 12.07 dB (ss_hot)
   * - gain, least at the crossings
     - 12 dB
     - 12.09 dB (ss_bcs_hot)
     - 11.82 dB (ss_bcs_hot)
   * - gain-mode S11, worst
     - -8 dB
     - -8.01 dB (ff_cold)
     - -7.35 dB (ss_bcs_hot), -7.45 dB at the corners (ff_cold)
   * - gain-mode S22, worst
     -
     - -3.35 dB (ff_cold)
     - -3.17 dB (ff_cold)
   * - K, least
     - 1
     - 1.051 (ff_wcs_cold)
     - 1.051 (ff_wcs_cold)
   * - bypass S21, least
     - -6 dB
     - -5.99 dB (ss_hot)
     - -6.21 dB (ss_hot)
   * - bypass S11, worst
     - -7 dB
     - -7.16 dB (ss_bcs_hot)
     - -6.75 dB (ss_bcs_hot), -6.93 dB at the corners (ss_hot)

Without a retune, the legs' off capacitance breaks four limits of the specification: gain at the ss_bcs_hot crossing, gain-mode S11, bypass loss and bypass S11. K does not move. The attenuated range must therefore retune the matches with the legs in place.

Drawn mode driver
-----------------

layout/mode_driver.tcl draws mode_driver in the same way as lna_core, from device cells that layout/devices.py builds with KLayout (the SG13_dev PCells for the hv MOS, rhigh and MIM). The cell is 117.1 um by 65.2 um (7,635 um2). The header M_HEADER (1200 um in 120 fingers of 10 um) forms one row, 94 um long, along the top edge. Its source strips drop to a vdd bar below the row and its drain strips rise to a vcc_lna bar above it. Both bars are stacked up to TopMetal1 and carry their port over their whole length, and every strip has Via1 and a Metal2 strap over its whole length. The header's nwell tie lies under the vdd bar. The gate strap leaves at the left end on a Metal2 riser to R_HEADER, which runs up the left edge, and to the bottom plate of C_HEADER, whose top plate joins the vdd bar on TopMetal1. The inverters stand in two rows below the header, the hv NMOS on a vss rail with a substrate tie strip and the hv PMOS on a vdd rail with an nwell tie strip, in six columns from bypass to bias_en. C_DELAY is placed to the right of the rows, and R_DELAY (90 um) is turned along the bottom edge, from gain_en at its left end to enable_delay under C_DELAY.

.. figure:: mode_driver_layout.png

   mode_driver as drawn (``make picture``).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - TopMetal1
     - bar below the header, 93 um long
   * - vcc_lna
     - TopMetal1
     - bar above the header, 91 um long
   * - vss
     - Metal1
     - rail under the hv NMOS row
   * - bypass
     - Metal3
     - gate riser of M_P1 and M_N1
   * - gain_en, gain_en_b, bias_en
     - Metal2
     - output risers of their columns

``signoff run signoff/mode_driver.toml`` (commits 1a7eef6 and 77cea96) ends in SIGNOFF PASS. The kit's DRC deck finds no error, LVS matches the 16 devices and 7 ports of the schematic, and the LEF written by Magic's ``lef write -hide`` has each port on its own metal and the rest under obstruction. The planted fault header_gate_via_missing leaves out the Via1 between the header_gate riser and the gate strap, and LVS catches it (the header's gates on a net of their own). Magic extracts the header finger by finger, so the extracted driver holds 133 hv PMOS (120 of them the header), 9 hv NMOS, 2 rhigh, 2 cap_cmim and 43 wiring capacitors, against 16 devices in the schematic.

The own row header_drop (benches/driver_header.sp) loads vcc_lna with an rppd resistor of about 240 ohm, which draws 8.3 to 11.5 mA over the corners. The core draws 7.7 to 8.0 mA from vdd in gain mode at the five corners (power bench, ``signoff sim -j 2 signoff/bypass_lna.toml power`` with the schematic driver). The enables are loaded with cap_cmim equal to the core's gate capacitance, from the gate areas of lna_core's schematic at the hv oxide's 4.65 fF/um2 plus 20%: 0.30 pF on gain_en, 1.7 pF on gain_en_b and 0.32 pF on bias_en. bypass changes to gain mode through 1 kohm with a 1 ns edge, and the drop is averaged from 2.8 to 3 us, after the header's ramp. Each run takes about 1,000 Newton iterations (952 to 1,003).

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (mA)
     - Drop, extracted (mV)
     - Drop, schematic (mV)
   * - tt
     - 9.76
     - 49.3
     - 49.3
   * - ss_cold
     - 8.51
     - 48.7
     - 48.9
   * - ss_hot
     - 8.33
     - 59.0
     - 59.1
   * - ff_cold
     - 11.49
     - 40.6
     - 40.6
   * - ff_hot
     - 11.26
     - 50.7
     - 50.7

The extracted column is from ``signoff run signoff/mode_driver.toml``, the schematic column from ``signoff sim signoff/mode_driver.toml driver_header --schematic`` at the five corners. The drop is the channel's, about 7.1 ohm at ss_hot, so at the core's own 7.78 mA there it would be about 55 mV. Note that the extraction is capacitance only, so the wiring's resistance is not in the figure. From the sheet resistances of Magic's extraction rules (Metal1 110, Metal2 88 and TopMetal1 18 mohm per square) the strips add about 0.02 ohm and each bar, if fed from one end, about 0.06 ohm, together about 1 mV at 8.3 mA. The margin at ss_hot is 1.0 mV at the bench's load, so the top level should strap vdd and vcc_lna along the bars rather than at one end. A probe with Magic's resistance extraction (``parasitics = "rc"`` in a scratch copy of the configuration) read 2.3 to 3.2 mV more, 61.3 mV at ss_hot, but its netlist joins pieces of the vdd bar through resistors of megohms and was not trusted. Stacking the bars up to TopMetal2 raised that probe's figure to 62.2 mV and was not kept.

The power bench stalled with the drawn driver ("timestep too small" on a Q2 unit 0.3 ns after the change to bypass at ff_cold), which it had passed with the schematic. A trtol of 50 passed it in 15,371 iterations and 35 in 7,654, while breakpoints every 1 ns after the edge and a gmin of 1e-11 still stalled. The deck now takes trtol=35, as modes does, which costs about 1.4 times the iterations of trtol=70 at tt (6,418 against 4,665).

The bypass power reads higher with the drawn driver: 11.35 uW against 7.73 uW at tt and 16.77 against 12.75 uW at ff_hot. The difference is the bench's 1 Gohm shunts (rshunt), which the extracted driver's many more nodes multiply. With rshunt raised to 1e12 in a copy of the tt deck the drawn driver gives 7.20 uW. The row is still met, with the shunts counted.

Header in 36 fingers
~~~~~~~~~~~~~~~~~~~~

The header was drawn again in fewer devices, because each of its 120 fingers was a device of its own in every whole-circuit iteration (review case R4 of release 1.0). It is now 36 fingers of 36.5 um (1314 um), in one column to the right of C_DELAY as tall as the rest of the cell, and mode_driver is 151.7 um by 48.6 um (7,372 um2). The extracted driver holds 58 hv MOS (36 of them the header) against 142 before, and 62 devices in all against 146.

The drop row sees only the total width, and wider fingers drop a little more for the same width (1200 um in 36 fingers gives 59.8 mV at ss_hot, in 12 fingers 60.0 mV). The width was therefore raised by 9.5%, and the finger length was set by the wiring's resistance along each finger, which the capacitance-only extraction leaves out and which grows with the square of the length. Note that the kit's parameter table lists 10 um as the largest finger width of the hv PMOS. Neither the PCell nor the DRC deck holds to it (the 120-finger header already passed the table's 100 fingers), so the header's model is used past the width that the kit lists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drop, 120 fingers (mV)
     - Drop, 36 fingers (mV)
   * - tt
     - 49.3
     - 45.8
   * - ss_cold
     - 48.7
     - 45.2
   * - ss_hot
     - 59.0
     - 54.7
   * - ff_cold
     - 40.6
     - 37.7
   * - ff_hot
     - 50.7
     - 47.1

Both columns are from ``signoff run signoff/mode_driver.toml``, before and after the change. A scratch extraction with the wiring's resistance, not committed, gives 61.3 mV at ss_hot for the 120 fingers and 57.6 mV for the 36. The header's gate area grew by 9.5%, which moves the 50% fall of header_gate at tt from 217 to 226 ns. The 10 to 90% rise of vcc_lna stays at about 78 ns.

Three faults were met on the way:

- The first draw had one nwell tie at the top of the fingers, as the 10 um row did. The kit's latch-up rule LU.a (p+ diffusion in nwell within 20 um of a tie) failed at the fingers' lower end. Nwell ties now run down both sides of the column.
- The Metal3 and Metal4 straps ended 0.1 um inside the via stack of the vcc_lna bar, which left slivers under the minimum width (M3.a, M4.a) at the two outer strips. Metal1 to Metal4 now cover the whole bar.
- In the first draw the vdd port covered a 144 um bar along the whole top edge. The resistance extraction showed the supply entering mid-bar, far from the header (59.3 mV at ss_hot). The port now covers only the header's own bar, and the link to C_HEADER and the inverters continues as a Metal1 and Metal2 rail.

The modes bench then stopped at the ff_wcs_cold crossing with "timestep too small" on the mirror's idle QB, 0.9 ns into the edge back to gain mode, while a header 0.1% narrower passed with the same steps up to that point. The mode source now has corners 0.2 ns apart on that 1 ns edge, which restart the step at each one, and the figures at the five corners and six crossings moved by 0.3 ns at most.

The function bench at ss_hot took 33,851 iterations with the 120 fingers and 34,621 with the 36, and about 2.48 and 1.90 ms an iteration, taken from repeated runs side by side on a loaded machine.

Cost with the drawn driver
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim -j 2 signoff/bypass_lna.toml function modes power sp_gain --corner tt --samples 0`` was run on one machine without the [[cell]] key of mode_driver (``--out build/signoff/cmp_before``, the schematic driver) and with it (``--out build/signoff/cmp_after``, the extracted driver), both with the power deck at trtol=70:

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Iterations, schematic / extracted
     - Time points, schematic / extracted
     - Analysis time (s), schematic / extracted
   * - function
     - 18,369 / 18,192
     - 6,946 / 6,884
     - 19.4 / 59.3
   * - modes
     - 22,489 / 22,214
     - 7,712 / 7,723
     - 20.8 / 37.0
   * - power
     - 4,630 / 4,665
     - 1,682 / 1,703
     - 7.2 / 13.2
   * - sp_gain
     - 
     - 
     - 0.54 / 1.25

The figures agree: function gain 16.508 / 16.518 dB and bypass -4.212 / -4.211 dB, gain power 19.402 / 19.405 mW, gain start-up 0.513 / 0.516 us and settling 0.464 / 0.467 us, vce_max 1.290 / 1.290 V, least gain 13.760 / 13.773 dB and K 1.270 / 1.269. The Newton iterations and time points are unchanged within 1%, but each iteration costs 1.8 to 3 times as much. The header's 120 instances make most of that: with them replaced by one instance of ng=120 in a copy of the extracted function deck at tt, the run took 18,170 iterations in 19.6 s.

modes at ss_hot, run the same way (``--out build/signoff/modes_ss_hot_before`` with the schematic driver, against the whole run below), took 20,114 / 20,117 iterations and 6,948 / 7,023 time points, in 21.3 / 44.7 s. Gain start-up reads 0.623 / 0.627 us, gain settling 0.574 / 0.578 us, bypass settling 1.92 / 1.91 ns and vce_max 1.253 / 1.253 V.

The whole sign-off with both blocks extracted (``signoff run -j 2 signoff/bypass_lna.toml`` and ``signoff run -j 2 signoff/crossings.toml`` on commit 0ad31ed) ends in SIGNOFF OPEN on the pending target rows alone. Against the clean-clone CI run of 9ee8a2b:

.. list-table::
   :header-rows: 1

   * - Bench
     - Iterations, 9ee8a2b / drawn driver
     - Time points, 9ee8a2b / drawn driver
   * - p1db_bypass
     - 632,744 / 634,419
     - 176,195 / 176,217
   * - p1db_gain
     - 607,232 / 607,760
     - 148,497 / 148,748
   * - power, corners and samples
     - 118,574 / 161,080
     - 42,988 / 57,480
   * - power, crossings
     - 29,614 / 40,052
     - 10,674 / 14,259
   * - modes, corners and crossings
     - 252,033 / 251,313
     - 87,623 / 88,237
   * - function
     - 124,897 / 123,473
     - 49,429 / 49,377
   * - junctions
     - 101,104 / 98,867
     - 33,516 / 32,690
   * - all
     - 1,866,198 / 1,916,964 (1.03)
     - 548,922 / 567,008 (1.03)

The whole increase is the power deck's trtol of 35. The summed analysis time of the two runs was 4,748 s under ``-j 2`` on this machine, which is not comparable with the 5,641 s of 9ee8a2b on another machine. From the tt runs above, the transient decks that simulate the whole circuit can be expected to take up to three times their former analysis time with the header drawn finger by finger, which a 2-core CI run must allow for.

At the ff_wcs_cold crossing K falls from 1.0485 (sp_gain with the schematic driver, scratch copy of crossings.toml without the [[cell]] key) to 1.0385 with the drawn driver. The limit of 1 is met. In a copy of the extracted deck, taking out the driver's wiring capacitors on gain_en_b (about 20 fF in all, to vdd, vss, gain_en and header_gate) gives 1.050, taking out those on gain_en gives 1.040, and merging the header's fingers changes nothing. gain_en_b holds the gates of M_CC, M_CB and M_PD in gain mode, so its impedance is part of the feedback path from coll to base. The target of 1.05 at that crossing was already pending, and its entry then gave both figures. The drawn set of "Third attempt aimed at the targets" later met it (1.0513).

Cost of the transient benches
-----------------------------

The transient benches were the whole cost of a sign-off. The clean-clone CI run of 978f75f took 55 minutes on an 8-core machine about 2.2 times slower than the one the project is built on, and would have needed 85 to 190 minutes on 2 cores. Every transient deck now ends with ``rusage time traniter tranpoints``, so its run log gives ngspice's Newton iterations and time points beside its analysis time, and the work is compared as counts, which do not depend on the machine or its load.

Where the work went in the decks of 978f75f, from their counts and waveforms:

- The P1dB decks ran ten (gain) and nine (bypass) transients of 20 ns at a step held to 2 ps, so each level took at least 10,000 time points. The driven levels took up to 20,900 at tt, because the truncation error held the step near 0.4 ps over part of each cycle. The levels below the two that bracket the 1 dB point, other than the lowest, set no figure. The bypass levels above +17 dBm lay past the highest 1 dB point (+15.4 dBm at ff_cold), and in the slower CI run the +19 and +21 dBm levels took 12 of the 27 minutes at ss_cold.
- In the function deck the off switch set the step. Its 22 fingers use the kit's non-quasi-static RF model, whose internal charges sit near 1e-19 at tt but near 1.5e-14 at ss_hot, within the default charge tolerance of 1e-14. At ss_hot the step fell to 0.064 ps through the whole gain-mode stretch, burst or not, against 1.5 ps at tt. After every change to bypass the same charges held the step near 0.035 ps for about 10 ns while the switch turned on, which was the largest cost at tt and ss_cold. A trial netlist with the RF model taken off the switch stepped normally again, and taking it off the clamps changed little.
- The power deck simulated 40 us with the step held to 10 ns, although every figure it averages is settled within 0.5 us in gain mode and within 2 us of the change to bypass. About a third of its steps were in the 5 ns change itself, with backward Euler at the default truncation tolerance.
- The modes deck spent about 70% of its time points on the 2 ns step held through 40 us of quiet run. The three mode edges and the two rail ramps took most of the rest, and after each 1 ns edge the truncation error held the step near 1 ps for about 5 ns.

The cut decks keep the circuit, the corners, the samples and every measurement window's purpose:

- p1db_gain runs five levels (-40, -13, -11, -9 and -7 dBm) and p1db_bypass six (-10, +6, +10, +13, +15 and +17 dBm), each its own 20 ns transient from the operating point, measured over 10 to 20 ns as before. The levels from -13 to -9 dBm and from +10 to +17 dBm bracket the 1 dB point at every corner, and the -7 dBm level leaves room above the highest gain-mode point (-9.8 dBm at ff_cold), which the -9 dBm level passed by only 0.26 dB. The bypass deck keeps the +15 dBm level, which sets q1_vbe_reverse_v.
- Both P1dB decks take trapezoidal steps of at most 4 ps from a first step of 0.1 ps, with the truncation error allowed 60 times over (trtol). At 4 ps gear's damping of the matches took 0.25 dB off the small-signal gain, while trapezoidal steps agree with gear's at 2 ps within 0.03 dB, and trtol of 60 moved no level's gain by over 0.003 dB from 20. From +13 dBm the bypass step is held to 3 ps, because at 4 ps the off Q2 stalled the step at ss_cold, and a first step of 0.4 ps stalled there too.
- function sets chgtol to 1e-13, which steps the bypass burst at about 2.3 ps (at most 4.8 ps). A chgtol of 1e-12 steps it at up to 19 ps, coarser than the measurement accepts, and a chgtol changed between ``stop`` and ``resume`` has no effect on a running transient. Both bursts settle within 0.5 ns, so the gain burst runs from 1 to 3 ns (measured over 1.5 to 3 ns). The change to bypass is at 3 ns, and the bypass burst starts 3 us after it (measured over 3.001 to 3.003 us). The bypass gain follows the switch's source and drain bias, and bursts at several delays after the change at ss_cold read 0.025 dB below the 5 us figure after 1 us and 0.002 dB below it after 3 us.
- power starts from the gain-mode operating point, averages gain mode over 1 to 2 us, changes to bypass at 2 us and averages bypass over 5 to 6 us. At tt the bypass power reads 7.871 uW from 1.0 to 1.5 us after the change, 7.823 uW at 2 us and 7.825 uW from 15 to 20 us after it. A trtol of 70 passes the change in a third of the steps.
- modes changes to bypass at 1.5 us and back at 3 us, and ends 2 us later, as the measurement needs. It powers up in bypass for 1 us, since all activity in that run is over by 0.2 us. The step may grow to 10 ns, and trtol is 35, because at 50 the run stopped just after the edge into gain mode at ss_hot. tstep stays at 2 ns: the first step follows from it, and after a longer first step ngspice chose a pivot order that doubled the factor time. Idle corners on the mode source hold the step near 1 ns across the release of the mirror (see the modes note under the bench traps).
- junctions starts from the gain-mode operating point, changes to bypass at 1 ns and drives +6 dBm from 101 to 111 ns. It takes trapezoidal steps with trtol=1, so the 10 GHz burst is stepped at 3.1 to 3.7 ps at the five corners while the quiet stretch after the change takes long steps, and the deck prints no figure if a step in the burst exceeds 4 ps. In scratch runs at tt with a 16 ns burst, steps held to 4 ps over the whole run (trtol=60, as in the P1dB decks) gave a figure 1.4 mV higher, with 29,292 time points and 225 s of analysis against 10,158 and 66 s. With trtol=60 and steps of up to 1 ns the run stopped on its time step in the mode edge.

Side by side on one machine, today's decks (run folder of ``signoff sim -j 6 --out build/signoff/baseline signoff/bypass_lna.toml p1db_bypass p1db_gain function modes power --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` on a tree of 978f75f whose decks print the counts) against the cut ones (``signoff sim signoff/bypass_lna.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`` or ``-j 3`` of each deck), both with lna_core extracted. The costliest corner of each bench is the one whose run of today's deck took the longest. Analysis times were taken while other runs shared the machine, so the counts are the measure.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Time points, old / new
     - Iterations, old / new
     - Analysis time (s), old / new
   * - p1db_gain, tt
     - 135,883 / 29,120 (0.21)
     - 409,290 / 102,627 (0.25)
     - 552 / 141 (0.26)
   * - p1db_gain, ff_hot
     - 147,258 / 28,157 (0.19)
     - 444,316 / 99,450 (0.22)
     - 609 / 133 (0.22)
   * - p1db_bypass, tt
     - 126,980 / 35,265 (0.28)
     - 441,141 / 126,088 (0.29)
     - 616 / 170 (0.28)
   * - p1db_bypass, ss_cold
     - 135,666 / 35,265 (0.26)
     - 504,332 / 131,554 (0.26)
     - 676 / 191 (0.28)
   * - function, tt
     - 36,020 / 6,993 (0.19)
     - 81,955 / 17,567 (0.21)
     - 110 / 23 (0.21)
   * - function, ss_hot
     - 238,215 / 14,923 (0.06)
     - 483,418 / 37,413 (0.08)
     - 644 / 53 (0.08)
   * - power, tt
     - 8,207 / 1,713 (0.21)
     - 20,349 / 4,705 (0.23)
     - 54 / 15 (0.27)
   * - power, ff_cold
     - 9,057 / 1,992 (0.22)
     - 22,815 / 5,558 (0.24)
     - 62 / 15 (0.23)
   * - modes, tt
     - 32,466 / 7,602 (0.23)
     - 78,987 / 22,334 (0.28)
     - 97 / 29 (0.29)
   * - modes, ff_cold
     - 38,456 / 8,756 (0.23)
     - 94,528 / 25,628 (0.27)
     - 121 / 35 (0.29)

The costliest single run was p1db_bypass at ss_cold (676 s) and is now p1db_bypass at ss_hot (196 s), 0.29 of it.

The figures of the cut decks against the clean-clone CI run of 978f75f, from the same runs on the extracted core (the baseline run gave the CI figures to the last printed digit):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_p1db (dBm), old / new
     - -10.525 / -10.602
     - -10.127 / -10.212
     - -11.705 / -11.816
     - -9.781 / -9.835
     - -10.758 / -10.825
   * - bypass_p1db (dBm), old / new
     - 13.645 / 13.636
     - 11.287 / 11.263
     - 11.666 / 11.659
     - 15.361 / 15.346
     - 14.215 / 14.203
   * - function_gain (dB), old / new
     - 14.456 / 14.454
     - 14.593 / 14.588
     - 13.558 / 13.557
     - 14.888 / 14.889
     - 14.026 / 14.027
   * - function_bypass (dB), old / new
     - -4.867 / -4.878
     - -4.840 / -4.854
     - -6.534 / -6.550
     - -3.598 / -3.604
     - -4.767 / -4.776
   * - startup_gain (us), old / new
     - 0.516 / 0.513
     - 0.738 / 0.744
     - 0.618 / 0.615
     - 0.413 / 0.411
     - 0.356 / 0.354
   * - settle_gain (us), old / new
     - 0.465 / 0.464
     - 0.687 / 0.694
     - 0.567 / 0.565
     - 0.363 / 0.362
     - 0.306 / 0.306
   * - vce_max (V), old / new
     - 1.276 / 1.276
     - 1.337 / 1.336
     - 1.255 / 1.255
     - 1.325 / 1.311
     - 1.417 / 1.417

The gain-mode power, Q1 and Q2 VCE and VBC and idle current are the same to the printed digits at every corner, the bypass power moves by at most 0.03%, and power_mismatch is 20.187 mW at sample 20 in both. The gain-mode P1dB reads 0.05 to 0.11 dB lower with the trapezoidal steps, because the small-signal gain rose 0.03 dB once gear's damping at 2 ps was gone and the input power measured from 4 ps steps reads about 0.035 dB lower, and function_bypass 0.006 to 0.017 dB lower with the coarser bypass steps, both inside the tolerances of 0.2 and 0.05 dB. One figure moves by more than its 0.01 V tolerance: vce_max at ff_cold falls from 1.325 to 1.311 V. The 1.325 V of the old deck came from a near-stall at the release of the mirror after the return to gain mode (1,748 time points within 1 ns of 20.284 us, with the cascode current swinging to -0.38 mA), which is no circuit behaviour. The new figure is the peak at the bypass edge, which the old run also shows at 1.311 V.

Cost after the mirror and the new rows
--------------------------------------

The clean-clone CI run of 3b3a92c and a run of every configuration of 3def47d on the same machine the same day were compared by ngspice's counts, since both shared the machine with other simulation jobs and their analysis times are not comparable (12,170 s against 8,543 s).

.. list-table::
   :header-rows: 1

   * - Bench
     - Iterations, 3def47d / 3b3a92c
     - Time points, 3def47d / 3b3a92c
   * - p1db_bypass
     - 634,342 / 635,627
     - 176,298 / 176,298
   * - p1db_gain
     - 520,886 / 520,171
     - 142,245 / 143,100
   * - power, corners and samples
     - 118,247 / 118,419
     - 43,078 / 42,973
   * - power, crossings
     - 29,569 / 93,312
     - 10,644 / 12,734
   * - modes, corners and crossings
     - 253,866 / 256,346
     - 87,266 / 88,183
   * - function
     - 131,328 / 134,092
     - 53,253 / 53,104
   * - junctions (new)
     - 0 / 100,919
     - 0 / 33,176
   * - all transient benches
     - 1,688,238 / 1,858,886 (1.10)
     - 512,784 / 549,568 (1.07)

The drawn core still holds 74 RF MOS fingers that ngspice simulates with the non-quasi-static model: M_SW 22, M_CLAMP 8, M_CC 20, M_CB 16 and M_PD 8, counted by the rfmode=1 instances of the extracted netlist. The mirror adds no RF finger, because M_EN is a plain hv NMOS.

The power run at the ff_hot_low crossing took 67,587 iterations for 3,536 time points, against 4,095 iterations at 3def47d, so about 60,000 iterations were spent on rejected Newton steps somewhere in its 6 us. Its figures are settled averages and it met every row, but the cause was not found in this pass. Every other power run kept its old count.

Cost after the fifth attempt
----------------------------

The clean-clone CI run of 9ee8a2b had the machine nearly to itself (wall time 16 min 46 s) and is compared with the run of every configuration of 3def47d on the same machine on 2026-12-23 under a light load:

.. list-table::
   :header-rows: 1

   * - Bench
     - Iterations, 3def47d / 9ee8a2b
     - Time points, 3def47d / 9ee8a2b
     - Analysis time (s), 3def47d / 9ee8a2b
   * - p1db_bypass
     - 634,342 / 632,744
     - 176,298 / 176,195
     - 2990 / 1761
   * - p1db_gain
     - 520,886 / 607,232
     - 142,245 / 148,497
     - 2186 / 1911
   * - power, corners and samples
     - 118,247 / 118,574
     - 43,078 / 42,988
     - 1159 / 477
   * - power, crossings
     - 29,569 / 29,614
     - 10,644 / 10,674
     - 315 / 192
   * - modes, corners and crossings
     - 253,866 / 252,033
     - 87,266 / 87,623
     - 1130 / 627
   * - function
     - 131,328 / 124,897
     - 53,253 / 49,429
     - 619 / 333
   * - junctions (new)
     - 0 / 101,104
     - 0 / 33,516
     - 0 / 222
   * - small-signal benches
     - 
     - 
     - 143 / 119
   * - all
     - 1,688,238 / 1,866,198 (1.11)
     - 512,784 / 548,922 (1.07)
     - 8,543 / 5,641 (0.66)

The summed analysis time is 0.66 times that of 3def47d, within the 1.5 times allowed, but the two loads differed, so the counts are the fairer measure. The gain-mode P1dB decks took 17% more iterations in all for 4% more time points; the cause was not looked into. The near-stall of the power run at ff_hot_low seen in the run of 3b3a92c is gone (29,614 iterations for the six crossings). The RF fingers fell from 74 to 58 (M_SW 14, M_CLAMP 8, M_CC 20, M_CB 8, M_PD 8), which should make each iteration cheaper; how much of the time saved comes from the fingers and how much from the lighter load was not measured. The later clean-clone CI run of aec6652, which adds only the target rows, had the same counts and took 7,170 s of summed analysis time (22 min 17 s wall time) under another load.

Room in the matches
-------------------

Release 1.0 met every row only at its nominal coils and with nothing at its ports. The tolerance configuration, signoff/tolerance.toml, runs sp_gain and sp_bypass with both cells extracted at ss_hot, ff_cold, ss_bcs_hot and ff_wcs_cold, each with one coil 3% high or low, all coils 3% high or low together, or 25 fF from each port to vss. It holds the specification's limits for gain, gain-mode S11, K, delta, bypass loss and bypass S11 at all 60 of these corners. The coil scales and the port load are parameters of benches/fixture.spice (coil_scale_b, coil_scale_e, coil_scale_o, coil_scale_s, coil_scale_in, coil_scale_out and port_cap), which the tolerance corners set and every other configuration leaves at 1 and 0. A coil's scale moves its inductance and its series resistance together, so its Q stays 10. The port load is the kit's parasitic capacitor (cparasitic), which follows the capacitance corner (0.9 times at bcs, 1.1 times at wcs), so the fixture divides port_cap by the kit's corner factor and the load is 25 fF in every corner. The first run took the kit's capacitor as it is, which put 27.5 fF at the wcs corners and 22.5 fF at the bcs ones.

Release 1.0 over the tolerance set
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from n-port models of the extracted core and driver of 846149f, taken as in the third attempt aimed at the targets (Z matrices at eleven nodes from AC sweeps of the decks that ``signoff sim`` wrote for sp_gain and sp_bypass at the five corners and six crossings). Closed with the release's values they agree with those decks within 0.00002 dB in every figure. The coil cases that were compared (the worst gain, gain-mode S11 and K) agree within 0.001 dB with a ``signoff sim`` of the tolerance configuration on the same netlists, whose port cases still had the kit's corner factor on the 25 fF.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the five corners
     - Worst at the crossings
     - Worst over the tolerance set
   * - gain
     - at least 12 dB
     - 12.314 dB (ss_hot)
     - 12.090 dB (ss_bcs_hot)
     - 11.598 dB (ss_bcs_hot, all coils 3% low)
   * - gain-mode S11
     - at most -8 dB
     - -8.010 dB (ff_cold)
     - -8.016 dB (ss_bcs_hot)
     - -7.138 dB (ff_cold, L_B 3% low)
   * - K
     - at least 1
     - 1.221 (ff_cold)
     - 1.051 (ff_wcs_cold)
     - 0.944 (ff_wcs_cold, L_E 3% low)
   * - bypass S21
     - at least -6 dB
     - -5.990 dB (ss_hot)
     - -5.356 dB (ss_bcs_hot)
     - -6.211 dB (ss_hot, 25 fF at both ports)
   * - bypass S11
     - at most -7 dB
     - -7.312 dB (ss_hot)
     - -7.158 dB (ss_bcs_hot)
     - -6.752 dB (ss_bcs_hot, 25 fF at both ports)
   * - gain-mode S22
     - at most -10 dB (own row)
     - -3.353 dB (ff_cold)
     -
     - -3.023 dB (ff_cold, L_O 3% low)

Every limit but delta breaks somewhere in the set. In the deck run gain-mode S11 missed in 17 of the 43 corners that it simulated and K in two (L_E 3% low and L_S 3% high, both at ff_wcs_cold). That run had lost the last corner, ff_wcs_cold with 25 fF at the ports, when its corner list was written, and the corner was added back.

Search
~~~~~~

The search held every lever together on those n-port models: the four coils, a shunt coil from each port to vss (a lumped model with a Q of 10, as the others), C_in, C_out, C_S1 and C_S2 (side of the square, 7 to 30 um for C_in and C_out, 20 to 55 um for the DC blocks), and R_F (length of a 0.5 um rppd stripe, 1 to 20 um). Nothing was added at switch_source or sw_out. The clamps and the switch were left as drawn, since the third attempt found that every change of them costs more than it buys (cases Y3 and Y4). Each cut element was simulated alone at each corner, as extracted, and a resized one differs from it by the kit's capacitance per area and perimeter and the Metal5 bottom plate's estimate, or by rppd's resistance per length. A set was judged at the five corners and the six crossings, and at the four tolerance corners in each of the tolerance cases, with the port coils taken 3% off as well. The score was the least margin over gain (12 dB), gain-mode S11 (-8 dB), K (1, its margin counted ten times), delta (1, ten times), bypass S21 (-6 dB) and bypass S11 (-7 dB) over all of these, and over release 1.0's own rows at the nominal point (gain of 12.3 dB, bypass S11 of -7.3 dB and K of 1.10 at the corners, K of 1.05 at the crossings). Where it says so, the score also held gain-mode S22 to -10 dB at the five corners. Differential evolution (scipy, a population of 12 per lever, 25 to 60 generations) was followed by a Nelder-Mead polish.

.. list-table::
   :header-rows: 1

   * - Levers
     - Evaluations
     - Least margin
     - Worst gain over the set
     - Worst gain-mode S11
     - Least K
     - Worst bypass S21
     - Worst bypass S11
     - Gain-mode S22 at the corners
   * - Release 1.0 as drawn
     -
     - -0.862 dB (gain-mode S11)
     - 11.598 dB
     - -7.138 dB
     - 0.944
     - -6.211 dB
     - -6.752 dB
     - -3.35 dB
   * - The four coils
     - 1,398
     - -0.599 dB
     - 11.423 dB
     - -7.401 dB
     - 0.940
     - -6.208 dB
     - -6.758 dB
     - -3.66 dB
   * - The four coils and the port coils
     - 2,510
     - +0.687 dB
     - 13.724 dB
     - -8.687 dB
     - 1.069
     - -5.313 dB
     - -11.144 dB
     - -4.86 dB
   * - Every lever
     - 6,012
     - +1.341 dB
     - 13.341 dB
     - -9.342 dB
     - 1.215
     - -4.659 dB
     - -12.304 dB
     - -5.58 dB
   * - Every lever, S22 held to -10 dB (seed 1)
     - 6,012
     - +0.190 dB
     - 12.190 dB
     - -8.192 dB
     - 1.045
     - -5.810 dB
     - -7.190 dB
     - -10.19 dB
   * - Every lever, S22 held to -10 dB (seed 2, from the set above)
     - 8,652
     - +0.296 dB
     - 12.366 dB
     - -8.617 dB
     - 1.030
     - -5.704 dB
     - -7.716 dB
     - -10.30 dB

The coils alone cannot give the room, because each coil moves one band edge of one match. The port coils are what gives it. In gain mode the shunt coil at rf_in with C_in forms a high-pass section ahead of L_B, which widens the input match, and the one at rf_out with C_out forms an L-section that transforms the 50 ohm load up to the collector. In bypass both coils resonate with C_in and C_out, which the clamps leave as shunt capacitors at the ports, and with the port load, so bypass S11 gains 3 to 5 dB. Without the S22 row the searches keep the output match loose, since a lighter load at the collector raises the gain. Holding S22 to -10 dB takes R_F down to about 1.5 kohm, a stronger shunt feedback that flattens the gain over the band and sets the output resistance, and it costs about 1 dB of the least margin. The last set meets the own S22 row with every other row, so it was drawn. Its least margin is shared by the gain at ss_bcs_hot with L_O 3% low, bypass S21 at ss_hot with 25 fF at the ports, K at ff_cold and S22 at ss_hot.

Drawn
~~~~~

C_in became 11.51 um (201 fF), C_out 12.715 um (245 fF), C_S1 42.325 um (2.69 pF), C_S2 40.75 um (2.50 pF) and R_F 2.63 um (about 1.5 kohm). Each device keeps its place and shrinks or grows from its lower left corner, and the wiring tied to an edge follows it. DRC has no errors and LVS matches the 58 devices and 19 ports. The extracted wiring at switch_source fell from 32.80 to 31.91 fF and at sw_out from 25.22 to 23.41 fF, because C_S2's top edge moved in.

The n-port models were taken again from the drawn core (``signoff sim`` of sp_gain and sp_bypass on the tree of 587273b). They agree with its decks within 0.00007 dB. With the search's coils rounded to 1 pH the least margin was 0.287 dB (S22 at ff_cold and K at ff_cold). Differential evolution of the six coils alone (seeds 1 and 2, 40 generations, 3,177 evaluations each) reached the same set from both seeds, L_B 1.128, L_E 0.193, L_O 0.716, L_S 0.5935, L_IN 1.8372 and L_OUT 1.1232 nH, with a least margin of 0.305 dB in the models.

``signoff sim`` of sp_gain and sp_bypass on the tree of eadffcc, with both cells extracted, gives these worst figures:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Five corners
     - Six crossings
     - Tolerance set (60 corners)
   * - gain
     - at least 12 dB
     - 13.327 dB (ff_hot)
     - 12.542 dB (ss_bcs_hot)
     - 12.305 dB (ss_bcs_hot, L_O 3% low)
   * - gain-mode S11
     - at most -8 dB
     - -9.157 dB (ff_cold)
     - -9.975 dB (ss_bcs_cold)
     - -8.654 dB (ff_cold, 25 fF at both ports)
   * - K
     - at least 1
     - 1.131 (ff_cold)
     - 1.156 (ff_wcs_cold)
     - 1.053 (ff_wcs_cold, L_E 3% low)
   * - delta
     - at most 1
     - 0.666 (ff_cold)
     - 0.661 (ff_wcs_cold)
     - 0.682 (ff_wcs_cold, 25 fF at both ports)
   * - bypass S21
     - at least -6 dB
     - -5.552 dB (ss_hot)
     - -5.005 dB (ss_bcs_hot)
     - -5.695 dB (ss_hot, 25 fF at both ports)
   * - bypass S11
     - at most -7 dB
     - -8.333 dB (ss_cold)
     - -8.326 dB (ss_cold_high)
     - -7.796 dB (ff_wcs_cold, 25 fF at both ports)
   * - gain-mode S22 (own row)
     - at most -10 dB
     - -10.306 dB (ss_hot)
     -
     - -9.62 dB (ff_cold, L_O 3% low), not a row there
   * - gain target (own row)
     - at least 12.3 dB
     - 13.327 dB (ff_hot)
     -
     -
   * - K target (own rows)
     - at least 1.10, 1.05 at the crossings
     - 1.131 (ff_cold)
     - 1.156 (ff_wcs_cold)
     -
   * - bypass S11 target (own row)
     - at most -7.3 dB
     - -8.333 dB (ss_cold)
     -
     -

Every row of the tolerance configuration is met by the first attempt, so none needed a second. The least margins over the tolerance set are 0.305 dB of gain, 0.305 dB of bypass S21, 0.053 of K and 0.65 dB of gain-mode S11. The gain's ripple over the band is 1.78 dB at tt and 2.99 dB at worst (ff_cold), against 2.68 and 3.72 dB in release 1.0, and bypass S22 is -12.5 dB at worst (ff_cold).

Sensitivity
~~~~~~~~~~~

Change of each row's worst figure over the four tolerance corners, per 1% of each coil (from 3% high to 3% low, halved and divided by 3) and per fF from one port to vss, on the n-port models. The rows are taken where they are worst over those four corners at the nominal point, named under each table.

Release 1.0 (846149f):

.. list-table::
   :header-rows: 1

   * - Row
     - Nominal
     - L_B
     - L_E
     - L_O
     - L_S
     - rf_in
     - rf_out
   * - gain (dB)
     - 12.090 (ss_bcs_hot)
     - +0.053
     - -0.059
     - +0.078
     - -0.002
     - -0.0044
     - -0.0065
   * - gain-mode S11 (dB)
     - -8.010 (ff_cold)
     - -0.062
     - -0.026
     - -0.025
     - -0.004
     - +0.0263
     - +0.0002
   * - K
     - 1.051 (ff_wcs_cold)
     - -0.001
     - +0.038
     - +0.002
     - -0.039
     - 0.0000
     - 0.0000
   * - gain-mode S22 (dB)
     - -3.353 (ff_cold)
     - +0.026
     - +0.010
     - -0.117
     - +0.002
     - -0.0002
     - +0.0077
   * - bypass S21 (dB)
     - -5.990 (ss_hot)
     - +0.003
     - 0.000
     - 0.000
     - -0.003
     - -0.0061
     - -0.0029
   * - bypass S11 (dB)
     - -7.158 (ss_bcs_hot)
     - -0.002
     - 0.000
     - 0.000
     - -0.006
     - +0.0252
     - -0.0061

Drawn set with the retuned coils (eadffcc), in the same units, with the two port coils:

.. list-table::
   :header-rows: 1

   * - Row
     - Nominal
     - L_B
     - L_E
     - L_O
     - L_S
     - L_IN
     - L_OUT
     - rf_in
     - rf_out
   * - gain (dB)
     - 12.542 (ss_bcs_hot)
     - +0.041
     - -0.038
     - +0.075
     - -0.001
     - -0.002
     - -0.004
     - -0.0027
     - -0.0030
   * - gain-mode S11 (dB)
     - -9.157 (ff_cold)
     - -0.146
     - +0.010
     - +0.138
     - -0.001
     - +0.052
     - -0.008
     - +0.0222
     - -0.0021
   * - K
     - 1.131 (ff_cold)
     - -0.001
     - +0.014
     - -0.001
     - -0.012
     - 0.000
     - 0.000
     - 0.0000
     - 0.0000
   * - gain-mode S22 (dB)
     - -10.306 (ss_hot)
     - +0.077
     - +0.025
     - -0.029
     - -0.026
     - -0.015
     - +0.025
     - -0.0031
     - +0.0254
   * - bypass S21 (dB)
     - -5.552 (ss_hot)
     - +0.004
     - 0.000
     - 0.000
     - -0.002
     - -0.004
     - +0.002
     - -0.0055
     - -0.0004
   * - bypass S11 (dB)
     - -8.411 (ff_wcs_cold)
     - -0.002
     - 0.000
     - 0.000
     - -0.015
     - +0.036
     - -0.009
     - +0.0311
     - -0.0067

K's sensitivity to L_E and L_S fell by about two thirds, and gain-mode S11 became more sensitive to L_B and L_O, but from -9.16 dB rather than -8.01 dB. The ports' capacitance moves each row about as much as before. The room comes from the nominal figures, not from less sensitivity.

Cost of the room
~~~~~~~~~~~~~~~~

The clean-clone CI runs of release 1.0 (846149f, the circuit of cc7d98a) and of 381c473 were started together on the 8-core machine and shared it until both ended, each with an empty HOME. Summed over every ngspice run of every configuration, 381c473 took 8,850 s of analysis time, the tolerance configuration's 229 s included, against 10,268 s for release 1.0 (0.86 times). The transient benches took 1,866,298 Newton iterations against 1,913,639 (0.975 times). The header in 36 fingers makes each whole-circuit iteration cheaper (p1db_gain took 12% fewer iterations and 32% less time). The junctions bench took 20% more iterations (118,885 against 99,253), which was not looked into. The README gives the figures by bench.

Q1's reverse VBE and the top bypass P1dB level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search did not hold the off Q1's base swing in bypass, as the third attempt had. The drawn set gives 0.970 V of reverse VBE at +15 dBm at ss_hot (q1_vbe_reverse, limit 1.0 V), against 0.70 V in release 1.0. The port coils match rf_in in bypass, so rf_in swings 1.00 to 1.09 times the incident wave at 10 GHz, where release 1.0's mismatch left 0.85 to 0.94. The base's share of rf_in's swing stayed about the same (0.375 against 0.363 at ss_hot), so the swing per incident wave rose from 0.323 to 0.379 at ss_hot on the n-port models. A search of the six coils alone with that swing held to 0.35 at every corner and crossing, which would give about 0.85 V, ended 0.066 dB short of the S22 row and of K's target at ff_cold (0.234 dB short with 0.33). A smaller C_in or a wider base clamp would hold the swing, but each costs gain-mode match and gain (case Y4), and neither was tried. The row is met with 0.03 V to spare, so an input above +15 dBm in bypass must not be applied.

The first clean-clone CI run of the drawn set (ea1f522) stopped the p1db_bypass run at ss_hot with "timestep too small" on an off Q1 unit at the +17 dBm level, where the reverse VBE reached 1.9 V, far past the rating. A run of that level alone with the step held to 2 ps passed, and so did a run at +16 dBm with the deck's 3 ps. The levels now stop at +16 dBm, which still lies 0.8 dB above the highest 1 dB point (+15.21 dBm at ff_cold).

Attenuated range
----------------

The attenuated range keeps the low-pass section of C_in, L_S and C_out and attenuates at its ends. A shunt leg at each port (xschem/atten_legs.sch) is on only in this range, and the series switch is split into M_SW_A (3 fingers, on in bypass and in the attenuated range) and M_SW_B (11 fingers, on in bypass only). Together they form a pi attenuator whose arms are the legs and the 3 fingers, about 75 ohm in series at tt. Each leg is a 2 pF block C_P from the port, an hv NMOS, and a 2 pF block C_Q to vss. Both inner nodes sit at 0.6 V from the switch's divider (bias_mid) through 65 kohm, so no leg carries DC and its junctions are reverse-biased like the switch's. Its gate is fed from atten_en through 20 kohm. The bottom plates of C_P face the leg, so the ports see only the top plates.

Search on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes were found before the legs were drawn, on two-ports of the extracted core and driver of 1a07c61 (release 1.1). ``signoff sim`` of sp_gain and sp_bypass gave them at the five corners, the six crossings and the 60 tolerance cases. The legs were simulated alone at each corner with the kit's devices (cap_cmim blocks, the hv NMOS with rfmode=1, rhigh bias and gate resistors, and 20 fF for the bottom plate of C_P), on and off, from 1 to 30 GHz. For the attenuated range the decks of sp_bypass were run again with 14 - k of the extracted switch fingers moved to a gate of their own, held at vss through 40 ohm in place of M_CLAMP_B, for k from 2 to 8. A leg and a port coil are shunt elements at a port, so adding them to the two-port's Y matrix is exact. The port coils L_IN and L_OUT were the only retuned elements. Nothing was added at switch_source or sw_out.

The off legs add at 10 GHz:

.. list-table::
   :header-rows: 1

   * - Node
     - Added capacitance, ss_hot
     - ff_cold
   * - rf_in, 30 um leg
     - 34.6 fF
     - 33.5 fF
   * - rf_out, 50 um leg
     - 40.3 fF
     - 39.0 fF
   * - switch_drain, switch_source, sw_out
     - none
     - none

Their cost, as least margins over the five corners and six crossings, and over the tolerance set as well:

.. list-table::
   :header-rows: 1

   * - Case
     - Gain >= 12 dB
     - Gain S11 <= -8 dB
     - Bypass loss >= -6 dB
     - Bypass S11 <= -7 dB
     - Gain S22 <= -10 dB (own)
   * - Release 1.1, no legs
     - 0.547 / 0.311 dB
     - 1.148 / 0.645 dB
     - 0.448 / 0.305 dB
     - 1.326 / 0.796 dB
     - 0.307 dB
   * - Leg at rf_in only, coils of 1.1
     - 0.420 / 0.189 dB
     - 0.467 / -0.040 dB
     - 0.227 / 0.076 dB
     - 0.334 / -0.082 dB
     - 0.418 dB
   * - Leg at rf_out only, coils of 1.1
     - 0.374 / 0.125 dB
     - 1.215 / 0.701 dB
     - 0.375 / 0.220 dB
     - 1.631 / 1.125 dB
     - -0.563 dB
   * - Both legs, coils of 1.1
     - 0.250 / 0.005 dB
     - 0.536 / 0.017 dB
     - 0.163 / -0.001 dB
     - 0.606 / 0.222 dB
     - -0.490 dB
   * - Both legs, L_IN 1.299 nH, L_OUT 0.865 nH
     - 0.398 / 0.167 dB
     - 2.485 / 1.990 dB
     - 0.299 / 0.167 dB
     - 1.775 / 1.187 dB
     - 0.240 dB

The leg at rf_in costs 0.13 dB of gain and 0.68 dB of gain-mode S11, and the one at rf_out 0.17 dB of gain and 0.87 dB of S22. A smaller L_IN and L_OUT take both legs' capacitance up. K and delta kept at least 0.13 and 0.31 of margin in every case.

The search first swept both legs from 30 to 60 um at C_P = C_Q of 1, 2 and 3 pF and k from 2 to 5, with L_IN and L_OUT fitted for each, on the least margin over every row of the five corners and six crossings. The K rows were counted at ten times their margin, so that 0.01 of K weighs as 0.1 dB. 1 pF blocks added up to 16 ohm of reactance to the legs and no set met the attenuated range's S11. k of 2 left the window above -12 dB with legs over 35 um. Legs over 50 um took the attenuated range's S11 above -7 dB. The best sets had k = 3 or 4, C_P of 2 or 3 pF and a leg of 30 to 40 um at rf_in. They were then fitted over the tolerance set too, at k = 3:

.. list-table::
   :header-rows: 1

   * - C_P, C_Q
     - Leg at rf_in
     - Leg at rf_out
     - L_IN, L_OUT
     - Least margin, tolerance set
     - Attenuated S21, 11 corners
     - Attenuated S11 margin
   * - 2 pF
     - 30 um
     - 40 um
     - 1.295, 0.876 nH
     - 0.191 dB (gain)
     - -14.37 to -12.21 dB
     - 1.76 dB
   * - 2 pF
     - 30 um
     - 50 um
     - 1.298, 0.865 nH
     - 0.168 dB (gain)
     - -14.80 to -12.60 dB
     - 1.83 dB
   * - 2 pF
     - 35 um
     - 50 um
     - 1.282, 0.869 nH
     - 0.161 dB (gain)
     - -15.05 to -12.93 dB
     - 1.23 dB
   * - 3 pF
     - 30 um
     - 50 um
     - 1.242, 0.845 nH
     - 0.135 dB (gain)
     - -14.87 to -13.17 dB
     - 2.08 dB

The second set was taken, since it holds the window nearest its middle. Its least margins over the tolerance set are in the last row of the cost table. With the legs' bias resistors at 10 kohm instead of 65 kohm the least gain fell another 0.06 dB, so they are 20 um of rhigh. K's target at ff_cold (1.1) kept 0.055 and the noise figure was not on the two-ports.

From these figures the attenuated range's rows were set before the range entered the configuration: S21 from 8.5 to 11.5 GHz between -15.7 and -11.7 dB at every corner and crossing (a window of 4 dB around the search's -14.80 to -12.60 dB, 0.9 dB from each edge), and S11 at most -7 dB. The plan's first window, -16 to -12 dB, would have left 0.6 dB at the top.

Drawn
~~~~~

layout/lna_core.tcl places each leg in a column outside its port: C_P under the port line, the hv NMOS and its gate resistor in a tie ring, and C_Q below. The bias resistors stand beside the ring. atten_en runs along the bottom edge on Metal2 and bias_mid on Metal3 down the left edge and along the bottom, clear of every RF node. M_SW keeps its one strip of 14 fingers under one drain and one source bar, and only its poly gate strap is cut in two, so M_SW_B's 11 fingers and M_SW_A's 3 share the switch's nodes as before (case R2). M_SW_B's gate street, R_G_B and M_CLAMP_B sit left of R_G in the switch's tie ring. The core is now 438 um by 263 um (115,000 um2). DRC gives no error and LVS matches.

Extracted wiring capacitance of the core alone (``signoff extract``), before and after the legs:

.. list-table::
   :header-rows: 1

   * - Node
     - Release 1.1
     - With the legs
   * - switch_drain
     - 42.65 fF
     - 42.65 fF
   * - switch_source
     - 31.91 fF
     - 31.96 fF
   * - sw_out
     - 23.41 fF
     - 23.41 fF
   * - rf_in
     - 24.76 fF
     - 41.07 fF
   * - rf_out
     - 15.02 fF
     - 28.65 fF

The port lines to the legs and the fringe of the top plates of C_P added 16 fF at rf_in and 14 fF at rf_out beyond the search's leg models. With the search's coils the drawn core met every row, but bypass loss kept only 0.024 dB over the tolerance set (ss_hot with 25 fF at the ports). The port coils were fitted again on the drawn core's two-ports in the same way, to L_IN 1.08 nH and L_OUT 0.855 nH. ``signoff sim`` of sp_gain, sp_bypass, sp_atten and noise at the five corners, of the crossings and of the tolerance configuration on 4a4cbd9 then gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Five corners
     - Crossings
     - Tolerance set
   * - gain >= 12 dB
     - 13.18 dB (ff_hot)
     - 12.39 dB (ss_bcs_hot)
     - 12.15 dB (ss_bcs_hot, L_O -3%)
   * - gain S11 <= -8 dB
     - -11.52 dB (ff_cold)
     - -12.49 dB (ss_bcs_cold)
     - -11.02 dB (ff_cold, L_O +3%)
   * - K >= 1
     - 1.156 (ff_cold)
     - 1.223 (ff_hot_low)
     - 1.150 (ff_cold, L_E -3%)
   * - bypass loss >= -6 dB
     - -5.72 dB (ss_hot)
     - -5.19 dB (ss_bcs_hot)
     - -5.85 dB (ss_hot, ports)
   * - bypass S11 <= -7 dB
     - -8.89 dB (ss_cold)
     - -8.87 dB (ss_cold_high)
     - -8.26 dB (ff_wcs_cold, ports)
   * - gain S22 <= -10 dB (own)
     - -10.16 dB (ss_hot)
     -
     -
   * - noise figure <= 4 dB
     - 3.32 dB (ss_hot)
     -
     -
   * - attenuated S21, -15.7 to -11.7 dB
     - -14.85 to -12.62 dB
     - -14.17 to -12.82 dB
     -
   * - attenuated S11 <= -7 dB
     - -9.43 dB (ss_cold)
     - -8.84 dB (ff_wcs_cold)
     -

These agree with the two-port fit within 0.001 dB. The noise figure at ss_hot rose from 3.21 to 3.32 dB.

Mode changes, power and junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The modes bench powers up in gain mode and then makes every change among the three modes in one transient: bypass at 12 us, the attenuated range at 16 us, gain at 20 us, the attenuated range at 26 us, bypass at 32 us and gain at 36 us, each change moving one pin. Two shorter runs power up in bypass and in the attenuated range. A change that leaves the cascode off is judged on the legs' gate, drain and source nodes, M_SW_B's gate and the switch's drain and source, which must come within 1% of their settled level (at least 1 mV), and on Q1's current wherever the change moves it. The analysis fails if a watched net still moves at the end of its stretch.

The leg and switch bias sits on bias_mid behind the divider, with about 18 pF on it (C_MID, and the DC blocks of the switch and the legs through their bias resistors). With the divider at 2 x 100 kohm the attenuated power-up took 4.77 us at tt and 7.55 us at ss_cold against 5 us, since bias_mid rose with a time constant of 1.0 us at tt and 1.6 us at ss_cold. Even a 5% band took 4.95 us at ss_cold, so the divider was halved to 2 x 50 kohm, which doubles its 6 uA from v12. The power-up then took 4.17 us at ss_cold (``signoff sim`` of modes at ss_cold on the tree of 1eab242), and bypass and the attenuated range draw 16.5 uW at tt against 20 uW. With that divider the edge from the attenuated range into gain mode stopped at ff_cold with "timestep too small" on QB, 0.9 ns into the edge, and passed once the edge took 2 ns in ten steps 0.2 ns apart.

The power bench changes to the attenuated range after bypass and prints its power (atten_uw). The junctions bench runs its +6 dBm burst a second time 100 ns after a change from gain mode to the attenuated range, with the legs' drains and sources watched beside the switch's, and prints atten_junction_forward_v. With the divider at 2 x 100 kohm this was at most 0.083 V (ss_hot).

Compression and reverse VBE in the attenuated range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

p1db_atten takes the input P1dB at 10 GHz from single-tone transients at -10, +6, +8, +10, +12 and +15 dBm, each from the operating point over 10 to 20 ns. A first sweep from -20 to +15 dBm put the 1 dB point at 7.33 dBm (ss_hot), 7.75 dBm (ss_cold), 10.17 dBm (tt), 11.98 dBm (ff_hot) and 13.25 dBm (ff_cold). The kept levels bracket it at every corner, and the level at +12 dBm makes the row's verdict independent of the interpolation. Each level takes about 23,000 iterations, against about 100,000 for a bypass level. Levels of +16 to +18 dBm stopped on their time step at tt, so the top level is the rated +15 dBm, where the off Q1's reverse VBE is taken.

The own row atten_p1db (at least +12 dBm, the plan's figure) is not met, as case y1 foresaw. The loss grows gradually from below +6 dBm, where it is already 0.74 dB higher at ss_hot. At +12 dBm at ss_hot switch_drain and the leg's drain swing from about -0.6 to +2.0 V around their 0.57 V bias, while the gates of M_SW_A and M_P1 behind 20 kohm follow only about 0.3 and 0.4 of that swing. The on fingers then lose their overdrive at the crest, and their junctions to vss are forward-biased at the trough. The reverse VBE of the off Q1 at +15 dBm is 1.02 V at ss_hot, against 1.0 V (0.97 V in bypass in release 1.1). Both rows are in signoff/pending with their figures. No attempt on them has been made yet. A higher bias of the legs' and switch's nodes, gates that follow more of the swing, or fewer ohms in the legs' channels with more in resistors would each be a starting point, and each moves the gain-mode and bypass margins of the search above.

Whole circuit
~~~~~~~~~~~~~

The function bench now starts in gain mode with atten at vdd (burst at 1 to 3 ns), drops atten at 3 ns (burst at 5 to 7 ns), changes to bypass at 7 ns (burst 3 us later) and raises atten at 3.008 us (burst 2 us later). A probe at ss_cold showed the legs settled within 0.003 dB 1 us after the edge. The gain with atten at vdd differs from that with atten at vss by at most 0.002 dB. The bursts in bypass and in the attenuated range are at -20 dBm, over 20 dB below their 1 dB points, because with the looser charge tolerance below their steps at -30 dBm exceeded the 5 ps that the measurement accepts. The previous deck no longer finished at ss_hot within signoff's 30 minutes, since its step stayed below 0.1 ns after the change to bypass, so the charge tolerance is now 1e-12 instead of 1e-13. The looser tolerance lets gear damp every figure by about 0.05 dB more at tt (15.871 against 15.921 dB of gain).

Behavioural model
~~~~~~~~~~~~~~~~~

The model has the atten pin, decoded as mode_driver does, so atten has no effect in gain mode. M_SW_A and M_SW_B are separate devices with their own gates, and each leg is C_P, its hv NMOS and C_Q, biased from bias_mid and gated from atten_en. Every hv NMOS is now fitted from its extracted fingers. The kit's RF model of one instance of many fingers does not give the admittance of the same fingers apart (off, M_SW_B as one 11-finger instance shows five times their loss), and that difference had left the model 0.3 to 0.5 dB low in bypass. An on device shows a negative drain-source capacitance, which a transient cannot take, so it is a small inductance in series with the channel (16 to 69 pH), exact at 10 GHz. gain_en_b is a node of the model with mode_driver's output admittance (138 ohm and 70 fF in gain mode at tt), because that output swings about 12% of coll through M_CC's gate. The model bench compares S21 at 10 GHz in all three modes. Its decks have about 70 more nodes, so the bench takes about 1.5 minutes a corner, against 47 s before. doc/records.rst was not made again.

Cost of the attenuated range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI runs of release 1.0 (846149f) and of fd6ec41 were started together at 05:15 UTC on the 8-core machine, each with an empty HOME. Over bypass_lna and lna_core, fd6ec41 took 16,308 s of summed ngspice analysis time against 11,092 s (1.47 times) and 3.13 million transient iterations of the transistor benches against 1.74 million (1.80 times). The release-1.0 run ended 20 minutes before, so the rest of fd6ec41's run shared the machine less, which favours it. The modes chain took 3.1 times release 1.0's modes time, since each of its six edges costs 1,000 to 1,600 time points in its first 10 ns, against two edges before. junctions took 1.9 times (a second burst), power 1.7 times (a third stretch in every sample), function 1.6 times (two more bursts and the looser charge tolerance that it needs), and p1db_atten is new (1,630 s, about 23,000 iterations a level). ngspice simulates 74 RF fingers, against 58. The limit of 1.4 times is missed, and the item stands in signoff/pending. No attempt on the cost has been made yet. The modes chain's quiet stretches cost only about 100 time points a microsecond, so shortening them saves little, and the edges themselves would have to be cheaper.

Failures met with the attenuated range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The legs' odd finger counts (3 and 5) left the last source strip off the upper bar, so LVS split each leg. mos_wiring now runs the upper bar to the end of an odd-count device.
- The split gate straps first drew their contacts to the ends of the poly, against the 0.07 um enclosure rule, and the strap of the rf_out leg left a TopMetal1 notch. Both were redrawn.
- The core bench instantiated lna_core without the three new enables and stopped. It now holds them off in gain mode.
- With 2 x 100 kohm on the switch's divider the attenuated power-up took 7.55 us at ss_cold. The divider is now 2 x 50 kohm (see "Mode changes, power and junctions").
- With that divider the modes chain stopped at ff_cold on the edge from the attenuated range into gain mode, and the p1db_bypass level at +16 dBm stopped at ff_cold on the mirror's emitter node. The edge now takes 2 ns in ten steps, and the bypass levels stop at +15 dBm, above the highest 1 dB point (+14.97 dBm, ff_cold).
- The old function deck did not finish at ss_hot within 30 minutes once the legs were in. Its charge tolerance is now 1e-12 (see "Whole circuit").
- The off Q1's reverse VBE at +15 dBm in bypass rose from 0.97 to 1.0035 V at ss_hot with the legs and the retuned L_IN, past the own row's 1.0 V. It is in signoff/pending with the attenuated range's P1dB and reverse VBE, and no attempt has been made yet.

Bench traps
-----------

- The kit's xschem rc file sources the rules of the kit named by the PDK variable, which names another kit in this shell. The netlists came out with every project symbol missing. The Makefile sets PDK=ihp-sg13g2 for xschem and fails on a netlist with a missing symbol.
- ``wrs2p`` writes no file without an Rbase vector and ngspice still exits 0. The S-parameter decks set ``.csparam Rbase=50``.
- In the function bench the simulator stepped over the 10 GHz bursts with steps of 5.7 ps (17 a cycle) and, after the long quiet stretch, of 5 ns. The deck sets ``trtol=1`` and places idle breakpoints just before the second burst. The gain-mode figure then agrees with the small-signal S21 at 10 GHz within 0.1 dB.
- The bypass P1dB lies above +15 dBm at tt, so the first set of levels (up to +15 dBm) never reached the 1 dB point and the measurement failed. The levels were raised to run to +23 dBm. On the drawn core the run at ss_hot then stalled on its time step at +23 dBm, with 3.7 V of reverse VBE on the off Q1, and the drawn core's bypass P1dB is at most 15.4 dBm (ff_cold). The levels then stopped at +21 dBm, 5.6 dB past the highest 1 dB point, and they now stop at +17 dBm (see the cost note below). The measurement fails if a level set never reaches the point.
- With the RF model on the hv NMOS (rfmode=1), the modes bench stopped with "timestep too small" in the edge into gain mode at tt and ff_cold, and at the cold crossings once the reference had four units. The node named in the message changed from run to run, but a probe of the stalled run showed every HBT idling within a few mV of zero bias, which is where the kit notes that self-heating stalls. Holding the step at 2 ns, turning the RF model off on M_PD, taking self-heating off the reference units, a 200 kohm bleed on vb, gmin up to 1e-8 and trapezoidal integration each passed some corners and failed others. On the schematic, 1 Gohm on every node (rshunt) with a charge tolerance (chgtol) of 1e-16 passed every corner and crossing. On the drawn core, whose RF transistors are simulated finger by finger with their non-quasi-static model, that tolerance held ngspice to tiny steps for over 15 minutes a run, and the default one took as long. A chgtol of 1e-13 passed tt and ff_cold on the drawn core but not ff_hot. The deck now sets rshunt to 1 Gohm and limits the integration to first order (maxord=1, backward Euler), which passed all five corners on the drawn core in 150 to 220 s, with the same settling times and largest VCE as the schematic within 0.01 us and 0.01 V at ff_hot. A chgtol of 1e-12 set for every bench cut a P1dB run on the drawn core from about 18 to 10 minutes and moved its gain by under 0.005 dB at three levels, but the function bench then stepped its bypass window at 8 ps, coarser than its measurement accepts. The loose tolerance is therefore set only in the decks whose step is held short or whose figures are averages: the two P1dB decks (then at 2 ps steps), modes and power. The bypass P1dB deck and the power deck also stalled on the idle HBTs (at ss_hot and at the ss_bcs_cold crossing), so they set rshunt to 1 Gohm too, and power takes first-order steps like modes. The 1 Gohm shunts draw well under 1 uW from the rails, which the bypass power figure includes.
- ``make records`` reads the model cards and kit headers from the run folders of ``signoff sim signoff/bypass_lna.toml model``, and every ``signoff sim`` of that bench empties them first. A records run during which the model bench was run again by hand failed on a deck whose card had gone (ss_cold). Let a records run finish before running the model bench again.
- The ss_bcs_hot crossing stopped the modes run with "timestep too small" at vb, 0.24 us after the return to gain mode. At that moment bias_en was rising through 0.43 V and M_EN was about to connect iref to vb, while the HBTs idled near zero bias and gain_en_b held M_CB, M_CC and M_PD off. The step into the bias_en edge failed to converge and was cut about 700-fold. In that one short step the internal body and non-quasi-static nodes of the off RF NMOS on base and vb (the 16 fingers of M_CB and the two end fingers of M_PD) jumped from 0 to about 0.2 V, and from there the run ran away. The same jump stops tt at its start-up release once the step there is a few ns long. gmin, reltol, itl4, pivrel, chgtol, KLU and removing rshunt each passed some runs and failed others. The deck now puts idle corners 2 ns apart on the mode source from 0.25 to 0.7 us after power-up and from 0.2 to 0.65 us after the return to gain mode, which spans the release at all five corners and six crossings and holds the step near 1 ns there. Corners 4 ns apart still failed at ss_bcs_cold. With the RF model taken off M_CB alone, the old 30 us deck ran through at ss_bcs_hot, with the same settling times within 0.002 us and the same largest VCE, so the stall comes from the RF model in its off state. Taking rfmode off M_CB and M_PD is a circuit change, which costs gain-mode S21 on the base (the kit note gives about 0.25 dB for the switch and clamps), and was not made.
