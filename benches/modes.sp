* Bias start-up and mode changes
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails ramp up in 100 ns from 10 ns
vvdd vdd 0 pwl(0 0 10n 0 110n {vdd})
vv12 v12 0 pwl(0 0 10n 0 110n {v12})
vref_rail ref_rail 0 pwl(0 0 10n 0 110n {vdd})

* gain mode, then every change among the three modes
* The switch and leg bias on bias_mid took up to 8 us to come within 1% after
* power-up (ss_cold) with the divider at 2 x 100 kohm, and 4.2 us at 2 x 50 kohm.
* Each change shifts it by a few mV that decay as slowly. The first change waits
* until 12 us, which leaves the bias well settled at every corner.
* Then bypass at 12 us, attenuated range at 16 us, gain at 20 us, attenuated range
* at 26 us, bypass at 32 us and gain at 36 us. The changes between gain mode and
* the attenuated range shift the bias most, so those two stretches last 6 us, and
* at ff_wcs_cold 4 us left the leg bias still moving by a tenth of its band.
* Each change moves one pin, and atten stays high over the gain stretch from 20
* to 26 us, where it must be ignored.
* The edge back to gain mode stopped at ff_wcs_cold ("timestep too small" on
* the mirror's idle QB, 0.9 ns into the edge) with one drawn driver, and
* passed with a header 0.1% narrower: the steps there are at the edge of
* failing. Corners 0.2 ns apart on each edge into gain restart the step at each
* one. The fall of atten into bypass stopped the same way at tt, 0.5 ns into the
* edge, and gets the same corners. With the switch's divider at 2 x 50 kohm the
* edge from the attenuated range into gain mode stopped at ff_cold 0.9 ns into
* the edge, on QB, with corners 0.2 ns apart past it too. That edge now takes
* 2 ns in ten steps, which passed.
vmode mode_src 0 pwl(0 0 12u 0 12.001u {vdd}
+ 20u {vdd} 20.0002u {0.9 * vdd} 20.0004u {0.8 * vdd} 20.0006u {0.7 * vdd} 20.0008u {0.6 * vdd} 20.0010u {0.5 * vdd} 20.0012u {0.4 * vdd} 20.0014u {0.3 * vdd} 20.0016u {0.2 * vdd} 20.0018u {0.1 * vdd} 20.002u 0
+ 20.0025u 0 20.003u 0
+ 26u 0 26.001u {vdd}
+ 36u {vdd} 36.0002u {0.8 * vdd} 36.0004u {0.6 * vdd} 36.0006u {0.4 * vdd} 36.0008u {0.2 * vdd} 36.001u 0)
vatten atten_src 0 pwl(0 0 16u 0 16.001u {vdd}
+ 32u {vdd} 32.0002u {0.8 * vdd} 32.0004u {0.6 * vdd} 32.0006u {0.4 * vdd} 32.0008u {0.2 * vdd} 32.001u 0)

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
set leg_nets = ( leg1_gate leg1_top leg1_bottom leg2_gate leg2_top leg2_bottom )
save @r.xdut.xcoils.xle.r1[i] xdut.coll xdut.mid xdut.e1 vdd
save xdut.xcore.xswitch_switch_b_gate xdut.switch_drain xdut.switch_source
foreach net $leg_nets
  save xdut.xcore.xlegs_$net
end

* add idle corners where bias_en releases the mirror
* A long step into the bias_en edge could fail, and in the cut steps that followed
* the off RF NMOS on base and vb (M_CB, M_PD) took a false state of their internal
* nodes that ran away ("timestep too small" at vb). Idle corners 2 ns apart on the
* mode source hold the step to about 1 ns from 0.25 to 0.7 us after power-up and
* from 0.2 to 0.65 us after each return to gain mode, which spans the release at
* every corner. Corners 4 ns apart still failed at ss_bcs_cold. Elsewhere the step
* may grow to 10 ns.
let source = @vmode[pwl]
compose startup start=0.25e-6 stop=0.7e-6 step=2e-9
compose first_return start=20.2e-6 stop=20.65e-6 step=2e-9
compose second_return start=36.2e-6 stop=36.65e-6 step=2e-9
let idle = vector(length(startup) + length(first_return) + length(second_return))
let k = 0
while k < length(startup)
  let idle[k] = startup[k]
  let k = k + 1
end
let j = k
let k = 0
while k < length(first_return)
  let idle[j + k] = first_return[k]
  let k = k + 1
end
let j = j + k
let k = 0
while k < length(second_return)
  let idle[j + k] = second_return[k]
  let k = k + 1
end

* merge them in time order, each at the level held before it
let pairs = length(source) / 2
let waveform = vector(length(source) + 2 * length(idle))
let j = 0
let k = 0
let m = 0
let level = 0
while j < length(waveform)
  let from_idle = 0
  if m < length(idle)
    if k >= pairs
      let from_idle = 1
    else
      if idle[m] < source[2 * k]
        let from_idle = 1
      end
    end
  end
  if from_idle
    let waveform[j] = idle[m]
    let waveform[j + 1] = level
    let m = m + 1
  else
    let waveform[j] = source[2 * k]
    let waveform[j + 1] = source[2 * k + 1]
    let level = source[2 * k + 1]
    let k = k + 1
  end
  let j = j + 2
end
alter @vmode[pwl] = waveform

* power up in gain mode, then change modes
* Keep tstep at 2 ns. The first step follows from it, and the pivot order that
* ngspice chose after a longer first step doubled the factor time.
tran 2n 38u 0 10n uic
let i_lna = @r.xdut.xcoils.xle.r1[i]
let vce1 = v(xdut.mid) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.mid)
let switch_b_gate = v(xdut.xcore.xswitch_switch_b_gate)
let switch_drain = v(xdut.switch_drain)
let switch_source = v(xdut.switch_source)
foreach net $leg_nets
  let $net = v(xdut.xcore.xlegs_$net)
end
wrdata modes_chain.dat i_lna vce1 vce2 switch_b_gate switch_drain switch_source $leg_nets

* running totals of iterations and time points, for the run log
rusage traniter tranpoints

* power up in the attenuated range
* The run lasts 16 us, since the leg bias takes up to 8 us to come within 1%, and
* its settled level is taken from the last 0.5 us.
let rail = v(vdd)[length(v(vdd)) - 1]
alter @vmode[pwl] = [ 0 0 10e-9 0 110e-9 $&rail 40e-6 $&rail ]
alter @vatten[pwl] = [ 0 0 10e-9 0 110e-9 $&rail 40e-6 $&rail ]
tran 2n 16u 0 10n uic
let i_lna = @r.xdut.xcoils.xle.r1[i]
let vce1 = v(xdut.mid) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.mid)
let switch_b_gate = v(xdut.xcore.xswitch_switch_b_gate)
let switch_drain = v(xdut.switch_drain)
let switch_source = v(xdut.switch_source)
foreach net $leg_nets
  let $net = v(xdut.xcore.xlegs_$net)
end
wrdata modes_atten.dat i_lna vce1 vce2 switch_b_gate switch_drain switch_source $leg_nets

* running totals of iterations and time points, for the run log
rusage traniter tranpoints

* power up in bypass mode
alter @vatten[pwl] = [ 0 0 40e-6 0 ]
tran 2n 1u 0 10n uic
let i_lna = @r.xdut.xcoils.xle.r1[i]
let vce1 = v(xdut.mid) - v(xdut.e1)
let vce2 = v(xdut.coll) - v(xdut.mid)
wrdata modes_bypass.dat i_lna vce1 vce2

* analysis time, iterations and time points, for the run log
rusage time traniter tranpoints
.endc
.end
