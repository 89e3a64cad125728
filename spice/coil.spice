* Lumped coil
* Series L and R, with the resistance set for the quality factor q at f0.
.subckt coil p n l=1n q=10 f0=10e9
l1 p mid {l}
r1 mid n {6.283185307*f0*l/q}
.ends coil
