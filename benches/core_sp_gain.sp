* LNA core gain-mode S-parameters
.include spice/coil.spice

* core with its six coils
xcore rf_in rf_out sw_out base vb emit coll vcc_lna v12 iref gain_en gain_en_b bias_en 0 mid e1 cb2 switch_drain switch_source atten_en switch_b_en switch_b_en_b lna_core
xcoils base vb emit coll vcc_lna sw_out rf_out rf_in 0 lna_coils

* rails
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}

* vcc_lna through 6.6 ohm, near the header's on-resistance
xrheader vdd vcc_lna 0 rppd w=40u l=0.75u b=0

* enables from bench sources through 1 kohm, with 1 ns edges
venable enable_src 0 dc {vdd} pwl(0 0 1n {vdd})
vdisable disable_src 0 dc 0 pwl(0 {vdd} 1n 0)
xrgain enable_src gain_en 0 rppd w=1u l=3.6u b=0
xrbias enable_src bias_en 0 rppd w=1u l=3.6u b=0
xrgainb disable_src gain_en_b 0 rppd w=1u l=3.6u b=0
xratten disable_src atten_en 0 rppd w=1u l=3.6u b=0
xrswitchb disable_src switch_b_en 0 rppd w=1u l=3.6u b=0
xrswitchbb enable_src switch_b_en_b 0 rppd w=1u l=3.6u b=0

* reference current from an hv PMOS mirror on its own rail
vref_rail ref_rail 0 {vdd}
iref_set ref_gate 0 0.25m
xmref ref_gate ref_gate ref_rail ref_rail sg13_hv_pmos w=20u l=5u ng=2
xmout iref ref_gate ref_rail ref_rail sg13_hv_pmos w=20u l=5u ng=2

* 50 ohm ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
op
let q1_ic_ma = @r.xcoils.xle.r1[i] * 1e3
print q1_ic_ma
sp lin 291 1e9 30e9
wrs2p sp_gain.s2p
* CPU time of the analyses (Total analysis time) and wall time, for the run log
rusage
.endc
.end
