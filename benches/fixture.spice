* Bench fixture

* Coil scales and port load, for the tolerance corners
* Every other corner leaves them at 1 and 0, which is the circuit as drawn.
.param coil_scale_b=1 coil_scale_e=1 coil_scale_o=1 coil_scale_s=1 coil_scale_in=1 coil_scale_out=1
.param port_cap=0

* device under test
xdut rf_in rf_out bypass atten iref vdd v12 0 bypass_lna scale_b={coil_scale_b} scale_e={coil_scale_e} scale_o={coil_scale_o} scale_s={coil_scale_s} scale_in={coil_scale_in} scale_out={coil_scale_out}

* pad and route at each port, the kit's wire load, held at port_cap in every
* corner of the kit's parasitic capacitance
xcport_in rf_in 0 cparasitic c={port_cap/cap_cpara}
xcport_out rf_out 0 cparasitic c={port_cap/cap_cpara}

* mode pins through 1 kohm
xrmode mode_src bypass 0 rppd w=1u l=3.6u b=0
xratten atten_src atten 0 rppd w=1u l=3.6u b=0

* reference current from an hv PMOS mirror on its own rail
iref_set ref_gate 0 0.25m
xmref ref_gate ref_gate ref_rail ref_rail sg13_hv_pmos w=160u l=2u ng=8
xmout ref_out ref_gate ref_rail ref_rail sg13_hv_pmos w=160u l=2u ng=8
vmeas_iref ref_out iref 0
