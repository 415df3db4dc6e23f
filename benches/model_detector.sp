Vilrect model, detector: Ic0 and the mean collector current at the four levels through the balun
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include model_operating_point.inc

* The collector is held at its no-carrier voltage in the whole circuit, and
* the bias cell feeds the replica and the balun's centre tap. The carrier
* steps through the four levels every 400 ps.
vsupply vdd 0 {vdd}
xdetector inp inn col rep 0 detector
xbias vdd 0 nbias pbias rep vbias pd bias
rpd pd 0 1k
vcol col 0 dc {collector_v}
.param a0=0 a1=0 a2=0 a3=0
venvelope envelope 0 pwl(0 {a0} 400p {a0} 410p {a1} 800p {a1} 810p {a2} 1200p {a2} 1210p {a3} 1600p {a3})

.option method=trap reltol=1e-4 num_threads=1
.control
save i(vcol) v(inp) v(inn)
op
let ic0_ua = -i(vcol)/2*1e6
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
let icol = -i(vcol)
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
