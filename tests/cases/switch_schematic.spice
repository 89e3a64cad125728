* Schematic of the split switch and one leg, cut down
.subckt bypass_switch sw_in sw_out gain_en gain_en_b v12 vss switch_drain switch_source switch_b_en switch_b_en_b bias_mid
XM_SW_A switch_drain switch_gate switch_source vss sg13_hv_nmos w=34.28u l=0.45u ng=3 m=1 rfmode=1
XM_SW_B switch_drain switch_b_gate switch_source vss sg13_hv_nmos w=125.72u l=0.45u ng=11 m=1 rfmode=1
XM_CLAMP switch_gate gain_en vss vss sg13_hv_nmos w=30u l=0.45u ng=2 m=1 rfmode=1
.ends

.subckt atten_legs rf_in rf_out atten_en bias_mid vss
XM_P1 leg1_top leg1_gate leg1_bottom vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1 rfmode=1
.ends
