v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -80 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bypass dir=in}
T {bypass} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=atten dir=in}
T {atten} -95 34 0 0 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} -10 -76 0 0 0.2 0.2 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vcc_lna dir=out}
T {vcc_lna} 95 -66 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=gain_en dir=out}
T {gain_en} 95 -26 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=gain_en_b dir=out}
T {gain_en_b} 95 14 0 1 0.2 0.2 {}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=bias_en dir=out}
T {bias_en} 95 54 0 1 0.2 0.2 {}
L 7 120 100 100 100 {}
B 5 117.5 97.5 122.5 102.5 {name=atten_en dir=out}
T {atten_en} 95 94 0 1 0.2 0.2 {}
L 7 120 140 100 140 {}
B 5 117.5 137.5 122.5 142.5 {name=switch_b_en dir=out}
T {switch_b_en} 95 134 0 1 0.2 0.2 {}
L 7 120 180 100 180 {}
B 5 117.5 177.5 122.5 182.5 {name=switch_b_en_b dir=out}
T {switch_b_en_b} 95 174 0 1 0.2 0.2 {}
L 7 0 220 0 200 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {vss} -10 184 0 0 0.2 0.2 {}
T {mode_driver} -100 -120 0 0 0.3 0.3 {}
T {@name} -100 225 0 0 0.2 0.2 {}
