v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LNA core} -600 -700 0 0 0.6 0.6 {}
T {Cascode, bypass switch and bias mirror, drawn as one cell.} -600 -640 0 0 0.3 0.3 {}
T {The coils L_B, L_E, L_O and L_S are outside and join at the pins.
mid, e1, cb2, switch_drain and switch_source are pins so that benches
can probe the cascode and the switch once the core is drawn.} -600 -610 0 0 0.3 0.3 {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -600 -530 0 0 {name=p2 lab=rf_out}
C {iopin.sym} -600 -500 0 0 {name=p3 lab=sw_out}
C {iopin.sym} -600 -470 0 0 {name=p4 lab=base}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vb}
C {iopin.sym} -600 -410 0 0 {name=p6 lab=emit}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=coll}
C {iopin.sym} -600 -350 0 0 {name=p8 lab=vcc_lna}
C {iopin.sym} -600 -320 0 0 {name=p9 lab=v12}
C {iopin.sym} -600 -290 0 0 {name=p10 lab=iref}
C {ipin.sym} -600 -260 0 0 {name=p11 lab=gain_en}
C {ipin.sym} -600 -230 0 0 {name=p12 lab=gain_en_b}
C {ipin.sym} -600 -200 0 0 {name=p13 lab=bias_en}
C {iopin.sym} -600 -170 0 0 {name=p14 lab=vss}
C {iopin.sym} -600 -140 0 0 {name=p15 lab=mid}
C {iopin.sym} -600 -110 0 0 {name=p16 lab=e1}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=cb2}
C {iopin.sym} -600 -50 0 0 {name=p18 lab=switch_drain}
C {iopin.sym} -600 -20 0 0 {name=p19 lab=switch_source}
C {ipin.sym} -600 10 0 0 {name=p20 lab=atten_en}
C {ipin.sym} -600 40 0 0 {name=p21 lab=switch_b_en}
C {ipin.sym} -600 70 0 0 {name=p22 lab=switch_b_en_b}
C {lab_pin.sym} -120 -430 0 1 {name=l30 sig_type=std_logic lab=switch_b_en}
C {lab_pin.sym} -120 -270 0 1 {name=l31 sig_type=std_logic lab=switch_b_en_b}
C {lab_pin.sym} 120 -270 0 0 {name=l32 sig_type=std_logic lab=bias_mid}
C {atten_legs.sym} 400 -350 0 0 {name=xlegs}
C {lab_pin.sym} 280 -390 0 1 {name=l33 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 520 -390 0 0 {name=l34 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 280 -350 0 1 {name=l35 sig_type=std_logic lab=atten_en}
C {lab_pin.sym} 520 -350 0 0 {name=l36 sig_type=std_logic lab=bias_mid}
C {lab_pin.sym} 400 -250 0 1 {name=l37 sig_type=std_logic lab=vss}
C {bypass_switch.sym} 0 -350 0 0 {name=xswitch}
C {lab_pin.sym} -120 -390 0 1 {name=l1 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 120 -390 0 0 {name=l2 sig_type=std_logic lab=sw_out}
C {lab_pin.sym} -120 -350 0 1 {name=l3 sig_type=std_logic lab=gain_en}
C {lab_pin.sym} -120 -310 0 1 {name=l4 sig_type=std_logic lab=gain_en_b}
C {lab_pin.sym} 0 -470 0 1 {name=l5 sig_type=std_logic lab=v12}
C {lab_pin.sym} 0 -230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -350 0 0 {name=l23 sig_type=std_logic lab=switch_drain}
C {lab_pin.sym} 120 -310 0 0 {name=l24 sig_type=std_logic lab=switch_source}
C {cascode.sym} 0 0 0 0 {name=xcascode}
C {lab_pin.sym} -120 -60 0 1 {name=l7 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 120 -60 0 0 {name=l8 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} -120 -20 0 1 {name=l9 sig_type=std_logic lab=base}
C {lab_pin.sym} -120 20 0 1 {name=l10 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 -20 0 0 {name=l11 sig_type=std_logic lab=coll}
C {lab_pin.sym} 120 20 0 0 {name=l12 sig_type=std_logic lab=vcc_lna}
C {lab_pin.sym} -120 60 0 1 {name=l13 sig_type=std_logic lab=gain_en_b}
C {lab_pin.sym} 120 60 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 100 0 1 {name=l20 sig_type=std_logic lab=e1}
C {lab_pin.sym} 120 100 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 140 0 0 {name=l22 sig_type=std_logic lab=cb2}
C {bias_mirror.sym} 0 300 0 0 {name=xmirror}
C {lab_pin.sym} 120 260 0 0 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} -120 260 0 1 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} -120 300 0 1 {name=l17 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -120 340 0 1 {name=l18 sig_type=std_logic lab=gain_en_b}
C {lab_pin.sym} 120 300 0 0 {name=l19 sig_type=std_logic lab=vss}
