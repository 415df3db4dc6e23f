Vilrect operating point of the whole circuit as the trim bench starts it
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

vsupply supply 0 {vdd}
rsupply supply vdd 0.2
venvelope envelope 0 dc 0
xdut vdd 0 inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire vilrect
cloadp outp 0 50f
cloadn outn 0 50f

* CODE 32, SEARCH NOT DONE, STROBE LOW, POWERED UP
* As the search holds them under reset.
rcode5 vdd code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone done 0 1k
rstrobe strobe 0 1k
rpd pd 0 1k
racquire acquire 0 1k
cdecision decision 0 5f

.option num_threads=1

.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn))*1000
let supply_ma = -i(vsupply)*1000
let tia_output_v = v(xdut.tout)
let reference_v = v(xdut.xbaseband.ref)
echo "offset_mv = $&offset_mv"
echo "supply_ma = $&supply_ma"
echo "tia_output_v = $&tia_output_v"
echo "reference_v = $&reference_v"
.endc
.end
