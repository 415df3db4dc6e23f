Vilrect model, level staircase as the transistor staircase runs it
.include model_parameters.inc
.include $ROOT/benches/model_chain.inc
* acquire low
vacquire acquire 0 dc 0

* The carrier starts at level 0 from the no-carrier point, and each level
* holds for 0.75 ns with 20 ps edges.
vamplitude amplitude 0 pwl(0 0 20p {a0} 0.75n {a0} 0.77n {a1} 1.5n {a1} 1.52n {a2} 2.25n {a2} 2.27n {a3} 3n {a3})

.control
save v(outp) v(outn) v(tout) v(tap) v(ref) v(col)
tran 1p 3n 0 5p
let vout = v(outp) - v(outn)
wrdata staircase_model.txt vout

* STEPS OF THE STAIRCASE
* The same windows and the same correction for the creeping reference as
* the transistor staircase.
meas tran tout0 avg v(tout) from=0.4n to=0.75n
meas tran tout1 avg v(tout) from=1.15n to=1.5n
meas tran tout2 avg v(tout) from=1.9n to=2.25n
meas tran tout3 avg v(tout) from=2.65n to=3n
meas tran ref0 avg v(ref) from=0.4n to=0.75n
meas tran ref1 avg v(ref) from=1.15n to=1.5n
meas tran ref2 avg v(ref) from=1.9n to=2.25n
meas tran ref3 avg v(ref) from=2.65n to=3n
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
* The TIA's input holds the detector current as a voltage across 1 ohm.
meas tran col0 avg v(col) from=0.4n to=0.75n
meas tran col1 avg v(col) from=1.15n to=1.5n
meas tran col2 avg v(col) from=1.9n to=2.25n
meas tran col3 avg v(col) from=2.65n to=3n
let detector_current_0_ua = -col0*1e6
let detector_current_1_ua = -col1*1e6
let detector_current_2_ua = -col2*1e6
let detector_current_3_ua = -col3*1e6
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
