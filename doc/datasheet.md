# Vilrect datasheet

Vilrect is the non-coherent PAM-4 receive baseband of a 127 GHz contactless chip-to-chip link, in IHP SG13G2.
It takes a 127 GHz carrier, amplitude-modulated at 5 GBd, at the bases of a pair of npn13G2 devices and returns
four evenly spaced differential levels. The pair squares the carrier, so no carrier recovery is needed. A
shunt-feedback TIA turns the collector current into a voltage, an RC low-pass takes its mean as the reference of
a resistively loaded differential pair, and a 6-bit R-2R current-steering DAC cancels the output offset. The
DAC code is set at start-up by a successive-approximation search in SystemVerilog (`offset_search`), which reads
the sign of the offset from a preamplified latched comparator. The low-pass returns its capacitor to a tap in the
TIA's feedback resistor, so the reference carries the TIA output's share of supply ripple. The input `acquire`
shorts the low-pass resistor during a burst's preamble, so that data is valid about 12 ns after the carrier
starts, and the input `pd` turns every block and the search off.

The detector and the TIA are drawn and extracted with capacitance only. The low-pass, converter, DAC,
comparator and bias are simulated from their schematics.

## Pins

| pin | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | one supply, 1.08 to 1.32 V |
| `inp`, `inn` | input | detector bases, from the balun secondary |
| `vbias` | output | base bias for the balun centre tap |
| `outp`, `outn` | output | differential PAM-4 levels, specified into 50 fF per side |
| `code5` to `code0` | input | trim code from `offset_search` |
| `done` | input | from `offset_search`, adds the DAC's half LSB once the search ends |
| `strobe` | input | comparator clock from `offset_search` |
| `decision` | output | 1 when `outp` is above `outn` |
| `pd` | input | power-down, high turns every analog block off |
| `acquire` | input | high for at most the first 10 ns of a burst's preamble, shorts the low-pass resistor; from a kit buffer on vdd |

`offset_search` has these pins:

| pin | direction | description |
|---|---|---|
| `clk` | input | 100 MHz, through a kit buffer |
| `rst_n` | input | low holds the code at 32 and `done` low. Hold it low across at least one rising edge of a running `clk`. |
| `pd` | input | power-down, the IP's `pd`, asynchronous |
| `decision` | input | from the comparator |
| `code[5:0]` | output | trim code, to `code5` to `code0` through kit buffers |
| `strobe` | output | comparator clock |
| `done` | output | rises after the sixth bit |

## Operating conditions

| quantity | condition |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| carrier | 127 GHz, amplitude-modulated PAM-4 at 5 GBd |
| carrier levels | 10, 24.5, 33.2 and 40 mV peak at each base, base to ground, whose squares step by 500 mV² |
| source | 50 ohm a side through a lumped balun with a Q of 15, centre tap on `vbias` |
| load | 50 fF on each output |
| search clock | 100 MHz |

The reference is the mean of the TIA output, so the data must keep its mean where it is. The low-pass corner
lies between 6.39 MHz (ss_cold) and 16.23 MHz (ff_hot) in the `model` bench's block simulations of the CI run
below, and the requirement keeps the 16.24 MHz of the earlier revision's run. We require of the user's data:

- Balance. The level mean, filtered by a one-pole low-pass at 16.24 MHz (a time constant of 49 symbols), stays
  within 0.2 step of the centre of the four levels.
- Run length. No symbol repeats more than 8 times.
- Preamble. A burst starts with at least 12 ns of alternating inner levels (1 and 2), with `acquire` high for
  at most its first 10 ns. Data is valid 2 ns after `acquire` falls. With `acquire` held low, data is valid
  5 low-pass time constants after the carrier starts, 82 ns at tt and 124 ns at ss_cold.

Gray-mapped PRBS7 meets these (0.17 step, runs of at most 4 symbols). Plain PRBS15 does not (0.61 step from
seed 1) and needs a DC-balancing line code. `python3 -m pam4.requirement` checks a pattern.

## Normal operation

