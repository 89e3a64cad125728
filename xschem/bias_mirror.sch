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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M_EN l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -330 20 -350 {lab=iref}
C {lab_pin.sym} 20 -350 3 0 {name=l1 sig_type=std_logic lab=iref}
N -20 -300 -40 -300 {lab=bias_en}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=bias_en}
N 20 -270 20 -250 {lab=vb}
C {lab_pin.sym} 20 -250 1 0 {name=l3 sig_type=std_logic lab=vb}
N 20 -300 40 -300 {lab=vss}
C {lab_pin.sym} 40 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {128 um, since vb sits near 1.2 V at ss_cold and
the gate is only about 1.1 V above it} 40 -360 0 0 0.25 0.25 {}
T {reference device, one unit} -40 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -80 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
N 20 -110 20 -130 {lab=vb}
C {lab_pin.sym} 20 -130 3 0 {name=l101 sig_type=std_logic lab=vb}
N -20 -80 -40 -80 {lab=qb_base}
C {lab_pin.sym} -40 -80 0 0 {name=l102 sig_type=std_logic lab=qb_base}
N 20 -50 20 -30 {lab=eb0}
C {lab_pin.sym} 20 -30 1 0 {name=l103 sig_type=std_logic lab=eb0}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 60 0 0 {name=R_EB_1 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 30 20 10 {lab=eb0}
C {lab_pin.sym} 20 10 3 0 {name=l110a sig_type=std_logic lab=eb0}
N 20 90 20 110 {lab=eb1}
C {lab_pin.sym} 20 110 1 0 {name=l110b sig_type=std_logic lab=eb1}
C {sg13g2_pr/rppd.sym} 140 60 0 0 {name=R_EB_2 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 30 140 10 {lab=eb1}
C {lab_pin.sym} 140 10 3 0 {name=l111a sig_type=std_logic lab=eb1}
N 140 90 140 110 {lab=eb2}
C {lab_pin.sym} 140 110 1 0 {name=l111b sig_type=std_logic lab=eb2}
C {sg13g2_pr/rppd.sym} 260 60 0 0 {name=R_EB_3 w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 30 260 10 {lab=eb2}
C {lab_pin.sym} 260 10 3 0 {name=l112a sig_type=std_logic lab=eb2}
N 260 90 260 110 {lab=vss}
C {lab_pin.sym} 260 110 1 0 {name=l112b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 760 0 0 {name=R_BC_1 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 730 20 710 {lab=vb}
C {lab_pin.sym} 20 710 3 0 {name=l120a sig_type=std_logic lab=vb}
N 20 790 20 810 {lab=bc1}
C {lab_pin.sym} 20 810 1 0 {name=l120b sig_type=std_logic lab=bc1}
C {sg13g2_pr/rppd.sym} 140 760 0 0 {name=R_BC_2 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
N 140 730 140 710 {lab=bc1}
C {lab_pin.sym} 140 710 3 0 {name=l121a sig_type=std_logic lab=bc1}
N 140 790 140 810 {lab=bc2}
C {lab_pin.sym} 140 810 1 0 {name=l121b sig_type=std_logic lab=bc2}
C {sg13g2_pr/rppd.sym} 260 760 0 0 {name=R_BC_3 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 730 260 710 {lab=bc2}
C {lab_pin.sym} 260 710 3 0 {name=l122a sig_type=std_logic lab=bc2}
N 260 790 260 810 {lab=bc3}
C {lab_pin.sym} 260 810 1 0 {name=l122b sig_type=std_logic lab=bc3}
C {sg13g2_pr/rppd.sym} 380 760 0 0 {name=R_BC_4 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
N 380 730 380 710 {lab=bc3}
C {lab_pin.sym} 380 710 3 0 {name=l123a sig_type=std_logic lab=bc3}
N 380 790 380 810 {lab=bc4}
C {lab_pin.sym} 380 810 1 0 {name=l123b sig_type=std_logic lab=bc4}
C {sg13g2_pr/rppd.sym} 500 760 0 0 {name=R_BC_5 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 730 500 710 {lab=bc4}
C {lab_pin.sym} 500 710 3 0 {name=l124a sig_type=std_logic lab=bc4}
N 500 790 500 810 {lab=qb_base}
C {lab_pin.sym} 500 810 1 0 {name=l124b sig_type=std_logic lab=qb_base}
T {R_EB is three stripes of R_E1's unit rppd in series, so QB and Q1
drop about the same 0.2 V on the same resistor. QB is one unit at about a
quarter of a Q1 unit's current density, which keeps the VT term small.} -40 150 0 0 0.25 0.25 {}
T {R_BC 66 kohm. QB's base current raises vb as Q1's base current
lowers the reference, so the ratio holds as beta falls when hot} -40 850 0 0 0.25 0.25 {}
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
