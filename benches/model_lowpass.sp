Vilrect model, low-pass: R, C, corner and switch at the TIA's no-carrier output
.include $ROOT/spice/vilrect.spice
.include model_operating_point.inc

* The second copy holds its output 10 mV below the input, so that its
* current gives R at the working voltage of the rhigh resistor. The first two
* keep acquire low. The third holds its output as the second does with
* acquire high, and gives R in parallel with the switch.
vin in 0 dc {tout_v} ac 1
xlowpass in out 0 0 0 0 0 lowpass
cwire_ref out 0 4f
xheld in held 0 0 0 0 0 lowpass
vheld held 0 dc {tout_v - 10m}
xfast in fast 0 0 0 0 acquire lowpass
vfast fast 0 dc {tout_v - 10m}
vacquire acquire_source 0 dc {vdd}
racquire acquire_source acquire 1k

.option num_threads=1
.control
save v(out) i(vheld) i(vfast)
op
let filter_r_kohm = 0.01/i(vheld)/1000
let fast_r_ohm = 0.01/i(vfast)
let switch_r_ohm = 1/(1/fast_r_ohm - 1/(filter_r_kohm*1000))
echo "filter_r_kohm = $&filter_r_kohm"
echo "switch_r_ohm = $&switch_r_ohm"
set resistance = "$&filter_r_kohm"
ac dec 100 1e5 1e9
let response = db(v(out))
meas ac corner when response=-3 fall=1
let filter_corner_mhz = corner/1e6
let filter_c_pf = 1/(2*pi*corner*$resistance*1000)*1e12
echo "filter_corner_mhz = $&filter_corner_mhz"
echo "filter_c_pf = $&filter_c_pf"
.endc
.end
