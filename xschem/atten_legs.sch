v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Attenuator legs} -400 -560 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p201 lab=rf_in}
N -400 -400 -360 -400 {lab=rf_in}
C {lab_pin.sym} -360 -400 0 1 {name=l202 sig_type=std_logic lab=rf_in}
C {iopin.sym} -400 -360 0 0 {name=p203 lab=rf_out}
N -400 -360 -360 -360 {lab=rf_out}
C {lab_pin.sym} -360 -360 0 1 {name=l204 sig_type=std_logic lab=rf_out}
C {ipin.sym} -400 -320 0 0 {name=p205 lab=atten_en}
N -400 -320 -360 -320 {lab=atten_en}
C {lab_pin.sym} -360 -320 0 1 {name=l206 sig_type=std_logic lab=atten_en}
C {iopin.sym} -400 -280 0 0 {name=p207 lab=bias_mid}
N -400 -280 -360 -280 {lab=bias_mid}
C {lab_pin.sym} -360 -280 0 1 {name=l208 sig_type=std_logic lab=bias_mid}
C {iopin.sym} -400 -240 0 0 {name=p209 lab=vss}
N -400 -240 -360 -240 {lab=vss}
C {lab_pin.sym} -360 -240 0 1 {name=l210 sig_type=std_logic lab=vss}
T {Leg at rf_in} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -300 0 0 {name=C_P1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
N 40 -330 40 -350 {lab=rf_in}
C {lab_pin.sym} 40 -350 0 1 {name=l211 sig_type=std_logic lab=rf_in}
N 40 -270 40 -250 {lab=leg1_top}
C {lab_pin.sym} 40 -250 0 1 {name=l212 sig_type=std_logic lab=leg1_top}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 300 -300 0 0 {name=M_P1
l=0.45u
w=30u
ng=3
m=1
model=sg13_hv_nmos
rfmode=1
spiceprefix=X
}
N 320 -330 320 -350 {lab=leg1_top}
C {lab_pin.sym} 320 -350 0 1 {name=l213 sig_type=std_logic lab=leg1_top}
N 320 -270 320 -250 {lab=leg1_bottom}
C {lab_pin.sym} 320 -250 0 1 {name=l214 sig_type=std_logic lab=leg1_bottom}
N 280 -300 260 -300 {lab=leg1_gate}
C {lab_pin.sym} 260 -300 0 0 {name=l215 sig_type=std_logic lab=leg1_gate}
N 320 -300 340 -300 {lab=vss}
C {lab_pin.sym} 340 -300 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 0 {name=C_Q1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
N 560 -330 560 -350 {lab=leg1_bottom}
C {lab_pin.sym} 560 -350 0 1 {name=l217 sig_type=std_logic lab=leg1_bottom}
N 560 -270 560 -250 {lab=vss}
C {lab_pin.sym} 560 -250 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 40 -80 0 0 {name=R_PB1
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 40 -110 40 -130 {lab=bias_mid}
C {lab_pin.sym} 40 -130 0 1 {name=l219 sig_type=std_logic lab=bias_mid}
N 40 -50 40 -30 {lab=leg1_top}
C {lab_pin.sym} 40 -30 0 1 {name=l220 sig_type=std_logic lab=leg1_top}
C {sg13g2_pr/rhigh.sym} 300 -80 0 0 {name=R_QB1
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 300 -110 300 -130 {lab=bias_mid}
C {lab_pin.sym} 300 -130 0 1 {name=l221 sig_type=std_logic lab=bias_mid}
N 300 -50 300 -30 {lab=leg1_bottom}
C {lab_pin.sym} 300 -30 0 1 {name=l222 sig_type=std_logic lab=leg1_bottom}
C {sg13g2_pr/rhigh.sym} 560 -80 0 0 {name=R_PG1
w=0.5e-6
l=6.08e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 560 -110 560 -130 {lab=atten_en}
C {lab_pin.sym} 560 -130 0 1 {name=l223 sig_type=std_logic lab=atten_en}
N 560 -50 560 -30 {lab=leg1_gate}
C {lab_pin.sym} 560 -30 0 1 {name=l224 sig_type=std_logic lab=leg1_gate}
T {Leg at rf_out} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 300 0 0 {name=C_P2
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
N 40 270 40 250 {lab=rf_out}
C {lab_pin.sym} 40 250 0 1 {name=l225 sig_type=std_logic lab=rf_out}
N 40 330 40 350 {lab=leg2_top}
C {lab_pin.sym} 40 350 0 1 {name=l226 sig_type=std_logic lab=leg2_top}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 300 300 0 0 {name=M_P2
l=0.45u
w=50u
ng=5
m=1
model=sg13_hv_nmos
rfmode=1
spiceprefix=X
}
N 320 270 320 250 {lab=leg2_top}
C {lab_pin.sym} 320 250 0 1 {name=l227 sig_type=std_logic lab=leg2_top}
N 320 330 320 350 {lab=leg2_bottom}
C {lab_pin.sym} 320 350 0 1 {name=l228 sig_type=std_logic lab=leg2_bottom}
N 280 300 260 300 {lab=leg2_gate}
C {lab_pin.sym} 260 300 0 0 {name=l229 sig_type=std_logic lab=leg2_gate}
N 320 300 340 300 {lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 300 0 0 {name=C_Q2
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
N 560 270 560 250 {lab=leg2_bottom}
C {lab_pin.sym} 560 250 0 1 {name=l231 sig_type=std_logic lab=leg2_bottom}
N 560 330 560 350 {lab=vss}
C {lab_pin.sym} 560 350 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 40 520 0 0 {name=R_PB2
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 40 490 40 470 {lab=bias_mid}
C {lab_pin.sym} 40 470 0 1 {name=l233 sig_type=std_logic lab=bias_mid}
N 40 550 40 570 {lab=leg2_top}
C {lab_pin.sym} 40 570 0 1 {name=l234 sig_type=std_logic lab=leg2_top}
C {sg13g2_pr/rhigh.sym} 300 520 0 0 {name=R_QB2
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 300 490 300 470 {lab=bias_mid}
C {lab_pin.sym} 300 470 0 1 {name=l235 sig_type=std_logic lab=bias_mid}
N 300 550 300 570 {lab=leg2_bottom}
C {lab_pin.sym} 300 570 0 1 {name=l236 sig_type=std_logic lab=leg2_bottom}
C {sg13g2_pr/rhigh.sym} 560 520 0 0 {name=R_PG2
w=0.5e-6
l=6.08e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 560 490 560 470 {lab=atten_en}
C {lab_pin.sym} 560 470 0 1 {name=l237 sig_type=std_logic lab=atten_en}
N 560 550 560 570 {lab=leg2_gate}
C {lab_pin.sym} 560 570 0 1 {name=l238 sig_type=std_logic lab=leg2_gate}
T {2 pF blocks at both ends, so no leg carries DC.
The bottom plates face the leg, away from the ports.
C_P is 8 ohm at 10 GHz, part of the leg's impedance.} 700 -360 0 0 0.2 0.2 {}
T {30 um in 3 fingers: 55 ohm on at ff_cold, about
120 ohm at ss_hot, and 35 fF off at rf_in with its
block's plate. The port coil L_IN absorbs that
in gain mode and in bypass.} 700 -260 0 0 0.2 0.2 {}
T {50 um in 5 fingers at rf_out, where the series
arm of M_SW_A is about 75 ohm. Together they set
-14.8 to -12.6 dB over the band, every corner.} 700 340 0 0 0.2 0.2 {}
T {65 kohm to bias_mid holds both nodes at 0.6 V.
10 kohm would cost 0.06 dB of gain at the ports,
and 20 kohm in the gate lets it follow the signal.
atten_en puts 1.8 V on the gate, and 0 V leaves
it 0.6 V below the nodes.} 700 -100 0 0 0.2 0.2 {}
