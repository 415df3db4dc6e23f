Vilrect bandwidth from the collector node to the differential output
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

* The collector node is inside the IP, so the bench builds the top level from
* its three parts, as the assembly does, and drives that node with a current.
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
xdetector inp inn col rep 0 detector
* The TIA has a supply branch of its own, so that its device current can be
* read from terminals, since the extracted core renumbers its devices.
vtia vdd vdd_tia dc 0
xtia vdd_tia 0 col tout feedback pd tap tia
vdetector feedback col dc 0
xbaseband vdd 0 tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
iin 0 col dc 0 ac 1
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
op
* DC STACK
let collector_v = v(col)
let tail_headroom_v = v(xbaseband.xconverter.tail)
let tia_device_ma = (i(vtia) - i(vdetector))*1000
echo "collector_v = $&collector_v"
echo "tail_headroom_v = $&tail_headroom_v"
echo "tia_device_ma = $&tia_device_ma"

* At the 40 mV level the detector draws about 4.1 Ic0 in place of 2 Ic0.
let extra = -1.05*i(vdetector)
set extra = "$&extra"
alter iin dc = $extra
op
let tia_device_top_ma = (i(vtia) - i(vdetector))*1000
echo "tia_device_top_ma = $&tia_device_top_ma"
alter iin dc = 0
ac dec 40 1e6 100e9
wrdata ac_response.txt v(outp)-v(outn)
let zdiff = db(v(outp) - v(outn))
let ztia = db(v(tout))
meas ac mid_db find zdiff at=300e6
meas ac tia_db find ztia at=300e6
let limit = mid_db - 3
meas ac bw when zdiff=limit fall=last
meas ac peak_db max zdiff from=300e6 to=100e9
let bw_ghz = bw/1e9
let gain_ohm = 10^(mid_db/20)
let tia_ohm = 10^(tia_db/20)
let peaking_db = peak_db - mid_db
echo "bw_ghz = $&bw_ghz"
echo "transimpedance_ohm = $&gain_ohm"
echo "tia_ohm = $&tia_ohm"
echo "peaking_db = $&peaking_db"
.endc
.end
