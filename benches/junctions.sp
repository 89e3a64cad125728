* Switch and leg junctions after a change to bypass or the attenuated range
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails, and a change from gain mode to bypass at 1 ns
* The idle corners at 100.9 and 101 ns are breakpoints that shorten the step again
* before the burst. The second run holds atten high, so the same edge changes to the
* attenuated range.
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 pwl(0 0 1n 0 2n {vdd} 100.9n {vdd} 101n {vdd})
vatten atten_src 0 pwl(0 0 1 0)

* +6 dBm available at 10 GHz from 101 to 111 ns, 100 ns after the change
.param amplitude = {sqrt(8 * 50 * 1e-3 * 10^(6 / 10))}
vburst src 0 sin(0 {amplitude} 10e9 101n)

* 50 ohm source and load
rsrc src rf_in 50
rload rf_out 0 50

* Trapezoidal steps, since gear damps the 10 GHz swing at a few ps a step. The
* tight truncation error (trtol) steps the burst at under 4 ps, which the deck
* checks, and leaves long steps over the quiet stretch. With trtol=60 the step
* collapsed in the mode edge. The loose charge tolerance keeps the RF fingers of
* the switch turning on from forcing tiny steps, and 1 Gohm on every node keeps
* the idle HBTs from stalling the step.
.option chgtol=1e-12 rshunt=1e9 method=trap trtol=1

.control
* nets whose junctions to vss are watched
save xdut.switch_drain xdut.switch_source
save xdut.xcore.xlegs_leg1_top xdut.xcore.xlegs_leg1_bottom
save xdut.xcore.xlegs_leg2_top xdut.xcore.xlegs_leg2_bottom

* burst after the change to bypass, then after the change to the attenuated range
foreach atten_on 0 1
  if $atten_on
    let rail = @vvdd[dc]
    alter @vatten[pwl] = [ 0 $&rail 1 $&rail ]
    set range = attenuated
    set junction_nets = ( switch_drain switch_source xcore.xlegs_leg1_top xcore.xlegs_leg1_bottom xcore.xlegs_leg2_top xcore.xlegs_leg2_bottom )
  else
    set range = bypass
    set junction_nets = ( switch_drain switch_source )
  end
  tran 1p 111n 0 1n

  * check that the run reached the end of the burst at steps of 4 ps at most
  let points = length(time)
  let finish = time[points - 1]
  let later = time[1, points - 1]
  let earlier = time[0, points - 2]
  let inside = earlier ge 101n
  let widest = vecmax((later - earlier) * inside)
  echo "$range: widest step in the burst: $&widest s"
  let valid = 1
  if finish < 110.99n
    echo "error: the $range run stopped at $&finish s"
    let valid = 0
  end
  if widest > 4.001p
    echo "error: the $range burst was stepped at over 4 ps"
    let valid = 0
  end

  * keep the largest forward bias over the burst
  * A failed meas keeps the old value, so each result starts far above any figure.
  let largest = -1e3
  foreach net $junction_nets
    let forward = -v(xdut.$net)
    let net_forward_v = 1e9
    meas tran net_forward_v max forward from=101n to=111n
    if net_forward_v > 1e8
      echo "error: no forward bias measured at $net"
      let valid = 0
    else
      echo "$range: largest forward bias at $net: $&net_forward_v V"
      if net_forward_v > largest
        let largest = net_forward_v
      end
    end
  end
  if valid
    if $atten_on
      let atten_junction_forward_v = largest
      print atten_junction_forward_v
    else
      let junction_forward_v = largest
      print junction_forward_v
    end
  end
  rusage traniter tranpoints
end

* analysis time, Newton iterations and time points, for the run log
rusage time traniter tranpoints
.endc
.end
