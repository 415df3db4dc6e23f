* Vilrect receive baseband, leaf cells assembled with estimated wire loads

.subckt vilrect vdd vss inp inn vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd acquire
xdetector inp inn col rep vss detector
xtia vdd vss col tout col pd tap tia
xbaseband vdd vss tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
.ends

* Everything behind the TIA output and its tap. Benches that break the TIA loop or drive
* the collector node instantiate the detector and TIA beside it.
.subckt baseband vdd vss tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire
xlowpass tout ref tap outn vdd vss acquire lowpass
xconverter vdd vss tout ref nbias outp outn converter
xtrim vdd vss nbias code5 code4 code3 code2 code1 code0 done outp outn trim_dac
xcomparator vdd vss nbias outp outn strobe decision comparator
xbias vdd vss nbias pbias rep vbias pd bias

* ESTIMATED WIRE LOADS
cwire_tout tout vss 8f
cwire_ref ref vss 4f
cwire_tap tap vss 8f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_rep rep vss 6f
cwire_nbias nbias vss 20f
.ends
