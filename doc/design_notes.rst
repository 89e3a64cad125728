Design notes
============

Each note records a design failure met while the circuit was built, with its cause and the fix taken. Figures are from the schematic unless a note says otherwise, and name the run that made them.

Bypass switch DC blocks
-----------------------

With Cs1 and Cs2 of 1.5 to 1.74 pF, no width of M_sw met bypass S21 of -4 dB, S11 of -11 dB and a port coupling of 7 fF in gain mode together at tt. The blocks' series reactance (about -10 ohm each at 10 GHz) had to be cancelled by L_S, and the larger L_S raised the gain-mode coupling through the off switch. The blocks were raised to 3 pF (45 um square), M_sw to 150 um in 22 fingers and the gate clamp to 120 um, with L_S at 0.65 nH. The switch-alone bench then gave -3.90 dB, -11.6 dB and 6.8 fF at tt. The bottom-plate capacitance of the larger blocks is not in the kit's model and is left to extraction.

Bypass path without a series coil
---------------------------------

The off cascode leaves C_in and C_out as shunt capacitors of about 145 fF at the two ports in bypass. Without a series coil between them, the switch-alone deck (3 pF blocks, 150 um switch, 145 fF in series with 20 ohm at each port) gave S11 of -6.5 dB and S21 of -5.4 dB at 11.5 GHz at ss_hot, against -7 dB and -6 dB. A coil L_S of 0.65 nH (Q = 10) from the switch to rf_out forms a low-pass pi section with the two shunt capacitors. The same deck then gave -10.5 dB and -4.7 dB.

Supply header gate
------------------

A 30 kohm gate resistor gave a 24 ns rise of vcc_lna, far short of the 100 ns that keeps Q2 below 1.5 V while its base follows the divider. The resistor was raised to 120 kohm, which with the 0.94 pF capacitor and the header's own gate capacitance gives a 99 ns rise (10 to 90%) at tt on the driver bench.

Bias enable delay
-----------------

A 240 kohm delay resistor released the mirror 220 ns after vcc_lna started to rise. It was raised to about 290 kohm (287 ns at tt). The delay capacitor is emptied by an NMOS in bypass, and bias_en is formed by a NOR with gain_en_b, so the mirror is removed one gate after a change to bypass and does not wait for the capacitor.
