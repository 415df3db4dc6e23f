# Vilrect

Vilrect is the non-coherent PAM-4 receive baseband of a 127 GHz contactless chip-to-chip link, built at
transistor level in IHP SG13G2. It takes a 127 GHz carrier, amplitude-modulated at 5 GBd, and returns four
evenly spaced differential levels. A pair of npn13G2 devices squares the carrier, so no carrier recovery is
needed. A shunt-feedback TIA turns the detector current into a voltage, an RC low-pass takes its mean as the
reference of a differential pair, and a 6-bit R-2R DAC, set at start-up by a successive-approximation search in
SystemVerilog, cancels the output offset. The reference returns its capacitor to a tap in the TIA's feedback
resistor, so it carries the TIA output's share of supply ripple. An input `acquire` shorts the low-pass resistor
during a burst's preamble, so that data is valid about 12 ns after the carrier starts, and an input `pd` turns
every block and the search off. The detector and the TIA are drawn, and every row is simulated with their
extracted layout.

```
              balun (bench)          detector                TIA           converter
  carrier ──▶ inp/inn ──▶ 8 + 8 npn13G2, bases in antiphase ──▶ col ──▶ shunt-feedback ──▶ tout ──┬──▶ diff pair ──▶ outp/outn
                  ▲                                                    RF tap ─┐                 │       ▲
                  │ vbias       bias: constant-gm core, 8-unit replica, 1 kohm / 48 pF filter  └─▶ low-pass ◀┘ ─▶ ref
                  └───────────────────────────────────────────────────────────────                        │
                                      current-steering DAC ◀── code[5:0], done ◀── offset search ◀── decision ◀── comparator
  acquire ──▶ low-pass switch across the resistor, for a burst's preamble
  pd ──▶ bias, TIA switch, offset search (through its synchroniser)
```

