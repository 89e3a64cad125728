* Gain-mode noise figure
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails and mode pin
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 dc 0
vatten atten_src 0 dc 0

* 50 ohm source and a noiseless 50 ohm load
vin src 0 dc 0 ac 1
rsrc src rf_in 50
rload rf_out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
noise v(rf_out) vin lin 21 9e9 11e9
setplot noise1
wrdata noise.dat inoise_spectrum
* CPU time of the analyses (Total analysis time) and wall time, for the run log
rusage
.endc
.end
