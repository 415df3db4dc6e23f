Vilrect bias start-up on a supply ramp
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

* The probe in the TIA loop carries the whole detector current, 2 Ic0, since
* the collector node has no other DC path. The reference current is read off
* the diode of the constant-gm core.
.param ramp=10n
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.2
xdetector inp inn col rep 0 detector
xtia vdd 0 col tout feedback pd tap tia
xbaseband vdd 0 tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
vdetector feedback col dc 0
venvelope envelope 0 dc 0
cloadp outp 0 50f
cloadn outn 0 50f

* CODE 32, SEARCH NOT DONE, STROBE LOW, POWERED UP
rcode5 vdd code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone done 0 1k
rstrobe strobe 0 1k
rpd pd 0 1k
racquire acquire 0 1k
cdecision decision 0 5f

* The ramp time as a voltage, for the control section to read.
vramp ramp_time 0 {ramp}

.option method=gear reltol=1e-4 num_threads=1

.control
set num_threads=1
op
let ramp_s = v(ramp_time)
let stop = ramp_s + 2u
* 5,000 steps resolve the settling time within 0.5 ns on the fast ramp and
* take a quarter of the time of 20,000, which gave 1.6 ns more at tt.
let step = stop/5000
set stop_time = "$&stop"
set step_time = "$&step"
save v(vdd) i(vdetector) @n.xbaseband.xbias.xmcore1.nsg13_lv_nmos[ids]
tran $step_time $stop_time
let detector_ua = i(vdetector)*1e6
let reference_ua = @n.xbaseband.xbias.xmcore1.nsg13_lv_nmos[ids]*1e6
meas tran crossing when v(vdd)=1.0 rise=1
meas tran detector_final find detector_ua at=$stop_time
meas tran reference_final find reference_ua at=$stop_time
let detector_error = abs(detector_ua/detector_final - 1)
let reference_error = abs(reference_ua/reference_final - 1)
meas tran detector_settled when detector_error=0.02 fall=last
meas tran reference_settled when reference_error=0.02 fall=last
* On the slow ramp both currents settle before the supply reaches 1.0 V,
* which counts as no settling time.
let settle = max(detector_settled, reference_settled) - crossing
let settle_ns = max(settle, 0)*1e9
let margin_ns = -settle*1e9
let ic0_ua = detector_final/2
echo "ic0_ua = $&ic0_ua"
echo "reference_ua = $&reference_final"
echo "settle_ns = $&settle_ns"
echo "settled_before_crossing_ns = $&margin_ns"
.endc
.end
