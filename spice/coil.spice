* Lumped coils
* Series L and R, with the resistance set for the quality factor q at f0.
.subckt coil p n l=1n q=10 f0=10e9
l1 p mid {l}
r1 mid n {6.283185307*f0*l/q}
.ends coil

* the four coils that join lna_core at its pins
.subckt lna_coils base vb emit coll vcc_lna sw_out rf_out vss
xlb base vb coil l=1.2646n
xle emit vss coil l=0.2483n
xlo coll vcc_lna coil l=0.6662n

* series coil of the bypass path, which absorbs the off cascode's shunt caps at both ports
xls sw_out rf_out coil l=0.7029n
.ends lna_coils
