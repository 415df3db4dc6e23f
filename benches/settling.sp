Vilrect settling: 150 ns of PRBS PAM-4 from the no-carrier point
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include $ROOT/benches/eye_circuit.inc
.include $ROOT/build/stimulus/settling.inc
.include amplitudes.inc

* No start values: both filters start where the carrier is off and settle
* under the data.
.param stair=0 idraw=0

.control
set num_threads=1
save v(outp) v(outn)
tran 0.2p 150n 0 0.4p
let vout = v(outp) - v(outn)
wrdata settling.txt vout
.endc
.end