The published receiver squares the carrier with NMOS devices biased near threshold in 65 nm CMOS (Kim et al.,
"A Millimeter-Wave CMOS Transceiver With Digitally Pre-Distorted PAM-4 Modulation for Contactless
Communications", IEEE JSSC, Section V). At 127 GHz an HBT keeps most of the base swing on its junction and its
exponential law gives a well-defined square term, so we use the npn13G2 pair. The datasheet
([doc/datasheet.md](doc/datasheet.md)) records the comparison with the figures of both, and gives the pins,
operating conditions, results in each view and plots.

The replica that sets Ic0 is fed partly from the constant-gm core and partly from its own Vbe across an rppd
resistor, so Ic0 stays flat over temperature (415 and 412 uA at the slow corners, 468 uA at tt, 534 and
547 uA at the fast corners, at the no-carrier point of the `eye` runs in the CI run below, extracted core). The trim DAC is an R-2R current ladder in rppd with cascoded legs and no amplifier, full
scale set by a span across the ladder's resistors. It adds its half LSB only once `done` rises, which centres
the residual of the search within half an LSB.

## Results

The figures come from the `signoff run` that `.ci/run` made on a clean clone of revision 2cc6d7b, with the
detector and the TIA drawn and extracted (capacitance only) and the other blocks on their schematics. All five
corners of the specification ran (tt at 1.2 V and 27 C, ss_hot and ss_cold at 1.08 V, ff_cold and ff_hot at
1.32 V, hot 85 C and cold -20 C), except where a row names fewer. The limit is the specification's, or the
project's own for the six rows beyond it, and the plan's budget follows in parentheses.

| row | limit (budget) | extracted core, worst corner | bench |
|---|---|---|---|
| smallest eye step | at least 20 mV (24 extracted) | 27.00 mV at ss_hot, 41.98 at tt | `eye` |
| step ratio | at least 0.7 (0.78) | 0.954 at ff_hot, 0.968 at tt | `eye` |
| SNR, 10 MHz to 10 GHz, from .noise | at least 27 dB (29) | 31.03 dB at ss_hot, 35.18 at tt | `eye` |
| bandwidth, collector node to output | at least 3.5 GHz (3.9 extracted), stretch 5 | 4.09 GHz | `ac` at ss_hot |
| TIA phase margin | at least 45 degrees (55) | 98.5 at ff_cold | `stability` |
| bias start-up after 1.0 V, 10 ns ramp | at most 1000 ns (400) | 333 ns at ss_cold | `startup` |
| bias start-up, 100 us ramp | at most 1000 ns | settled before 1.0 V at every corner | `startup` |
| offset after the search | 38 of 40 seeds within 4 mV | 40 of 40, from -2.59 to +2.11 mV, sigma 0.97 mV | `trim` at ss_cold, 40 seeds |
| offset before the search | reported (sigma 10 mV) | sigma 8.32 mV, from -16.6 to +15.3 mV | same run |
| supply power while receiving data | at most 13 mW (11.4, and for this revision at most the fourth's 12.31) | 12.31 mW | `function` at tt |
| symbol errors in the decoded window, whole circuit | none, at tt and at every corner | 0 at every corner | `function` |
| low-pass corner, from its block simulation | 5 to 20 MHz | 6.39 MHz at ss_cold, 16.23 at ff_hot | `model` |
| model against transistors, smallest staircase step | at most 10% (3%) | 0.92% at ss_hot, 0.37 at tt | `model` |
| long PRBS on the model, 4,007 symbols decoded | no symbol error, at every corner | 0 at every corner | `model` |
| supply ripple to the output, 1 MHz to 1 GHz | at most -20 dB, every corner | -21.00 dB at ss_cold (4.7 MHz), -22.79 at tt | `psrr` |
| fast time constant with `acquire` high | at most 2.5 ns, every corner | 2.26 ns at ss_hot, 1.70 at tt | `acquire` |
| reference error 2 ns after `acquire` falls, worst release | at most 0.1 step, every corner | 0.061 step at ff_cold, 0.016 at tt | `acquire` |
| switch injection and leakage | at most 0.05 step, every corner | 0.027 step at ff_hot, 0.001 at tt | `acquire` |
| supply current in power-down | at most 10 uA, every corner | 2.29 uA at ff_hot, 0.04 at tt | `powerdown` |
| wake-up from pd falling | at most 1000 ns, every corner | 746 ns at ss_cold, 532 at tt | `powerdown` |
| logic bench and reset test | no failure | 0 failures in 10,887 searches, 440 resets and 480 power-downs | `logic` |
| slack of the routed search, slow and fast with a 5% derate | at least 0 ns | 0.100 ns, hold at the fast corner | `flow` |
| router violations of the search | none | 0 | `flow` |

In the `function` runs the search ended 2.895 us after the supply started, on code 31 at every corner, with
-0.77 to -0.82 mV left at the output once `done` had added its half LSB. The carrier then started with 12 ns of
preamble, `acquire` high for its first 9.88 to 9.94 ns, and the 64 symbols of data after it decoded with no
error at every corner, with a smallest step of 39.94 mV at tt and 25.81 mV at ss_hot. At ff_hot the whole
circuit drew 19.44 mW. Each base level of the `eye` staircase lay within 0.04% of its target at every corner.
The offsets before the search have a sigma of 8.32 mV over the same 40 seeds that gave 10.97 mV in the fourth
revision's CI run. We take this to come from the low-pass's six new devices, which draw their mismatch ahead of
the converter's and so move every later device's draw, but we have not checked it.

In that CI run `signoff run` said SIGNOFF PASS for `vilrect` (22 of 22 rows), `detector` and `tia`: every row
was met at every corner it names, and every planted fault was caught. The whole `.ci/run` took 21 min 06 s and
121 CPU minutes on 8 cores. Budgets of the plan that are missed stand in `signoff/pending` with their figures:

- The power at tt is 12.31 mW against the plan's 11.4 mW. The converter branch draws 4.63 mA, which includes
  the DAC's output current through the converter's loads, against 3.0 mA.
- The converter's output pole with its whole load is 7.20 GHz at ss_cold and 7.56 GHz at ss_hot against the
  plan's 8 GHz (the `model` bench's converter deck).
- Supply rejection misses the plan's -20 dB where transistors and passives part (below).
- The bandwidth misses the stretch row's 5 GHz.

The schematic figures of the earlier revision no longer describe this circuit, and we did not rerun the
`schematic` targets for it. One `eye` run at ss_hot of this revision with every block on its schematic
(`signoff sim --schematic`) gave a smallest step of 27.12 mV, a ratio of 0.960 and 30.88 dB, which meets the
plan's 26 mV on the schematic.

### Fast acquisition

The reference settles to the data's mean with the low-pass time constant, 16 to 25 ns over the corners, so
without help data would be valid only five of them after the carrier starts. A link that powers down between
bursts sends a preamble of alternating inner levels (1 and 2, whose mean is the centre of the four levels) and
holds `acquire` high for at most its first 10 ns. While `acquire` is high a 44 um PMOS switch shorts the
low-pass resistor, and when it falls the switch opens on a gate ramp and the normal corner holds. Data is valid
2 ns after `acquire` falls.

- The switch sits in `lowpass`, with its driver between the TIA output and vss, so it is off whenever
  `acquire` is low, even with no supply. Its inner drain, the smaller junction, sits on the TIA output, which
  sets the bandwidth. It costs 0.22 GHz of bandwidth at ss_hot (`ac` with and without the switch, extracted
  detector and TIA).
- With the switch on, the 8 pF capacitor sits across the upper part of RF and the reference settles through
  the TIA's loop, which alone leaves about 1.3 ns at ss_hot (a scratch deck with an ideal resistor in place of
  the switch, extracted detector and TIA). The switch is sized against that settling, not against the plan's RC
  estimate, and gives 1.26 to 2.26 ns over the corners (CI run).
- The switch opens on a ramp from a 4 um pull-up, and a 17.5 um dummy, driven by an inverter from the switch's
  gate, takes back the channel charge that the ramp leaves on the capacitor. C1 is trimmed to 72.8 um a side
  for the switch's capacitance, so the filter corner rows do not move.

The `acquire` bench runs at every corner with the detector and TIA extracted. With no carrier it steps 50 uA
into the collector node with `acquire` high and takes the fast time constant from what is left of the
reference's settling 2 and 6 ns into the step, and reads the reference against the TIA output before `acquire`
rises (leakage) and 2 ns after it falls (injection). A step is the specification's 20 mV at the output referred
to the converter input through the converter's gain, which the deck measures with a 50 uA pulse as the
`powerdown` bench does (6.35 to 6.90 mV in the CI run). The bench then runs the burst three times from the powered no-carrier
point, with the carrier through the balun, the preamble and `acquire` through a kit buffer, and releases at 0,
100 and 200 ps of the preamble's 400 ps period. The error is the reference against the TIA output, each
averaged over two periods centred 2 ns after `acquire` falls. The worst release adds the part common to all
phases and the amplitude of the held ripple. In the CI run:

| corner | fast time constant | the model's (`model`) | error 2 ns after release, worst phase | injection and leakage |
|---|---|---|---|---|
| tt | 1.70 ns | 1.70 ns | 0.016 step | 0.001 step |
| ss_hot | 2.26 | 2.25 | 0.011 | 0.011 |
| ss_cold | 2.17 | 2.16 | 0.015 | 0.021 |
| ff_cold | 1.26 | 1.28 | 0.061 | 0.018 |
| ff_hot | 1.30 | 1.32 | 0.039 | 0.027 |

