Vilrect model, TIA: transimpedance and closed-loop pole, detector as source, next stages as load
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

* The top level from its parts, as in the ac bench, with an AC current into
* the collector node and the probe that reads the detector current.
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
xdetector inp inn col rep 0 detector
xtia vdd 0 col tout feedback pd tap tia
vdetector feedback col dc 0
xbaseband vdd 0 tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
iin 0 col dc 0 ac 1
iout 0 tout dc 0 ac 0
itap 0 tap dc 0 ac 0
venvelope envelope 0 dc 0
cloadp outp 0 50f
cloadn outn 0 50f

* CODE 32, SEARCH DONE, STROBE LOW, POWERED UP
vhigh high 0 {vdd}
rcode5 high code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rdone high done 1k
rstrobe strobe 0 1k
rpd pd 0 1k
racquire acquire 0 1k
cdecision decision 0 5f

.option num_threads=1
.control
save v(col) v(tout) v(tap) v(xbaseband.ref) v(outp) v(outn) i(vdetector)
op
let ic0_ua = i(vdetector)/2*1e6
let collector_v = v(col)
let tout_v = v(tout)
let tap_v = v(tap)
echo "ic0_ua = $&ic0_ua"
echo "collector_v = $&collector_v"
echo "tout_v = $&tout_v"
echo "tap_v = $&tap_v"

* LARGE SIGNAL
* The detector draws up to 0.61 mA more at the top level (ff_cold).
* The converter sees the TIA output less its tap, to which the low-pass
* returns, so the model's TIA is that difference.
dc iin 0 -1m -10u
wrdata tia_dc.txt v(tout)-v(tap)

* Z_T above the low-pass corner, where the low-pass loads the output as in a staircase
ac dec 40 1e7 100e9
let zt = db(v(tout) - v(tap))
meas ac zt_db find zt at=300e6
let limit = zt_db - 3
meas ac pole when zt=limit fall=1
let tia_zt_ohm = 10^(zt_db/20)
let tia_pole_ghz = pole/1e9
echo "tia_zt_ohm = $&tia_zt_ohm"
echo "tia_pole_ghz = $&tia_pole_ghz"

* OUTPUT AND TAP RESISTANCES
* A current into the output, then into the tap, at 1 MHz, where the
* low-pass's 8 pF is 20 kohm and its branch between the two moves the real
* parts by 0.1%. The low-pass sees the loop from the output to the tap, whose
* resistance is the sum of the two less the two transfer terms.
alter iin acmag = 0
alter iout acmag = 1
ac lin 1 1e6 1e6
let z11 = real(v(tout))
let z21 = real(v(tap))
set z11 = "$&z11"
set z21 = "$&z21"
alter iout acmag = 0
alter itap acmag = 1
ac lin 1 1e6 1e6
let tia_rout_ohm = $z11
let tia_rtap_alone_ohm = real(v(tap))
let tia_rloop_ohm = $z11 + real(v(tap)) - $z21 - real(v(tout))
echo "tia_rout_ohm = $&tia_rout_ohm"
echo "tia_rtap_alone_ohm = $&tia_rtap_alone_ohm"
echo "tia_rloop_ohm = $&tia_rloop_ohm"
.endc
.end
