* Bias start-up and mode changes
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails ramp up in 100 ns from 10 ns
vvdd vdd 0 pwl(0 0 10n 0 110n {vdd})
vv12 v12 0 pwl(0 0 10n 0 110n {v12})
vref_rail ref_rail 0 pwl(0 0 10n 0 110n {vdd})

* gain mode, bypass at 10 us, gain again at 20 us
vmode mode_src 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)

* quiet 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

* The HBTs idle at zero bias in bypass, and the time step stalled on them
* in the edge into gain mode. Every node gets 1 Gohm to ground, and the
* first-order (backward Euler) steps of maxord=1 pass the edge. The loose
* charge tolerance keeps the drawn core's many RF fingers from forcing tiny
* steps while the bias settles.
.option rshunt=1e9 maxord=1 chgtol=1e-12

.control
set wr_singlescale
set wr_vecnames
save @r.xdut.xcoils.xle.r1[i] xdut.coll xdut.mid xdut.e1 vdd

* power up in gain mode, then change modes
tran 2n 30u 0 2n uic
let i_lna = @r.xdut.xcoils.xle.r1[i]
let vce1 = v(xdut.mid) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.mid)
wrdata modes_gain.dat i_lna vce1 vce2

* power up in bypass mode
let rail = v(vdd)[length(v(vdd)) - 1]
alter @vmode[pwl] = [ 0 0 10e-9 0 110e-9 $&rail 40e-6 $&rail ]
tran 2n 10u 0 2n uic
let i_lna = @r.xdut.xcoils.xle.r1[i]
let vce1 = v(xdut.mid) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.mid)
wrdata modes_bypass.dat i_lna vce1 vce2
* CPU time of the analyses (Total analysis time) and wall time, for the run log
rusage
.endc
.end