The limits are the project's own: 2.5 ns, 0.1 step and 0.05 step. The worst error, at ff_cold, is mostly
the held ripple (0.035 step), since the fast corners acquire fastest. The base bias (its 1 kohm and 48 pF
filter) moves by 29 to 49 uV during the preamble (CI run). In longer scratch runs of an earlier switch the
reference drifted by about 0.01 step over the next 50 ns as the filter settles (extracted detector and TIA).

The `function` bench runs the burst as a user would: power-up, the search with no carrier, then 12 ns of
preamble with `acquire` high for its first 9.88 to 9.94 ns, and 64 symbols of PRBS data, all decoded. The
carrier window is 24.8 ns.

### Supply rejection

The TIA's feedback resistor is drawn in two parts, with a tap 0.59 of RF from the output. At the tap the
output's share of the supply ripple remains and little of the signal, since the chain gain is set by the part
of RF above it. The low-pass returns its 8 pF capacitor to the tap, so above its corner the reference follows
the ripple as the TIA output does. 96 fF from outn cancel the load of the converter's ref input on the tap,
20 fF from the tap to vdd add the share that the tap loses at 1 GHz at the top carrier level, 10 pF hold the
replica feed's PMOS gate to vdd so that Ic0 does not follow the ripple near 5 MHz, and the trim DAC's switch
drivers sit on a rail filtered from vdd. None of these draws current.

The `psrr` bench runs AC on the supply through the benches' 0.2 ohm source, at code 32 with `done` high and no
carrier, and again with the collector current of the top carrier level, which it measures at the corner with the
`model` bench's detector deck. It judges the complex differential output per volt at `vdd` from 1 MHz to 1 GHz.
In the CI run:

| corner | no carrier | top level | worst |
|---|---|---|---|
| tt | -22.86 dB | -22.79 dB | -22.79 dB at 4.5 MHz |
| ss_hot | -23.82 | -23.75 | -23.75 at 3.8 MHz |
| ss_cold | -21.24 | -21.00 | -21.00 at 4.7 MHz |
| ff_cold | -22.84 | -22.72 | -22.72 at 5.6 MHz |
| ff_hot | -24.81 | -25.18 | -24.81 at 1 GHz |

Where transistors and passives part, the fixed capacitors no longer cancel the residue near 1 GHz. `make crossed`
runs `psrr` at the six crossed corners and at `sf` and `fs` (typical passives, 1.2 V, 27 C). We ran the same
line after the CI run, on the same revision with the detector and TIA extracted, and the last two crossings with
`--at temp`:

| corner | worst |
|---|---|
| `ss_cold_high`, ss at 1.32 V and -20 C | -18.86 dB at 1 GHz, missed |
| `ff_hot_low`, ff at 1.08 V and 85 C | -25.75 dB |
| `tt_passives_slow` | -20.87 dB at 1 GHz |
| `tt_passives_fast` | -23.89 dB |
| `ss_passives_fast`, ss with bcs passives at 1.08 V and 85 C | -19.54 dB at 1 GHz, top level, missed |
| `ff_passives_slow`, ff with wcs passives at 1.32 V and -20 C | -18.47 dB at 1 GHz, missed |
| `sf` | -22.59 dB |
| `fs` | -22.84 dB |
| ff with wcs passives at 1.32 V and 85 C | -18.57 dB at 1 GHz, missed |
| ss with bcs passives at 1.08 V and -20 C | -17.91 dB at 1 GHz, top level, missed |

Five of these miss the plan's -20 dB, by 2.1 dB at worst, and the misses stand in `signoff/pending`. A split of the supply by block
(design notes) shows two nearly opposite shares at 1 GHz: the TIA output's lead over the tap, which scales with
the output's share of the ripple (0.23 to 0.54 over the corners), and the ripple on the converter's loads. Any
capacitor from vdd or a converter output injects in proportion to one less that share, so no fixed or device
capacitance can follow it. Three attempts at a correction from a device of the same kind failed (a MOS gate
capacitance in place of the 20 fF, a follower with a mirror into the tap, a follower into a resistor driving a
PMOS), and a scratch negative capacitance that would track needs about 4 GHz of bandwidth and would add noise
comparable to the TIA's. The circuit keeps the fixed capacitors.

### Power-down

`pd` high turns the bias core, its mirrors and the replica off, holds `nbias` and so the converter tail, the
DAC and the comparator off, and opens a 500 um PMOS switch between vdd and RD in the TIA. The outputs rest at
vdd and `decision` holds its last value. The reference re-acquires through the low-pass on wake, with
`acquire` low, which the `powerdown` bench's wake-up figures assume.
`offset_search` takes `pd` through its synchroniser, parks with `strobe` low and stops its own clock with the
kit's clock gate. When `pd` falls it restarts the full wait if `done` was low and keeps its code if `done` was
high.

The `powerdown` bench powers the IP up with code 32 and `done` high, holds `pd` high from 2 to 12 us and
measures the supply current over the last microsecond of it, and the time from `pd` falling until Ic0 is within
1%, the reference within 0.1 step (0.1 of the specification's 20 mV at the output, through the converter's gain
measured in the deck) and the output offset within 1 mV of its value before power-down. In the CI run:

| corner | supply current in power-down | Ic0 back | reference back | offset back |
|---|---|---|---|---|
| tt | 0.039 uA | 474 ns | 511 ns | 532 ns |
| ss_hot | 0.087 | 590 | 633 | 658 |
| ss_cold | 0.006 | 676 | 733 | 746 |
| ff_cold | 0.032 | 398 | 427 | 439 |
| ff_hot | 2.29 | 367 | 505 | 409 |

