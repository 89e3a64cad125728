v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped bypass switch} -400 -560 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=sw_in}
N -400 -400 -360 -400 {lab=sw_in}
C {lab_pin.sym} -360 -400 0 1 {name=l3 sig_type=std_logic lab=sw_in}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=sw_out}
N -400 -360 -360 -360 {lab=sw_out}
C {lab_pin.sym} -360 -360 0 1 {name=l6 sig_type=std_logic lab=sw_out}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=gain_en}
N -400 -300 -360 -300 {lab=gain_en}
C {lab_pin.sym} -360 -300 0 1 {name=l9 sig_type=std_logic lab=gain_en}
C {ipin.sym} -400 -260 0 0 {name=p10 lab=gain_en_b}
N -400 -260 -360 -260 {lab=gain_en_b}
C {lab_pin.sym} -360 -260 0 1 {name=l12 sig_type=std_logic lab=gain_en_b}
C {iopin.sym} -400 -200 0 0 {name=p13 lab=v12}
N -400 -200 -360 -200 {lab=v12}
C {lab_pin.sym} -360 -200 0 1 {name=l15 sig_type=std_logic lab=v12}
C {iopin.sym} -400 -160 0 0 {name=p16 lab=vss}
N -400 -160 -360 -160 {lab=vss}
C {lab_pin.sym} -360 -160 0 1 {name=l18 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -100 0 0 {name=p86 lab=switch_drain}
N -400 -100 -360 -100 {lab=switch_drain}
C {lab_pin.sym} -360 -100 0 1 {name=l87 sig_type=std_logic lab=switch_drain}
C {iopin.sym} -400 -60 0 0 {name=p88 lab=switch_source}
N -400 -60 -360 -60 {lab=switch_source}
C {lab_pin.sym} -360 -60 0 1 {name=l89 sig_type=std_logic lab=switch_source}
C {ipin.sym} -400 -20 0 0 {name=p90 lab=switch_b_en}
N -400 -20 -360 -20 {lab=switch_b_en}
C {lab_pin.sym} -360 -20 0 1 {name=l91 sig_type=std_logic lab=switch_b_en}
C {ipin.sym} -400 20 0 0 {name=p92 lab=switch_b_en_b}
N -400 20 -360 20 {lab=switch_b_en_b}
C {lab_pin.sym} -360 20 0 1 {name=l93 sig_type=std_logic lab=switch_b_en_b}
C {iopin.sym} -400 60 0 0 {name=p94 lab=bias_mid}
N -400 60 -360 60 {lab=bias_mid}
C {lab_pin.sym} -360 60 0 1 {name=l95 sig_type=std_logic lab=bias_mid}
T {Series path} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -300 0 0 {name=C_S1
model=cap_cmim
w=42.325e-6
l=42.325e-6
m=1
spiceprefix=X}
N 40 -330 40 -350 {lab=sw_in}
C {lab_pin.sym} 40 -350 0 1 {name=l22 sig_type=std_logic lab=sw_in}
N 40 -270 40 -250 {lab=switch_drain}
C {lab_pin.sym} 40 -250 0 1 {name=l24 sig_type=std_logic lab=switch_drain}
T {2.69 and 2.50 pF, set with L_S and the port coils
for the bypass match. Their bottom plates load both
ports in gain mode, so they are kept as small as that allows.} 120 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 440 -300 0 0 {name=M_SW_A
l=0.45u
w=34.28u
ng=3
m=1
model=sg13_hv_nmos
rfmode=1
spiceprefix=X
}
N 460 -330 460 -350 {lab=switch_drain}
C {lab_pin.sym} 460 -350 0 1 {name=l28 sig_type=std_logic lab=switch_drain}
N 460 -270 460 -250 {lab=switch_source}
C {lab_pin.sym} 460 -250 0 1 {name=l30 sig_type=std_logic lab=switch_source}
N 420 -300 400 -300 {lab=switch_gate}
C {lab_pin.sym} 400 -300 0 0 {name=l32 sig_type=std_logic lab=switch_gate}
N 460 -300 480 -300 {lab=vss}
C {lab_pin.sym} 480 -300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 640 -300 0 0 {name=M_SW_B
l=0.45u
w=125.72u
ng=11
m=1
model=sg13_hv_nmos
rfmode=1
spiceprefix=X
}
N 660 -330 660 -350 {lab=switch_drain}
C {lab_pin.sym} 660 -350 0 1 {name=l96 sig_type=std_logic lab=switch_drain}
N 660 -270 660 -250 {lab=switch_source}
C {lab_pin.sym} 660 -250 0 1 {name=l97 sig_type=std_logic lab=switch_source}
N 620 -300 600 -300 {lab=switch_b_gate}
C {lab_pin.sym} 600 -300 0 0 {name=l98 sig_type=std_logic lab=switch_b_gate}
N 660 -300 680 -300 {lab=vss}
C {lab_pin.sym} 680 -300 0 1 {name=l99 sig_type=std_logic lab=vss}
T {160 um in 14 fingers of 11.4 um, as one strip
of fingers with one drain and one source bar: about
16 ohm on at tt. M_SW_A keeps 3 fingers on in the
attenuated range, where M_SW_B's 11 are off, so the
series arm of the attenuator is about 75 ohm.
The drain-source coupling that sets K in gain mode is
the device's own Metal1 strips, about 0.051 fF/um.} 440 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -300 0 0 {name=C_S2
model=cap_cmim
w=40.75e-6
l=40.75e-6
m=1
spiceprefix=X}
N 840 -330 840 -350 {lab=switch_source}
C {lab_pin.sym} 840 -350 0 1 {name=l38 sig_type=std_logic lab=switch_source}
N 840 -270 840 -250 {lab=sw_out}
C {lab_pin.sym} 840 -250 0 1 {name=l40 sig_type=std_logic lab=sw_out}
T {Gate feed and clamp} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 40 20 0 0 {name=R_G
w=0.5e-6
l=6.08e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 40 -10 40 -30 {lab=gain_en_b}
C {lab_pin.sym} 40 -30 0 1 {name=l44 sig_type=std_logic lab=gain_en_b}
N 40 50 40 70 {lab=switch_gate}
C {lab_pin.sym} 40 70 0 1 {name=l46 sig_type=std_logic lab=switch_gate}
T {20 kohm, so the gate follows the signal
and the on switch is bootstrapped.} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 440 20 0 0 {name=M_CLAMP
l=0.45u
w=120u
ng=8
m=1
model=sg13_hv_nmos
rfmode=1
spiceprefix=X
}
N 460 -10 460 -30 {lab=switch_gate}
C {lab_pin.sym} 460 -30 0 1 {name=l50 sig_type=std_logic lab=switch_gate}
N 460 50 460 70 {lab=vss}
C {lab_pin.sym} 460 70 0 1 {name=l52 sig_type=std_logic lab=vss}
N 420 20 400 20 {lab=gain_en}
C {lab_pin.sym} 400 20 0 0 {name=l54 sig_type=std_logic lab=gain_en}
N 460 20 480 20 {lab=vss}
C {lab_pin.sym} 480 20 0 1 {name=l56 sig_type=std_logic lab=vss}
T {120 um holds the off gate at AC ground.
With the gate floating the ports would
couple through 16 to 20 fF.} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 20 0 0 {name=R_G_B
w=0.5e-6
l=6.08e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 840 -10 840 -30 {lab=switch_b_en}
C {lab_pin.sym} 840 -30 0 1 {name=l100 sig_type=std_logic lab=switch_b_en}
N 840 50 840 70 {lab=switch_b_gate}
C {lab_pin.sym} 840 70 0 1 {name=l101 sig_type=std_logic lab=switch_b_gate}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 1040 20 0 0 {name=M_CLAMP_B
l=0.45u
w=96u
ng=8
m=1
model=sg13_hv_nmos
rfmode=1
spiceprefix=X
}
N 1060 -10 1060 -30 {lab=switch_b_gate}
C {lab_pin.sym} 1060 -30 0 1 {name=l102 sig_type=std_logic lab=switch_b_gate}
N 1060 50 1060 70 {lab=vss}
C {lab_pin.sym} 1060 70 0 1 {name=l103 sig_type=std_logic lab=vss}
N 1020 20 1000 20 {lab=switch_b_en_b}
C {lab_pin.sym} 1000 20 0 0 {name=l104 sig_type=std_logic lab=switch_b_en_b}
N 1060 20 1080 20 {lab=vss}
C {lab_pin.sym} 1080 20 0 1 {name=l105 sig_type=std_logic lab=vss}
T {M_SW_B has its own feed and clamp, from the
mode driver's switch_b_en, since it is off in the
attenuated range. The clamp is scaled to its 11 of
the 14 fingers.} 1120 -40 0 0 0.2 0.2 {}
T {Source and drain bias at 0.6 V} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 40 320 0 0 {name=R_DIV_TOP
w=0.5e-6
l=15.39e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 40 290 40 270 {lab=v12}
C {lab_pin.sym} 40 270 0 1 {name=l61 sig_type=std_logic lab=v12}
N 40 350 40 370 {lab=bias_mid}
C {lab_pin.sym} 40 370 0 1 {name=l63 sig_type=std_logic lab=bias_mid}
C {sg13g2_pr/rhigh.sym} 40 480 0 0 {name=R_DIV_BOT
w=0.5e-6
l=15.39e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 40 450 40 430 {lab=bias_mid}
C {lab_pin.sym} 40 430 0 1 {name=l66 sig_type=std_logic lab=bias_mid}
N 40 510 40 530 {lab=vss}
C {lab_pin.sym} 40 530 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2 x 50 kohm, 12 uA from v12. With 100 kohm the legs' and
switch's bias (about 18 pF on bias_mid) took 7.6 us to
settle after power-up at ss_cold.} 120 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 400 0 0 {name=C_MID
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
N 440 370 440 350 {lab=bias_mid}
C {lab_pin.sym} 440 350 0 1 {name=l72 sig_type=std_logic lab=bias_mid}
N 440 430 440 450 {lab=vss}
C {lab_pin.sym} 440 450 0 1 {name=l74 sig_type=std_logic lab=vss}
T {5 pF} 520 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 320 0 0 {name=R_BIAS_D
w=0.5e-6
l=2.99e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 840 290 840 270 {lab=bias_mid}
C {lab_pin.sym} 840 270 0 1 {name=l78 sig_type=std_logic lab=bias_mid}
N 840 350 840 370 {lab=switch_drain}
C {lab_pin.sym} 840 370 0 1 {name=l80 sig_type=std_logic lab=switch_drain}
C {sg13g2_pr/rhigh.sym} 840 480 0 0 {name=R_BIAS_S
w=0.5e-6
l=2.99e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 840 450 840 430 {lab=bias_mid}
C {lab_pin.sym} 840 430 0 1 {name=l83 sig_type=std_logic lab=bias_mid}
N 840 510 840 530 {lab=switch_source}
C {lab_pin.sym} 840 530 0 1 {name=l85 sig_type=std_logic lab=switch_source}
T {10 kohm each. They hold 0.6 V under the junctions,
so at +6 dBm the drain still sits 23 mV above vss
at ss_hot (p1db_bypass with these nodes printed, schematic).} 920 400 0 0 0.2 0.2 {}
