* Whole circuit at 10 GHz in every mode
.include spice/bypass_lna.spice
.include benches/fixture.spice

* rails, atten falling at 3 ns, a change to bypass at 7 ns, and atten rising at 3.008 us
* Gain mode starts with atten at vdd, which it must ignore. The bypass gain follows the
* switch's source and drain bias. At ss_cold a burst 3 us after the change read 0.002 dB
* below one 5 us after it. The legs of the attenuated range settle within 0.003 dB in
* 1 us at ss_cold, so their burst starts 2 us after the atten edge. The idle corners just
* before each late burst are breakpoints that make the simulator take short steps again.
vvdd vdd 0 {vdd}
vv12 v12 0 {v12}
vref_rail ref_rail 0 {vdd}
vmode mode_src 0 pwl(0 0 7n 0 8n {vdd} 3.003u {vdd} 3.004u {vdd})
vatten atten_src 0 pwl(0 {vdd} 3n {vdd} 4n 0 3.008u 0 3.009u {vdd} 5.008u {vdd} 5.009u {vdd})

* bursts, -30 dBm in gain mode and -20 dBm in bypass and the attenuated range
* Each burst is a sine and its negative started a whole number of cycles later, so the
* source is quiet between them and the simulator can take long steps there. The later
* bursts are 10 dB louder because their steps are held by the charge tolerance, and a
* larger swing shortens them to within the 5 ps that the measurement accepts. Both
* modes stay over 20 dB below their 1 dB points.
* 1 to 3 ns: gain mode, atten at vdd
* 5 to 7 ns: gain mode, atten at vss
* 3.004 to 3.007 us: bypass
* 5.009 to 5.012 us: attenuated range
.param gain_amplitude = {sqrt(8 * 50 * 1e-3 * 1e-3)}
.param pass_amplitude = {sqrt(8 * 50 * 1e-3 * 1e-2)}
vgain_atten_on src n1 sin(0 {gain_amplitude} 10e9 1n)
vgain_atten_off n1 n2 sin(0 {-gain_amplitude} 10e9 3n)
vgain_on n2 n3 sin(0 {gain_amplitude} 10e9 5n)
vgain_off n3 n4 sin(0 {-gain_amplitude} 10e9 7n)
vbypass_on n4 n5 sin(0 {pass_amplitude} 10e9 3.004u)
vbypass_off n5 n6 sin(0 {-pass_amplitude} 10e9 3.007u)
vatten_on n6 n7 sin(0 {pass_amplitude} 10e9 5.009u)
vatten_off n7 0 sin(0 {-pass_amplitude} 10e9 5.012u)

* 50 ohm source and load
rsrc src rf_in 50
rload rf_out 0 50

* The switch's non-quasi-static charges come within the default charge tolerance at
* the hot corners and in every mode change, which held the step near 0.05 ps. At ss_hot
* the run did not end within 30 minutes at 1e-13, and at 3e-13 it had covered only
* 0.16 us in 5 minutes, so 1e-12 is used. The longer steps in the bursts let gear damp
* every figure by about 0.05 dB more than at 1e-13 (tt).
.option chgtol=1e-12

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rf_out)
* tighten the truncation error, so the bursts get 30 to 40 steps a cycle
option trtol=1
tran 2p 5.0121u 0 20n
wrdata function.dat v(src) v(rf_out)
rusage time traniter tranpoints
.endc
.end
