Vilrect model, level staircase as the eye bench's transistor staircase runs it
.include model_parameters.inc
.include $ROOT/benches/model_chain.inc

* The carrier starts at level 0 from the no-carrier point, and each level
* holds for 1.5 ns with 20 ps edges.
vamplitude amplitude 0 pwl(0 0 20p {a0} 1.5n {a0} 1.52n {a1} 3n {a1} 3.02n {a2} 4.5n {a2} 4.52n {a3} 6n {a3})

.control
save v(outp) v(outn) v(tout) v(ref)
tran 1p 6n 0 5p
let vout = v(outp) - v(outn)
wrdata staircase_model.txt vout

* STEPS OF THE STAIRCASE
* The same windows and the same correction for the creeping reference as
* the transistor staircase.
meas tran tout0 avg v(tout) from=0.9n to=1.5n
meas tran tout1 avg v(tout) from=2.4n to=3n
meas tran tout2 avg v(tout) from=3.9n to=4.5n
meas tran tout3 avg v(tout) from=5.4n to=6n
meas tran ref0 avg v(ref) from=0.9n to=1.5n
meas tran ref1 avg v(ref) from=2.4n to=3n
meas tran ref2 avg v(ref) from=3.9n to=4.5n
meas tran ref3 avg v(ref) from=5.4n to=6n
meas tran out0 avg vout from=0.9n to=1.5n
meas tran out1 avg vout from=2.4n to=3n
meas tran out2 avg vout from=3.9n to=4.5n
meas tran out3 avg vout from=5.4n to=6n
let stair_step_01_mv = 1000*(out1 - out0)*(tout1 - tout0)/((tout1 - tout0) - (ref1 - ref0))
let stair_step_12_mv = 1000*(out2 - out1)*(tout2 - tout1)/((tout2 - tout1) - (ref2 - ref1))
let stair_step_23_mv = 1000*(out3 - out2)*(tout3 - tout2)/((tout3 - tout2) - (ref3 - ref2))
let stair_step_min_mv = min(min(stair_step_01_mv, stair_step_12_mv), stair_step_23_mv)
echo "stair_step_01_mv = $&stair_step_01_mv"
echo "stair_step_12_mv = $&stair_step_12_mv"
echo "stair_step_23_mv = $&stair_step_23_mv"
echo "stair_step_min_mv = $&stair_step_min_mv"
.endc
.end
