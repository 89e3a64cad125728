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
T {reference device, four separate units} -40 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -80 0 0 {name=QB_1 model=npn13G2 spiceprefix=X Nx=1}
N 20 -110 20 -130 {lab=vb}
C {lab_pin.sym} 20 -130 3 0 {name=l101 sig_type=std_logic lab=vb}
N -20 -80 -40 -80 {lab=vb}
C {lab_pin.sym} -40 -80 0 0 {name=l102 sig_type=std_logic lab=vb}
N 20 -50 20 -30 {lab=eb1}
C {lab_pin.sym} 20 -30 1 0 {name=l103 sig_type=std_logic lab=eb1}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 60 0 0 {name=R_EB_1 w=1u l=13.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 30 20 10 {lab=eb1}
C {lab_pin.sym} 20 10 3 0 {name=l105 sig_type=std_logic lab=eb1}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 1 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 -80 0 0 {name=QB_2 model=npn13G2 spiceprefix=X Nx=1}
N 140 -110 140 -130 {lab=vb}
C {lab_pin.sym} 140 -130 3 0 {name=l111 sig_type=std_logic lab=vb}
N 100 -80 80 -80 {lab=vb}
C {lab_pin.sym} 80 -80 0 0 {name=l112 sig_type=std_logic lab=vb}
N 140 -50 140 -30 {lab=eb2}
C {lab_pin.sym} 140 -30 1 0 {name=l113 sig_type=std_logic lab=eb2}
N 140 -80 160 -80 {lab=vss}
C {lab_pin.sym} 160 -80 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 140 60 0 0 {name=R_EB_2 w=1u l=13.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 30 140 10 {lab=eb2}
C {lab_pin.sym} 140 10 3 0 {name=l115 sig_type=std_logic lab=eb2}
N 140 90 140 110 {lab=vss}
C {lab_pin.sym} 140 110 1 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 -80 0 0 {name=QB_3 model=npn13G2 spiceprefix=X Nx=1}
N 260 -110 260 -130 {lab=vb}
C {lab_pin.sym} 260 -130 3 0 {name=l121 sig_type=std_logic lab=vb}
N 220 -80 200 -80 {lab=vb}
C {lab_pin.sym} 200 -80 0 0 {name=l122 sig_type=std_logic lab=vb}
N 260 -50 260 -30 {lab=eb3}
C {lab_pin.sym} 260 -30 1 0 {name=l123 sig_type=std_logic lab=eb3}
N 260 -80 280 -80 {lab=vss}
C {lab_pin.sym} 280 -80 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 260 60 0 0 {name=R_EB_3 w=1u l=13.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 30 260 10 {lab=eb3}
C {lab_pin.sym} 260 10 3 0 {name=l125 sig_type=std_logic lab=eb3}
N 260 90 260 110 {lab=vss}
C {lab_pin.sym} 260 110 1 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 -80 0 0 {name=QB_4 model=npn13G2 spiceprefix=X Nx=1}
N 380 -110 380 -130 {lab=vb}
C {lab_pin.sym} 380 -130 3 0 {name=l131 sig_type=std_logic lab=vb}
N 340 -80 320 -80 {lab=vb}
C {lab_pin.sym} 320 -80 0 0 {name=l132 sig_type=std_logic lab=vb}
N 380 -50 380 -30 {lab=eb4}
C {lab_pin.sym} 380 -30 1 0 {name=l133 sig_type=std_logic lab=eb4}
N 380 -80 400 -80 {lab=vss}
C {lab_pin.sym} 400 -80 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 380 60 0 0 {name=R_EB_4 w=1u l=13.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 380 30 380 10 {lab=eb4}
C {lab_pin.sym} 380 10 3 0 {name=l135 sig_type=std_logic lab=eb4}
N 380 90 380 110 {lab=vss}
C {lab_pin.sym} 380 110 1 0 {name=l136 sig_type=std_logic lab=vss}
T {QB is four units, each with its own R_EB, so that the reference averages four
mismatch draws. A single unit set most of Q1's current spread. R_EB is set with the
models' own emitter resistance, L_E's DC resistance and self-heating included.} -40 150 0 0 0.25 0.25 {}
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
