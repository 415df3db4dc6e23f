Vilrect model, detector: Ic0 and the mean collector current at the four levels through the balun, into the TIA
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

* The collector is the TIA's input, as in the whole circuit, and a probe in
* the TIA loop reads the detector current. A collector held at its
* no-carrier voltage by a source gave a top step 1.2% larger at tt. The
* carrier steps through the four levels every 400 ps.
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
xdetector inp inn col rep 0 detector
xtia vdd 0 col tout feedback pd tap tia
vcol feedback col dc 0
xbaseband vdd 0 tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
cloadp outp 0 50f
cloadn outn 0 50f
.param a0=0 a1=0 a2=0 a3=0
venvelope envelope 0 pwl(0 {a0} 400p {a0} 410p {a1} 800p {a1} 810p {a2} 1200p {a2} 1210p {a3} 1600p {a3})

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

.option method=trap reltol=1e-4 num_threads=1
.control
save i(vcol) v(inp) v(inn)
op
let ic0_ua = i(vcol)/2*1e6
echo "ic0_ua = $&ic0_ua"

* The AC gain of the balun sets the source amplitudes near the levels. The
* deck measures the levels that the bases then see, and the fit uses those.
ac lin 1 127e9 127e9
let gain = (mag(v(inp)) + mag(v(inn)))/2
let a0v = 0.010/gain
let a1v = 0.0245/gain
let a2v = 0.0332/gain
let a3v = 0.040/gain
set a0v = "$&a0v"
set a1v = "$&a1v"
set a2v = "$&a2v"
set a3v = "$&a3v"
alterparam a0 = $a0v
alterparam a1 = $a1v
alterparam a2 = $a2v
alterparam a3 = $a3v
reset
tran 0.2p 1600p 0 0.4p
* Means over 30 carrier periods at the end of each level
let icol = i(vcol)
meas tran i0 avg icol from=163.78p to=400p
meas tran i1 avg icol from=563.78p to=800p
meas tran i2 avg icol from=963.78p to=1200p
meas tran i3 avg icol from=1363.78p to=1600p
meas tran inp0 pp v(inp) from=163.78p to=400p
meas tran inn0 pp v(inn) from=163.78p to=400p
meas tran inp1 pp v(inp) from=563.78p to=800p
meas tran inn1 pp v(inn) from=563.78p to=800p
meas tran inp2 pp v(inp) from=963.78p to=1200p
meas tran inn2 pp v(inn) from=963.78p to=1200p
meas tran inp3 pp v(inp) from=1363.78p to=1600p
meas tran inn3 pp v(inn) from=1363.78p to=1600p
let current_0_ua = i0*1e6
let current_1_ua = i1*1e6
let current_2_ua = i2*1e6
let current_3_ua = i3*1e6
let amplitude_0_mv = (inp0 + inn0)/4*1000
let amplitude_1_mv = (inp1 + inn1)/4*1000
let amplitude_2_mv = (inp2 + inn2)/4*1000
let amplitude_3_mv = (inp3 + inn3)/4*1000
echo "current_0_ua = $&current_0_ua"
echo "current_1_ua = $&current_1_ua"
echo "current_2_ua = $&current_2_ua"
echo "current_3_ua = $&current_3_ua"
echo "amplitude_0_mv = $&amplitude_0_mv"
echo "amplitude_1_mv = $&amplitude_1_mv"
echo "amplitude_2_mv = $&amplitude_2_mv"
echo "amplitude_3_mv = $&amplitude_3_mv"
.endc
.end
