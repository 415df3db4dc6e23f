Vilrect power-down: standby current, wake-up and the supply current of each block
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include baseband_supplies.inc

* The top level is built from its parts, as in the ac bench, so that the TIA
* has a supply branch of its own and the probe in its loop reads the detector
* current, 2 Ic0. powerdown.py writes baseband_supplies.inc from the
* assembly: the baseband with each block on a supply branch of its own, and
* the list of those branches in block_branches. The DAC sinks its output
* current through the converter's loads, so that current counts in the
* converter's branch.
*
* The operating point of the whole circuit failed at tt in this deck, in the
* trim DAC's diode, so the deck powers up on a 10 ns ramp, as the startup
* bench does, and takes every settled value from the transient.
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 0.2
xdetector inp inn col rep 0 detector
vtia vdd vdd_tia dc 0
xtia vdd_tia 0 col tout feedback pd tap tia
vdetector feedback col dc 0
venvelope envelope 0 dc 0
cloadp outp 0 50f
cloadn outn 0 50f

* CONVERTER GAIN
* The reference must return within 0.1 step. We take 0.1 of the
* specification's 20 mV step at the output, referred to the converter input
* through the converter's gain. A 50 uA pulse into the collector node moves
* the converter input by about 6 mV, and the gain is the change of the
* output over the change of tout - ref at the same instant, 5 ns into it.
.param tpulse=1.2u
iin 0 col pwl(0 0 {tpulse} 0 {tpulse+50p} 50u {tpulse+10n} 50u {tpulse+10.05n} 0)

* CODE 32, SEARCH DONE, STROBE LOW
vhigh high 0 pwl(0 0 10n {vdd})
rcode5 high code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone high done 1k
rstrobe strobe 0 1k
cdecision decision 0 5f

* POWER-DOWN
* pd rises at 2 us and falls at 12 us, with 50 ps edges through 1 kohm.
* The standby current is the mean over the last microsecond of power-down.
.param tdown=2u
.param tup=12u
.param tafter=2u
vpd pd_source 0 pwl(0 0 {tdown} 0 {tdown+50p} {vdd} {tup} {vdd} {tup+50p} 0)
rpd pd_source pd 1k
racquire acquire 0 1k
.csparam tpulse={tpulse}
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tafter={tafter}

.option method=gear reltol=1e-4 num_threads=1

.control
set num_threads=1
let stop = tup + tafter
set stop_time = "$&stop"
save v(vdd) v(pd) v(outp) v(outn) v(decision) v(tout) v(xbaseband.ref) v(vbias) i(vsupply) i(vtia) i(vdetector) $block_branches
tran 1n $stop_time 0 2n
let vout = v(outp) - v(outn)
let ic0 = i(vdetector)/2
let supply_current = -i(vsupply)

* CONVERTER GAIN
let before_pulse = tpulse - 1n
let in_pulse = tpulse + 5n
let vout_0 = -1k
let vout_1 = -1k
let input_0 = -1k
let input_1 = -1k
let converter_input = v(tout) - v(xbaseband.ref)
meas tran vout_0 find vout at=$&before_pulse
meas tran vout_1 find vout at=$&in_pulse
meas tran input_0 find converter_input at=$&before_pulse
meas tran input_1 find converter_input at=$&in_pulse
if (vout_0 eq -1k) or (vout_1 eq -1k) or (input_0 eq -1k) or (input_1 eq -1k)
  echo "error: the converter gain did not measure"
  quit 1
end
let gain = (vout_1 - vout_0)/(input_1 - input_0)
let ref_tolerance = 0.1*0.020/abs(gain)
let ref_tolerance_mv = ref_tolerance*1000
echo "converter_gain = $&gain"
echo "ref_tolerance_mv = $&ref_tolerance_mv"

* POWERED UP
let before_from = tdown - 0.1u
set before_from = "$&before_from"
set before_to = "$&tdown"
let offset_before = -1k
let ref_before = -1
let ic0_before = -1
let supply_before = -1
let tia_before = -1
meas tran offset_before avg vout from=$before_from to=$before_to
meas tran ref_before avg v(xbaseband.ref) from=$before_from to=$before_to
meas tran ic0_before avg ic0 from=$before_from to=$before_to
meas tran supply_before avg supply_current from=$before_from to=$before_to
meas tran tia_before avg i(vtia) from=$before_from to=$before_to
if (offset_before eq -1k) or (ref_before lt 0) or (ic0_before le 0) or (supply_before le 0) or (tia_before le 0)
  echo "error: a powered-up measurement did not run"
  quit 1
