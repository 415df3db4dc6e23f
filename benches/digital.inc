* Offset search in Verilator through d_cosim, with kit buffers on its clock and outputs
* The deck gives the model search, with the full or the short settling wait.
.param tclock=10n

vclock clock_source 0 pulse(0 {vdd} 5n 50p 50p {tclock/2-50p} {tclock})
xclock_buffer clock clock_source vdd 0 sg13g2_buf_1

* Equal thresholds keep a slow edge from passing through x, which the
* logic would take as two edges.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
abridge_in [pd reset_n decision clock] [pd_digital reset_digital decision_digital clock_digital] to_digital
asearch [pd_digital reset_digital decision_digital clock_digital]
+ [done_digital strobe_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital] search
abridge_out [done_digital strobe_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital]
+ [done_logic strobe_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic] to_analog

xdone_buffer done done_logic vdd 0 sg13g2_buf_1
xstrobe_buffer strobe strobe_logic vdd 0 sg13g2_buf_1
xcode5_buffer code5 code5_logic vdd 0 sg13g2_buf_1
xcode4_buffer code4 code4_logic vdd 0 sg13g2_buf_1
xcode3_buffer code3 code3_logic vdd 0 sg13g2_buf_1
xcode2_buffer code2 code2_logic vdd 0 sg13g2_buf_1
xcode1_buffer code1 code1_logic vdd 0 sg13g2_buf_1
xcode0_buffer code0 code0_logic vdd 0 sg13g2_buf_1
