# Vilrect datasheet

Vilrect is the non-coherent PAM-4 receive baseband of a 127 GHz contactless chip-to-chip link, in IHP SG13G2.
It takes a 127 GHz carrier, amplitude-modulated at 5 GBd, at the bases of a pair of npn13G2 devices and returns
four evenly spaced differential levels. The pair squares the carrier, so no carrier recovery is needed. A
shunt-feedback TIA turns the collector current into a voltage, an RC low-pass takes its mean as the reference of
a resistively loaded differential pair, and a 6-bit R-2R DAC cancels the output offset. The DAC code is set at
start-up by a successive-approximation search in SystemVerilog (`offset_search`), which reads the sign of the
offset from a preamplified latched comparator.

The detector and the TIA are drawn and extracted with capacitance only. The low-pass, converter, DAC,
comparator and bias are simulated from their schematics in every view.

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

`offset_search` has these pins:

| pin | direction | description |
|---|---|---|
| `clk` | input | 100 MHz, through a kit buffer |
| `rst_n` | input | low holds the code at 32 and `done` low |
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
lies between 6.40 MHz (ss_cold) and 16.24 MHz (ff_hot) in the `model` bench's block simulations. We require of
the user's data:

- Balance. The level mean, filtered by a one-pole low-pass at 16.24 MHz (a time constant of 49 symbols), stays
  within 0.2 step of the centre of the four levels.
- Run length. No symbol repeats more than 8 times.
- Settling. Data is valid 5 low-pass time constants after the carrier starts, 82 ns at tt and 124 ns at
  ss_cold.

Gray-mapped PRBS7 meets these (0.17 step, runs of at most 4 symbols). Plain PRBS15 does not (0.61 step from
seed 1) and needs a DC-balancing line code. `python3 -m pam4.requirement` checks a pattern.

## Normal operation

1. The supply rises. The bias core starts and settles within 343 ns of the supply crossing 1.0 V at the worst
   corner, on a 10 ns ramp (`startup`, CI run below).
2. The link sends no carrier. `rst_n` is held low, which keeps the code at 32 and `done` low.
3. `rst_n` rises. `offset_search` waits `WAIT_CYCLES` clock cycles (256 by default) for the filters to settle,
   then sets each bit from the MSB, waits 2 cycles, strobes the comparator and keeps the bit when `decision` is 0.
4. `done` rises after the sixth bit and the DAC adds its half LSB. Code k adds (k - 32 + done/2) LSB to the
   output, with an LSB of 1.49 to 1.54 mV over the corners (the `dac-settling` record of the README, extracted
   core).
5. The carrier starts. Data is valid once the low-pass has settled, as above.

In the extracted `function` run at tt of the CI run below, the search ended 2.895 us after the supply started, on
code 31, and left -0.77 mV at the output. The whole circuit then decoded its 64-symbol window with no symbol
error and drew 12.61 mW.

## Results

Each table gives every row of the specification in its view, at its worst corner. The limit is the
specification's. The five corners are tt (1.2 V, 27 C), ss_hot and ss_cold (1.08 V, slow transistors and
worst-case passives and HBT, 85 C and -20 C), and ff_cold and ff_hot (1.32 V, fast transistors and best-case
passives and HBT, -20 C and 85 C). A row runs at all five unless its bench column names fewer.

The runs are these:

- CI run. The `signoff run` of `.ci/run` on a clean clone of revision bceae7d, with the detector and TIA
  extracted.
- Schematic runs. `signoff sim --schematic` runs with every block on its schematic. The `eye` and `model` rows
  come from runs of revision bceae7d. The other rows come from runs of revision 76036f3, as the README lists
  them, whose circuits and decks for those rows are the same apart from the `wrdata` lines of the plots.
- Datasheet runs. `make datasheet` on revision bceae7d, with the detector and TIA extracted. It runs `eye` and
  `ac` at tt and ss_hot, `trim` over 40 seeds at ss_cold and `model` at every corner.

### Schematic

