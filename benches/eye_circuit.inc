* Eye bench circuit, shared by its two decks
.func carrier(s) {a0 + (a1-a0)*min(max(s,0),1) + (a2-a1)*min(max(s-1,0),1) + (a3-a2)*min(max(s-2,0),1)}
.param tstair=1.5n
vstair stair 0 pwl(0 0 {tstair} 0 {tstair+20p} 1 {2*tstair} 1 {2*tstair+20p} 2 {3*tstair} 2 {3*tstair+20p} 3 {4*tstair} 3)
benvelope envelope 0 v = carrier(v(sym)*(1-stair) + v(stair)*stair)

* SUPPLY AND CIRCUIT
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
* The top level is built from its three parts as the assembly has it, with a
* probe in the TIA loop that reads the detector current, because the drawn
* detector's units carry no names to probe.
xdetector inp inn col rep 0 detector
xtia vdd 0 col tout feedback pd tap tia
vdetector feedback col dc 0
xbaseband vdd 0 tout rep vbias outp outn code5 code4 code3 code2 code1 code0 done strobe decision pd tap acquire baseband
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

* Mean base current with data, drawn off the tap while the first deck finds it.
idraw vbias 0 dc {idraw}

* The trapezoidal rule does not damp the carrier as gear does, so it holds
* the levels within 1% at steps up to 0.4 ps, 20 points a carrier cycle.
* Steps up to 0.5 ps move the smallest step by 0.15% against 0.4 ps and take
* a fifth to a third less time. A relative tolerance of 1e-3 moves it by 0.3%
* at most against 1e-4 and takes a third less time.
.option method=trap reltol=1e-3 num_threads=1
