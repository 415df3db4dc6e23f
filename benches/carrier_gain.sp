Vilrect source to base gain of the balun at 127 GHz, no carrier
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

vsupply supply 0 {vdd}
rsupply supply vdd 0.2
venvelope envelope 0 dc 0
xdut vdd 0 inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire vilrect
cloadp outp 0 50f
cloadn outn 0 50f
rcode5 vdd code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone vdd done 1k
rstrobe strobe 0 1k
rpd pd 0 1k
racquire acquire 0 1k
cdecision decision 0 5f

.option num_threads=1
.control
op
ac lin 1 127e9 127e9
let gain = (mag(v(inp)) + mag(v(inn)))/2
echo "balun_gain = $&gain"
.endc
.end
