Vilrect acquisition switch with no carrier: fast time constant, step, injection and leakage
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.2
xdut vdd 0 inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire vilrect
venvelope envelope 0 dc 0
cloadp outp 0 50f
cloadn outn 0 50f

* CODE 32, SEARCH DONE, STROBE LOW, POWERED UP
rcode5 vdd code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone vdd done 1k
rstrobe strobe 0 1k
rpd pd 0 1k
cdecision decision 0 5f

* ACQUIRE
* High from 2 to 12 ns, when the switch's injection is read, and from 40 ns
* on, when the reference settles after a current step. Through a kit buffer.
vacquire acquire_source 0 pwl(0 0 2n 0 2.05n {vdd} 11.95n {vdd} 12n 0 40n 0 40.05n {vdd})
xacquire_buffer acquire acquire_source vdd 0 sg13g2_buf_1

* COLLECTOR CURRENT
* 50 uA into the collector node from 20 to 30 ns with acquire low, for the
* converter's gain as in the powerdown bench, and from 50 ns on with acquire
* high, for the fast time constant.
.param tpulse=20n tstep=50n
iin 0 xdut.col pwl(0 0 {tpulse} 0 {tpulse+50p} 50u {tpulse+10n} 50u {tpulse+10.05n} 0 {tstep} 0 {tstep+50p} 50u)
.csparam vdd={vdd}
.csparam tpulse={tpulse}
.csparam tstep={tstep}

.option method=trap reltol=2e-3 num_threads=1
.control
set num_threads=1
save v(xdut.tout) v(xdut.xbaseband.ref) v(outp) v(outn) v(acquire)

* The time step is held to 20 ps so that the trapezoidal rule does not ring
* on the slow no-carrier waveform.
tran 10p 72n 0 20p
let converter_input = v(xdut.tout) - v(xdut.xbaseband.ref)
let vout = v(outp) - v(outn)

* LEAKAGE
* The settled offset of the reference from the TIA output with acquire low.
let leakage = -1
meas tran leakage find converter_input at=1n
if leakage eq -1
  echo "error: the leakage did not measure"
  quit 1
end

* INJECTION
* The reference against the TIA output 2 ns after acquire falls.
let half = vdd/2
let fall = -1
meas tran fall when v(acquire)=$&half fall=1
if fall lt 0
  echo "error: acquire did not fall"
  quit 1
end
let sample = fall + 2n
let injection = -1
meas tran injection find converter_input at=$&sample
if injection eq -1
  echo "error: the injection did not measure"
  quit 1
end

* FAST TIME CONSTANT
* After the current step the reference jumps by the part that the tap
* carries and then settles on one exponential, whose time constant comes
* from what is left of it 2 and 6 ns into the step, against its value at
* 20 ns, five time constants on.
let early = tstep + 2n
let late = tstep + 6n
let final = tstep + 20n
let ref_early = -1
let ref_late = -1
let ref_final = -1
meas tran ref_early find v(xdut.xbaseband.ref) at=$&early
meas tran ref_late find v(xdut.xbaseband.ref) at=$&late
meas tran ref_final find v(xdut.xbaseband.ref) at=$&final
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

* STEP
let before = tpulse - 1n
let inside = tpulse + 5n
let vout_0 = -1k
let vout_1 = -1k
let input_0 = -1k
let input_1 = -1k
meas tran vout_0 find vout at=$&before
meas tran vout_1 find vout at=$&inside
meas tran input_0 find converter_input at=$&before
meas tran input_1 find converter_input at=$&inside
if (vout_0 eq -1k) or (vout_1 eq -1k) or (input_0 eq -1k) or (input_1 eq -1k)
  echo "error: the converter gain did not measure"
  quit 1
end
let converter_gain = (vout_1 - vout_0)/(input_1 - input_0)
let step_mv = 20/abs(converter_gain)
* ref above tout counts positive
let leakage_mv = -leakage*1000
let injection_mv = -injection*1000
echo "converter_gain = $&converter_gain"
echo "step_mv = $&step_mv"
echo "leakage_mv = $&leakage_mv"
echo "injection_mv = $&injection_mv"
.endc
.end
