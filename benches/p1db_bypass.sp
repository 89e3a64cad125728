* Bypass input P1dB
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails and mode pin
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 dc {vdd}

* 50 ohm source and load
vin src 0 dc 0 sin(0 1m 10e9)
rsrc src rf_in 50
rload rf_out 0 50

* The step is held at 2 ps. The loose charge tolerance keeps the drawn core's
* RF fingers from forcing smaller steps, and moved the gain by under 0.005 dB
* at the three levels compared at tt. The idle
* HBTs stalled the step at ss_hot, so every node gets 1 Gohm to ground.
.option chgtol=1e-12 rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out) xdut.base xdut.e1
setplot const
let q1_vbe_reverse_v = 0

* step the available power, one transient a level
foreach level -10 0 6 10 13 15 17 19 21
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vin[sin] = [ 0 $&amplitude 10e9 ]
  tran 2p 20n 0 2p
  wrdata level_{$level}.dat v(src) v(rf_out)

  * keep the largest reverse bias of the off Q1's base-emitter junction up to +6 dBm
  let reverse = vecmax(v(xdut.e1) - v(xdut.base))
  echo "reverse VBE of Q1 at $level dBm: $&reverse V"
  if $level <= 6 & reverse > const.q1_vbe_reverse_v
    let const.q1_vbe_reverse_v = reverse
  end
  destroy tran1
  setplot const
end
print q1_vbe_reverse_v
* CPU time of the analyses (Total analysis time) and wall time, for the run log
rusage
.endc
.end
