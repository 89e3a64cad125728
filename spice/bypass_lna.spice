* Bypass LNA top level
.include coil.spice

.subckt bypass_lna rf_in rf_out bypass iref vdd v12 vss

* drawn core and drivers
xcore rf_in rf_out sw_out base vb emit coll vcc_lna v12 iref gain_en gain_en_b bias_en vss mid e1 cb2 lna_core
xdriver bypass vdd vcc_lna gain_en gain_en_b bias_en vss mode_driver

* coils outside the core
xlb base vb coil l=1.15n
xle emit vss coil l=0.22n
xlo coll vcc_lna coil l=0.91n

* series coil of the bypass path, which absorbs the off cascode's shunt caps at both ports
xls sw_out rf_out coil l=0.56n
.ends bypass_lna
