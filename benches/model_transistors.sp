Vilrect model, transistor staircase of the same corner and netlist
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include $ROOT/benches/eye_circuit.inc

.param a0=0 a1=0 a2=0 a3=0 stair=1 idraw=0
vsym sym 0 dc 0

.control
set num_threads=1
save v(outp) v(outn) v(tout) v(tap) v(xbaseband.ref) v(inp) v(inn) i(vdetector)

* SOURCE AMPLITUDES
* The model is given the levels that the bases see in this run, so one pass
* at the AC gain serves and the eye's correction pass is not needed.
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

* STAIRCASE
* Levels of 0.75 ns. The chain settles within 0.3 ns of an edge, and the
* windows take the last 0.35 ns of each level.
alterparam tstair = 0.75e-9
reset
tran 0.2p 3n 0 0.4p
let vout = v(outp) - v(outn)
wrdata staircase_transistor.txt vout
meas tran inp0 pp v(inp) from=0.5n to=0.75n
meas tran inn0 pp v(inn) from=0.5n to=0.75n
meas tran inp1 pp v(inp) from=1.25n to=1.5n
meas tran inn1 pp v(inn) from=1.25n to=1.5n
meas tran inp2 pp v(inp) from=2n to=2.25n
meas tran inn2 pp v(inn) from=2n to=2.25n
meas tran inp3 pp v(inp) from=2.75n to=3n
meas tran inn3 pp v(inn) from=2.75n to=3n
let base_level_0_mv = (inp0 + inn0)/4*1000
let base_level_1_mv = (inp1 + inn1)/4*1000
let base_level_2_mv = (inp2 + inn2)/4*1000
let base_level_3_mv = (inp3 + inn3)/4*1000
echo "base_level_0_mv = $&base_level_0_mv"
echo "base_level_1_mv = $&base_level_1_mv"
echo "base_level_2_mv = $&base_level_2_mv"
echo "base_level_3_mv = $&base_level_3_mv"

* STEPS
* The reference creeps up the staircase, so each output step is scaled by
* the step of the TIA output less its tap over the converter input step, as
* in the eye bench.
meas tran tout0 avg v(tout) from=0.4n to=0.75n
meas tran tout1 avg v(tout) from=1.15n to=1.5n
meas tran tout2 avg v(tout) from=1.9n to=2.25n
meas tran tout3 avg v(tout) from=2.65n to=3n
meas tran ref0 avg v(xbaseband.ref) from=0.4n to=0.75n
meas tran ref1 avg v(xbaseband.ref) from=1.15n to=1.5n
meas tran ref2 avg v(xbaseband.ref) from=1.9n to=2.25n
meas tran ref3 avg v(xbaseband.ref) from=2.65n to=3n
meas tran tia_tap0 avg v(tap) from=0.4n to=0.75n
meas tran tia_tap1 avg v(tap) from=1.15n to=1.5n
meas tran tia_tap2 avg v(tap) from=1.9n to=2.25n
meas tran tia_tap3 avg v(tap) from=2.65n to=3n
meas tran out0 avg vout from=0.4n to=0.75n
meas tran out1 avg vout from=1.15n to=1.5n
meas tran out2 avg vout from=1.9n to=2.25n
meas tran out3 avg vout from=2.65n to=3n
let stair_step_01_mv = 1000*(out1 - out0)*((tout1 - tout0) - (tia_tap1 - tia_tap0))/((tout1 - tout0) - (ref1 - ref0))
let stair_step_12_mv = 1000*(out2 - out1)*((tout2 - tout1) - (tia_tap2 - tia_tap1))/((tout2 - tout1) - (ref2 - ref1))
let stair_step_23_mv = 1000*(out3 - out2)*((tout3 - tout2) - (tia_tap3 - tia_tap2))/((tout3 - tout2) - (ref3 - ref2))
let stair_step_min_mv = min(min(stair_step_01_mv, stair_step_12_mv), stair_step_23_mv)
echo "stair_step_01_mv = $&stair_step_01_mv"
echo "stair_step_12_mv = $&stair_step_12_mv"
echo "stair_step_23_mv = $&stair_step_23_mv"
echo "stair_step_min_mv = $&stair_step_min_mv"

* BLOCKS AT EACH LEVEL
* The probe in the TIA loop carries the detector's mean current.
meas tran idetector0 avg i(vdetector) from=0.4n to=0.75n
meas tran idetector1 avg i(vdetector) from=1.15n to=1.5n
meas tran idetector2 avg i(vdetector) from=1.9n to=2.25n
meas tran idetector3 avg i(vdetector) from=2.65n to=3n
let detector_current_0_ua = idetector0*1e6
let detector_current_1_ua = idetector1*1e6
let detector_current_2_ua = idetector2*1e6
let detector_current_3_ua = idetector3*1e6
let tia_difference_0_mv = (tout0 - tia_tap0)*1000
let tia_difference_1_mv = (tout1 - tia_tap1)*1000
let tia_difference_2_mv = (tout2 - tia_tap2)*1000
let tia_difference_3_mv = (tout3 - tia_tap3)*1000
echo "detector_current_0_ua = $&detector_current_0_ua"
echo "detector_current_1_ua = $&detector_current_1_ua"
echo "detector_current_2_ua = $&detector_current_2_ua"
echo "detector_current_3_ua = $&detector_current_3_ua"
echo "tia_difference_0_mv = $&tia_difference_0_mv"
echo "tia_difference_1_mv = $&tia_difference_1_mv"
echo "tia_difference_2_mv = $&tia_difference_2_mv"
echo "tia_difference_3_mv = $&tia_difference_3_mv"
.endc
.end
