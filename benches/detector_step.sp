Detector step current at the collector held at 0.6 V
* Each base is fed from 50 ohm, in antiphase, about the replica's own base
* voltage. The carrier level steps every 400 ps through the four PAM-4 levels.
vcol col 0 dc 0.6
irep 0 rep dc 0.5m
xdetector inp inn col rep 0 detector

ebias centre 0 rep 0 1
vlevel level 0 pwl(0 0.010 400p 0.010 410p 0.0245 800p 0.0245 810p 0.0332 1200p 0.0332 1210p 0.040 1600p 0.040)
bcarrierp sourcep centre v = v(level)*sin(2*pi*127e9*time)
bcarriern sourcen centre v = -v(level)*sin(2*pi*127e9*time)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

.option num_threads=1 method=gear reltol=1e-4
.control
save i(vcol) v(rep)
tran 0.2p 1600p 0 0.4p
* Means over 30 carrier periods at the end of each level
let icol = -i(vcol)
meas tran i1 avg icol from=163.78p to=400p
meas tran i2 avg icol from=563.78p to=800p
meas tran i3 avg icol from=963.78p to=1200p
meas tran i4 avg icol from=1363.78p to=1600p
let step1 = (i2 - i1)*1e6
let step2 = (i3 - i2)*1e6
let step3 = (i4 - i3)*1e6
let step_min = min(vecmin(step1), min(vecmin(step2), vecmin(step3)))
let level1_ua = i1*1e6
let replica_v = v(rep)[0]
echo "level1_ua = $&level1_ua"
echo "step1_ua = $&step1"
echo "step2_ua = $&step2"
echo "step3_ua = $&step3"
echo "step_min_ua = $&step_min"
echo "replica_v = $&replica_v"
.endc
.end
