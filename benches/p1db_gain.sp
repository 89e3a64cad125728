* Gain-mode input P1dB
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails and mode pin
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 dc 0
vatten atten_src 0 dc 0

* 50 ohm source and load
vin src 0 dc 0 sin(0 1m 10e9)
rsrc src rf_in 50
rload rf_out 0 50

* Trapezoidal steps of at most 4 ps, from a first step of 0.1 ps. At 4 ps
* gear's damping of the matches took 0.25 dB off the small-signal gain, and
* trapezoidal steps agree with gear's at 2 ps within 0.03 dB. Allowing the
* truncation error 60 times over (trtol) moved no level's gain by over 0.003 dB
* from trtol=20. The loose charge tolerance keeps the drawn core's RF fingers
* from forcing smaller steps.
.option chgtol=1e-12 method=trap trtol=60

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out)

* step the available power, one transient a level
* -13 to -9 dBm bracket the 1 dB point at every corner, and -7 dBm leaves room
* above the highest one (ff_cold).
foreach level -40 -13 -11 -9 -7
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vin[sin] = [ 0 $&amplitude 10e9 ]
  tran 1p 20n 0 4p
  wrdata level_{$level}.dat v(src) v(rf_out)
  destroy tran1
end

* analysis time, Newton iterations and time points, for the run log
rusage time traniter tranpoints
.endc
.end
