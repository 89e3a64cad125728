* Bench fixture

* device under test
xdut rf_in rf_out bypass iref vdd v12 0 bypass_lna

* mode pin through 1 kohm
xrmode mode_src bypass 0 rppd w=1u l=3.6u b=0

* reference current from an hv PMOS mirror on its own rail
iref_set ref_gate 0 0.25m
xmref ref_gate ref_gate ref_rail ref_rail sg13_hv_pmos w=160u l=2u ng=8
xmout ref_out ref_gate ref_rail ref_rail sg13_hv_pmos w=160u l=2u ng=8
vmeas_iref ref_out iref 0
