v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -40 -560 0 0 0.5 0.5 {}
C {iopin.sym} -20 -480 0 0 {name=p_vb lab=vb}
C {iopin.sym} 100 -480 0 0 {name=p_iref lab=iref}
C {ipin.sym} 220 -480 0 0 {name=p_bias_en lab=bias_en}
C {ipin.sym} 340 -480 0 0 {name=p_gain_en_b lab=gain_en_b}
C {iopin.sym} 460 -480 0 0 {name=p_vss lab=vss}
T {reference enable} -40 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M_EN l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -330 20 -350 {lab=iref}
C {lab_pin.sym} 20 -350 3 0 {name=l1 sig_type=std_logic lab=iref}
N -20 -300 -40 -300 {lab=bias_en}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=bias_en}
N 20 -270 20 -250 {lab=vb}
C {lab_pin.sym} 20 -250 1 0 {name=l3 sig_type=std_logic lab=vb}
N 20 -300 40 -300 {lab=vss}
C {lab_pin.sym} 40 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {32 um keeps the drop small at 0.25 mA
with the gate only 1.4 V above vb} 40 -360 0 0 0.25 0.25 {}
T {reference device} -40 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -80 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
N 20 -110 20 -130 {lab=vb}
C {lab_pin.sym} 20 -130 3 0 {name=l5 sig_type=std_logic lab=vb}
N -20 -80 -40 -80 {lab=vb}
C {lab_pin.sym} -40 -80 0 0 {name=l6 sig_type=std_logic lab=vb}
N 20 -50 20 -30 {lab=eb}
C {lab_pin.sym} 20 -30 1 0 {name=l7 sig_type=std_logic lab=eb}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 60 0 0 {name=R_EB w=1u l=2.46u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 30 20 10 {lab=eb}
C {lab_pin.sym} 20 10 3 0 {name=l9 sig_type=std_logic lab=eb}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 1 0 {name=l10 sig_type=std_logic lab=vss}
T {R_EB 700 ohm gives 7.7 mA in Q1 at tt (sp_gain), for 8 mA planned. It is set with the model's own
emitter resistance, L_E's DC resistance and self-heating, and sits above
the 12 ohm of R_E1 scaled by 32 because Q1 runs at four times the current density of QB.} 60 30 0 0 0.25 0.25 {}
T {decoupling} 500 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 540 -80 0 0 {name=C_VB_1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 540 -110 540 -130 {lab=vb}
C {lab_pin.sym} 540 -130 3 0 {name=l11_1 sig_type=std_logic lab=vb}
N 540 -50 540 -30 {lab=vss}
C {lab_pin.sym} 540 -30 1 0 {name=l12_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 -80 0 0 {name=C_VB_2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 620 -110 620 -130 {lab=vb}
C {lab_pin.sym} 620 -130 3 0 {name=l11_2 sig_type=std_logic lab=vb}
N 620 -50 620 -30 {lab=vss}
C {lab_pin.sym} 620 -30 1 0 {name=l12_2 sig_type=std_logic lab=vss}
T {C_VB 10 pF} 580 -110 0 0 0.25 0.25 {}
T {bypass pull-down} 500 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 540 220 0 0 {name=M_PD l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos rfmode=1 spiceprefix=X}
N 560 190 560 170 {lab=vb}
C {lab_pin.sym} 560 170 3 0 {name=l13 sig_type=std_logic lab=vb}
N 520 220 500 220 {lab=gain_en_b}
C {lab_pin.sym} 500 220 0 0 {name=l14 sig_type=std_logic lab=gain_en_b}
N 560 250 560 270 {lab=vss}
C {lab_pin.sym} 560 270 1 0 {name=l15 sig_type=std_logic lab=vss}
N 560 220 580 220 {lab=vss}
C {lab_pin.sym} 580 220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {43 ohm on, empties C_VB in under 2 ns
before the switch gate rises} 580 160 0 0 0.25 0.25 {}