At ff_hot the converter branch leaks 1.55 uA, the bias 0.24 uA, the comparator 0.20 uA, the TIA switch
0.17 uA and the DAC 0.13 uA. The search itself draws 34.7 uA in power-down at the fast corner (1.32 V, -40 C)
with its 100 MHz clock running, from OpenSTA's power report of the routed search in the `flow` bench. Nearly all
of it is the free clock's tree and the three flops that it still clocks, so a user who stops the clock in
power-down saves it.

### Power by block

The `powerdown` bench gives every block of the baseband its own supply branch, derived at run time from the one
assembly. At tt with no carrier, in the CI run:

| block | supply current |
|---|---|
| converter, with the DAC's output current through its loads | 4.63 mA |
| TIA device and RD | 4.07 mA |
| detector, 2 Ic0 | 0.94 mA |
| bias, with the replica feed | 0.69 mA |
| comparator | 0.13 mA |
| trim DAC, its own feed and drivers | 0.06 mA |
| low-pass with its switch driver | 0.00 mA |
| whole IP | 10.52 mA, 12.62 mW at 1.2 V |

While it receives data the IP draws 12.31 mW at tt (`function`).

## Model

`model/` holds one Verilog-A module a block, compiled with OpenVAF by `make model` into `build/model/`. The model
is continuous-time only.

- The detector takes the carrier amplitude at the bases as a voltage and solves
  i = 2 Ic0 I0(eta A/Vt) exp(-(i - 2 Ic0) R/Vt). The rise of the mean current across R, an effective series
  resistance of the pair, lowers the junctions' bias and flattens the steps, as the transistors show.
- The TIA gives its output less its tap, with its closed-loop pole, the compression of its DC curve, and the
  resistances of both ports. A current that leaves the output and returns at the tap, as the low-pass's does,
  sees about the upper part of RF.
- The low-pass is its R and C, with the capacitor on the TIA's tap, and `acquire` puts the switch's measured
  resistance across R.
- The converter gives gain (vsat tanh(v/vsat) + even v^2) from the TIA output against the reference, with a
  share that follows a step with one time constant, and its output pole.
- The trim DAC adds (k - 32 + done/2) LSB.

The `model` bench (`benches/model.py`) fits every parameter at the corner it runs, from small decks of each
block on the same netlist (`benches/model_*.sp`). The detector deck drives the TIA and its next stages, as in the
whole circuit, and the model's law is fitted to the collector current at all four levels. The converter deck
steps the input to eight values and holds each for 0.75 ns, as a staircase level is held. The bench runs a
level staircase on the transistors (`benches/model_transistors.sp`, levels of 0.75 ns) and the same staircase on
the model, with the base levels that the transistor run measured, compares the smallest steps, and splits each
step's error into the detector's, the TIA's and the converter's shares. It then runs 4,016 symbols of PRBS7 on
the model from the settled reference, decodes them in Python with thresholds set once from the settled levels,
and fails on any symbol error. The pattern meets the data requirement at every measured corner, so the gate
holds at each of them. Only a filter faster than any of them can break the requirement for PRBS7, and the bench
then prints the errors without failing. A plain PRBS15 of the same length at the fastest filter corner is printed
beside it and gates nothing. The bench writes `staircase_model.txt` and `staircase_transistor.txt` (time and
differential output) in its run folder. With `acquire` high it steps the model's detector current by 50 uA and
takes the model's fast time constant as the `acquire` bench does on the transistors.

The figures below come from the `model` runs of the clean-clone CI run of revision 2cc6d7b, at the five corners,
with the detector and the TIA extracted and the other blocks on their schematics.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| low-pass corner (R, C) | 9.69 MHz (2.04 kohm, 8.04 pF) | 8.14 (2.21, 8.84) | 6.39 (2.82, 8.84) | 12.72 (1.73, 7.25) | 16.23 (1.35, 7.25) |
| switch resistance with `acquire` high | 82.7 ohm | 116.7 | 105.8 | 58.8 | 64.2 |
| detector Ic0, eta, R | 468 uA, 0.934, 8.5 ohm | 412, 0.910, 12.3 | 415, 0.913, 10.5 | 534, 0.955, 6.1 | 547, 0.943, 6.6 |
| TIA Z_T (output less tap), pole | 123.1 ohm, 6.92 GHz | 134.8, 5.57 | 135.5, 5.49 | 111.4, 8.38 | 110.1, 8.10 |
| TIA output resistance, loop from output to tap | 20.4 ohm, 130.7 ohm | 27.5, 143.0 | 26.9, 142.0 | 15.8, 119.0 | 17.0, 119.5 |
| converter gain, pole, vsat | 3.03, 8.15 GHz, 283 mV | 3.12, 7.56, 269 | 3.09, 7.20, 238 | 2.87, 8.85, 265 | 3.10, 9.15, 320 |
| DAC LSB, what done adds | 1.507 mV, 0.513 LSB | 1.471, 0.519 | 1.490, 0.513 | 1.522, 0.510 | 1.554, 0.513 |
| smallest staircase step, transistors | 42.49 mV | 27.47 | 51.15 | 61.39 | 34.64 |
| smallest staircase step, model | 42.65 mV | 27.73 | 51.18 | 60.91 | 34.71 |
| model error (at most 10%, plan 3%) | 0.37% | 0.92% | 0.06% | 0.78% | 0.22% |
| fast time constant, model (transistors, `acquire`) | 1.70 ns (1.70) | 2.25 (2.26) | 2.16 (2.17) | 1.28 (1.26) | 1.32 (1.30) |
| PRBS7, symbol errors in 4,007 decoded | 0 | 0 | 0 | 0 | 0 |
| PRBS7, reference wander | 0.101 step | 0.086 | 0.069 | 0.131 | 0.164 |
| plain PRBS15 at 16.24 MHz, errors and wander | 25, 0.61 step | 25, 0.61 | 25, 0.61 | 24, 0.61 | 21, 0.62 |

