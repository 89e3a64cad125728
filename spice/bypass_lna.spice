* Bypass LNA top level
.include coil.spice

.subckt bypass_lna rf_in rf_out bypass atten iref vdd v12 vss
+ scale_b=1 scale_e=1 scale_o=1 scale_s=1 scale_in=1 scale_out=1

* drawn core and drivers
xcore rf_in rf_out sw_out base vb emit coll vcc_lna v12 iref gain_en gain_en_b bias_en vss mid e1 cb2 switch_drain switch_source atten_en switch_b_en switch_b_en_b lna_core
xdriver bypass atten vdd vcc_lna gain_en gain_en_b bias_en atten_en switch_b_en switch_b_en_b vss mode_driver

* coils outside the core, each at its value times its scale
xcoils base vb emit coll vcc_lna sw_out rf_out rf_in vss lna_coils
+ scale_b={scale_b} scale_e={scale_e} scale_o={scale_o} scale_s={scale_s} scale_in={scale_in} scale_out={scale_out}
.ends bypass_lna
