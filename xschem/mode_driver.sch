v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Mode and supply driver} -400 -560 0 0 0.6 0.6 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=bypass}
N -400 -400 -360 -400 {lab=bypass}
C {lab_pin.sym} -360 -400 0 1 {name=l3 sig_type=std_logic lab=bypass}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=vdd}
N -400 -360 -360 -360 {lab=vdd}
C {lab_pin.sym} -360 -360 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {opin.sym} -200 -300 0 0 {name=p7 lab=vcc_lna}
N -240 -300 -200 -300 {lab=vcc_lna}
C {lab_pin.sym} -240 -300 0 0 {name=l9 sig_type=std_logic lab=vcc_lna}
C {opin.sym} -200 -260 0 0 {name=p10 lab=gain_en}
N -240 -260 -200 -260 {lab=gain_en}
C {lab_pin.sym} -240 -260 0 0 {name=l12 sig_type=std_logic lab=gain_en}
C {opin.sym} -200 -220 0 0 {name=p13 lab=gain_en_b}
N -240 -220 -200 -220 {lab=gain_en_b}
C {lab_pin.sym} -240 -220 0 0 {name=l15 sig_type=std_logic lab=gain_en_b}
C {opin.sym} -200 -180 0 0 {name=p16 lab=bias_en}
N -240 -180 -200 -180 {lab=bias_en}
C {lab_pin.sym} -240 -180 0 0 {name=l18 sig_type=std_logic lab=bias_en}
C {ipin.sym} -400 -320 0 0 {name=p22 lab=atten}
N -400 -320 -360 -320 {lab=atten}
C {lab_pin.sym} -360 -320 0 1 {name=l23 sig_type=std_logic lab=atten}
C {opin.sym} -200 -140 0 0 {name=p24 lab=atten_en}
N -240 -140 -200 -140 {lab=atten_en}
C {lab_pin.sym} -240 -140 0 0 {name=l26 sig_type=std_logic lab=atten_en}
C {opin.sym} -200 -100 0 0 {name=p28 lab=switch_b_en}
N -240 -100 -200 -100 {lab=switch_b_en}
C {lab_pin.sym} -240 -100 0 0 {name=l30 sig_type=std_logic lab=switch_b_en}
C {opin.sym} -200 -60 0 0 {name=p32 lab=switch_b_en_b}
N -240 -60 -200 -60 {lab=switch_b_en_b}
C {lab_pin.sym} -240 -60 0 0 {name=l33 sig_type=std_logic lab=switch_b_en_b}
C {iopin.sym} -400 -120 0 0 {name=p19 lab=vss}
N -400 -120 -360 -120 {lab=vss}
C {lab_pin.sym} -360 -120 0 1 {name=l21 sig_type=std_logic lab=vss}
T {Mode inverters} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -360 0 0 {name=M_P1
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 60 -390 60 -410 {lab=vdd}
C {lab_pin.sym} 60 -410 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 60 -330 60 -310 {lab=gain_en}
C {lab_pin.sym} 60 -310 0 1 {name=l27 sig_type=std_logic lab=gain_en}
N 20 -360 0 -360 {lab=bypass}
C {lab_pin.sym} 0 -360 0 0 {name=l29 sig_type=std_logic lab=bypass}
N 60 -360 80 -360 {lab=vdd}
C {lab_pin.sym} 80 -360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -200 0 0 {name=M_N1
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 60 -230 60 -250 {lab=gain_en}
C {lab_pin.sym} 60 -250 0 1 {name=l34 sig_type=std_logic lab=gain_en}
N 60 -170 60 -150 {lab=vss}
C {lab_pin.sym} 60 -150 0 1 {name=l36 sig_type=std_logic lab=vss}
N 20 -200 0 -200 {lab=bypass}
C {lab_pin.sym} 0 -200 0 0 {name=l38 sig_type=std_logic lab=bypass}
N 60 -200 80 -200 {lab=vss}
C {lab_pin.sym} 80 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -360 0 0 {name=M_P2
l=0.4u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -390 320 -410 {lab=vdd}
C {lab_pin.sym} 320 -410 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 320 -330 320 -310 {lab=gain_en_b}
C {lab_pin.sym} 320 -310 0 1 {name=l45 sig_type=std_logic lab=gain_en_b}
N 280 -360 260 -360 {lab=gain_en}
C {lab_pin.sym} 260 -360 0 0 {name=l47 sig_type=std_logic lab=gain_en}
N 320 -360 340 -360 {lab=vdd}
C {lab_pin.sym} 340 -360 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M_N2
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -230 320 -250 {lab=gain_en_b}
C {lab_pin.sym} 320 -250 0 1 {name=l52 sig_type=std_logic lab=gain_en_b}
N 320 -170 320 -150 {lab=vss}
C {lab_pin.sym} 320 -150 0 1 {name=l54 sig_type=std_logic lab=vss}
N 280 -200 260 -200 {lab=gain_en}
C {lab_pin.sym} 260 -200 0 0 {name=l56 sig_type=std_logic lab=gain_en}
N 320 -200 340 -200 {lab=vss}
C {lab_pin.sym} 340 -200 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Sized for a few hundred fF of gate load,
so gain_en_b crosses half of vdd 1.4 ns after
the pin at tt (2.0 ns at ss_hot, extracted).} 400 -300 0 0 0.2 0.2 {}
T {Supply header} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 40 40 0 0 {name=R_HEADER
w=0.5e-6
l=37e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 40 10 40 -10 {lab=gain_en_b}
C {lab_pin.sym} 40 -10 0 1 {name=l63 sig_type=std_logic lab=gain_en_b}
N 40 70 40 90 {lab=header_gate}
C {lab_pin.sym} 40 90 0 1 {name=l65 sig_type=std_logic lab=header_gate}
C {sg13g2_pr/cap_cmim.sym} 240 40 0 0 {name=C_HEADER
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
N 240 10 240 -10 {lab=vdd}
C {lab_pin.sym} 240 -10 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 240 70 240 90 {lab=header_gate}
C {lab_pin.sym} 240 90 0 1 {name=l70 sig_type=std_logic lab=header_gate}
T {120 kohm and 0.94 pF plus the header gate
set about 100 ns for the rise of vcc_lna.} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 40 0 0 {name=M_HEADER
l=0.4u
w=1314u
ng=36
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 560 10 560 -10 {lab=vdd}
C {lab_pin.sym} 560 -10 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 560 70 560 90 {lab=vcc_lna}
C {lab_pin.sym} 560 90 0 1 {name=l76 sig_type=std_logic lab=vcc_lna}
N 520 40 500 40 {lab=header_gate}
C {lab_pin.sym} 500 40 0 0 {name=l78 sig_type=std_logic lab=header_gate}
N 560 40 580 40 {lab=vdd}
C {lab_pin.sym} 580 40 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {1314 um in 36 fingers of 36.5 um, one column as
tall as the cell, since Magic extracts each finger
as a device. Wide fingers drop a little more: 1.2 mm
in 36 would drop 59.8 mV at 8.3 mA at ss_hot, 1314 um
drops 54.7 mV. Its 10% more gate leaves the rise
of vcc_lna as it was (within 1 ns at tt).} 620 80 0 0 0.2 0.2 {}
T {Bias enable delay} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 40 400 0 0 {name=R_DELAY
w=0.5e-6
l=90e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 40 370 40 350 {lab=gain_en}
C {lab_pin.sym} 40 350 0 1 {name=l85 sig_type=std_logic lab=gain_en}
N 40 430 40 450 {lab=enable_delay}
C {lab_pin.sym} 40 450 0 1 {name=l87 sig_type=std_logic lab=enable_delay}
C {sg13g2_pr/cap_cmim.sym} 240 400 0 0 {name=C_DELAY
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
N 240 370 240 350 {lab=enable_delay}
C {lab_pin.sym} 240 350 0 1 {name=l90 sig_type=std_logic lab=enable_delay}
N 240 430 240 450 {lab=vss}
C {lab_pin.sym} 240 450 0 1 {name=l92 sig_type=std_logic lab=vss}
T {290 kohm and 2 pF release the mirror
about 300 ns after vcc_lna starts to rise.} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 400 0 0 {name=M_RESET
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 560 370 560 350 {lab=enable_delay}
C {lab_pin.sym} 560 350 0 1 {name=l96 sig_type=std_logic lab=enable_delay}
N 560 430 560 450 {lab=vss}
C {lab_pin.sym} 560 450 0 1 {name=l98 sig_type=std_logic lab=vss}
N 520 400 500 400 {lab=gain_en_b}
C {lab_pin.sym} 500 400 0 0 {name=l100 sig_type=std_logic lab=gain_en_b}
N 560 400 580 400 {lab=vss}
C {lab_pin.sym} 580 400 0 1 {name=l102 sig_type=std_logic lab=vss}
T {Empties C_DELAY in bypass, so the
delay restarts from zero on every
change to gain mode.} 620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=M_P3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 860 290 860 270 {lab=vdd}
C {lab_pin.sym} 860 270 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 860 350 860 370 {lab=enable_delay_b}
C {lab_pin.sym} 860 370 0 1 {name=l108 sig_type=std_logic lab=enable_delay_b}
N 820 320 800 320 {lab=enable_delay}
C {lab_pin.sym} 800 320 0 0 {name=l110 sig_type=std_logic lab=enable_delay}
N 860 320 880 320 {lab=vdd}
C {lab_pin.sym} 880 320 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=M_N3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 450 860 430 {lab=enable_delay_b}
C {lab_pin.sym} 860 430 0 1 {name=l115 sig_type=std_logic lab=enable_delay_b}
N 860 510 860 530 {lab=vss}
C {lab_pin.sym} 860 530 0 1 {name=l117 sig_type=std_logic lab=vss}
N 820 480 800 480 {lab=enable_delay}
C {lab_pin.sym} 800 480 0 0 {name=l119 sig_type=std_logic lab=enable_delay}
N 860 480 880 480 {lab=vss}
C {lab_pin.sym} 880 480 0 1 {name=l121 sig_type=std_logic lab=vss}
T {Bias enable gate} 1100 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 240 0 0 {name=M_P4A
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1160 210 1160 190 {lab=vdd}
C {lab_pin.sym} 1160 190 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 1160 270 1160 290 {lab=nor_mid}
C {lab_pin.sym} 1160 290 0 1 {name=l127 sig_type=std_logic lab=nor_mid}
N 1120 240 1100 240 {lab=gain_en_b}
C {lab_pin.sym} 1100 240 0 0 {name=l129 sig_type=std_logic lab=gain_en_b}
N 1160 240 1180 240 {lab=vdd}
C {lab_pin.sym} 1180 240 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 400 0 0 {name=M_P4B
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1160 370 1160 350 {lab=nor_mid}
C {lab_pin.sym} 1160 350 0 1 {name=l134 sig_type=std_logic lab=nor_mid}
N 1160 430 1160 450 {lab=bias_en}
C {lab_pin.sym} 1160 450 0 1 {name=l136 sig_type=std_logic lab=bias_en}
N 1120 400 1100 400 {lab=enable_delay_b}
C {lab_pin.sym} 1100 400 0 0 {name=l138 sig_type=std_logic lab=enable_delay_b}
N 1160 400 1180 400 {lab=vdd}
C {lab_pin.sym} 1180 400 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 560 0 0 {name=M_N4A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1160 530 1160 510 {lab=bias_en}
C {lab_pin.sym} 1160 510 0 1 {name=l143 sig_type=std_logic lab=bias_en}
N 1160 590 1160 610 {lab=vss}
C {lab_pin.sym} 1160 610 0 1 {name=l145 sig_type=std_logic lab=vss}
N 1120 560 1100 560 {lab=enable_delay_b}
C {lab_pin.sym} 1100 560 0 0 {name=l147 sig_type=std_logic lab=enable_delay_b}
N 1160 560 1180 560 {lab=vss}
C {lab_pin.sym} 1180 560 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 560 0 0 {name=M_N4B
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 530 1420 510 {lab=bias_en}
C {lab_pin.sym} 1420 510 0 1 {name=l152 sig_type=std_logic lab=bias_en}
N 1420 590 1420 610 {lab=vss}
C {lab_pin.sym} 1420 610 0 1 {name=l154 sig_type=std_logic lab=vss}
N 1380 560 1360 560 {lab=gain_en_b}
C {lab_pin.sym} 1360 560 0 0 {name=l156 sig_type=std_logic lab=gain_en_b}
N 1420 560 1440 560 {lab=vss}
C {lab_pin.sym} 1440 560 0 1 {name=l158 sig_type=std_logic lab=vss}
T {A NOR with gain_en_b drops bias_en
one gate after the switch drive,
without waiting for C_DELAY to empty.} 1240 300 0 0 0.2 0.2 {}
T {Range decode} 1700 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -360 0 0 {name=M_P5
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1760 -390 1760 -410 {lab=vdd}
C {lab_pin.sym} 1760 -410 0 1 {name=l161 sig_type=std_logic lab=vdd}
N 1760 -330 1760 -310 {lab=atten_b}
C {lab_pin.sym} 1760 -310 0 1 {name=l162 sig_type=std_logic lab=atten_b}
N 1720 -360 1700 -360 {lab=atten}
C {lab_pin.sym} 1700 -360 0 0 {name=l163 sig_type=std_logic lab=atten}
N 1760 -360 1780 -360 {lab=vdd}
C {lab_pin.sym} 1780 -360 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -200 0 0 {name=M_N5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1760 -230 1760 -250 {lab=atten_b}
C {lab_pin.sym} 1760 -250 0 1 {name=l165 sig_type=std_logic lab=atten_b}
N 1760 -170 1760 -150 {lab=vss}
C {lab_pin.sym} 1760 -150 0 1 {name=l166 sig_type=std_logic lab=vss}
N 1720 -200 1700 -200 {lab=atten}
C {lab_pin.sym} 1700 -200 0 0 {name=l167 sig_type=std_logic lab=atten}
N 1760 -200 1780 -200 {lab=vss}
C {lab_pin.sym} 1780 -200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {Only the gates of M_P6B and M_N6B
load atten_b, so one finger each.} 1700 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -360 0 0 {name=M_P6A
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 -390 2120 -410 {lab=vdd}
C {lab_pin.sym} 2120 -410 0 1 {name=l169 sig_type=std_logic lab=vdd}
N 2120 -330 2120 -310 {lab=atten_mid}
C {lab_pin.sym} 2120 -310 0 1 {name=l170 sig_type=std_logic lab=atten_mid}
N 2080 -360 2060 -360 {lab=gain_en}
C {lab_pin.sym} 2060 -360 0 0 {name=l171 sig_type=std_logic lab=gain_en}
N 2120 -360 2140 -360 {lab=vdd}
C {lab_pin.sym} 2140 -360 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=M_P6B
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 -230 2120 -250 {lab=atten_mid}
C {lab_pin.sym} 2120 -250 0 1 {name=l173 sig_type=std_logic lab=atten_mid}
N 2120 -170 2120 -150 {lab=atten_en}
C {lab_pin.sym} 2120 -150 0 1 {name=l174 sig_type=std_logic lab=atten_en}
N 2080 -200 2060 -200 {lab=atten_b}
C {lab_pin.sym} 2060 -200 0 0 {name=l175 sig_type=std_logic lab=atten_b}
N 2120 -200 2140 -200 {lab=vdd}
C {lab_pin.sym} 2140 -200 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -40 0 0 {name=M_N6A
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2120 -70 2120 -90 {lab=atten_en}
C {lab_pin.sym} 2120 -90 0 1 {name=l177 sig_type=std_logic lab=atten_en}
N 2120 -10 2120 10 {lab=vss}
C {lab_pin.sym} 2120 10 0 1 {name=l178 sig_type=std_logic lab=vss}
N 2080 -40 2060 -40 {lab=gain_en}
C {lab_pin.sym} 2060 -40 0 0 {name=l179 sig_type=std_logic lab=gain_en}
N 2120 -40 2140 -40 {lab=vss}
C {lab_pin.sym} 2140 -40 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 -40 0 0 {name=M_N6B
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2380 -70 2380 -90 {lab=atten_en}
C {lab_pin.sym} 2380 -90 0 1 {name=l181 sig_type=std_logic lab=atten_en}
N 2380 -10 2380 10 {lab=vss}
C {lab_pin.sym} 2380 10 0 1 {name=l182 sig_type=std_logic lab=vss}
N 2340 -40 2320 -40 {lab=atten_b}
C {lab_pin.sym} 2320 -40 0 0 {name=l183 sig_type=std_logic lab=atten_b}
N 2380 -40 2400 -40 {lab=vss}
C {lab_pin.sym} 2400 -40 0 1 {name=l184 sig_type=std_logic lab=vss}
T {Sized as the bias_en gate, which drives
the same 0.3 pF of gate. atten_en switches
in 1.3 ns (10 to 90%) at ss_hot.} 2200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 240 0 0 {name=M_P7A
l=0.4u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 210 2120 190 {lab=vdd}
C {lab_pin.sym} 2120 190 0 1 {name=l185 sig_type=std_logic lab=vdd}
N 2120 270 2120 290 {lab=switch_mid}
C {lab_pin.sym} 2120 290 0 1 {name=l186 sig_type=std_logic lab=switch_mid}
N 2080 240 2060 240 {lab=gain_en}
C {lab_pin.sym} 2060 240 0 0 {name=l187 sig_type=std_logic lab=gain_en}
N 2120 240 2140 240 {lab=vdd}
C {lab_pin.sym} 2140 240 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=M_P7B
l=0.4u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 370 2120 350 {lab=switch_mid}
C {lab_pin.sym} 2120 350 0 1 {name=l189 sig_type=std_logic lab=switch_mid}
N 2120 430 2120 450 {lab=switch_b_en}
C {lab_pin.sym} 2120 450 0 1 {name=l190 sig_type=std_logic lab=switch_b_en}
N 2080 400 2060 400 {lab=atten}
C {lab_pin.sym} 2060 400 0 0 {name=l191 sig_type=std_logic lab=atten}
N 2120 400 2140 400 {lab=vdd}
C {lab_pin.sym} 2140 400 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 560 0 0 {name=M_N7A
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2120 530 2120 510 {lab=switch_b_en}
C {lab_pin.sym} 2120 510 0 1 {name=l193 sig_type=std_logic lab=switch_b_en}
N 2120 590 2120 610 {lab=vss}
C {lab_pin.sym} 2120 610 0 1 {name=l194 sig_type=std_logic lab=vss}
N 2080 560 2060 560 {lab=gain_en}
C {lab_pin.sym} 2060 560 0 0 {name=l195 sig_type=std_logic lab=gain_en}
N 2120 560 2140 560 {lab=vss}
C {lab_pin.sym} 2140 560 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 560 0 0 {name=M_N7B
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2380 530 2380 510 {lab=switch_b_en}
C {lab_pin.sym} 2380 510 0 1 {name=l197 sig_type=std_logic lab=switch_b_en}
N 2380 590 2380 610 {lab=vss}
C {lab_pin.sym} 2380 610 0 1 {name=l198 sig_type=std_logic lab=vss}
N 2340 560 2320 560 {lab=atten}
C {lab_pin.sym} 2320 560 0 0 {name=l199 sig_type=std_logic lab=atten}
N 2380 560 2400 560 {lab=vss}
C {lab_pin.sym} 2400 560 0 1 {name=l200 sig_type=std_logic lab=vss}
T {Twice the atten_en gate, for the 0.9 pF
of M_SW_B behind R_G. switch_b_en switches
in 1.9 ns (10 to 90%) at ss_hot.} 2200 270 0 0 0.2 0.2 {}
T {gain_en sits on the vdd side of both
NORs, so in bypass the middle node
stays at vdd and a change of atten
moves the output side alone.} 2200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 240 0 0 {name=M_P8
l=0.4u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2720 210 2720 190 {lab=vdd}
C {lab_pin.sym} 2720 190 0 1 {name=l201 sig_type=std_logic lab=vdd}
N 2720 270 2720 290 {lab=switch_b_en_b}
C {lab_pin.sym} 2720 290 0 1 {name=l202 sig_type=std_logic lab=switch_b_en_b}
N 2680 240 2660 240 {lab=switch_b_en}
C {lab_pin.sym} 2660 240 0 0 {name=l203 sig_type=std_logic lab=switch_b_en}
N 2720 240 2740 240 {lab=vdd}
C {lab_pin.sym} 2740 240 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 400 0 0 {name=M_N8
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2720 370 2720 350 {lab=switch_b_en_b}
C {lab_pin.sym} 2720 350 0 1 {name=l205 sig_type=std_logic lab=switch_b_en_b}
N 2720 430 2720 450 {lab=vss}
C {lab_pin.sym} 2720 450 0 1 {name=l206 sig_type=std_logic lab=vss}
N 2680 400 2660 400 {lab=switch_b_en}
C {lab_pin.sym} 2660 400 0 0 {name=l207 sig_type=std_logic lab=switch_b_en}
N 2720 400 2740 400 {lab=vss}
C {lab_pin.sym} 2740 400 0 1 {name=l208 sig_type=std_logic lab=vss}
T {Drives 0.2 pF of clamp gate in 1.3 ns
at ss_hot and adds little to the load
of switch_b_en.} 2800 270 0 0 0.2 0.2 {}
