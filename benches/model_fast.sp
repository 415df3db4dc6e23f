Vilrect model, fast time constant: a current step into the collector node with acquire high
.include model_parameters.inc
.include $ROOT/benches/model_chain.inc

* ACQUIRE HIGH, NO CARRIER
vacquire acquire 0 dc {vdd}
vamplitude amplitude 0 dc 0

* COLLECTOR CURRENT
* 50 uA into the collector node, with the edge of the acquire bench's step
.param tstep=1n
iin 0 col pwl(0 0 {tstep} 0 {tstep+50p} 50u)
.csparam tstep={tstep}

.control
save v(ref)
tran 10p 22n 0 20p

* FAST TIME CONSTANT
* As the acquire bench takes it from the transistors: what is left of the
* settling 2 and 6 ns into the step, against the reference at 20 ns.
let early = tstep + 2n
let late = tstep + 6n
let final = tstep + 20n
let ref_early = -1
let ref_late = -1
let ref_final = -1
meas tran ref_early find v(ref) at=$&early
meas tran ref_late find v(ref) at=$&late
meas tran ref_final find v(ref) at=$&final
if (ref_early eq -1) or (ref_late eq -1) or (ref_final eq -1)
  echo "error: the settling did not measure"
  quit 1
end
let left_early = abs(ref_final - ref_early)
let left_late = abs(ref_final - ref_late)
if ((ref_final - ref_early)*(ref_final - ref_late) le 0) or (left_late ge left_early)
  echo "error: the reference did not settle on one exponential"
  quit 1
end
let tau_fast_ns = 4/ln(left_early/left_late)
echo "tau_fast_ns = $&tau_fast_ns"
.endc
.end