Since the low-pass returned its capacitor to the tap, the model with one eta had read 2 to 6% low at every corner
(6.02% at ff_cold in the CI run of revision e86eb10, extracted detector and TIA). The block split showed the cause in the detector: its steps
are flatter than I0 with one eta makes them, and the model's bottom step, the smallest, lay 4 to 6% under the
transistors'. The law with a series resistance, the detector deck loaded by the TIA, the converter fitted at the
staircase's rate and the TIA's port resistances bring every corner within the plan's 3% (design notes). The bench
takes 1.6 to 1.7 CPU minutes a corner.

## Layout

The detector and the TIA are drawn by short Magic scripts in `layout/`, from the kit's npn13G2 cell and its
device generators. Each has a configuration of kind `analog` (`signoff/detector.toml`, `signoff/tia.toml`) with
DRC in the kit's deck, LVS and capacitance extraction, and one row on the block alone.

- `detector` (99.1 x 18.8 um): two mirrored rows of 12 units between dummies, `R R A B B A A B B A R R` below
  and `R R B A A B B A A B R R` above, where A is inp, B is inn and R the replica. Each row is a palindrome and
  the upper row swaps A and B, so the three centroids coincide. The bases run in one channel between the rows,
  with the replica's line between inp and inn as a shield. The 16 collectors meet on a 0.5 um Metal5 line that
  spans only the detector units and leaves at the right edge.
- `tia` (19.7 x 46.3 um): the NMOS in 10 fingers of 10 um with its guard ring, RD and the two parts of RF in
  rppd, and above them the PMOS supply switch in 20 fingers of 25 um in its n-well ring, with `pd` on its upper
  gate bar. Its `in`, `fb` and `tap` pads lie on the left edge, and `in` and `fb` abut the detector's collector
  bar, so the collector net is a short abutting wire. The switch's drains meet RD's upper head on one metal3
  strap, and its sources and ring meet vdd on another.

The figures below come from the clean-clone CI run of revision 2cc6d7b, on the extracted cells, and did not
change from the earlier revision's. Most of the
TIA's wiring capacitance lies on the switch's drain and source straps, which carry no signal.

| drawn cell | DRC | LVS | wiring capacitance | row on the block alone |
|---|---|---|---|---|
| `detector` | no error | matched | 57.0 fF | smallest step of the collector current, 8.76 uA at ss_hot against at least 8 uA |
| `tia` | no error | matched | 252.2 fF | transimpedance bandwidth into 150 fF, 7.88 GHz at the worst of tt, ss_hot and ff_cold against at least 7 GHz |

![detector](layout/detector.png)

![tia](layout/tia.png)

`make pictures` renders both pictures from the built GDS with KLayout (`layout/picture.py`).

## Logic

The search is judged by two command benches without corners, `logic` and `flow`. Neither SPICE corner bears on
them. The logic bench spans the DAC's LSB over the corners itself, and the flow times the kit's own slow and
fast Liberty corners.

`offset_search` takes `pd` through a two-flop synchroniser whose first flop `pd` sets at once, so that no pulse
shorter than a clock cycle is missed. The search sees the synchronised `pd` one cycle before its clock stops and
parks with `strobe` low, and it gates its own clock with the kit's `sg13g2_lgcp_1`. A flop that `pd` sets blocks
the strobe until the search wakes, since a pulse between two clock edges reaches the search one edge late. The
benches simulate the kit's own Verilog of the clock gate, `sg13g2_stdcell.v` with its primitives in
`sg13g2_udp.v`. Icarus prints a 'sorry' for each edge path with ifnone in the cell library and drops those
paths, and Verilator builds the pair for the co-simulation with its warning on specify blocks turned off.

`logic` compiles `rtl/offset_search.sv` with `benches/logic_bench.sv` in Icarus. The bench closes the loop
around a behavioural model.

- The DAC adds (code - 32 + done/2) x LSB to the untrimmed offset.
- The output follows each code change with one pole, which leaves 0.1 LSB of a 16 LSB step after 15 ns.
- The comparator samples the output at the strobe's rising edge and decides 2 ns later against its input
  offset.

It sweeps the untrimmed offset from -50 to +50 mV in 0.1 mV steps with a wait of 16 cycles, as in `trim`,
at LSBs of 1.46, 1.50 and 1.56 mV and comparator offsets of -1, 0 and +1 mV. It then sweeps once more with the
full 256-cycle wait at 1.5 mV. Each residual, once `done` has added its half LSB, must lie within half an LSB
plus the comparator offset and the settling residue at the strobe (0.018 LSB). An offset beyond the DAC's
range must end on code 0 or 63. Away from a decision threshold the code must be the ideal search's. Each
search must give six strobes, none sooner than 15 ns after a code change or before the wait is over, and must
hold its code after `done`. The reset test asserts and releases `rst_n` at seeded random points of the wait
and the search, some on a clock edge (400 times with the short wait, 40 with the full one). It fails on any X
or Z on `code`, `strobe` or `done`, checks that the code is 32 under reset, and judges the search after each
release as above. The power-down test raises `pd` at seeded points of the wait, the search and after `done`
(400 times with the short wait, 80 with the full one): pulses of 2 to 200 cycles, glitches shorter than a cycle,
pulses of one cycle, and edges on a strobe. Until 1 us after `pd` falls (or the short wait) the loop model
answers every strobe with a random decision. The bench fails on a strobe in power-down or within that time of
`pd` falling, an unfinished search that does not end on the ideal code, and a finished one whose code moves. The
bench prints `failures`.

