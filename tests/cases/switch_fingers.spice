* Drawn core with the split switch's fingers, cut down
.subckt lna_core rf_in rf_out sw_out base vb emit coll vcc_lna v12 iref gain_en gain_en_b bias_en vss mid e1 cb2 switch_drain switch_source atten_en switch_b_en switch_b_en_b
X1 switch_drain xswitch_switch_gate switch_source vss sg13_hv_nmos ad=2.17p pd=11.8u as=2.17p ps=11.8u w=11.425u l=0.45u rfmode=1
X2 switch_source xswitch_switch_gate switch_drain vss sg13_hv_nmos ad=2.17p pd=11.8u as=3.88p ps=23.5u w=11.425u l=0.45u rfmode=1
X3 switch_drain xswitch_switch_b_gate switch_source vss sg13_hv_nmos ad=2.17p pd=11.8u as=2.17p ps=11.8u w=11.425u l=0.45u rfmode=1
X4 switch_drain xswitch_switch_gate switch_source vss sg13_hv_nmos ad=3.88p pd=23.5u as=2.17p ps=11.8u w=11.425u l=0.45u rfmode=1
X5 xswitch_switch_gate gain_en vss vss sg13_hv_nmos ad=5.1p pd=30.7u as=2.85p ps=15.4u w=15u l=0.45u rfmode=1
X6 xlegs_leg1_bottom xlegs_leg1_gate xlegs_leg1_top vss sg13_hv_nmos ad=1.9p pd=10.4u as=3.4p ps=20.7u w=10u l=0.45u rfmode=1
X7 vss gain_en xswitch_switch_gate vss sg13_hv_nmos ad=2.85p pd=15.4u as=5.1p ps=30.7u w=15u l=0.45u rfmode=1
Cw1 xlegs_leg1_top rf_in 3.5f
Cw2 xswitch_switch_b_gate atten_en 1f
Cw3 xlegs_leg1_bottom xlegs_leg1_top 2f
Cw4 coll gain_en_b 7f
.ends lna_core
