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
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rf_in dir=inout}
T {rf_in} -95 -46 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=rf_out dir=inout}
T {rf_out} 95 -46 0 1 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=atten_en dir=in}
T {atten_en} -95 -6 0 0 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=bias_mid dir=inout}
T {bias_mid} 95 -6 0 1 0.2 0.2 {}
L 7 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} -10 64 0 0 0.2 0.2 {}
T {atten_legs} -100 -100 0 0 0.3 0.3 {}
T {@name} -100 105 0 0 0.2 0.2 {}