`flow` runs the stock OpenROAD flow scripts of `$FLOW_HOME` on the search with `flow/config.mk`, in the run
folder, on one core.

- The clock is 100 MHz, with derates of 0.95 early and 1.05 late on cells and nets (`flow/offset_search.sdc`).
- Timing is repaired and reported at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together, with
  0.1 ns of setup and hold margin.
- Port delays count from the mean clock arrival at the registers, so the SDC is read again once the clock tree
  is built (`flow/post_cts.tcl`), and timing repair runs there.
- The clock tree clusters at most 8 sinks, tracks follow the cells' grid (`flow/tracks.tcl`), and fill has no
  decap cells.

- The clock tree is built from `sg13g2_buf_1`, since the free clock keeps toggling it in power-down.

The bench prints the worst setup and hold slack over both corners from the flow's final report, and the
router's violations, and fails on a failed step, a missing report or an SDC without its derates. It then reads
the routed search into OpenROAD at the fast corner with `pd` and `rst_n` high, the gated clock stopped and the
free clock running (`flow/powerdown_power.tcl`), and prints the power-down current from OpenSTA's power report.
A case analysis on the gate's output crashed OpenSTA's power report, so the script disables the gate's clock arc
instead.

These results come from the clean-clone CI run of revision 2cc6d7b.

| row | limit | result | bench |
|---|---|---|---|
| `logic_bench` | no failure | 0 failures in 10,887 searches, 440 resets and 480 power-downs, no unknown output. Residuals within 0.500 LSB of the comparator's threshold, strobes 20 ns after a code change | `logic` |
| `logic_slack` | at least 0 ns | 0.100 ns, hold at the fast corner. Setup 4.57 ns at the slow corner | `flow` |
| `logic_route` | no violation | 0 | `flow` |
| power-down current of the search, printed | none set | 34.7 uA at the fast corner with the clock running | `flow` |

In the final report of the CI run's flow the routed search has 181 cells, 31 of them registers and one the
clock gate, in a core of 8,404 um².

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V, one supply |
| `inp`, `inn` | input | detector bases, from the balun secondary |
| `vbias` | output | base bias for the balun centre tap |
| `outp`, `outn` | output | differential PAM-4 levels, specified into 50 fF per side |
| `code5` to `code0` | input | trim code from `offset_search` |
| `done` | input | from `offset_search`, adds the DAC's half LSB once the search ends |
| `strobe` | input | comparator clock from `offset_search` |
| `decision` | output | 1 when `outp` is above `outn` |
| `pd` | input | power-down, high turns every analog block off; it also goes to `offset_search` |
| `acquire` | input | high for at most the first 10 ns of a burst's preamble, shorts the low-pass resistor |

The switch drivers of the trim DAC sit on a rail filtered from vdd, so the code and `done` inputs may come from
kit buffers on vdd. `pd` drives the TIA's 500 um switch gate directly, about 1 pF.

`offset_search` (in `rtl/`) has `clk` (100 MHz), `rst_n`, `pd`, `decision`, `code[5:0]`, `strobe` and `done`. While
`rst_n` is low the code is held at 32. `rst_n` is held low across at least one rising edge of `clk`. A reset that
sees no rising clock edge can leave every strobe blocked, and the search then ends on code 0 or 63. After `rst_n`
rises it waits `WAIT_CYCLES` cycles (256 by default), then sets each bit from the MSB, waits 2 cycles, strobes the
comparator and keeps the bit when `decision` is 0.
`done` rises after the sixth bit. Code k adds (k - 32 + done/2) LSB to the output, with an LSB of 1.47 to
1.55 mV over the corners (`model` runs of the CI run). The search runs while the link sends no carrier. While
`pd` is high the search is parked and its clock gated; when `pd` falls an unfinished search starts again with
the full wait, which outlasts the analog wake-up, and a finished one keeps its code.

### Data requirements

The reference is the mean of the TIA output, taken by the low-pass, so the data must keep that mean where it
is. The `model` bench measured the low-pass corner at 6.39 MHz (ss_cold) to 16.23 MHz (ff_hot) in the CI
run, from the block simulation at each corner on the extracted core. The requirement keeps the 16.24 MHz that
the fourth revision's CI run measured at ff_hot. We require of the user's data, as the design review states it
in DR21:

- Balance. The level mean, filtered by a one-pole low-pass at the fastest corner (16.24 MHz, a time constant
  of 9.8 ns or 49 symbols), stays within 0.2 step of the centre of the four levels.
- Run length. No symbol repeats more than 8 times.
- Preamble. A burst starts with a preamble of alternating inner levels (1 and 2) for at least 12 ns, with
  `acquire` high for at most its first 10 ns. Data is valid 2 ns after `acquire` falls. Without `acquire`,
  data is valid 5 low-pass time constants after the carrier starts, 82 ns at tt and 124 ns at the slowest
  corner.

`pam4.requirement` checks a pattern against the first two (`python3 -m pam4.requirement FILE`). Gray-mapped
PRBS7 meets them, with the filtered mean within 0.17 step and runs of at most 4 symbols. Plain PRBS15 does
not (0.61 step from seed 1) and needs a DC-balancing line code. On the model with fixed thresholds, 4,007
symbols of PRBS7 decode with no error at every corner, and plain PRBS15 at 16.24 MHz gives 21 to 25 errors.

## Running