1. The supply rises with `pd` low. The bias core starts and settles within 333 ns of the supply crossing 1.0 V
   at the worst corner, on a 10 ns ramp (`startup`, CI run below).
2. The link sends no carrier. `rst_n` is held low across at least one rising edge of `clk`, which keeps the code
   at 32 and `done` low. A reset that sees no rising clock edge can leave every strobe blocked, and the search
   then ends on code 0 or 63.
3. `rst_n` rises. `offset_search` waits `WAIT_CYCLES` clock cycles (256 by default) for the filters to settle,
   then sets each bit from the MSB, waits 2 cycles, strobes the comparator and keeps the bit when `decision` is 0.
4. `done` rises after the sixth bit and the DAC adds its half LSB. Code k adds (k - 32 + done/2) LSB to the
   output, with an LSB of 1.47 to 1.55 mV over the corners (the `model` runs of the CI run below).
5. `acquire` rises (0.5 ns before the carrier in the benches), and the burst starts with its preamble.
   `acquire` falls at most 10 ns after the carrier starts, the preamble runs on for 2 ns, and data is valid
   from then (see Burst acquisition below).

In the `function` run at tt of the CI run below, the search ended 2.895 us after the supply started, on code
31, and left -0.79 mV at the output. The burst then started with 12 ns of preamble, `acquire` high for its
first 9.90 ns, and the whole circuit decoded its 64 symbols of data with no symbol error and drew 12.31 mW.

### Power-down

`pd` high turns off the bias core and mirrors, the replica and so Ic0, the converter tail, the DAC and the
comparator, and opens the TIA's supply switch. `outp` and `outn` rest at vdd and `decision` holds its last
value. `offset_search` takes `pd` through a synchroniser, parks with `strobe` low and gates its own clock.

When `pd` falls the bias starts again, the reference re-acquires the TIA output through the low-pass, and the
output offset returns to its trimmed value. An unfinished search starts again with its full wait (2.56 us),
which outlasts the wake-up, and a finished one keeps its code.

| quantity | worst corner | CI run |
|---|---|---|
| analog supply current in power-down | 2.29 uA at ff_hot (at most 10 uA) | `powerdown` |
| wake-up, Ic0 within 1%, reference within 0.1 step, offset within 1 mV | 746 ns at ss_cold (at most 1000 ns) | `powerdown` |
| search in power-down, 100 MHz clock running, fast corner | 34.7 uA | `flow`, OpenSTA power report |

The clock into `offset_search` keeps its tree and three flops toggling in power-down, so a user who stops it
saves most of the search's current.

### Burst acquisition

The reference follows the TIA output's mean through the low-pass, whose time constant is 16 to 25 ns over the
corners. For a burst, `acquire` shorts the low-pass resistor with a 44 um PMOS switch while the link sends a
preamble of alternating inner levels, whose mean is the centre of the four levels.

1. `acquire` rises and the carrier starts with the preamble, levels 1 and 2 in turn, one symbol each.
2. The reference settles to the preamble's mean with the fast time constant below.
3. `acquire` falls at most 10 ns after the carrier starts. The switch opens on a gate ramp, a dummy takes back
   its channel charge, and the normal corner holds.
4. The preamble runs on for 2 ns, and data is valid from then.

| quantity | limit | worst figure | CI run |
|---|---|---|---|
| fast time constant with `acquire` high | at most 2.5 ns | 2.26 ns at ss_hot (1.70 at tt, 1.26 at ff_cold) | `acquire` |
| reference error 2 ns after `acquire` falls, worst of the releases | at most 0.1 step | 0.061 step at ff_cold (0.016 at tt) | `acquire` |
| injection and leakage of the switch | at most 0.05 step | 0.027 step at ff_hot (0.001 at tt) | `acquire` |
| base bias moved during the preamble | none set | 29 to 49 uV | `acquire` |
| carrier window of a burst to the end of 64 decoded symbols | none set | 24.8 ns, no symbol error at every corner | `function` |

