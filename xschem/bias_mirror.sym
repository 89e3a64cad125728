v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=vb dir=inout}
L 7 100 -40 120 -40 {}
T {vb} 95 -46 0 1 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=inout}
L 7 -120 -40 -100 -40 {}
T {iref} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bias_en dir=in}
L 7 -120 0 -100 0 {}
T {bias_en} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gain_en_b dir=in}
L 7 -120 40 -100 40 {}
T {gain_en_b} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vss dir=inout}
L 7 100 0 120 0 {}
T {vss} 95 -6 0 1 0.2 0.2 {}
