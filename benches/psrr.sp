Vilrect supply ripple to the differential output
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

* The top level's operating point needs the collector current of the top
* carrier level, so the bench builds the IP from its three parts as the ac
* bench does, and feeds that current into the collector node. psrr.py
* measures it at the corner first.
.include psrr_top_level.inc
vtop_extra top_extra 0 {top_extra}
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 0.2
xdetector inp inn col rep 0 detector
xtia vdd 0 col tout feedback pd tap tia
vdetector feedback col dc 0
xbaseband vdd 0 tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
iin 0 col dc 0
venvelope envelope 0 dc 0
cloadp outp 0 50f
cloadn outn 0 50f

* CODE 32, SEARCH DONE, STROBE LOW, POWERED UP
* The code and done inputs come from buffers on vdd, so the high ones carry
* the ripple too.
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
save v(outp) v(outn) v(vdd) v(tout) i(vdetector) v(top_extra)

* The balun's carrier sources carry an AC magnitude for the carrier benches.
alter vacp acmag=0
alter vacn acmag=0

* NO CARRIER
op
let detector_ma = i(vdetector)*1000
echo "detector_ma = $&detector_ma"
* iin draws the extra current out of the collector node, as the detector does.
let extra = -v(top_extra)
set extra = "$&extra"
* 40 points a decade from 1 MHz, so point 80 is 100 MHz
ac dec 40 1e6 1e9
let response = (v(outp) - v(outn))/v(vdd)
let tia_share = v(tout)/v(vdd)
set no_carrier_plot = $curplot
let response_db = db(response)
let worst_no_carrier_db = vecmax(response_db)
let index = 0
let worst_index = -1
while index < length(response_db)
  if response_db[index] >= worst_no_carrier_db
    let worst_index = index
  end
  let index = index + 1
end
let worst_no_carrier_mhz = frequency[worst_index]/1e6
let tia_share_100mhz = mag(tia_share[80])
echo "worst_no_carrier_db = $&worst_no_carrier_db"
echo "worst_no_carrier_mhz = $&worst_no_carrier_mhz"
echo "tia_share_no_carrier = $&tia_share_100mhz"
set no_carrier_db = "$&worst_no_carrier_db"
set no_carrier_index = "$&worst_index"
set no_carrier_mhz = "$&worst_no_carrier_mhz"

* TOP LEVEL
alter iin dc = $extra
ac dec 40 1e6 1e9
let response = (v(outp) - v(outn))/v(vdd)
let tia_share = v(tout)/v(vdd)
* frequency, real and imaginary parts, no carrier and then top level
wrdata psrr_response.txt {$no_carrier_plot}.response response
let response_db = db(response)
let worst_top_level_db = vecmax(response_db)
let index = 0
let worst_index = -1
while index < length(response_db)
  if response_db[index] >= worst_top_level_db
    let worst_index = index
  end
  let index = index + 1
end
let worst_top_level_mhz = frequency[worst_index]/1e6
let tia_share_100mhz = mag(tia_share[80])
echo "worst_top_level_db = $&worst_top_level_db"
echo "worst_top_level_mhz = $&worst_top_level_mhz"
echo "tia_share_top_level = $&tia_share_100mhz"

* WORSE OF THE TWO
* A response with no finite point leaves its index at -1, and then the row
* gets no figure.
let psrr_db = $no_carrier_db
let worst_mhz = $no_carrier_mhz
if worst_top_level_db > psrr_db
  let psrr_db = worst_top_level_db
  let worst_mhz = worst_top_level_mhz
end
if $no_carrier_index >= 0 & worst_index >= 0
  echo "psrr_db = $&psrr_db"
  echo "worst_mhz = $&worst_mhz"
end
.endc
.end