A step here is the specification's 20 mV at the output referred to the converter input through the converter's
gain. The error is released at three points of the preamble's period, and the worst release adds the part common
to all of them and the held ripple's amplitude. The `function` bench runs this sequence at every corner, with
12 ns of preamble and 64 symbols of data, and decodes every symbol.

## Results

Each table gives every row in its view, at its worst corner. The limit is the specification's, or the project's
own for supply rejection and power-down. The five corners are tt (1.2 V, 27 C), ss_hot and ss_cold (1.08 V,
slow transistors and worst-case passives and HBT, 85 C and -20 C), and ff_cold and ff_hot (1.32 V, fast
transistors and best-case passives and HBT, -20 C and 85 C). A row runs at all five unless its bench column
names fewer.

The CI run is the `signoff run` of `.ci/run` on a clean clone of revision 2cc6d7b, with the detector and TIA
extracted. The schematic table of an earlier revision no longer describes this circuit and was not rerun. One
`eye` run at ss_hot of this revision with every block on its schematic gave a smallest step of 27.12 mV, a
ratio of 0.960 and an SNR of 30.88 dB.

### Extracted core

| row | limit | worst figure | bench |
|---|---|---|---|
| smallest eye step | at least 20 mV | 27.00 mV at ss_hot (41.98 at tt) | `eye` |
| step ratio | at least 0.7 | 0.954 at ff_hot (0.968 at tt) | `eye` |
| SNR, 10 MHz to 10 GHz, estimated from .noise | at least 27 dB | 31.03 dB at ss_hot (35.18 at tt) | `eye` |
| bandwidth, collector node to output | at least 3.5 GHz | 4.09 GHz | `ac` at ss_hot |
| bandwidth, stretch | at least 5 GHz | 4.09 GHz, missed | `ac` at ss_hot |
| offset after the search | within 4 mV in 38 of 40 seeds | 40 of 40, from -2.59 to +2.11 mV | `trim`, 40 seeds at ss_cold |
| offset before the search | reported | sigma 8.32 mV, from -16.6 to +15.3 mV | same runs |
| power while receiving data | at most 13 mW | 12.31 mW | `function` at tt |
| symbol errors, typical corner | none | 0 | `function` at tt |
| symbol errors, every corner | none | 0 at every corner | `function` |
| TIA phase margin | at least 45 degrees | 98.5 degrees at ff_cold | `stability` |
| bias start-up, 10 ns ramp | at most 1000 ns | 333 ns at ss_cold | `startup` |
| bias start-up, 100 us ramp | at most 1000 ns | settled before 1.0 V at every corner | `startup` |
| low-pass corner, block simulation | 5 to 20 MHz | 6.39 MHz at ss_cold, 16.23 MHz at ff_hot | `model` |
| supply ripple to the output, 1 MHz to 1 GHz, no carrier and top level | at most -20 dB | -21.00 dB at ss_cold (-22.79 at tt) | `psrr` |
| fast time constant with `acquire` high | at most 2.5 ns | 2.26 ns at ss_hot (1.70 at tt) | `acquire` |
| reference error 2 ns after `acquire` falls, worst release | at most 0.1 step | 0.061 step at ff_cold (0.016 at tt) | `acquire` |
| switch injection and leakage | at most 0.05 step | 0.027 step at ff_hot (0.001 at tt) | `acquire` |
| supply current in power-down | at most 10 uA | 2.29 uA at ff_hot | `powerdown` |
| wake-up from `pd` falling | at most 1000 ns | 746 ns at ss_cold | `powerdown` |

The extracted core meets every binding row and the rows beyond the specification. The stretch bandwidth is
missed.

Where transistors and passives part, supply rejection misses the plan's -20 dB near 1 GHz, since the fixed
capacitors that cancel the residue there do not follow the MOS devices. `psrr` after the CI run, on the same
revision and view:

