TIA transimpedance and bandwidth with fb tied to in
* The current source stands for the detector, which draws 2 Ic0 from the
* collector node. The output carries the converter's input capacitance.
vsupply vdd 0 {vdd}
xtia vdd 0 in out in pd tap tia
rpd pd 0 1k
idetector in 0 dc 1m ac 1
cnext out 0 150f

.option num_threads=1
.control
save v(in) v(out)
op
let collector_v = v(in)
let out_v = v(out)
echo "collector_v = $&collector_v"
echo "out_v = $&out_v"
ac dec 40 1e7 100e9
let zt = db(v(out))
meas ac zt_db find zt at=100e6
let limit = zt_db - 3
meas ac bw when zt=limit fall=1
let zt_ohm = 10^(zt_db/20)
let bw_ghz = bw/1e9
echo "zt_ohm = $&zt_ohm"
echo "bw_ghz = $&bw_ghz"
.endc
.end
