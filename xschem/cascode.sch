v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode} -40 -1020 0 0 0.5 0.5 {}
C {ipin.sym} -20 -940 0 0 {name=p_rf_in lab=rf_in}
C {opin.sym} 100 -940 0 0 {name=p_rf_out lab=rf_out}
C {iopin.sym} 220 -940 0 0 {name=p_base lab=base}
C {iopin.sym} 340 -940 0 0 {name=p_emit lab=emit}
C {iopin.sym} -20 -900 0 0 {name=p_coll lab=coll}
C {iopin.sym} 100 -900 0 0 {name=p_vcc_lna lab=vcc_lna}
C {ipin.sym} 220 -900 0 0 {name=p_gain_en_b lab=gain_en_b}
C {iopin.sym} 340 -900 0 0 {name=p_vss lab=vss}
C {iopin.sym} -20 -860 0 0 {name=p_e1 lab=e1}
C {iopin.sym} 100 -860 0 0 {name=p_mid lab=mid}
C {iopin.sym} 220 -860 0 0 {name=p_cb2 lab=cb2}
T {input coupling} -40 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -740 0 0 {name=C_in model=cap_cmim w=11.51u l=11.51u m=1 spiceprefix=X}
N 0 -770 0 -790 {lab=rf_in}
C {lab_pin.sym} 0 -790 3 0 {name=l1 sig_type=std_logic lab=rf_in}
N 0 -710 0 -690 {lab=base}
C {lab_pin.sym} 0 -690 1 0 {name=l2 sig_type=std_logic lab=base}
T {C_in 201 fF, set with the coils and the port coils for
the input match over coil tolerance and 25 fF at the ports.
In bypass it is the shunt load seen at rf_in, and with
M_CB it sets the base swing there} 40 -780 0 0 0.25 0.25 {}
T {gain device, 8 separate units} -40 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 -520 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
N 80 -550 80 -570 {lab=mid}
C {lab_pin.sym} 80 -570 3 0 {name=l3 sig_type=std_logic lab=mid}
N 40 -520 20 -520 {lab=base}
C {lab_pin.sym} 20 -520 0 0 {name=l4 sig_type=std_logic lab=base}
N 80 -490 80 -470 {lab=e1}
C {lab_pin.sym} 80 -470 1 0 {name=l5 sig_type=std_logic lab=e1}
N 80 -520 100 -520 {lab=vss}
C {lab_pin.sym} 100 -520 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 -520 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
N 240 -550 240 -570 {lab=mid}
C {lab_pin.sym} 240 -570 3 0 {name=l7 sig_type=std_logic lab=mid}
N 200 -520 180 -520 {lab=base}
C {lab_pin.sym} 180 -520 0 0 {name=l8 sig_type=std_logic lab=base}
N 240 -490 240 -470 {lab=e1}
C {lab_pin.sym} 240 -470 1 0 {name=l9 sig_type=std_logic lab=e1}
N 240 -520 260 -520 {lab=vss}
C {lab_pin.sym} 260 -520 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 380 -520 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
N 400 -550 400 -570 {lab=mid}
C {lab_pin.sym} 400 -570 3 0 {name=l11 sig_type=std_logic lab=mid}
N 360 -520 340 -520 {lab=base}
C {lab_pin.sym} 340 -520 0 0 {name=l12 sig_type=std_logic lab=base}
N 400 -490 400 -470 {lab=e1}
C {lab_pin.sym} 400 -470 1 0 {name=l13 sig_type=std_logic lab=e1}
N 400 -520 420 -520 {lab=vss}
C {lab_pin.sym} 420 -520 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 -520 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
N 560 -550 560 -570 {lab=mid}
C {lab_pin.sym} 560 -570 3 0 {name=l15 sig_type=std_logic lab=mid}
N 520 -520 500 -520 {lab=base}
C {lab_pin.sym} 500 -520 0 0 {name=l16 sig_type=std_logic lab=base}
N 560 -490 560 -470 {lab=e1}
C {lab_pin.sym} 560 -470 1 0 {name=l17 sig_type=std_logic lab=e1}
N 560 -520 580 -520 {lab=vss}
C {lab_pin.sym} 580 -520 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -520 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
N 720 -550 720 -570 {lab=mid}
C {lab_pin.sym} 720 -570 3 0 {name=l19 sig_type=std_logic lab=mid}
N 680 -520 660 -520 {lab=base}
C {lab_pin.sym} 660 -520 0 0 {name=l20 sig_type=std_logic lab=base}
N 720 -490 720 -470 {lab=e1}
C {lab_pin.sym} 720 -470 1 0 {name=l21 sig_type=std_logic lab=e1}
N 720 -520 740 -520 {lab=vss}
C {lab_pin.sym} 740 -520 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 860 -520 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
N 880 -550 880 -570 {lab=mid}
C {lab_pin.sym} 880 -570 3 0 {name=l23 sig_type=std_logic lab=mid}
N 840 -520 820 -520 {lab=base}
C {lab_pin.sym} 820 -520 0 0 {name=l24 sig_type=std_logic lab=base}
N 880 -490 880 -470 {lab=e1}
C {lab_pin.sym} 880 -470 1 0 {name=l25 sig_type=std_logic lab=e1}
N 880 -520 900 -520 {lab=vss}
C {lab_pin.sym} 900 -520 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 -520 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
N 1040 -550 1040 -570 {lab=mid}
C {lab_pin.sym} 1040 -570 3 0 {name=l27 sig_type=std_logic lab=mid}
N 1000 -520 980 -520 {lab=base}
C {lab_pin.sym} 980 -520 0 0 {name=l28 sig_type=std_logic lab=base}
N 1040 -490 1040 -470 {lab=e1}
C {lab_pin.sym} 1040 -470 1 0 {name=l29 sig_type=std_logic lab=e1}
N 1040 -520 1060 -520 {lab=vss}
C {lab_pin.sym} 1060 -520 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1180 -520 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
N 1200 -550 1200 -570 {lab=mid}
C {lab_pin.sym} 1200 -570 3 0 {name=l31 sig_type=std_logic lab=mid}
N 1160 -520 1140 -520 {lab=base}
C {lab_pin.sym} 1140 -520 0 0 {name=l32 sig_type=std_logic lab=base}
N 1200 -490 1200 -470 {lab=e1}
C {lab_pin.sym} 1200 -470 1 0 {name=l33 sig_type=std_logic lab=e1}
N 1200 -520 1220 -520 {lab=vss}
C {lab_pin.sym} 1220 -520 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Units are separate instances so that each draws its own mismatch sample.
1.0 mA each, 8.0 mA in all} -40 -440 0 0 0.25 0.25 {}
T {emitter degeneration} -40 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=R_E1 w=28u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -290 0 -310 {lab=e1}
C {lab_pin.sym} 0 -310 3 0 {name=l35 sig_type=std_logic lab=e1}
N 0 -230 0 -210 {lab=emit}
C {lab_pin.sym} 0 -210 1 0 {name=l36 sig_type=std_logic lab=emit}
T {R_E1 21 ohm, fourteen of the mirror's 2 um stripes side by side. The
reference drops about the same 0.2 V across three of them in series,
so the ratio holds over the resistor corner} 30 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -260 0 0 {name=C_E_1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 400 -290 400 -310 {lab=emit}
C {lab_pin.sym} 400 -310 3 0 {name=l37_1 sig_type=std_logic lab=emit}
N 400 -230 400 -210 {lab=e1}
C {lab_pin.sym} 400 -210 1 0 {name=l38_1 sig_type=std_logic lab=e1}
C {sg13g2_pr/cap_cmim.sym} 480 -260 0 0 {name=C_E_2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 480 -290 480 -310 {lab=emit}
C {lab_pin.sym} 480 -310 3 0 {name=l37_2 sig_type=std_logic lab=emit}
N 480 -230 480 -210 {lab=e1}
C {lab_pin.sym} 480 -210 1 0 {name=l38_2 sig_type=std_logic lab=e1}
T {C_E 10 pF, shorts R_E1 at RF. Bottom plates on e1,
which is less sensitive to their substrate capacitance than emit} 440 -290 0 0 0.25 0.25 {}
T {cascode device} 1400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1460 -520 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
N 1480 -550 1480 -570 {lab=coll}
C {lab_pin.sym} 1480 -570 3 0 {name=l39 sig_type=std_logic lab=coll}
N 1440 -520 1420 -520 {lab=cb2}
C {lab_pin.sym} 1420 -520 0 0 {name=l40 sig_type=std_logic lab=cb2}
N 1480 -490 1480 -470 {lab=mid}
C {lab_pin.sym} 1480 -470 1 0 {name=l41 sig_type=std_logic lab=mid}
N 1480 -520 1500 -520 {lab=vss}
C {lab_pin.sym} 1500 -520 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1620 -520 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
N 1640 -550 1640 -570 {lab=coll}
C {lab_pin.sym} 1640 -570 3 0 {name=l43 sig_type=std_logic lab=coll}
N 1600 -520 1580 -520 {lab=cb2}
C {lab_pin.sym} 1580 -520 0 0 {name=l44 sig_type=std_logic lab=cb2}
N 1640 -490 1640 -470 {lab=mid}
C {lab_pin.sym} 1640 -470 1 0 {name=l45 sig_type=std_logic lab=mid}
N 1640 -520 1660 -520 {lab=vss}
C {lab_pin.sym} 1660 -520 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1780 -520 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
N 1800 -550 1800 -570 {lab=coll}
C {lab_pin.sym} 1800 -570 3 0 {name=l47 sig_type=std_logic lab=coll}
N 1760 -520 1740 -520 {lab=cb2}
C {lab_pin.sym} 1740 -520 0 0 {name=l48 sig_type=std_logic lab=cb2}
N 1800 -490 1800 -470 {lab=mid}
C {lab_pin.sym} 1800 -470 1 0 {name=l49 sig_type=std_logic lab=mid}
N 1800 -520 1820 -520 {lab=vss}
C {lab_pin.sym} 1820 -520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1940 -520 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
N 1960 -550 1960 -570 {lab=coll}
C {lab_pin.sym} 1960 -570 3 0 {name=l51 sig_type=std_logic lab=coll}
N 1920 -520 1900 -520 {lab=cb2}
C {lab_pin.sym} 1900 -520 0 0 {name=l52 sig_type=std_logic lab=cb2}
N 1960 -490 1960 -470 {lab=mid}
C {lab_pin.sym} 1960 -470 1 0 {name=l53 sig_type=std_logic lab=mid}
N 1960 -520 1980 -520 {lab=vss}
C {lab_pin.sym} 1980 -520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 -520 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
N 2120 -550 2120 -570 {lab=coll}
C {lab_pin.sym} 2120 -570 3 0 {name=l55 sig_type=std_logic lab=coll}
N 2080 -520 2060 -520 {lab=cb2}
C {lab_pin.sym} 2060 -520 0 0 {name=l56 sig_type=std_logic lab=cb2}
N 2120 -490 2120 -470 {lab=mid}
C {lab_pin.sym} 2120 -470 1 0 {name=l57 sig_type=std_logic lab=mid}
N 2120 -520 2140 -520 {lab=vss}
C {lab_pin.sym} 2140 -520 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2260 -520 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
N 2280 -550 2280 -570 {lab=coll}
C {lab_pin.sym} 2280 -570 3 0 {name=l59 sig_type=std_logic lab=coll}
N 2240 -520 2220 -520 {lab=cb2}
C {lab_pin.sym} 2220 -520 0 0 {name=l60 sig_type=std_logic lab=cb2}
N 2280 -490 2280 -470 {lab=mid}
C {lab_pin.sym} 2280 -470 1 0 {name=l61 sig_type=std_logic lab=mid}
N 2280 -520 2300 -520 {lab=vss}
C {lab_pin.sym} 2300 -520 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2420 -520 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
N 2440 -550 2440 -570 {lab=coll}
C {lab_pin.sym} 2440 -570 3 0 {name=l63 sig_type=std_logic lab=coll}
N 2400 -520 2380 -520 {lab=cb2}
C {lab_pin.sym} 2380 -520 0 0 {name=l64 sig_type=std_logic lab=cb2}
N 2440 -490 2440 -470 {lab=mid}
C {lab_pin.sym} 2440 -470 1 0 {name=l65 sig_type=std_logic lab=mid}
N 2440 -520 2460 -520 {lab=vss}
C {lab_pin.sym} 2460 -520 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2580 -520 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
N 2600 -550 2600 -570 {lab=coll}
C {lab_pin.sym} 2600 -570 3 0 {name=l67 sig_type=std_logic lab=coll}
N 2560 -520 2540 -520 {lab=cb2}
C {lab_pin.sym} 2540 -520 0 0 {name=l68 sig_type=std_logic lab=cb2}
N 2600 -490 2600 -470 {lab=mid}
C {lab_pin.sym} 2600 -470 1 0 {name=l69 sig_type=std_logic lab=mid}
N 2600 -520 2620 -520 {lab=vss}
C {lab_pin.sym} 2620 -520 0 1 {name=l70 sig_type=std_logic lab=vss}
T {cascode base bias} 1400 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1460 -260 0 0 {name=R_B2T w=1u l=2.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1460 -290 1460 -310 {lab=vcc_lna}
C {lab_pin.sym} 1460 -310 3 0 {name=l71 sig_type=std_logic lab=vcc_lna}
N 1460 -230 1460 -210 {lab=cb2}
C {lab_pin.sym} 1460 -210 1 0 {name=l72 sig_type=std_logic lab=cb2}
C {sg13g2_pr/rhigh.sym} 1620 -260 0 0 {name=R_B2B w=1u l=12u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1620 -290 1620 -310 {lab=cb2}
C {lab_pin.sym} 1620 -310 3 0 {name=l73 sig_type=std_logic lab=cb2}
N 1620 -230 1620 -210 {lab=vss}
C {lab_pin.sym} 1620 -210 1 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1780 -260 0 0 {name=C_B2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 1780 -290 1780 -310 {lab=cb2}
C {lab_pin.sym} 1780 -310 3 0 {name=l75 sig_type=std_logic lab=cb2}
N 1780 -230 1780 -210 {lab=vcc_lna}
C {lab_pin.sym} 1780 -210 1 0 {name=l76 sig_type=std_logic lab=vcc_lna}
C {sg13g2_pr/cap_cmim.sym} 1940 -260 0 0 {name=C_B2B model=cap_cmim w=24.2u l=24.2u m=1 spiceprefix=X}
N 1940 -290 1940 -310 {lab=cb2}
C {lab_pin.sym} 1940 -310 3 0 {name=l103 sig_type=std_logic lab=cb2}
N 1940 -230 1940 -210 {lab=vss}
C {lab_pin.sym} 1940 -210 1 0 {name=l104 sig_type=std_logic lab=vss}
T {About 20 kohm, 0.85 of vcc_lna. Higher, Q2 would hold the Q1 collector
above 1.5 V at ff_hot before the mirror is released, and lower, the
mirror's 0.2 V on R_E1 would forward-bias Q1's base-collector at ss_cold.} 1840 -380 0 0 0.25 0.25 {}
T {C_B2 5 pF to vcc_lna and C_B2B 0.88 pF to vss divide like the
resistors, so the Q2 base tracks vcc_lna while the header
ramps. A base cap to vss alone lags by about 0.6 V there
and puts 1.7 V across Q2.} 2000 -200 0 0 0.25 0.25 {}
T {output} -40 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R_O w=0.5u l=14.0u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -70 0 -90 {lab=coll}
C {lab_pin.sym} 0 -90 3 0 {name=l77 sig_type=std_logic lab=coll}
N 0 -10 0 10 {lab=vcc_lna}
C {lab_pin.sym} 0 10 1 0 {name=l78 sig_type=std_logic lab=vcc_lna}
T {R_O about 7.4 kohm across L_O, a light damping. K holds
at ff_wcs_cold without more, and each kohm less costs
gain at ss_hot. 0.5 um wide to fit} 30 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -40 0 0 {name=C_out model=cap_cmim w=12.715u l=12.715u m=1 spiceprefix=X}
N 400 -70 400 -90 {lab=coll}
C {lab_pin.sym} 400 -90 3 0 {name=l79 sig_type=std_logic lab=coll}
N 400 -10 400 10 {lab=rf_out}
C {lab_pin.sym} 400 10 1 0 {name=l80 sig_type=std_logic lab=rf_out}
T {C_out 245 fF, set with the coils and the port coils
for the output match over coil tolerance and 25 fF at
the ports. Kept small, since in bypass it loads rf_out
through the clamp} 440 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -40 0 0 {name=C_VCC_1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 800 -70 800 -90 {lab=vcc_lna}
C {lab_pin.sym} 800 -90 3 0 {name=l81_1 sig_type=std_logic lab=vcc_lna}
N 800 -10 800 10 {lab=vss}
C {lab_pin.sym} 800 10 1 0 {name=l82_1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 -40 0 0 {name=C_VCC_2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 880 -70 880 -90 {lab=vcc_lna}
C {lab_pin.sym} 880 -90 3 0 {name=l81_2 sig_type=std_logic lab=vcc_lna}
N 880 -10 880 10 {lab=vss}
C {lab_pin.sym} 880 10 1 0 {name=l82_2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 -40 0 0 {name=C_VCC_3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 960 -70 960 -90 {lab=vcc_lna}
C {lab_pin.sym} 960 -90 3 0 {name=l81_3 sig_type=std_logic lab=vcc_lna}
N 960 -10 960 10 {lab=vss}
C {lab_pin.sym} 960 10 1 0 {name=l82_3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 -40 0 0 {name=C_VCC_4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 1040 -70 1040 -90 {lab=vcc_lna}
C {lab_pin.sym} 1040 -90 3 0 {name=l81_4 sig_type=std_logic lab=vcc_lna}
N 1040 -10 1040 10 {lab=vss}
C {lab_pin.sym} 1040 10 1 0 {name=l82_4 sig_type=std_logic lab=vss}
T {shunt feedback} 1200 -140 0 0 0.25 0.25 {}
T {R_F about 1.5 kohm with C_F 75 fF from collector to base,
a stronger shunt feedback, which flattens the gain over the band
and matches the output (S22 under -10 dB). 0.5 um wide to fit} 1420 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -40 0 0 {name=R_F w=0.5u l=2.63u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 -70 1200 -90 {lab=coll}
C {lab_pin.sym} 1200 -90 3 0 {name=l120 sig_type=std_logic lab=coll}
N 1200 -10 1200 10 {lab=fb_mid}
C {lab_pin.sym} 1200 10 1 0 {name=l121 sig_type=std_logic lab=fb_mid}
C {sg13g2_pr/cap_cmim.sym} 1360 -40 0 0 {name=C_F model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 1360 -70 1360 -90 {lab=fb_mid}
C {lab_pin.sym} 1360 -90 3 0 {name=l122 sig_type=std_logic lab=fb_mid}
N 1360 -10 1360 10 {lab=base}
C {lab_pin.sym} 1360 10 1 0 {name=l123 sig_type=std_logic lab=base}
T {C_VCC 20 pF supply decoupling} 840 -70 0 0 0.25 0.25 {}
T {bypass clamps, on when gain_en_b is high} -40 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 0 180 0 0 {name=M_CB l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos rfmode=1 spiceprefix=X}
N 20 150 20 130 {lab=base}
C {lab_pin.sym} 20 130 3 0 {name=l83 sig_type=std_logic lab=base}
N -20 180 -40 180 {lab=gain_en_b}
C {lab_pin.sym} -40 180 0 0 {name=l84 sig_type=std_logic lab=gain_en_b}
N 20 210 20 230 {lab=vss}
C {lab_pin.sym} 20 230 1 0 {name=l85 sig_type=std_logic lab=vss}
N 20 180 40 180 {lab=vss}
C {lab_pin.sym} 40 180 0 1 {name=l86 sig_type=std_logic lab=vss}
T {About 22 ohm on, well below the 80 ohm of C_in at 10 GHz.
Narrower, the base swings past 1 V reverse VBE at +15 dBm;
wider, its off capacitance costs gain and bypass loss} 40 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 600 180 0 0 {name=M_CC l=0.45u w=400u ng=20 m=1 model=sg13_hv_nmos rfmode=1 spiceprefix=X}
N 620 150 620 130 {lab=coll}
C {lab_pin.sym} 620 130 3 0 {name=l87 sig_type=std_logic lab=coll}
N 580 180 560 180 {lab=gain_en_b}
C {lab_pin.sym} 560 180 0 0 {name=l88 sig_type=std_logic lab=gain_en_b}
N 620 210 620 230 {lab=vss}
C {lab_pin.sym} 620 230 1 0 {name=l89 sig_type=std_logic lab=vss}
N 620 180 640 180 {lab=vss}
C {lab_pin.sym} 640 180 0 1 {name=l90 sig_type=std_logic lab=vss}
T {About 5 ohm on, well below the 65 ohm of C_out at 10 GHz,
so the L_O and C_out resonator is shorted} 640 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2100 -260 0 0 {name=R_BLEED w=1u l=7u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2100 -290 2100 -310 {lab=mid}
C {lab_pin.sym} 2100 -310 3 0 {name=l101 sig_type=std_logic lab=mid}
N 2100 -230 2100 -210 {lab=vss}
C {lab_pin.sym} 2100 -210 1 0 {name=l102 sig_type=std_logic lab=vss}
T {R_BLEED 10 kohm, about 0.1 mA. It holds the Q1 collector a VBE below
the Q2 base while Q1 is off at power-up and on a change to gain mode,
so that neither device sees more than 1.5 V.} 2140 -290 0 0 0.25 0.25 {}
