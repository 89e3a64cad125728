* Lumped coils
* Series L and R, with the resistance set for the quality factor q at f0.
* scale moves a coil off its value at the same Q, for tolerance runs.
.subckt coil p n l=1n q=10 f0=10e9 scale=1
l1 p mid {l*scale}
r1 mid n {6.283185307*f0*l*scale/q}
.ends coil

* the six coils that join lna_core at its pins
.subckt lna_coils base vb emit coll vcc_lna sw_out rf_out rf_in vss
+ scale_b=1 scale_e=1 scale_o=1 scale_s=1 scale_in=1 scale_out=1
xlb base vb coil l=1.128n scale={scale_b}
xle emit vss coil l=0.193n scale={scale_e}
xlo coll vcc_lna coil l=0.716n scale={scale_o}

* series coil of the bypass path, which absorbs the off cascode's shunt caps at both ports
xls sw_out rf_out coil l=0.5935n scale={scale_s}

* Shunt coils at the ports, which also carry ESD to vss. They widen both
* matches in gain mode and take up the port capacitance and the off legs in both modes.
xlin rf_in vss coil l=1.08n scale={scale_in}
xlout rf_out vss coil l=0.855n scale={scale_out}
.ends lna_coils
