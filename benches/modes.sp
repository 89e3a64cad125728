* Bias start-up and mode changes
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails ramp up in 100 ns
vvdd vdd 0 pwl(0 0 100n {vdd})
vv12 v12 0 pwl(0 0 100n {v12})
vref_rail ref_rail 0 pwl(0 0 100n {vdd})

* gain mode, bypass at 10 us, gain again at 20 us
vmode mode_src 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)

* quiet 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
save @r.xdut.xle.r1[i] xdut.coll xdut.xcore.xcascode.q1c xdut.xcore.xcascode.q1e vdd

* power up in gain mode, then change modes
tran 2n 30u 0 5n uic
let i_lna = @r.xdut.xle.r1[i]
let vce1 = v(xdut.xcore.xcascode.q1c) - v(xdut.xcore.xcascode.q1e)
let vce2 = v(xdut.coll) - v(xdut.xcore.xcascode.q1c)
wrdata modes_gain.dat i_lna vce1 vce2

* power up in bypass mode
let rail = v(vdd)[length(v(vdd)) - 1]
alter @vmode[pwl] = [ 0 0 100e-9 $&rail 40e-6 $&rail ]
tran 2n 10u 0 5n uic
let i_lna = @r.xdut.xle.r1[i]
let vce1 = v(xdut.xcore.xcascode.q1c) - v(xdut.xcore.xcascode.q1e)
let vce2 = v(xdut.coll) - v(xdut.xcore.xcascode.q1c)
wrdata modes_bypass.dat i_lna vce1 vce2
.endc
.end
