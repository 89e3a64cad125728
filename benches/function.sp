* Whole circuit at 10 GHz in both modes
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails, and a change to bypass at 10 ns
* The idle corners at 5.009 and 5.010 us are breakpoints that make the simulator take
* short steps again before the second burst.
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 pwl(0 0 10n 0 11n {vdd} 5.009u {vdd} 5.010u {vdd})

* -30 dBm bursts, 1 to 9 ns in gain mode and 5.010 to 5.020 us in bypass
* Each burst is a sine and its negative started a whole number of cycles later, so the
* source is quiet between them and the simulator can take long steps there.
.param amplitude = {sqrt(8 * 50 * 1e-3 * 1e-3)}
vgain_on src n1 sin(0 {amplitude} 10e9 1n)
vgain_off n1 n2 sin(0 {-amplitude} 10e9 9n)
vbypass_on n2 n3 sin(0 {amplitude} 10e9 5.010u)
vbypass_off n3 0 sin(0 {-amplitude} 10e9 5.020u)

* 50 ohm source and load
rsrc src rf_in 50
rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out)
* tighten the truncation error, so the bursts get about 40 steps a cycle
option trtol=1
tran 2p 5.021u 0 20n
wrdata function.dat v(src) v(rf_out)
* CPU time of the analyses (Total analysis time) and wall time, for the run log
rusage
.endc
.end