| corner | worst |
|---|---|
| `ss_cold_high`, ss at 1.32 V and -20 C | -18.86 dB at 1 GHz |
| `ff_hot_low`, ff at 1.08 V and 85 C | -25.75 dB |
| `tt_passives_slow`, `tt_passives_fast` | -20.87 dB at 1 GHz, -23.89 dB |
| `ss_passives_fast`, ss with bcs passives at 1.08 V and 85 C | -19.54 dB at 1 GHz |
| `ff_passives_slow`, ff with wcs passives at 1.32 V and -20 C | -18.47 dB at 1 GHz |
| `sf`, `fs` at typical passives | -22.59 dB, -22.84 dB |
| ff with wcs passives at 1.32 V and 85 C | -18.57 dB at 1 GHz |
| ss with bcs passives at 1.08 V and -20 C, top level | -17.91 dB at 1 GHz |

### Model

The Verilog-A model of the detector, TIA, low-pass, converter and DAC takes its parameters from block
simulations at the same corner, on the extracted core, and runs the long PRBS. Its figures come from the `model`
runs of the CI run.

| row | limit | worst figure | bench |
|---|---|---|---|
| smallest staircase step, model against transistors | within 10% | 0.92% at ss_hot (0.37% at tt) | `model` |
| low-pass corner, lower limit | at least 5 MHz | 6.39 MHz at ss_cold | `model`, block simulation of the low-pass |
| low-pass corner, upper limit | at most 20 MHz | 16.23 MHz at ff_hot | `model`, block simulation of the low-pass |
| long PRBS, 4,007 PRBS7 symbols decoded with fixed thresholds | no symbol error | 0 at every corner | `model` |

The model meets the plan's 3% at every corner. Its fast time constant with `acquire` high lies within 1.6% of
the transistors' (1.28 against 1.26 ns at ff_cold, 2.25 against 2.26 ns at ss_hot). Plain PRBS15 at the fastest
low-pass corner gives 21 to 25 errors in 4,007 symbols at every corner, and gates nothing, since it breaks the
data requirement.

### Logic

The search logic has no analog corner. Its bench and flow ran once each, outside the corners.

| row | limit | figure | bench |
|---|---|---|---|
| self-checking bench with the kit's clock gate, reset and power-down tests in Icarus | no failure | 0 failures in 10,887 searches, 440 resets and 480 power-downs | `logic` |
| slack of the routed search, slow and fast corners, 5% derate | at least 0 ns | 0.100 ns, hold at the fast corner (setup 4.57 ns at the slow corner) | `flow` |
| router violations | none | 0 | `flow` |

## Why an npn13G2 pair squares the carrier

