* Mode driver range decode
xdriver bypass atten vdd vcc_lna gain_en gain_en_b bias_en atten_en switch_b_en switch_b_en_b 0
+ mode_driver

* rail
vvdd vdd 0 {vdd}
.csparam rail={vdd}

* bypass and atten through 1 kohm with 1 ns edges
* The ranges follow each other every 100 ns in the order plain bypass,
* attenuated, plain, gain, gain with atten high, attenuated, gain (with
* atten falling at 650 ns) and plain, which makes every change once.
vmode mode_src 0 pwl(0 {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd})
xrmode mode_src bypass 0 rppd w=1u l=3.6u b=0
vatten atten_src 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd} 650n {vdd} 651n 0)
xratten atten_src atten 0 rppd w=1u l=3.6u b=0

* core current on vcc_lna and gate loads, as in driver_header
xrload vcc_lna 0 0 rppd w=10u l=9u b=0
xcgain gain_en 0 cap_cmim w=14.1u l=14.1u
xcgainb gain_en_b 0 cap_cmim w=33.7u l=33.7u
xcbias bias_en 0 cap_cmim w=14.6u l=14.6u
xcatten atten_en 0 cap_cmim w=14.1u l=14.1u
xcswitch switch_b_en 0 cap_cmim w=24.5u l=24.5u
xcswitchb switch_b_en_b 0 cap_cmim w=11.5u l=11.5u

.control
save v(mode_src) v(atten_src) v(gain_en) v(gain_en_b) v(atten_en) v(switch_b_en) v(switch_b_en_b)
tran 20p 800n

let low = 0.1 * rail
let mid = 0.5 * rail
let high = 0.9 * rail

* levels at the end of each range: atten_en, switch_b_en, switch_b_en_b
echo "decode: levels"
let ends = vector(8)
let ends[0] = 99n
let ends[1] = 199n
let ends[2] = 299n
let ends[3] = 399n
let ends[4] = 499n
let ends[5] = 599n
let ends[6] = 649n
let ends[7] = 799n
let atten_want = vector(8) * 0
let atten_want[1] = 1
let atten_want[5] = 1
let switch_want = vector(8) * 0
let switch_want[0] = 1
let switch_want[2] = 1
let switch_want[7] = 1
let level_error_v = 0
let index = 0
while index < 8
  let at = ends[index]
  meas tran atten_v find v(atten_en) at=$&at
  meas tran switch_v find v(switch_b_en) at=$&at
  meas tran switch_b_v find v(switch_b_en_b) at=$&at
  let errors = vector(3)
  let errors[0] = abs(atten_v - atten_want[index] * rail)
  let errors[1] = abs(switch_v - switch_want[index] * rail)
  let errors[2] = abs(switch_b_v - (1 - switch_want[index]) * rail)
  let level_error_v = max(level_error_v, vecmax(errors))
  let index = index + 1
end

* atten_en and switch_b_en stay at vss through gain mode, whatever atten does
meas tran gain_atten_en_v max v(atten_en) from=310n to=500n
meas tran gain_switch_b_en_v max v(switch_b_en) from=310n to=500n
meas tran late_atten_en_v max v(atten_en) from=610n to=700n
meas tran late_switch_b_en_v max v(switch_b_en) from=610n to=700n
let glitch = vector(4)
let glitch[0] = gain_atten_en_v
let glitch[1] = gain_switch_b_en_v
let glitch[2] = late_atten_en_v
let glitch[3] = late_switch_b_en_v
let level_error_v = max(level_error_v, vecmax(glitch))

* edges between bypass and the attenuated range, from the atten pin
echo "decode: edges in bypass"
meas tran atten_en_rise trig v(atten_en) val=$&low rise=1 td=100n targ v(atten_en) val=$&high rise=1 td=100n
meas tran atten_en_fall trig v(atten_en) val=$&high fall=1 td=200n targ v(atten_en) val=$&low fall=1 td=200n
meas tran switch_b_en_fall trig v(switch_b_en) val=$&high fall=1 td=100n targ v(switch_b_en) val=$&low fall=1 td=100n
meas tran switch_b_en_rise trig v(switch_b_en) val=$&low rise=1 td=200n targ v(switch_b_en) val=$&high rise=1 td=200n
meas tran switch_b_en_b_rise trig v(switch_b_en_b) val=$&low rise=1 td=100n targ v(switch_b_en_b) val=$&high rise=1 td=100n
meas tran switch_b_en_b_fall trig v(switch_b_en_b) val=$&high fall=1 td=200n targ v(switch_b_en_b) val=$&low fall=1 td=200n
meas tran atten_en_on trig v(atten_src) val=$&mid rise=1 td=100n targ v(atten_en) val=$&mid rise=1 td=100n
meas tran atten_en_off trig v(atten_src) val=$&mid fall=1 td=200n targ v(atten_en) val=$&mid fall=1 td=200n
meas tran switch_b_en_off trig v(atten_src) val=$&mid rise=1 td=100n targ v(switch_b_en) val=$&mid fall=1 td=100n
meas tran switch_b_en_on trig v(atten_src) val=$&mid fall=1 td=200n targ v(switch_b_en) val=$&mid rise=1 td=200n

* edges on changes of mode, and delays from gain_en
echo "decode: edges on mode changes"
meas tran mode_switch_b_en_fall trig v(switch_b_en) val=$&high fall=1 td=300n targ v(switch_b_en) val=$&low fall=1 td=300n
meas tran mode_atten_en_fall trig v(atten_en) val=$&high fall=1 td=600n targ v(atten_en) val=$&low fall=1 td=600n
meas tran mode_atten_en_rise trig v(atten_en) val=$&low rise=1 td=500n targ v(atten_en) val=$&high rise=1 td=500n
meas tran mode_switch_b_en_rise trig v(switch_b_en) val=$&low rise=1 td=700n targ v(switch_b_en) val=$&high rise=1 td=700n
meas tran mode_switch_b_en_b_rise trig v(switch_b_en_b) val=$&low rise=1 td=300n targ v(switch_b_en_b) val=$&high rise=1 td=300n
meas tran mode_switch_b_en_b_fall trig v(switch_b_en_b) val=$&high fall=1 td=700n targ v(switch_b_en_b) val=$&low fall=1 td=700n
meas tran switch_b_en_after_gain trig v(gain_en) val=$&mid rise=1 td=300n targ v(switch_b_en) val=$&mid fall=1 td=300n
meas tran atten_en_after_gain trig v(gain_en) val=$&mid rise=1 td=590n targ v(atten_en) val=$&mid fall=1 td=590n

* worst edge of each output, in ns
let atten_en_edge_ns = 1e9 * max(max(atten_en_rise, atten_en_fall), max(mode_atten_en_rise, mode_atten_en_fall))
let switch_b_en_edge_ns = 1e9 * max(max(switch_b_en_rise, switch_b_en_fall), max(mode_switch_b_en_rise, mode_switch_b_en_fall))
let switch_b_en_b_edge_ns = 1e9 * max(max(switch_b_en_b_rise, switch_b_en_b_fall), max(mode_switch_b_en_b_rise, mode_switch_b_en_b_fall))
let decode_edge_ns = max(max(atten_en_edge_ns, switch_b_en_edge_ns), switch_b_en_b_edge_ns)
print level_error_v atten_en_edge_ns switch_b_en_edge_ns switch_b_en_b_edge_ns decode_edge_ns
rusage traniter tranpoints
.endc
.end