The main job, the eye at the typical corner, printing the base levels, the staircase and the eye:

    make eye

The tests of the measurement package:

    make test

The runs behind the datasheet's plots (`eye`, `ac` and `psrr` at tt and ss_hot, `acquire` at tt and ss_cold,
`trim` over 40 seeds at ss_cold and `model` at every corner, all on the extracted core, about 70 CPU minutes),
then the plots:

    make datasheet

`make plots` draws the plots again from those runs alone.

All of these install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which builds the netlists,
the layouts, the stimulus, the search models and the Verilog-A model, runs the tests, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Sign-off

`signoff` is the project's sign-off tool and the project needs it on the path. It is not part of this
repository. Only a verdict of SIGNOFF PASS is signed off. A row of `signoff/pending` under a configuration's name
would leave that configuration at best SIGNOFF OPEN. The list now holds only the plan's budgets, records and
findings, under keys of the project's own, which the sign-off prints and does not judge.

Four faults are planted as patches that the sign-off applies to a copy. In the CI run each was caught:

| fault | caught by | figure |
|---|---|---|
| the comparator's preamplifier gates wired ahead of its isolation resistors (`tests/faults/comparator_gates_before_isolation.patch`) | `bandwidth` | 2.80 GHz at ss_hot |
| a detector unit whose base lands on the wrong net (`tests/faults/detector_base_swap.patch`) | LVS of `detector` | emitters 8 in the schematic and 7 in the layout |
| a search that raises `done` one step early and leaves bit 0 set without a decision (`tests/faults/search_done_one_step_early.patch`) | `logic_bench` | 19,706 failures |
| the low-pass capacitor drawn a tenth of its area, 23.02 um in place of 72.8 um a side (`tests/faults/lowpass_cap_tenth.patch`) | `filter_corner_high` | 60.0 to 150.2 MHz over the five corners |

## Tools