The published receiver squares the carrier with two NMOS devices whose gates sit at threshold (Y. Kim et al.,
"A Millimeter-Wave CMOS Transceiver With Digitally Pre-Distorted PAM-4 Modulation for Contactless
Communications", IEEE JSSC, Section V). Each device rectifies half of the carrier, and the drain current of a
device near threshold follows the square of the gate overdrive. The square term therefore depends on where the
gate bias sits against a threshold that moves with process and temperature, and the published self-mixer needs
a large swing, from an LNA, before it.

We use the npn13G2 pair for two reasons:

- At 127 GHz the HBT keeps most of the base swing on its junction. The fit below gives 0.93 of the base swing on
  the junction at tt and 0.89 at ss_hot, on the extracted detector.
- The collector current of the pair follows i = 2 Ic0 I0(ηA/Vt) exp(-(i - 2 Ic0)R/Vt), where the rise of the
  mean current across the pair's effective series resistance R lowers the junctions' bias. Its second-order
  term depends only on Ic0, R and the temperature. A replica sets Ic0, so the square term is well defined at
  every corner, and the pair needs about a tenth of the published swing.

We did not simulate a CMOS squarer in this kit.

| quantity | published receiver, 65 nm CMOS | Vilrect, npn13G2 pair |
|---|---|---|
| squaring devices | two NMOS, gates at threshold, 0.32 V common mode (Section V-B) | two npn13G2 of 8 units each, emitters grounded, Ic0 set by an 8-unit replica |
| carrier at the squarer | 0.2 to 0.63 V amplitude, after a 10 dB LNA (Sections V-A, V-B) | 10 to 40 mV at each base, 20 to 80 mV between the bases, no LNA |
| square law | output follows the square of the input swing up to about 0.5 V, then saturates (Section V-B) | current steps between the four levels equal within 2% |
| baseband output | 20 to 150 mV at the self-mixer output (Section V-B) | -62.8 to +65.5 mV differential at tt, -36.7 to +46.0 mV at ss_hot |
| detector current step per level | not given | 117.3, 119.2 and 119.4 uA at tt, 67.0, 67.9 and 67.8 uA at ss_hot |
| eta, R | not applicable | 0.927 and 8.2 ohm at tt, 0.894 and 11.1 ohm at ss_hot |
| Ic0 | not applicable | 468 uA at tt, 412 uA at ss_hot |
| bandwidth | TIA 30 GHz, for 10 GBd (Section V-C) | 4.80 GHz at tt and 4.09 GHz at ss_hot, collector node to output, for 5 GBd |
| output noise | 1 mV rms over 30 GHz at the self-mixer output (Section V-C) | 731 uV rms at tt, 758 uV at ss_hot, 10 MHz to 10 GHz at the differential output |
| SNR | 22 to 39 dB at the self-mixer output, by channel alignment (Section V-C) | 35.18 dB at tt, 31.03 dB at ss_hot, smallest step over output noise |
| power | self-mixer 2.3 mW, converter 2.4 mW, LNA 24 mW (Table II) | 12.31 mW for the whole circuit at tt |

The published figures are those of the sections named. Ours come from the extracted core, in the datasheet runs
named under Plots. The detector steps, eta and Ic0 come from the `eye` staircase, where each level is held for 1.5 ns at the bases
within 0.05% of its target. `doc/plots.py` takes the mean collector current over the last 0.6 ns of each
level and fits eta and R to the four currents by least squares, with the run's Ic0 and temperature, as the
`model` bench does on its own detector deck. That law then gives each level within 0.1 uA. The baseband output levels,
the noise and the SNR come from the same runs' eye and `.noise`, and the bandwidth from their `ac` runs.

## Plots

`doc/plots.py` draws every plot below from the datasheet runs (`make plots`, or `make datasheet` to make the runs
first). The PNG files are generated and committed with it. For this revision the datasheet runs are the `eye`,
`psrr`, `acquire`, `trim` and `model` runs of the CI run, gathered under `build/records/datasheet`, and `ac` runs
at tt and ss_hot of the same revision, since CI runs `ac` at ss_hot only. All have the detector and TIA
extracted.

The eye of the PRBS pattern, 64 symbols after an 8-symbol lead-in, folded about the sampling instant at tt and
ss_hot (`eye`). The ticks mark the mean of each level.

![eye](eye.png)

The transimpedance from a current into the collector node to the differential output, with the -3 dB point that
the bench printed (`ac`). The response falls below about 20 MHz, where the reference low-pass follows the TIA
output.

![frequency response](response.png)

The differential output per volt of supply ripple at `vdd`, with no carrier and with the top level's collector
current, at tt and ss_hot (`psrr`). The line marks -20 dB.

![supply rejection](psrr.png)

The reference less the TIA output during a burst at tt and ss_cold, each averaged over one period of the
preamble, in steps (`acquire`, the release at 0 ps of the period). The carrier starts at 0 ns with `acquire`
high, the dotted lines mark `acquire` falling, and the grey band is 0.1 step either side.

![burst acquisition](acquire.png)

The differential output noise density with no carrier, from `.noise`, and its integral from 10 MHz to 10 GHz
(`eye`). ngspice devices are silent in transient, so the noise is an estimate from `.noise` at the no-carrier
operating point.

![output noise](noise.png)

The output offset of 40 mismatch seeds at ss_cold before and after the search (`trim`).

![offset](offset.png)

The drawn detector and TIA, from the pictures that `make pictures` renders with KLayout from the built GDS.

![layout](layout.png)

The model against the transistors on the level staircase at every corner, each level held 0.75 ns (`model`).
The model takes the base levels that the transistor staircase measured. The output falls along each level
because the reference follows the staircase, and both runs correct for it in the same way before they compare
steps.

![model against transistors](staircase.png)
