* Supply power in the three modes
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails, a change to bypass at 2 us and to the attenuated range at 6 us
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 pwl(0 0 2u 0 2.001u {vdd})
vatten atten_src 0 pwl(0 0 6u 0 6.001u {vdd})

* quiet 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

* The idle HBTs stalled the time step in the change to bypass at a crossing,
* so every node gets 1 Gohm to ground and the steps are first order. The
* loose charge tolerance keeps the drawn core's RF fingers from forcing tiny
* steps over the run.
.option rshunt=1e9 maxord=1 chgtol=1e-12

* The figures are averages over settled stretches, so the truncation error may be
* loose. With the drawn mode driver a trtol of 70 stalled on a Q2 unit 0.3 ns after
* the change to bypass at ff_cold, and 50 passed it only in twice the steps of 35.
* The Newton tolerance stays as it is.
.option trtol=35

.control
save v(vdd) v(v12) v(iref) i(vvdd) i(vv12) i(vmeas_iref) @r.xdut.xcoils.xle.r1[i]
save xdut.mid xdut.e1 xdut.base xdut.coll xdut.cb2
tran 10n 10u 0 10n

* average the rail currents over the last microsecond of each mode
meas tran vdd_v avg v(vdd) from=1u to=2u
meas tran v12_v avg v(v12) from=1u to=2u
meas tran vdd_gain avg i(vvdd) from=1u to=2u
meas tran v12_gain avg i(vv12) from=1u to=2u
meas tran ref_gain avg i(vmeas_iref) from=1u to=2u
meas tran vdd_bypass avg i(vvdd) from=5u to=6u
meas tran v12_bypass avg i(vv12) from=5u to=6u
meas tran ref_bypass avg i(vmeas_iref) from=5u to=6u
meas tran vdd_atten avg i(vvdd) from=9u to=10u
meas tran v12_atten avg i(vv12) from=9u to=10u
meas tran ref_atten avg i(vmeas_iref) from=9u to=10u

* bias of Q1 and Q2 in gain mode
let q1_vce = v(xdut.mid) - v(xdut.e1)
let q1_vbc = v(xdut.base) - v(xdut.mid)
let q2_vce = v(xdut.coll) - v(xdut.mid)
let q2_vbc = v(xdut.cb2) - v(xdut.coll)
meas tran q1_vce_v avg q1_vce from=1u to=2u
meas tran q1_vbc_v avg q1_vbc from=1u to=2u
meas tran q2_vce_v avg q2_vce from=1u to=2u
meas tran q2_vbc_v avg q2_vbc from=1u to=2u

* Q1's current against the delivered reference, and the pin's voltage
meas tran q1_gain avg @r.xdut.xcoils.xle.r1[i] from=1u to=2u
meas tran iref_v avg v(iref) from=1u to=2u
let q1_ma = q1_gain * 1e3
let iref_ma = ref_gain * 1e3
let bias_ratio = q1_gain / ref_gain
let iref_headroom_v = vdd_v - iref_v
print q1_ma iref_ma bias_ratio iref_v iref_headroom_v

* power from both rails and the reference current
let gain_mw = (-vdd_gain * vdd_v - v12_gain * v12_v + ref_gain * vdd_v) * 1e3
let bypass_uw = (-vdd_bypass * vdd_v - v12_bypass * v12_v + ref_bypass * vdd_v) * 1e6
let atten_uw = (-vdd_atten * vdd_v - v12_atten * v12_v + ref_atten * vdd_v) * 1e6
let idle_vdd_ma = -vdd_gain * 1e3
print gain_mw bypass_uw atten_uw idle_vdd_ma
rusage time traniter tranpoints
.endc
.end
