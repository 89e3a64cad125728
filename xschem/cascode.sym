v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 170 100 170 {}
L 4 -100 -90 -100 170 {}
L 4 100 -90 100 170 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 175 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rf_in dir=in}
L 7 -120 -60 -100 -60 {}
T {rf_in} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=rf_out dir=out}
L 7 100 -60 120 -60 {}
T {rf_out} 95 -66 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=base dir=inout}
L 7 -120 -20 -100 -20 {}
T {base} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=emit dir=inout}
L 7 -120 20 -100 20 {}
T {emit} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=coll dir=inout}
L 7 100 -20 120 -20 {}
T {coll} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vcc_lna dir=inout}
L 7 100 20 120 20 {}
T {vcc_lna} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=gain_en_b dir=in}
L 7 -120 60 -100 60 {}
T {gain_en_b} -95 54 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 100 60 120 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=e1 dir=inout}
L 7 -120 100 -100 100 {}
T {e1} -95 94 0 0 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=mid dir=inout}
L 7 100 100 120 100 {}
T {mid} 95 94 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=cb2 dir=inout}
L 7 100 140 120 140 {}
T {cb2} 95 134 0 1 0.2 0.2 {}
