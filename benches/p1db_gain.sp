* Gain-mode input P1dB
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails and mode pin
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 dc 0

* 50 ohm source and load
vin src 0 dc 0 sin(0 1m 10e9)
rsrc src rf_in 50
rload rf_out 0 50

* The step is held at 2 ps. The loose charge tolerance keeps the drawn core's
* RF fingers from forcing smaller steps, and moved the gain by under 0.005 dB
* at the three levels compared at tt.
.option chgtol=1e-12

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out)

* step the available power, one transient a level
foreach level -40 -30 -24 -21 -19 -17 -15 -13 -11 -9
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vin[sin] = [ 0 $&amplitude 10e9 ]
  tran 2p 20n 0 2p
  wrdata level_{$level}.dat v(src) v(rf_out)
  destroy tran1
end
* CPU time of the analyses (Total analysis time) and wall time, for the run log
rusage
.endc
.end
