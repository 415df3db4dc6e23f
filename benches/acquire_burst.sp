Vilrect acquisition of a burst: inner-level preamble under acquire, released at one phase
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include amplitudes.inc
.include phase.inc

* The carrier starts at 1 ns from the powered no-carrier point, with a
* preamble of levels 1 and 2 in turn, 200 ps each. acquire rises 0.5 ns
* before it and falls 10 ns after it less the phase, so that the switch opens
* at a chosen point of the preamble's 400 ps period. The source falls 0.15 ns
* early for the buffer's delay, so that acquire is high for at most 10 ns of
* preamble. The preamble runs on for 2.5 ns after acquire falls.
.param tcarrier=1n period=200p edge=20p
.param trelease={tcarrier+10n-phase-150p}
vsym sym 0 pulse(1 2 {tcarrier+period} {edge} {edge} {period-edge} {2*period})
vgate gate 0 pwl(0 0 {tcarrier} 0 {tcarrier+0.1p} 1)
.func carrier(s) {a1 + (a2-a1)*min(max(s-1,0),1)}
benvelope envelope 0 v = v(gate)*carrier(v(sym))

vsupply supply 0 dc {vdd}
rsupply supply vdd 0.2
xdut vdd 0 inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire vilrect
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

* ACQUIRE THROUGH A KIT BUFFER
vacquire acquire_source 0 pwl(0 0 {tcarrier-0.55n} 0 {tcarrier-0.5n} {vdd} {trelease-50p} {vdd} {trelease} 0)
xacquire_buffer acquire acquire_source vdd 0 sg13g2_buf_1
.csparam vdd={vdd}
.csparam tcarrier={tcarrier}
.csparam trelease={trelease}
.csparam phase={phase}

.option method=trap reltol=2e-3 num_threads=1
.control
set num_threads=1
save v(xdut.tout) v(xdut.xbaseband.ref) v(acquire) v(vbias)
let stop = trelease + 2.5n
tran 10p $&stop
let phase_ps = phase*1e12
echo "phase_ps = $&phase_ps"

* ERROR
* The reference against the TIA output, both averaged over two periods of
* the preamble centred 2 ns after acquire falls, so that the ripple that
* both carry cancels and what the capacitor holds stays. ref above tout
* counts positive.
let error = v(xdut.xbaseband.ref) - v(xdut.tout)
let half = vdd/2
let fall = -1
meas tran fall when v(acquire)=$&half fall=last
if fall lt tcarrier
  echo "error: acquire did not fall"
  quit 1
end
let from = fall + 1.6n
let to = fall + 2.4n
let held = -1
meas tran held avg error from=$&from to=$&to
let from = fall - 0.8n
let before = -1
meas tran before avg error from=$&from to=$&fall
if (held eq -1) or (before eq -1)
  echo "error: the reference error did not measure"
  quit 1
end
let held_mv = held*1000
let before_mv = before*1000
let preamble_ns = (fall - tcarrier)*1e9
echo "preamble_ns = $&preamble_ns"
echo "held_mv = $&held_mv"
echo "before_release_mv = $&before_mv"

* BASE BIAS
* vbias moves with the base current once the carrier starts.
let vbias_start = -1
let vbias_release = -1
meas tran vbias_start find v(vbias) at=$&tcarrier
meas tran vbias_release find v(vbias) at=$&fall
let vbias_shift_uv = (vbias_release - vbias_start)*1e6
echo "vbias_shift_uv = $&vbias_shift_uv"

* time with the TIA output, the reference and acquire, for the datasheet
wrdata burst.txt v(xdut.tout) v(xdut.xbaseband.ref) v(acquire)
.endc
.end