end
let offset_before_mv = offset_before*1000
let ic0_before_ua = ic0_before*1e6
let supply_ma = supply_before*1000
let detector_ma = 2*ic0_before*1000
let tia_ma = tia_before*1000 - detector_ma
echo "offset_before_mv = $&offset_before_mv"
echo "ref_before_v = $&ref_before"
echo "ic0_before_ua = $&ic0_before_ua"
echo "current_total_ma = $&supply_ma"
echo "current_detector_ma = $&detector_ma"
echo "current_tia_ma = $&tia_ma"

* POWERED DOWN
let standby_from = tup - 1u
set standby_from = "$&standby_from"
set standby_to = "$&tup"
let standby = -1k
let tia_standby = -1
meas tran standby avg supply_current from=$standby_from to=$standby_to
meas tran tia_standby avg i(vtia) from=$standby_from to=$standby_to
if standby eq -1k
  echo "error: the standby current did not measure"
  quit 1
end
let standby_ua = standby*1e6
let tia_standby_ua = tia_standby*1e6
echo "standby_ua = $&standby_ua"
echo "standby_tia_ua = $&tia_standby_ua"
meas tran outp_down find v(outp) at=$standby_to
meas tran outn_down find v(outn) at=$standby_to
meas tran decision_down find v(decision) at=$standby_to
meas tran ref_down find v(xbaseband.ref) at=$standby_to
meas tran vbias_down find v(vbias) at=$standby_to
echo "outp_down_v = $&outp_down"
echo "outn_down_v = $&outn_down"
echo "decision_down_v = $&decision_down"
echo "ref_down_v = $&ref_down"
echo "vbias_down_v = $&vbias_down"

* WAKE-UP
* Each time runs from pd falling through vdd/2 to the last time that its
* quantity leaves its tolerance. Each must end the run inside it.
let last = length(time) - 1
let threshold = 0.5*v(vdd)[last]
let pd_fall = -1
meas tran pd_fall when v(pd)=$&threshold fall=1
if pd_fall lt tup
  echo "error: pd did not fall"
  quit 1
end
set pd_fall = "$&pd_fall"
let ic0_error = abs(ic0/ic0_before - 1)/0.01
let ref_error = abs(v(xbaseband.ref) - ref_before)/ref_tolerance
let offset_error = abs(vout - offset_before)/1m
if (ic0_error[last] ge 1) or (ref_error[last] ge 1) or (offset_error[last] ge 1)
  echo "error: a quantity is still out of its tolerance at the end of the run"
  quit 1
end
let ic0_left = -1
let ref_left = -1
let offset_left = -1
meas tran ic0_left when ic0_error=1 cross=last from=$pd_fall
meas tran ref_left when ref_error=1 cross=last from=$pd_fall
meas tran offset_left when offset_error=1 cross=last from=$pd_fall
if (ic0_left lt pd_fall) or (ref_left lt pd_fall) or (offset_left lt pd_fall)
  echo "error: a quantity never left its tolerance after pd fell"
  quit 1
end
let ic0_wake_ns = (ic0_left - pd_fall)*1e9
let ref_wake_ns = (ref_left - pd_fall)*1e9
let offset_wake_ns = (offset_left - pd_fall)*1e9
echo "ic0_wake_ns = $&ic0_wake_ns"
echo "ref_wake_ns = $&ref_wake_ns"
echo "offset_wake_ns = $&offset_wake_ns"
let wake_ns = max(max(ic0_wake_ns, ref_wake_ns), offset_wake_ns)
echo "wake_ns = $&wake_ns"
let ic0_end_ua = ic0[last]*1e6
let offset_end_mv = vout[last]*1000
echo "ic0_end_ua = $&ic0_end_ua"
echo "offset_end_mv = $&offset_end_mv"
.endc

* BLOCK CURRENTS
.include block_currents.inc
.end