| row | limit | worst figure | bench | run |
|---|---|---|---|---|
| smallest eye step | at least 20 mV | 24.45 mV at ss_hot (43.21 at tt) | `eye` | schematic runs |
| step ratio | at least 0.7 | 0.866 at ss_cold (0.979 at tt) | `eye` | schematic runs |
| SNR, 10 MHz to 10 GHz, estimated from .noise | at least 27 dB | 30.19 dB at ss_hot (34.74 at tt) | `eye` | schematic runs |
| bandwidth, collector node to output | at least 3.5 GHz | 4.50 GHz | `ac` at ss_hot | schematic runs |
| bandwidth, stretch | at least 5 GHz | 4.50 GHz, missed | `ac` at ss_hot | schematic runs |
| offset after the search | within 4 mV in 38 of 40 seeds | 40 of 40, from -2.18 to +2.16 mV | `trim`, 40 seeds at ss_cold | schematic runs |
| offset before the search | reported | sigma 8.22 mV, from -18.1 to +15.1 mV | same runs | schematic runs |
| power while receiving data | at most 13 mW | 12.60 mW | `function` at tt | schematic runs |
| symbol errors, typical corner | none | 0 | `function` at tt | schematic runs |
| symbol errors, every corner | none | 0 at tt, the only corner run | `function` at tt | schematic runs |
| TIA phase margin | at least 45 degrees | 102.1 degrees at ff_cold | `stability` | schematic runs |
| bias start-up, 10 ns ramp | at most 1000 ns | 343 ns at ss_cold | `startup` | schematic runs |
| bias start-up, 100 us ramp | at most 1000 ns | settled before 1.0 V at every corner | `startup` | schematic runs |
| low-pass corner, block simulation | 5 to 20 MHz | 6.40 MHz at ss_cold, 16.24 MHz at ff_hot | `model` | schematic runs |
| smallest staircase step, model against transistors | within 10% | 4.08% at ss_cold (1.02% at tt) | `model` | schematic runs |
| long PRBS on the model, 4,007 symbols | no symbol error | 0 at every corner | `model` | schematic runs |

The `function` row at every corner has been run on the extracted core only.

### Extracted core

| row | limit | worst figure | bench | run |
|---|---|---|---|---|
| smallest eye step | at least 20 mV | 24.32 mV at ss_hot (42.96 at tt) | `eye` | CI run, datasheet runs |
| step ratio | at least 0.7 | 0.861 at ss_cold (0.977 at tt) | `eye` | CI run |
| SNR, 10 MHz to 10 GHz, estimated from .noise | at least 27 dB | 30.34 dB at ss_hot (34.85 at tt) | `eye` | CI run, datasheet runs |
| bandwidth, collector node to output | at least 3.5 GHz | 4.14 GHz | `ac` at ss_hot | CI run, datasheet runs |
| bandwidth, stretch | at least 5 GHz | 4.14 GHz, missed | `ac` at ss_hot | CI run, datasheet runs |
| offset after the search | within 4 mV in 38 of 40 seeds | 40 of 40, from -2.30 to +2.61 mV | `trim`, 40 seeds at ss_cold | CI run, datasheet runs |
| offset before the search | reported | sigma 9.48 mV, from -15.3 to +20.2 mV | same runs | CI run, datasheet runs |
| power while receiving data | at most 13 mW | 12.61 mW | `function` at tt | CI run |
| symbol errors, typical corner | none | 0 | `function` at tt | CI run |
| symbol errors, every corner | none | 0 at every corner | `function` | CI run |
| TIA phase margin | at least 45 degrees | 101.6 degrees at ff_cold | `stability` | CI run |
| bias start-up, 10 ns ramp | at most 1000 ns | 343 ns at ss_cold | `startup` | CI run |
| bias start-up, 100 us ramp | at most 1000 ns | settled before 1.0 V at every corner | `startup` | CI run |
| low-pass corner, block simulation | 5 to 20 MHz | 6.40 MHz at ss_cold, 16.24 MHz at ff_hot | `model` | CI run |

The extracted core meets every binding row. The stretch bandwidth is missed in both views.

### Model

The Verilog-A model of the detector, TIA, low-pass, converter and DAC takes its parameters from block
simulations at the same corner, on the extracted core, and runs the long PRBS. Its figures come from the
`model` run of the datasheet runs, and the CI run gave the same.

| row | limit | worst figure | bench | run |
|---|---|---|---|---|
| smallest staircase step, model against transistors | within 10% | 4.09% at ss_cold (0.69% at tt) | `model` | CI run, datasheet runs |
| low-pass corner, lower limit | at least 5 MHz | 6.40 MHz at ss_cold | `model`, block simulation of the low-pass | CI run, datasheet runs |
| low-pass corner, upper limit | at most 20 MHz | 16.24 MHz at ff_hot | `model`, block simulation of the low-pass | CI run, datasheet runs |
| long PRBS, 4,007 PRBS7 symbols decoded with fixed thresholds | no symbol error | 0 at every corner | `model` | CI run, datasheet runs |

The plan aims at 3% for the model, which ss_cold misses. The detector's steps in its block simulation are
flat within 2%, while 2 Ic0 I0(ηA/Vt) with one η rises from the bottom step to the top. Plain PRBS15 at the
fastest low-pass corner gives 28 to 30 errors in 4,007 symbols at every corner, and gates nothing, since it
breaks the data requirement.

### Logic

The search logic has no analog corner. Its bench and flow ran once each, outside the corners.

| row | limit | figure | bench | run |
|---|---|---|---|---|
| self-checking bench and reset test in Icarus | no failure | 0 failures in 10,450 searches and 440 resets | `logic` | CI run |
| slack of the routed search, slow and fast corners, 5% derate | at least 0 ns | 0.116 ns, hold at the fast corner (setup 4.46 ns at the slow corner) | `flow` | CI run |
| router violations | none | 0 | `flow` | CI run |