ngspice 45 with XSPICE `d_cosim`, Verilator (through ngspice's `vlnggen` script), xschem, Magic, Netgen and
KLayout with the kit's decks, Icarus Verilog 13, Yosys 0.69 with its slang front end, OpenROAD 26Q2 and the
OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with the packages of `requirements.txt`, and the
IHP SG13G2 kit under `$PDK_ROOT`. `make all` checks that the logic tools and the flow are there.

## Records

Runs too long for CI are make targets (`make records`, or one by name), each writing its own folder under
`build/records/`. The table gives what they printed, failures too. Only the rows marked "this revision" ran on
the circuit of this revision, revision 2cc6d7b. The others ran on earlier circuits (the voltage-ladder DAC, no
tap and no power-down for most of them, or the fourth revision before the acquisition switch, as the row says)
and have not been run again, so they describe those circuits. Every record is to be rerun once on the final
circuit with every leaf extracted (`signoff/pending`). Every run had the detector and TIA extracted and the
other blocks on the schematic, unless the row says otherwise.

| target | what it runs | result |
|---|---|---|
| `operating-point` | operating point of the whole circuit at every corner, draws 4 and 5 of 40 seeds (fourth revision, before the acquisition switch) | 400 of 400 runs finished with an operating point. Every run needed gmin stepping after its first Newton pass, and 46 (draw 4) and 52 (draw 5) first warned of a singular matrix at HBT internal nodes of the detector or at the DAC's rhigh span resistor. With the voltage-ladder DAC, draw 4 also finished 200 of 200, with 29 warnings at DAC ladder and compensation nodes (schematic) |
| `dac-settling` | whole circuit from the settled point, every code and code 32 with `done` high in one sweep, then steps of 16, 1 and 4 LSB through kit buffers | this revision, twice at every corner, no error in either pass and the same figures in both: LSB 1.469 to 1.552 mV, range -47.0 to +45.5 mV at the narrowest (ss_hot), DNL -0.069 to +0.104 LSB, monotonic, `done` adds 0.510 to 0.519 LSB, every step within 0.015 LSB at 15 ns (worst the 1 LSB step at ss_cold). Earlier revisions: one ff_hot run stopped on an invalid plot reference in the deck's `done` figure, since mended (design notes) |
| `crossed`, `psrr` | `psrr` at the six crossed corners, `sf` and `fs` (this revision, run after the CI run with the same line) | -18.47 to -25.75 dB; `ss_cold_high`, `ss_passives_fast` and `ff_passives_slow` miss -20 dB (table under Supply rejection) |
| `crossed`, `startup` at `ss_passives_fast` only | slow transistors with fast passives, 1.08 V, 85 C (fourth revision, schematic) | 10 ns ramp settled 324 ns after the supply crossed 1.0 V, 100 us ramp settled 559 ns before it. The earlier revision settled 1781 ns after it |
| `comparator-offset` | comparator with the bias cell over 40 seeds at ss_cold (fourth revision, the bias with its power-down devices) | offset sigma 0.885 mV (budget 1 mV), from -2.05 to +1.95 mV |
| `mismatch` | staircase over 20 mismatch seeds at ss_hot | Ic0 383 to 440 uA, sigma 4.1% of the mean (budget 5%). Smallest staircase step 24.49 to 26.64 mV, mean 25.33, sigma 0.55, mean minus three sigma 23.7 mV (budget 20 mV) |
| `trim-second-draw` | `trim` at ss_cold on a second draw of 40 seeds | 40 of 40 runs finished, 40 within 4 mV, from -2.83 to +1.91 mV, sigma 1.21 mV. Offset before the search sigma 8.11 mV |
| `startup-second-draw` | 10 ns power-up of `startup` at ss_cold, 40 seeds of a second draw | 40 of 40 runs finished, settled 339.8 to 349.2 ns after the supply crossed 1.0 V, Ic0 sigma 3.8% |
| `settling` | 150 ns of PRBS at ss_hot from the no-carrier point against the eye's settled start | smallest step 24.298 against 24.295 mV and no symbol error in the last 64 symbols, but the largest step error is 1.42%, against 1%. The base-bias filter (35 ns) is 4.3 time constants from its start at 150 ns. Missed, and on the pending list |
| `crossed`, other benches | `ac`, `stability`, `startup` and `trim` (2 seeds) at six crossed corners (voltage-ladder DAC) | every row met but the slow ramp at `ss_passives_fast` (1781 ns), since mended as above. Bandwidth 4.50 to 5.35 GHz, phase margin 98.9 to 127.8 degrees, 10 ns start-up 220.6 to 348.0 ns, residuals -1.58 to +0.15 mV |
| `crossed-eye` | `eye` at ff, 85 C, 1.08 V and at ss, -20 C, 1.32 V | steps 30.16 and 58.36 mV, ratio 0.974 and 0.968, SNR 32.51 and 36.49 dB |

The crossed corners are slow and cold at 1.32 V (`ss_cold_high`), fast and hot at 1.08 V (`ff_hot_low`),
typical transistors with slow and with fast passives (`tt_passives_slow`, `tt_passives_fast`), and slow
transistors with fast passives and the reverse at the opposite supply and temperature (`ss_passives_fast`,
`ff_passives_slow`), in `benches/design.toml`.

## CPU time

The carrier and the search clock set the CI time. The times below are the durations of the runs in the
clean-clone `.ci/run` of revision 2cc6d7b, from the file times of each run's folder, each run on one thread with
up to eight runs sharing the eight cores.

| bench | time a run | runs in a sign-off | sum |
|---|---|---|---|
| `function` | 6.6 to 7.2 min (3 us of power-up and search, then 24.8 ns of carrier) | 5 | 34.4 min |
| `acquire` | 4.0 to 4.1 min (a no-carrier deck, then three bursts of 13.4 ns) | 5 | 20.2 min |
| `trim` | 0.33 to 0.54 min (from the settled point, 16-cycle wait) | 40 | 18.6 min |
| `eye` | 3.5 to 3.8 min (a short and a full staircase, 14.4 ns of eye, `.noise`) | 5 | 18.4 min |
| `model` | 1.4 to 1.7 min (block decks, a 3 ns transistor staircase, 8,032 symbols on the model) | 5, and 5 with its planted fault | 16.4 min |
| `startup` | 0.29 to 0.41 min | 10 | 3.6 min |
| `psrr` | 0.60 to 0.66 min (the detector deck, then two AC runs) | 5 | 3.2 min |
| `powerdown` | 0.37 to 0.51 min (14 us from power-up, gear) | 5 | 2.2 min |
| `flow` | 1.6 min | 1 | 1.6 min |
| `ac`, `stability`, `logic` | under 0.2 min | 7, and 2 with planted faults | 0.5 min |
| `detector`, `tia` configurations | DRC, LVS, extraction, one row and the planted fault | 2 | under 1 min |

The whole `.ci/run` took 21 min 06 s and 121 CPU minutes, within the plan's 30 minutes and 190 CPU minutes (the
fourth revision's took 37 min 40 s and 238 CPU minutes). The rows took 15.2 minutes and the three planted faults
4.8 minutes after them. The clean-clone `.ci/run` of revision c0a27ef, which changed documents only, took 34 min 06 s
and 198 CPU minutes on the machine at hand, over the plan's budget. There `make eye` alone took 6.3 minutes at tt
against 3.5 to 3.8 minutes a run above, so we take the machine to be slower. The miss stands in `signoff/pending`.

Three changes made the difference:

- The burst's preamble under `acquire` cut the `function` run's carrier window from 66 to 24.8 ns.
- The eye decks step the carrier at up to 0.5 ps in place of 0.4 ps, which moves the smallest step by 0.15%.
- The `startup` deck takes 5,000 steps a run in place of 20,000, which moves its settling time by 2 ns at most.

ngspice's counts of a `function` run at tt with the detector and TIA extracted, before (revision 222629d, the
fourth revision) and after (revision 2cc6d7b), split at 2.999 us by a copy of the deck that stops there, prints `rusage` and resumes. The two runs ran
side by side on this machine, and a second copy of the new run followed the first so that the old one had a
neighbour throughout.

| phase | before: accepted, rejected, iterations, analysis time | after |
|---|---|---|
| power-up and search, to 2.999 us | 12,370, 1,431, 49,332, 104.0 s | 12,371, 1,431, 49,339, 104.8 s |
| carrier, 66 ns before and 24.8 ns after | 109,698, 41,094, 457,066, 768.7 s | 41,770, 15,620, 174,834, 311.8 s |
| whole run | 122,068, 42,525, 506,398, 872.8 s | 54,141, 17,051, 224,173, 416.6 s |
| CPU time of the bench command | 874.9 s | 419.8 s, 0.48 of before (407.0 s for the second copy) |

The carrier takes 13 points a cycle in both. The rejected points are the step control's own on the carrier, and
a maximum step that removes them costs as many accepted points (design notes), so the carrier window is the
lever. In CI the new run took 6.6 to 7.2 minutes against 24.4 to 26.0 minutes for the old one, which also shared
its cores with more long runs.

We set no threshold below which extracted capacitors are dropped. The extracted detector and TIA hold 47
capacitors, 14 of them under 0.1 fF and 0.4 fF of 309 fF in all. They join nodes that devices already join, so
dropping them would remove no unknown and save no measurable time. The threshold stands in `signoff/pending`
until every leaf is drawn.
