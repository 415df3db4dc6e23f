Vilrect eye, first part: source amplitudes, level staircase and settled filter values
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include $ROOT/benches/eye_circuit.inc

.param a0=0 a1=0 a2=0 a3=0 stair=1 idraw=0
vsym sym 0 dc 0

.control
set num_threads=1
save v(outp) v(outn) v(tout) v(tap) v(xbaseband.ref) v(inp) v(inn) i(vtap) v(vbias) i(vdetector)

* NO-CARRIER POINT
op
set tap_op = "$&i(vtap)"
let ic0 = i(vdetector)/2
let ic0_ua = ic0*1e6
echo "ic0_ua = $&ic0_ua"

* LEVELS AT THE BASES
ac lin 1 127e9 127e9
let gain = (mag(v(inp)) + mag(v(inn)))/2
echo "balun_gain = $&gain"
let a0v = 0.010/gain
let a1v = 0.0245/gain
let a2v = 0.0332/gain
let a3v = 0.040/gain
set a0v = "$&a0v"
set a1v = "$&a1v"
set a2v = "$&a2v"
set a3v = "$&a3v"

* STAIRCASE
* The base current loads the balun at the carrier, so the AC gain leaves the
* levels 1 to 2% low. A first, short staircase measures them at the bases and
* corrects each source amplitude, and the second is the one measured.
* Each analysis starts a new plot, so the amplitudes live in shell variables.
foreach pass 1 2
  alterparam a0 = $a0v
  alterparam a1 = $a1v
  alterparam a2 = $a2v
  alterparam a3 = $a3v
  if $pass = 1
    set tstair = 0.5e-9
    set tstop = 2e-9
  else
    set tstair = 1.5e-9
    set tstop = 6e-9
  end
  alterparam tstair = $tstair
  reset
  tran 0.25p $tstop 0 0.5p
  let end0 = $tstair
  let end1 = 2*$tstair
  let end2 = 3*$tstair
  let end3 = 4*$tstair
  let start0 = end0 - 0.25e-9
  let start1 = end1 - 0.25e-9
  let start2 = end2 - 0.25e-9
  let start3 = end3 - 0.25e-9
  meas tran inp0 pp v(inp) from=$&start0 to=$&end0
  meas tran inn0 pp v(inn) from=$&start0 to=$&end0
  meas tran inp1 pp v(inp) from=$&start1 to=$&end1
  meas tran inn1 pp v(inn) from=$&start1 to=$&end1
  meas tran inp2 pp v(inp) from=$&start2 to=$&end2
  meas tran inn2 pp v(inn) from=$&start2 to=$&end2
  meas tran inp3 pp v(inp) from=$&start3 to=$&end3
  meas tran inn3 pp v(inn) from=$&start3 to=$&end3
  let base0 = (inp0 + inn0)/4
  let base1 = (inp1 + inn1)/4
  let base2 = (inp2 + inn2)/4
  let base3 = (inp3 + inn3)/4
  if $pass = 1
    let corrected = $a0v*0.010/base0
    set a0v = "$&corrected"
    let corrected = $a1v*0.0245/base1
    set a1v = "$&corrected"
    let corrected = $a2v*0.0332/base2
    set a2v = "$&corrected"
    let corrected = $a3v*0.040/base3
    set a3v = "$&corrected"
  end
end
wrdata detector_current.txt i(vdetector)
echo "amplitude_0 = $a0v"
echo "amplitude_1 = $a1v"
echo "amplitude_2 = $a2v"
echo "amplitude_3 = $a3v"
let level_0_mv = base0*1000
let level_1_mv = base1*1000
let level_2_mv = base2*1000
let level_3_mv = base3*1000
let level_error_pct = 100*max(max(abs(base0/0.010 - 1), abs(base1/0.0245 - 1)), max(abs(base2/0.0332 - 1), abs(base3/0.040 - 1)))
echo "base_level_0_mv = $&level_0_mv"
echo "base_level_1_mv = $&level_1_mv"
echo "base_level_2_mv = $&level_2_mv"
echo "base_level_3_mv = $&level_3_mv"
echo "base_level_error_pct = $&level_error_pct"

* STEPS OF THE STAIRCASE
* The reference creeps up the staircase with its 16 ns time constant, where
* in the eye its capacitor holds the data mean against the TIA's tap. Each
* output step is therefore scaled by the step of the TIA output less its tap
* over the converter input step.
let vout = v(outp) - v(outn)
meas tran tout0 avg v(tout) from=0.9n to=1.5n
meas tran tout1 avg v(tout) from=2.4n to=3n
meas tran tout2 avg v(tout) from=3.9n to=4.5n
meas tran tout3 avg v(tout) from=5.4n to=6n
meas tran ref0 avg v(xbaseband.ref) from=0.9n to=1.5n
meas tran ref1 avg v(xbaseband.ref) from=2.4n to=3n
meas tran ref2 avg v(xbaseband.ref) from=3.9n to=4.5n
meas tran ref3 avg v(xbaseband.ref) from=5.4n to=6n
meas tran tia_tap0 avg v(tap) from=0.9n to=1.5n
meas tran tia_tap1 avg v(tap) from=2.4n to=3n
meas tran tia_tap2 avg v(tap) from=3.9n to=4.5n
meas tran tia_tap3 avg v(tap) from=5.4n to=6n
meas tran out0 avg vout from=0.9n to=1.5n
meas tran out1 avg vout from=2.4n to=3n
meas tran out2 avg vout from=3.9n to=4.5n
meas tran out3 avg vout from=5.4n to=6n
meas tran tap0 avg i(vtap) from=0.9n to=1.5n
meas tran tap1 avg i(vtap) from=2.4n to=3n
meas tran tap2 avg i(vtap) from=3.9n to=4.5n
meas tran tap3 avg i(vtap) from=5.4n to=6n
let stair_step_01_mv = 1000*(out1 - out0)*((tout1 - tout0) - (tia_tap1 - tia_tap0))/((tout1 - tout0) - (ref1 - ref0))
let stair_step_12_mv = 1000*(out2 - out1)*((tout2 - tout1) - (tia_tap2 - tia_tap1))/((tout2 - tout1) - (ref2 - ref1))
let stair_step_23_mv = 1000*(out3 - out2)*((tout3 - tout2) - (tia_tap3 - tia_tap2))/((tout3 - tout2) - (ref3 - ref2))
let stair_step_min_mv = min(min(stair_step_01_mv, stair_step_12_mv), stair_step_23_mv)
let tia_step_min_mv = 1000*min(min(tout1 - tout0, tout2 - tout1), tout3 - tout2)
echo "stair_step_01_mv = $&stair_step_01_mv"
echo "stair_step_12_mv = $&stair_step_12_mv"
echo "stair_step_23_mv = $&stair_step_23_mv"
echo "stair_step_min_mv = $&stair_step_min_mv"
echo "tia_step_min_mv = $&tia_step_min_mv"
let ref_settled = (tout0+tout1+tout2+tout3)/4
let draw = $tap_op - (tap0+tap1+tap2+tap3)/4
echo "ref_settled_v = $&ref_settled"
set draw = "$&draw"

* SETTLED TAP VOLTAGE
* The staircase's mean extra base current, drawn off the tap at DC, gives the
* tap voltage with data. All nodes of this point seed the eye's start.
alterparam idraw = $draw
reset
save all
op
echo "vbias_settled_v = $&v(vbias)"
print all > nodes.txt
.endc
.end
