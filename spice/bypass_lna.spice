* Bypass LNA top level
.include coil.spice

.subckt bypass_lna rf_in rf_out bypass iref vdd v12 vss

* drawn core and drivers
xcore rf_in rf_out sw_out base vb emit coll vcc_lna v12 iref gain_en gain_en_b bias_en vss mid e1 cb2 switch_drain switch_source lna_core
xdriver bypass vdd vcc_lna gain_en gain_en_b bias_en vss mode_driver

* coils outside the core
xcoils base vb emit coll vcc_lna sw_out rf_out vss lna_coils
.ends bypass_lna
