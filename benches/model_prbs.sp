Vilrect model, long PAM-4 pattern from the settled reference
.include model_parameters.inc
.include $ROOT/benches/model_chain.inc
* acquire low
vacquire acquire 0 dc 0
.include model_pattern.inc

.ic v(ref)={ref_settled}
.tran 1p {tstop} 0 10p

.control
save v(outp) v(outn) v(ref) v(tap)
run
let vout = v(outp) - v(outn)
wrdata prbs_output.txt vout
* The capacitor's voltage, since the tap under it moves with the data
let held = v(ref) - v(tap)
wrdata prbs_reference.txt held
.endc
.end
