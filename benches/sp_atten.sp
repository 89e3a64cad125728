* Attenuated-range S-parameters
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails and mode pin
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 dc {vdd}
vatten atten_src 0 dc {vdd}

* 50 ohm ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
op
sp lin 61 7e9 13e9
wrs2p sp_atten.s2p
* CPU time of the analyses (Total analysis time) and wall time, for the run log
rusage
.endc
.end