## Why an npn13G2 pair squares the carrier

The published receiver squares the carrier with two NMOS devices whose gates sit at threshold (Y. Kim et al.,
"A Millimeter-Wave CMOS Transceiver With Digitally Pre-Distorted PAM-4 Modulation for Contactless
Communications", IEEE JSSC, Section V). Each device rectifies half of the carrier, and the drain current of a
device near threshold follows the square of the gate overdrive. The square term therefore depends on where the
gate bias sits against a threshold that moves with process and temperature, and the published self-mixer needs
a large swing, from an LNA, before it.

We use the npn13G2 pair for two reasons:

- At 127 GHz the HBT keeps most of the base swing on its junction. The fit below gives 0.78 of the base swing on
  the junction at tt and 0.77 at ss_hot, on the extracted detector.
- The collector current of the pair follows 2 Ic0 I0(ηA/Vt), whose second-order term depends only on Ic0 and
  the temperature. A replica sets Ic0, so the square term is well defined at every corner, and the pair needs
  about a tenth of the published swing.

We did not simulate a CMOS squarer in this kit.

| quantity | published receiver, 65 nm CMOS | Vilrect, npn13G2 pair |
|---|---|---|
| squaring devices | two NMOS, gates at threshold, 0.32 V common mode (Section V-B) | two npn13G2 of 8 units each, emitters grounded, Ic0 set by an 8-unit replica |
| carrier at the squarer | 0.2 to 0.63 V amplitude, after a 10 dB LNA (Sections V-A, V-B) | 10 to 40 mV at each base, 20 to 80 mV between the bases, no LNA |
| square law | output follows the square of the input swing up to about 0.5 V, then saturates (Section V-B) | current steps between the four levels equal within 2% |
| baseband output | 20 to 150 mV at the self-mixer output (Section V-B) | -66.3 to +64.3 mV differential at tt, -38.4 to +35.9 mV at ss_hot |
| detector current step per level | not given | 117.5, 119.4 and 119.6 uA at tt, 67.1, 68.0 and 67.9 uA at ss_hot |
| eta | not applicable | 0.784 at tt, 0.765 at ss_hot |
| Ic0 | not applicable | 468 uA at tt, 412 uA at ss_hot |
| bandwidth | TIA 30 GHz, for 10 GBd (Section V-C) | 4.89 GHz at tt and 4.14 GHz at ss_hot, collector node to output, for 5 GBd |
| output noise | 1 mV rms over 30 GHz at the self-mixer output (Section V-C) | 777 uV rms at tt, 740 uV at ss_hot, 10 MHz to 10 GHz at the differential output |
| SNR | 22 to 39 dB at the self-mixer output, by channel alignment (Section V-C) | 34.85 dB at tt, 30.34 dB at ss_hot, smallest step over output noise |
| power | self-mixer 2.3 mW, converter 2.4 mW, LNA 24 mW (Table II) | 12.61 mW for the whole circuit at tt |

The published figures are those of the sections named. Ours come from the extracted core. The detector steps,
eta and Ic0 come from the datasheet runs' `eye` staircase, where each level is held for 1.5 ns at the bases
within 0.05% of its target. `doc/plots.py` takes the mean collector current over the last 0.6 ns of each
level and fits eta to the three steps by least squares, with the run's Ic0 and temperature, as the `model`
bench does on its own detector deck. That law then gives each level within 0.7%. The baseband output levels,
the noise and the SNR come from the same runs' eye and `.noise`, and the bandwidth from their `ac` runs.

## Plots

`doc/plots.py` draws every plot below from the datasheet runs (`make plots`, or `make datasheet` to make the runs
first). The PNG files are generated and committed with it.

The eye of the PRBS pattern, 64 symbols after an 8-symbol lead-in, folded about the sampling instant at tt and
ss_hot (`eye`, extracted core, datasheet runs). The ticks mark the mean of each level.

![eye](eye.png)

The transimpedance from a current into the collector node to the differential output, with the -3 dB point that
the bench printed (`ac`, extracted core, datasheet runs). The response falls below about 20 MHz, where the
reference low-pass follows the TIA output.

![frequency response](response.png)

The differential output noise density with no carrier, from `.noise`, and its integral from 10 MHz to 10 GHz
(`eye`, extracted core, datasheet runs). ngspice devices are silent in transient, so the noise is an estimate
from `.noise` at the no-carrier operating point.

![output noise](noise.png)

The output offset of 40 mismatch seeds at ss_cold before and after the search (`trim`, extracted core, datasheet
runs).

![offset](offset.png)

The drawn detector and TIA, from the pictures that `make pictures` renders with KLayout from the built GDS.

![layout](layout.png)

The model against the transistors on the level staircase at every corner, each level held 0.75 ns (`model`,
extracted core, datasheet runs). The model takes the base levels that the transistor staircase measured. The
output falls along each level because the reference follows the staircase, and both runs correct for it in the
same way before they compare steps.

![model against transistors](staircase.png)
