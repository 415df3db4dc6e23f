Vilrect offset search from the settled no-carrier point, offset before and after
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc
.include $ROOT/benches/digital.inc
.model search d_cosim(simulation="$ROOT/build/cosim/offset_search_short.so" delay=100p)

* The supply is up from the start, so the transient begins at the settled
* operating point with the code held at 32 and done low, where the DAC adds
* nothing. The search then waits 16 cycles. Power-up under mismatch is the
* startup bench's.
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset reset_source reset_n 1k
venvelope envelope 0 dc 0
xdut vdd 0 inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire vilrect
rpd pd 0 1k
racquire acquire 0 1k
cloadp outp 0 50f
cloadn outn 0 50f

.option method=trap reltol=1e-3 num_threads=1

.control
set num_threads=1
save v(outp) v(outn) v(done) v(strobe) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.tout) v(xdut.xbaseband.ref)
tran 0.5n 560n
let vout = v(outp) - v(outn)
let converter_input = v(xdut.tout) - v(xdut.xbaseband.ref)

meas tran before avg vout from=100n to=150n
meas tran done_at when v(done)=0.6 rise=1
meas tran after avg vout from=500n to=560n
let offset_before_mv = before*1000
let offset_after_mv = after*1000
let offset_ok = abs(offset_after_mv) le 4
meas tran code_bit5 find v(code5) at=520n
meas tran code_bit4 find v(code4) at=520n
meas tran code_bit3 find v(code3) at=520n
meas tran code_bit2 find v(code2) at=520n
meas tran code_bit1 find v(code1) at=520n
meas tran code_bit0 find v(code0) at=520n
let code = 32*(code_bit5 gt 0.6) + 16*(code_bit4 gt 0.6) + 8*(code_bit3 gt 0.6) + 4*(code_bit2 gt 0.6) + 2*(code_bit1 gt 0.6) + (code_bit0 gt 0.6)
let done_ns = done_at*1e9
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "offset_ok = $&offset_ok"
echo "trim_code = $&code"
echo "search_done_ns = $&done_ns"

* CONVERTER INPUT AT EACH STROBE
let strobe_index = 1
while strobe_index le 6
  meas tran strobe_at when v(strobe)=0.6 rise=$&strobe_index
  meas tran input_at find converter_input at=$&strobe_at
  let input_mv = input_at*1000
  set strobe_number = "$&strobe_index"
  echo "converter_input_mv_$strobe_number = $&input_mv"
  let strobe_index = strobe_index + 1
end
.endc
.end
