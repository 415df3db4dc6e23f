Vilrect eye, second part: PRBS PAM-4 eye from settled filters, noise with no carrier
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include $ROOT/benches/eye_circuit.inc
.include $ROOT/build/stimulus/eye.inc
.include eye_start.inc

* An .ic alone defeats source stepping in this circuit, so the start also
* carries a node set from the first deck's settled point.
.param stair=0 idraw=0
.ic v(xbaseband.ref)={ref_ic} v(vbias)={vbias_ic}

.control
set num_threads=1
save v(outp) v(outn)

* EYE
tran 0.25p 14.4n 0 0.5p
let vout = v(outp) - v(outn)
wrdata eye.txt vout

* NOISE WITH NO CARRIER
alterparam a0 = 0
alterparam a1 = 0
alterparam a2 = 0
alterparam a3 = 0
reset
noise v(outp,outn) vacp dec 20 10e6 10e9 1
print all > noise.txt
wrdata noise_spectrum.txt noise1.onoise_spectrum
.endc
.end
