Vilrect model, converter: gain and output pole with its load, and the trim DAC's LSB and zero
.include $ROOT/spice/vilrect.spice
.include model_operating_point.inc

* Both inputs sit at the TIA's no-carrier output. The load is the assembly's:
* 50 fF a side, the comparator, the trim DAC and the estimated wires.
vsupply vdd 0 {vdd}
vsig sig 0 dc {tout_v} ac 1
vref ref 0 dc {tout_v}
xconverter vdd 0 sig ref nbias outp outn converter
xtrim vdd 0 nbias code5 code4 code3 code2 code1 code0 done outp outn trim_dac
xcomparator vdd 0 nbias outp outn strobe decision comparator
xbias vdd 0 nbias pbias rep vbias pd bias
rpd pd 0 1k
irep 0 rep dc 0
cwire_ref ref 0 4f
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cwire_rep rep 0 6f
cwire_nbias nbias 0 20f
cloadp outp 0 50f
cloadn outn 0 50f
cdecision decision 0 5f
vstrobe strobe 0 dc 0
vcode5 code5 0 dc {vdd}
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
vdone done 0 dc {vdd}

.option num_threads=1
.control
save v(outp) v(outn) v(vdd) v(sig)
op
let high = v(vdd)
set high = "$&high"
set input = "$&v(sig)"
let converter_vcm_v = (v(outp) + v(outn))/2
echo "converter_vcm_v = $&converter_vcm_v"

* GAIN AND OUTPUT POLE
ac dec 40 1e7 100e9
let g = db(v(outp) - v(outn))
meas ac gain_db find g at=100e6
let limit = gain_db - 3
meas ac pole when g=limit fall=1
let converter_gain = 10^(gain_db/20)
let converter_pole_ghz = pole/1e9
echo "converter_gain = $&converter_gain"
echo "converter_pole_ghz = $&converter_pole_ghz"

* LARGE SIGNAL
* The input sweeps over the range that the level staircase spans, with the
* reference held.
let low = $input - 0.06
let high_input = $input + 0.06
dc vsig $&low $&high_input 1m
let vout = v(outp) - v(outn)
wrdata converter_dc.txt vout

* TRIM DAC
* Code 32 with done low is the zero, codes 0 and 63 give the LSB. Each
* operating point starts a new plot, so the results live in shell variables.
alter vdone dc = 0
op
let zero = v(outp) - v(outn)
set zero = "$&zero"
alter vcode5 dc = 0
op
let bottom = v(outp) - v(outn)
set bottom = "$&bottom"
alter vcode5 dc = $high
alter vcode4 dc = $high
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
op
let top = v(outp) - v(outn)
set top = "$&top"
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vdone dc = $high
op
let with_done = v(outp) - v(outn)
set with_done = "$&with_done"
let lsb = ($top - $bottom)/63
let dac_lsb_mv = lsb*1000
let dac_zero_mv = $zero*1000
let dac_done_lsb = ($with_done - $zero)/lsb
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_zero_mv = $&dac_zero_mv"
echo "dac_done_lsb = $&dac_done_lsb"
.endc
.end
