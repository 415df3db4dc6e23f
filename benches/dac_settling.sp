Vilrect trim DAC settling after a code change, whole circuit, no carrier
.include $ROOT/spice/vilrect.spice
.include $ROOT/benches/balun.inc

* The transient starts at the settled no-carrier point with code 32 and done
* low. Bit 4 rises first, so the 1 and 4 LSB steps of bits 0 and 2 that follow
* sit 16 LSB from the centre, where an error of the span shows 16 times over.
* The steps are +16, +1, +4, -4, -1 and -16 LSB, 200 ns apart. A static
* sweep of every code comes first and gives the LSB, range and DNL.
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
venvelope envelope 0 dc 0
xdut vdd 0 inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire vilrect
rpd pd 0 1k
racquire acquire 0 1k
cloadp outp 0 50f
cloadn outn 0 50f

* CODE SOURCES AND BUFFERS
* Each input is a step source for the transient in series with a source that
* follows the code index, which stays at zero until the static sweep. Index 64
* is code 32 with done high, so one sweep gives every static figure.
.func bit(index, weight) {floor(index/weight + 0.01) - 2*floor(index/(2*weight) + 0.01)}
.func swept_code(index) {index*(1 - u(index - 63.5)) + 32*u(index - 63.5)}
vindex index 0 0
vbit5 bit5_step 0 {vdd}
vbit4 bit4_step 0 pwl(0 0 150n 0 150.05n {vdd} 1150n {vdd} 1150.05n 0)
vbit3 bit3_step 0 0
vbit2 bit2_step 0 pwl(0 0 550n 0 550.05n {vdd} 750n {vdd} 750.05n 0)
vbit1 bit1_step 0 0
vbit0 bit0_step 0 pwl(0 0 350n 0 350.05n {vdd} 950n {vdd} 950.05n 0)
vdone_step done_step 0 0
vlow low_source 0 0
bbit5 bit5_source bit5_step v={vdd}*bit(swept_code(v(index)), 32)
bbit4 bit4_source bit4_step v={vdd}*bit(swept_code(v(index)), 16)
bbit3 bit3_source bit3_step v={vdd}*bit(swept_code(v(index)), 8)
bbit2 bit2_source bit2_step v={vdd}*bit(swept_code(v(index)), 4)
bbit1 bit1_source bit1_step v={vdd}*bit(swept_code(v(index)), 2)
bbit0 bit0_source bit0_step v={vdd}*bit(swept_code(v(index)), 1)
rbit5 bit5_source bit5_in 1k
rbit4 bit4_source bit4_in 1k
rbit3 bit3_source bit3_in 1k
rbit2 bit2_source bit2_in 1k
rbit1 bit1_source bit1_in 1k
rbit0 bit0_source bit0_in 1k
bdone done_source done_step v={vdd}*u(v(index) - 63.5)
rdone done_source done_in 1k
rlow low_source low_in 1k
xbuffer5 code5 bit5_in vdd 0 sg13g2_buf_1
xbuffer4 code4 bit4_in vdd 0 sg13g2_buf_1
xbuffer3 code3 bit3_in vdd 0 sg13g2_buf_1
xbuffer2 code2 bit2_in vdd 0 sg13g2_buf_1
xbuffer1 code1 bit1_in vdd 0 sg13g2_buf_1
xbuffer0 code0 bit0_in vdd 0 sg13g2_buf_1
xbuffer_done done done_in vdd 0 sg13g2_buf_1
xbuffer_strobe strobe low_in vdd 0 sg13g2_buf_1
cdecision decision 0 5f

.csparam high={vdd}
.option method=trap reltol=1e-3 num_threads=1

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
* STATIC TRANSFER
* Every code through the same buffers, done low, then code 32 with done high.
* The sweep runs first: after a transient the HBTs' thermal nodes start the
* sweep from a state that left the DAC's diode off.
alter vbit5 dc = 0
dc vindex 0 64 1
let vstatic = v(outp) - v(outn)
if length(vstatic) ne 65
  echo "static sweep failed"
else
  let lsb = (vstatic[63] - vstatic[0])/63
  let steps = vstatic[1,63] - vstatic[0,62]
  let dac_lsb_mv = lsb*1000
  let dac_range_low_mv = vstatic[0]*1000
  let dac_range_high_mv = vstatic[63]*1000
  let dac_zero_lsb = vstatic[32]/lsb
  let dac_dnl_min_lsb = vecmin(steps)/lsb - 1
  let dac_dnl_max_lsb = vecmax(steps)/lsb - 1
  let dac_monotonic = vecmin(steps) gt 0
  let dac_done_lsb = (vstatic[64] - vstatic[32])/lsb
  echo "dac_lsb_mv = $&dac_lsb_mv"
  echo "dac_range_low_mv = $&dac_range_low_mv"
  echo "dac_range_high_mv = $&dac_range_high_mv"
  echo "dac_zero_lsb = $&dac_zero_lsb"
  echo "dac_dnl_min_lsb = $&dac_dnl_min_lsb"
  echo "dac_dnl_max_lsb = $&dac_dnl_max_lsb"
  echo "dac_monotonic = $&dac_monotonic"
  echo "dac_done_lsb = $&dac_done_lsb"
end
alter vindex dc = 0
alter vbit5 dc = $&high

tran 0.2n 1350n
let vout = v(outp) - v(outn)

* Each step is judged against the mean of the last 25 ns before the next one.
meas tran level_start avg vout from=125n to=150n
compose change_at values 150n 350n 550n 750n 950n 1150n
let index = 0
let previous = level_start
while index lt 6
  let t0 = change_at[index]
  let t_end = t0 + 200n
  let t_start = t_end - 25n
  let t15 = t0 + 15n
  let t20 = t0 + 20n
  let level_final = -1e3
  let at15 = -1e3
  let at20 = -1e3
  meas tran level_final avg vout from=$&t_start to=$&t_end
  meas tran at15 find vout at=$&t15
  meas tran at20 find vout at=$&t20
  if (level_final lt -1e2) or (at15 lt -1e2) or (at20 lt -1e2)
    echo "measurement failed at step $&index"
  else
    let step = level_final - previous
    let error15 = (at15 - level_final)/step
    let error20 = (at20 - level_final)/step
    let step_mv = step*1000
    if index eq 0
      echo "step_16lsb_up_mv = $&step_mv"
      echo "error_16lsb_up_15ns = $&error15"
      echo "error_16lsb_up_20ns = $&error20"
    end
    if index eq 1
      echo "step_1lsb_up_mv = $&step_mv"
      echo "error_1lsb_up_15ns = $&error15"
      echo "error_1lsb_up_20ns = $&error20"
    end
    if index eq 2
      echo "step_4lsb_up_mv = $&step_mv"
      echo "error_4lsb_up_15ns = $&error15"
      echo "error_4lsb_up_20ns = $&error20"
    end
    if index eq 3
      echo "step_4lsb_down_mv = $&step_mv"
      echo "error_4lsb_down_15ns = $&error15"
      echo "error_4lsb_down_20ns = $&error20"
    end
    if index eq 4
      echo "step_1lsb_down_mv = $&step_mv"
      echo "error_1lsb_down_15ns = $&error15"
      echo "error_1lsb_down_20ns = $&error20"
    end
    if index eq 5
      echo "step_16lsb_down_mv = $&step_mv"
      echo "error_16lsb_down_15ns = $&error15"
      echo "error_16lsb_down_20ns = $&error20"
    end
    let previous = level_final
  end
  let index = index + 1
end
.endc
.end
