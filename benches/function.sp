* Whole circuit at 10 GHz in both modes
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails, and a change to bypass at 3 ns
* The bypass gain follows the switch's source and drain bias. At ss_cold a burst 3 us
* after the change read 0.002 dB below one 5 us after it. The idle corners at 2.999 and 3.000 us are
* breakpoints that make the simulator take short steps again before the second burst.
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 pwl(0 0 3n 0 4n {vdd} 2.999u {vdd} 3.000u {vdd})
vatten atten_src 0 dc 0

* -30 dBm bursts, 1 to 3 ns in gain mode and 3.000 to 3.003 us in bypass
* Each burst is a sine and its negative started a whole number of cycles later, so the
* source is quiet between them and the simulator can take long steps there.
.param amplitude = {sqrt(8 * 50 * 1e-3 * 1e-3)}
vgain_on src n1 sin(0 {amplitude} 10e9 1n)
vgain_off n1 n2 sin(0 {-amplitude} 10e9 3n)
vbypass_on n2 n3 sin(0 {amplitude} 10e9 3.000u)
vbypass_off n3 0 sin(0 {-amplitude} 10e9 3.003u)

* 50 ohm source and load
rsrc src rf_in 50
rload rf_out 0 50

* The off switch's non-quasi-static charges come within the default charge tolerance
* at the hot corners, and those of the switch turning on do in every mode change, which
* held the step near 0.05 ps. A tolerance of 1e-13 passes over them and still keeps the
* bypass burst under 5 ps a step.
.option chgtol=1e-13

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out)
* tighten the truncation error, so the bursts get about 40 steps a cycle
option trtol=1
tran 2p 3.0031u 0 20n
wrdata function.dat v(src) v(rf_out)
rusage time traniter tranpoints
.endc
.end
