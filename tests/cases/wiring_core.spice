* Drawn core with its wiring capacitance, cut down
.subckt lna_core rf_in rf_out sw_out base vb emit coll vcc_lna v12 iref gain_en gain_en_b bias_en vss mid e1 cb2 switch_drain switch_source
XC_in rf_in base cap_cmim w=12.18u l=12.18u
X7 switch_source xswitch_switch_gate switch_drain vss sg13_hv_nmos w=5.905u l=0.45u rfmode=1
Cw0 base vss 30f
Cw1 base gain_en_b 4f
Cw2 base emitter_ 0.5f
Cw3 coll rf_out 1.5f
Cw4 base rf_in 1.1f
Cw5 switch_drain switch_source 7f
Cw6 rf_in vss 2f
Cw7 emit vb 0.2f
Cw8 emit vss 20f
Cw9 vb net_1_2 0.4f
.ends lna_core
