v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sw_in dir=inout}
T {sw_in} -95 -46 0 0 0.2 0.2 {}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=sw_out dir=inout}
T {sw_out} 95 -46 0 1 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=gain_en dir=in}
T {gain_en} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=gain_en_b dir=in}
T {gain_en_b} -95 34 0 0 0.2 0.2 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=v12 dir=inout}
T {v12} -10 -76 0 0 0.2 0.2 {}
L 7 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} -10 64 0 0 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=switch_drain dir=inout}
T {switch_drain} 95 -6 0 1 0.2 0.2 {}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=switch_source dir=inout}
T {switch_source} 95 34 0 1 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=switch_b_en dir=in}
T {switch_b_en} -95 -86 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=switch_b_en_b dir=in}
T {switch_b_en_b} -95 74 0 0 0.2 0.2 {}
L 7 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=bias_mid dir=inout}
T {bias_mid} 95 74 0 1 0.2 0.2 {}
T {bypass_switch} -100 -140 0 0 0.3 0.3 {}
T {@name} -100 125 0 0 0.2 0.2 {}
