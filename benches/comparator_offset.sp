Vilrect comparator input-referred offset, comparator and bias cell alone

* The inputs sit at the output common mode of the converter at ss_cold and see
* its 137 ohm loads and the 60 fF of output load and wire. A differential ramp
* of 0.1 mV a strobe crosses zero upwards and back. The offset is the mean
* of the two crossings, which removes any memory of the last decision.
.param vcm={vdd-0.26}
.param span=6m
.param tramp=1.2u
.csparam tramp={tramp}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2
* Some draws stopped with a time step too small on vdd at a strobe edge.
* The bypass capacitor and reltol=1e-4 let them finish.
csupply vdd 0 100p
xcomparator vdd 0 nbias inp inn strobe decision comparator
xbias vdd 0 nbias pbias rep vbias pd bias
rpd pd 0 1k
* The replica units are left out, since they stalled on some draws, and
* nbias does not depend on rep.
cdecision decision 0 5f

* INPUT RAMP
vdifference difference 0 pwl(0 {-span} 50n {-span} {50n+tramp} {span} {50n+2*tramp} {-span})
bdrivep drivep 0 v = {vcm} + 0.5*v(difference)
bdriven driven 0 v = {vcm} - 0.5*v(difference)
rsourcep drivep inp 137
rsourcen driven inn 137
cloadp inp 0 60f
cloadn inn 0 60f

* STROBE
vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclock clock_source clock_in 1k
xstrobe_buffer strobe clock_in vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4 num_threads=1

.control
set num_threads=1
save v(difference) v(decision) v(strobe) v(vdd)
let stop = 50n + 2*tramp
tran 0.5n $&stop
let t_half = 50n + tramp
let threshold = 0.5*v(vdd)[0]

* Each crossing is read as the input at the strobe that flipped the decision.
let first_strobe = -1
let up_at = -1
let down_at = -1
meas tran first_strobe when v(strobe)=$&threshold rise=1
meas tran up_at when v(decision)=$&threshold rise=1 from=50n
meas tran down_at when v(decision)=$&threshold fall=1 from=$&t_half
if (first_strobe lt 0) or (up_at lt 0) or (down_at lt 0)
  echo "no crossing of the decision within the ramp"
else
  let up_strobe = first_strobe + 10n*floor((up_at - first_strobe)/10n)
  let down_strobe = first_strobe + 10n*floor((down_at - first_strobe)/10n)
  let up_input = -1
  let down_input = -1
  meas tran up_input find v(difference) at=$&up_strobe
  meas tran down_input find v(difference) at=$&down_strobe
  let offset_mv = 500*(up_input + down_input)
  let hysteresis_mv = 1000*(up_input - down_input)
  let delay_up_ns = 1e9*(up_at - up_strobe)
  let delay_down_ns = 1e9*(down_at - down_strobe)
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "decision_delay_up_ns = $&delay_up_ns"
  echo "decision_delay_down_ns = $&delay_down_ns"
end
.endc
.end
