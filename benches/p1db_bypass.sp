* Bypass input P1dB
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails and mode pin
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 dc {vdd}
vatten atten_src 0 dc 0

* 50 ohm source and load
vin src 0 dc 0 sin(0 1m 10e9)
rsrc src rf_in 50
rload rf_out 0 50

* Trapezoidal steps, as in the gain-mode deck, with the truncation error allowed
* 60 times over (trtol). The first step is held to 0.1 ps, because a 0.4 ps one
* stalled at ss_cold. The loose charge tolerance keeps the drawn core's RF
* fingers from forcing smaller steps. The idle HBTs stalled the step at ss_hot,
* so every node gets 1 Gohm to ground.
.option chgtol=1e-12 rshunt=1e9 method=trap trtol=60

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out) xdut.base xdut.e1
setplot const
let q1_vbe_reverse_v = -1e9

* step the available power, one transient a level
* +10 to +15 dBm bracket the 1 dB point at every corner (at most +14.97 dBm,
* ff_cold). From +13 dBm the step is held to 3 ps, because at 4 ps the off Q2
* stalled the step at ss_cold. The top level is the rated +15 dBm: with the
* attenuator legs in place the +16 dBm level stalled at ff_cold 0.37 ns into
* its run, on the mirror's emitter node, and +17 dBm stalled at ss_hot on the
* off Q1's reverse VBE of 1.9 V.
foreach level -10 6 10 13 15
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vin[sin] = [ 0 $&amplitude 10e9 ]
  if $level < 13
    tran 1p 20n 0 4p
  else
    tran 1p 20n 0 3p
  end
  wrdata level_{$level}.dat v(src) v(rf_out)

  * largest reverse bias of the off Q1's base-emitter junction after the first ns
  * A failed meas keeps the old value, so the result starts far below any figure.
  let reverse = v(xdut.e1) - v(xdut.base)
  let level_reverse_v = -1e9
  meas tran level_reverse_v max reverse from=1n to=20n
  if level_reverse_v < -1e8
    echo "error: no reverse VBE of Q1 measured at $level dBm"
  else
    echo "reverse VBE of Q1 at $level dBm: $&level_reverse_v V"
  end

  * keep the figure at +15 dBm, the largest rated bypass input
  if $level = 15
    let const.q1_vbe_reverse_v = level_reverse_v
  end
  destroy tran1
  setplot const
end
if q1_vbe_reverse_v > -1e8
  print q1_vbe_reverse_v
end

* analysis time, Newton iterations and time points, for the run log
rusage time traniter tranpoints
.endc
.end
