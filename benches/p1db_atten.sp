* Attenuated-range input P1dB
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails and mode pins
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 dc {vdd}
vatten atten_src 0 dc {vdd}

* 50 ohm source and load
vin src 0 dc 0 sin(0 1m 10e9)
rsrc src rf_in 50
rload rf_out 0 50

* Steps and tolerances as in the bypass deck. The first step is held to 0.1 ps,
* the truncation error is allowed 60 times over (trtol), the loose charge
* tolerance keeps the RF fingers from forcing smaller steps, and every node gets
* 1 Gohm to ground so that the idle HBTs do not stall the step.
.option chgtol=1e-12 rshunt=1e9 method=trap trtol=60

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out) xdut.base xdut.e1
setplot const
let q1_vbe_reverse_v = -1e9

* step the available power, one transient a level
* A sweep of -20 to +15 dBm put the 1 dB point between +6 and +8 dBm at ss_hot
* and ss_cold, +10 and +12 dBm at tt, and +12 and +15 dBm at ff_hot and ff_cold,
* and -10 dBm read within 0.02 dB of -20 dBm. The level at +12 dBm makes the
* row's verdict independent of the interpolation. From +13 dBm the step is held
* to 3 ps as in the bypass deck. At +16 dBm and above Q1 stalled the step at tt.
foreach level -10 6 8 10 12 15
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
  * A run that stopped early is given no figure.
  let reverse = v(xdut.e1) - v(xdut.base)
  let level_reverse_v = -1e9
  let finish = time[length(time) - 1]
  if finish < 19.99n
    echo "error: the run at $level dBm stopped at $&finish s"
  else
    meas tran level_reverse_v max reverse from=1n to=20n
  end
  if level_reverse_v < -1e8
    echo "error: no reverse VBE of Q1 measured at $level dBm"
  else
    echo "reverse VBE of Q1 at $level dBm: $&level_reverse_v V"
  end

  * keep the figure at +15 dBm, the rated input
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
