Vilrect TIA loop gain by Tian's method
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

* The probe breaks the loop between the feedback resistor and the collector
* node, with the detector and everything behind the TIA attached.
.param probe_v=1 probe_i=0
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
xdetector inp inn col rep 0 detector
xtia vdd 0 col tout feedback pd tap tia
xbaseband vdd 0 tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
vprobe feedback col dc 0 ac {probe_v}
iprobe 0 feedback dc 0 ac {probe_i}
venvelope envelope 0 dc 0
cloadp outp 0 50f
cloadn outn 0 50f

* CODE 32, SEARCH DONE, STROBE LOW, POWERED UP
vhigh high 0 {vdd}
rcode5 high code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone high done 1k
rstrobe strobe 0 1k
rpd pd 0 1k
racquire acquire 0 1k
cdecision decision 0 5f

.option num_threads=1
.control
* VOLTAGE INJECTION
ac dec 40 1e6 1e12
let forward = v(feedback)
let back = v(col)
set voltage_plot = $curplot

* CURRENT INJECTION
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 1e6 1e12
let through = i(vprobe)
let tv = -{$voltage_plot}.forward/{$voltage_plot}.back
let ti = (1 - through)/through
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop0_db find loop_db at=100e6
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_at_unity
let unity_ghz = unity_hz/1e9
echo "loop_gain_db = $&loop0_db"
echo "unity_ghz = $&unity_ghz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
