* Bias start-up and mode changes
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails ramp up in 100 ns from 10 ns
vvdd vdd 0 pwl(0 0 10n 0 110n {vdd})
vv12 v12 0 pwl(0 0 10n 0 110n {v12})
vref_rail ref_rail 0 pwl(0 0 10n 0 110n {vdd})

* gain mode, bypass at 1.5 us, gain again at 3 us
* The edge back to gain mode stopped at ff_wcs_cold ("timestep too small" on
* the mirror's idle QB, 0.9 ns into the edge) with one drawn driver, and
* passed with a header 0.1% narrower: the steps there are at the edge of
* failing. Corners 0.2 ns apart on that edge restart the step at each one.
vmode mode_src 0 pwl(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.0002u {0.8 * vdd} 3.0004u {0.6 * vdd}
+ 3.0006u {0.4 * vdd} 3.0008u {0.2 * vdd} 3.001u 0)
vatten atten_src 0 dc 0

* quiet 50 ohm ports
rsrc rf_in 0 50
rload rf_out 0 50

* The HBTs idle at zero bias in bypass, and the time step stalled on them
* in the edge into gain mode. Every node gets 1 Gohm to ground, and the
* first-order (backward Euler) steps of maxord=1 pass the edge. The loose
* charge tolerance keeps the drawn core's many RF fingers from forcing tiny
* steps while the bias settles. trtol=35 relaxes the truncation error, which
* held the step near 1 ps for several ns after each mode edge.
.option rshunt=1e9 maxord=1 chgtol=1e-12 trtol=35

.control
set wr_singlescale
set wr_vecnames
save @r.xdut.xcoils.xle.r1[i] xdut.coll xdut.mid xdut.e1 vdd

* add idle corners where bias_en releases the mirror
* A long step into the bias_en edge could fail, and in the cut steps that followed
* the off RF NMOS on base and vb (M_CB, M_PD) took a false state of their internal
* nodes that ran away ("timestep too small" at vb). Idle corners 2 ns apart on the
* mode source hold the step to about 1 ns from 0.25 to 0.7 us after power-up and
* from 0.2 to 0.65 us after the return to gain mode, which spans the release at
* every corner. Corners 4 ns apart still failed at ss_bcs_cold. Elsewhere the step
* may grow to 10 ns.
let source = @vmode[pwl]
compose startup start=0.25e-6 stop=0.7e-6 step=2e-9
compose return start=3.2e-6 stop=3.65e-6 step=2e-9
let waveform = vector(2 * (length(startup) + length(return)) + length(source))
let waveform[1] = 0
let j = 2
let k = 0
while k < length(startup)
  let waveform[j] = startup[k]
  let waveform[j + 1] = 0
  let j = j + 2
  let k = k + 1
end
let k = 2
while k < length(source)
  let waveform[j] = source[k]
  let j = j + 1
  let k = k + 1
end
let k = 0
while k < length(return)
  let waveform[j] = return[k]
  let waveform[j + 1] = 0
  let j = j + 2
  let k = k + 1
end
alter @vmode[pwl] = waveform

* power up in gain mode, then change modes
* Keep tstep at 2 ns. The first step follows from it, and the pivot order that
* ngspice chose after a longer first step doubled the factor time.
tran 2n 5u 0 10n uic
let i_lna = @r.xdut.xcoils.xle.r1[i]
let vce1 = v(xdut.mid) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.mid)
wrdata modes_gain.dat i_lna vce1 vce2

* power up in bypass mode
let rail = v(vdd)[length(v(vdd)) - 1]
alter @vmode[pwl] = [ 0 0 10e-9 0 110e-9 $&rail 40e-6 $&rail ]
tran 2n 1u 0 10n uic
let i_lna = @r.xdut.xcoils.xle.r1[i]
let vce1 = v(xdut.mid) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.mid)
wrdata modes_bypass.dat i_lna vce1 vce2

* analysis time, iterations and time points, for the run log
rusage time traniter tranpoints
.endc
.end
