Vilrect whole circuit: power-up, offset search, then PRBS PAM-4 data
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include $ROOT/benches/digital.inc
.include $ROOT/build/stimulus/function.inc
.include amplitudes.inc
.model search d_cosim(simulation="$ROOT/build/cosim/offset_search.so" delay=100p)

* The carrier starts at 3 us, after the search, with a preamble of levels 1
* and 2 in turn for 12 ns, 60 symbols, and then the 64 symbols of PRBS data
* of the decoded window. acquire is high from 0.5 ns before the carrier until
* at most 10 ns into it, and the preamble runs on for 2 ns after it falls.
* The source amplitudes a0 to a3 come from a 127 GHz AC run of the same corner
* in a deck of its own, because a d_cosim instance serves one analysis only.
.func carrier(s) {a0 + (a1-a0)*min(max(s,0),1) + (a2-a1)*min(max(s-1,0),1) + (a3-a2)*min(max(s-2,0),1)}
vgate gate 0 pwl(0 0 3u 0 3.0001u 1)
benvelope envelope 0 v = v(gate)*carrier(v(sym))

* SUPPLY, RESET AND DUT
vsupply supply 0 pwl(0 0 10n {vdd})
rsupply supply vdd 0.2
vreset reset_source 0 pwl(0 0 100n 0 100.1n {vdd})
rreset reset_source reset_n 1k
xdut vdd 0 inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire vilrect
rpd pd 0 1k

* ACQUIRE THROUGH A KIT BUFFER
* The source falls 0.15 ns early for the buffer's delay.
vacquire acquire_source 0 pwl(0 0 2.9995u 0 2.99955u {vdd} 3.0098u {vdd} 3.00985u 0)
xacquire_buffer acquire acquire_source vdd 0 sg13g2_buf_1
.csparam vdd={vdd}
cloadp outp 0 50f
cloadn outn 0 50f

.option method=trap reltol=2e-3 num_threads=1

.control
set num_threads=1
save v(outp) v(outn) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(supply) i(vsupply) v(acquire)

* POWER-UP, SEARCH, PREAMBLE AND DATA
tran 1n 3.025u
let vout = v(outp) - v(outn)
let supply_power = -v(supply)*i(vsupply)
meas tran done_at when v(done)=0.6 rise=1
let done_us = done_at*1e6
meas tran code_bit5 find v(code5) at=2.99u
meas tran code_bit4 find v(code4) at=2.99u
meas tran code_bit3 find v(code3) at=2.99u
meas tran code_bit2 find v(code2) at=2.99u
meas tran code_bit1 find v(code1) at=2.99u
meas tran code_bit0 find v(code0) at=2.99u
let code = 32*(code_bit5 gt 0.6) + 16*(code_bit4 gt 0.6) + 8*(code_bit3 gt 0.6) + 4*(code_bit2 gt 0.6) + 2*(code_bit1 gt 0.6) + (code_bit0 gt 0.6)
meas tran offset avg vout from=2.95u to=2.99u
let offset_mv = offset*1000
meas tran power avg supply_power from=3.012u to=3.0248u
let power_mw = power*1000
let acquire_fall = -1
let half = vdd/2
meas tran acquire_fall when v(acquire)=$&half fall=last
let preamble_acquire_ns = (acquire_fall - 3u)*1e9
echo "search_done_us = $&done_us"
echo "trim_code = $&code"
echo "offset_after_search_mv = $&offset_mv"
echo "power_mw = $&power_mw"
echo "preamble_acquire_ns = $&preamble_acquire_ns"
wrdata data.txt vout
.endc
.end
