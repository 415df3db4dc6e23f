Vilrect model, converter: gain and output pole with its load, and the trim DAC's LSB and zero
.include $ROOT/spice/vilrect.spice
.include model_operating_point.inc

* Both inputs sit at the TIA's no-carrier output. The load is the assembly's:
* 50 fF a side, the comparator, the trim DAC and the estimated wires.
vsupply vdd 0 {vdd}
vsig sig 0 dc {tout_v} ac 1 pulse({tout_v} {tout_v} 0 20p 20p 10n 20n)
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
* The input sweeps beyond the range that the level staircase spans
* (61 mV at ff_cold), with the reference held.
let low = $input - 0.1
let high_input = $input + 0.1
dc vsig $&low $&high_input 1m
let vout = v(outp) - v(outn)
wrdata converter_dc.txt vout

* AT THE STAIRCASE'S RATE
* A step from the operating point, held 0.75 ns as a staircase level is,
* averaged over the same window. The pair's gain creeps on for some ns
* after a step, and its compression differs from the DC curve's, so the
* model takes its shape from these. The step of +20 mV runs on to give the
* creep.
op
let balance = v(outp) - v(outn)
set balance = "$&balance"
foreach step -0.08 -0.06 -0.04 -0.02 0.02 0.04 0.06 0.08
  let top = $input + $step
  alter @vsig[pulse] = [ $input $&top 0 20p 20p 10n 20n ]
  tran 2p 0.75n 0 5p
  let vout = v(outp) - v(outn) - $balance
  meas tran held avg vout from=0.4n to=0.75n
  echo "converter_step $step $&held"
end
let top = $input + 0.02
alter @vsig[pulse] = [ $input $&top 0 20p 20p 10n 20n ]
tran 2p 3n 0 5p
let vout = v(outp) - v(outn) - $balance
meas tran early avg vout from=0.4n to=0.75n
meas tran late avg vout from=2.65n to=3n
let converter_early_mv = early*1000
let converter_late_mv = late*1000
echo "converter_early_mv = $&converter_early_mv"
echo "converter_late_mv = $&converter_late_mv"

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
