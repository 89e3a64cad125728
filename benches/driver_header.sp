* Mode driver header drop
xdriver bypass atten vdd vcc_lna gain_en gain_en_b bias_en atten_en switch_b_en switch_b_en_b 0
+ mode_driver

* rail
vvdd vdd 0 {vdd}

* bypass for 20 ns, then gain mode, through 1 kohm with a 1 ns edge
vmode mode_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xrmode mode_src bypass 0 rppd w=1u l=3.6u b=0

* atten low, so bypass is the plain range
vatten atten_src 0 0
xratten atten_src atten 0 rppd w=1u l=3.6u b=0

* core current on vcc_lna
* rppd 10 by 9 um, about 240 ohm at tt. It draws 8.3 mA at ss_hot and
* up to 11.5 mA at ff_cold, above the core's 7.7 to 8.0 mA in gain mode
* at the five corners (power bench, whole circuit).
xrload vcc_lna 0 0 rppd w=10u l=9u b=0

* Gate loads of the core, from the gate areas of its schematic at the hv
* oxide's 4.65 fF/um2 (toxo 7.43 nm), with 20% for overlap and fringe:
* gain_en M_CLAMP 54 um2, 0.30 pF
* gain_en_b M_CB, M_CC, M_PD and M_SW behind R_G 306 um2, 1.7 pF
* bias_en M_EN 58 um2, 0.32 pF
xcgain gain_en 0 cap_cmim w=14.1u l=14.1u
xcgainb gain_en_b 0 cap_cmim w=33.7u l=33.7u
xcbias bias_en 0 cap_cmim w=14.6u l=14.6u

* Gate loads of the attenuated range, at the estimates for the core's
* new devices:
* atten_en two shunt legs of about 65 um behind rhigh gate resistors, 0.3 pF
* switch_b_en M_SW_B (8 of the 14 switch fingers) behind R_G, 0.9 pF
* switch_b_en_b the clamp of M_SW_B, 0.2 pF
xcatten atten_en 0 cap_cmim w=14.1u l=14.1u
xcswitch switch_b_en 0 cap_cmim w=24.5u l=24.5u
xcswitchb switch_b_en_b 0 cap_cmim w=11.5u l=11.5u

.control
save v(vdd) v(vcc_lna) v(bias_en) i(vvdd)
tran 20n 3u 0 20n

* drop and load current over the last 200 ns, after the header ramp
let drop = v(vdd) - v(vcc_lna)
meas tran header_drop_v avg drop from=2.8u to=3u
meas tran vcc_lna_v avg v(vcc_lna) from=2.8u to=3u
meas tran bias_en_v avg v(bias_en) from=2.8u to=3u
meas tran vdd_i avg i(vvdd) from=2.8u to=3u
let load_ma = -vdd_i * 1e3
print header_drop_v vcc_lna_v bias_en_v load_ma
rusage traniter tranpoints
.endc
.end
