# Vilrect

Vilrect is the non-coherent PAM-4 receive baseband of a 127 GHz contactless chip-to-chip link, built at
transistor level in IHP SG13G2. It takes a 127 GHz carrier, amplitude-modulated at 5 GBd, and returns four
evenly spaced differential levels. A pair of npn13G2 devices squares the carrier, so no carrier recovery is
needed. A shunt-feedback TIA turns the detector current into a voltage, an RC low-pass takes its mean as the
reference of a differential pair, and a 6-bit R-2R DAC, set at start-up by a successive-approximation search in
SystemVerilog, cancels the output offset. The detector and the TIA are drawn, and every row is simulated with
their extracted layout.

```
              balun (bench)          detector                TIA           converter
  carrier ──▶ inp/inn ──▶ 8 + 8 npn13G2, bases in antiphase ──▶ col ──▶ shunt-feedback ──▶ tout ──┬──▶ diff pair ──▶ outp/outn
                  ▲                                                                              │       ▲
                  │ vbias       bias: constant-gm core, 8-unit replica, 1 kohm / 48 pF filter     └─▶ low-pass ─▶ ref
                  └───────────────────────────────────────────────────────────────                        │
                                                   trim DAC ◀── code[5:0], done ◀── offset search ◀── decision ◀── comparator
```

The published receiver squares the carrier with NMOS devices biased near threshold in 65 nm CMOS (Kim et al.,
"A Millimeter-Wave CMOS Transceiver With Digitally Pre-Distorted PAM-4 Modulation for Contactless
Communications", IEEE JSSC, Section V). At 127 GHz an HBT keeps most of the base swing on its junction and its
exponential law gives a well-defined square term, so we use the npn13G2 pair. The datasheet
([doc/datasheet.md](doc/datasheet.md)) records the comparison with the figures of both, and gives the pins,
operating conditions, results in each view and plots.

The replica that sets Ic0 is fed partly from the constant-gm core and partly from its own Vbe across an rppd
resistor, so Ic0 stays flat over temperature (415 and 412 uA at the slow corners, 468 uA at tt, 534 and
547 uA at the fast corners, at the no-carrier point of the `eye` runs in the CI run below, extracted core). The DAC adds its half LSB only once `done` rises, which centres the residual of
the search within half an LSB.

## Results

The extracted column comes from the `signoff run` that `.ci/run` made on a clean clone of revision bceae7d, with the
detector and the TIA drawn and extracted (capacitance only) and the other blocks on their schematics. The
schematic column comes from `signoff sim --schematic` runs, with every block on its schematic: the `eye` and
`model` rows from runs of revision bceae7d, the others from runs of revision 76036f3 (folders `schematic-ac`,
`schematic-startup`, `schematic-trim` and `schematic-function` under `build/records`), whose
circuits and decks for those rows are the same. The targets `schematic`, `schematic-trim` and
`schematic-function` repeat them. All five
corners of the specification ran (tt at 1.2 V and 27 C, ss_hot and ss_cold at 1.08 V, ff_cold and ff_hot at
1.32 V, hot 85 C and cold -20 C), except where a row or a cell names fewer. The limit is the specification's, and the plan's budget follows in parentheses.

| row | limit (budget) | schematic, worst corner | extracted core, worst corner | bench |
|---|---|---|---|---|
| smallest eye step | at least 20 mV (26 schematic, 24 extracted) | 24.45 mV at ss_hot, 43.21 at tt | 24.32 mV at ss_hot, 42.96 at tt | `eye` |
| step ratio | at least 0.7 (0.78) | 0.866 at ss_cold, 0.979 at tt | 0.861 at ss_cold, 0.977 at tt | `eye` |
| SNR, 10 MHz to 10 GHz, from .noise | at least 27 dB (29) | 30.19 dB at ss_hot, 34.74 at tt | 30.34 dB at ss_hot, 34.85 at tt | `eye` |
| bandwidth, collector node to output | at least 3.5 GHz (4.2 schematic, 3.9 extracted), stretch 5 | 4.50 GHz | 4.14 GHz | `ac` at ss_hot |
| TIA phase margin | at least 45 degrees (55) | 102.1 at ff_cold | 101.6 at ff_cold | `stability` |
| bias start-up after 1.0 V, 10 ns ramp | at most 1000 ns (400) | 343 ns at ss_cold | 343 ns at ss_cold | `startup` |
| bias start-up, 100 us ramp | at most 1000 ns | settled before 1.0 V at every corner | settled before 1.0 V at every corner | `startup` |
| offset after the search | 38 of 40 seeds within 4 mV | 40 of 40, from -2.18 to +2.16 mV, sigma 0.96 mV | 40 of 40, from -2.30 to +2.61 mV, sigma 1.05 mV | `trim` at ss_cold, 40 seeds |
| offset before the search | reported (sigma 10 mV) | sigma 8.22 mV, from -18.1 to +15.1 mV | sigma 9.48 mV, from -15.3 to +20.2 mV | same run |
| supply power while receiving data | at most 13 mW (11.4) | 12.60 mW | 12.61 mW | `function` at tt |
| symbol errors in the decoded window, whole circuit | none, at tt and at every corner | 0 at tt (run at tt only) | 0 at every corner | `function` |
| low-pass corner, from its block simulation | 5 to 20 MHz | 6.40 MHz at ss_cold, 16.24 at ff_hot | 6.40 MHz at ss_cold, 16.24 at ff_hot | `model` |
| model against transistors, smallest staircase step | at most 10% (3%) | 4.08% at ss_cold, 1.02 at tt | 4.09% at ss_cold, 0.69 at tt | `model` |
| long PRBS on the model, 4,007 symbols decoded | no symbol error, at every corner | 0 at every corner | 0 at every corner | `model` |
| logic bench and reset test | no failure | no corners | 0 failures in 10,450 searches and 440 resets | `logic` |
| slack of the routed search, slow and fast with a 5% derate | at least 0 ns | no corners | 0.116 ns, hold at the fast corner | `flow` |
| router violations of the search | none | no corners | 0 | `flow` |

In the extracted `function` runs the search ended 2.895 us after the supply started, on code 31 (32 at ss_hot),
with -0.80 to +0.74 mV left at the output once `done` had added its half LSB. The eye in the decoded window had
a smallest step of 39.84 mV at tt and 22.80 mV at ss_hot. At ff_hot the whole circuit drew 19.86 mW. Each base
level of the `eye` staircase lay within 0.06% of its target at every corner, and Ic0 was 412 to 547 uA.

In that CI run `signoff run` said SIGNOFF PASS for `vilrect`, `detector` and `tia`, and caught every planted
fault. The extracted core meets every binding row and the plan's extracted budgets for the step (24 mV) and the
bandwidth (3.9 GHz). Six budgets are missed, and they stand in `signoff/pending` with their figures:

- The smallest step at ss_hot misses the plan's 26 mV on the schematic. Five attempts at the gain and bandwidth
  trade are in the design notes. At 1.08 V the collector floor, the RF drop of 2 Ic0 and the converter's tail
  floor fix the TIA's operating point, so transimpedance and bandwidth trade at a nearly fixed product.
- The power at tt is 12.61 mW against the plan's 11.4 mW. The converter draws 4.3 mA against 3.0 mA, and the
  DAC 0.64 mA against 0.6 mA.
- The converter's output pole with its whole load is 7.37 GHz at ss_cold and 7.82 GHz at ss_hot against the
  plan's 8 GHz (the `model` bench's converter deck).
- The model's smallest staircase step lies 4.09% from the transistors' at ss_cold, against the plan's 3%. Three
  attempts at the fit are in the design notes.
- The bandwidth misses the stretch row's 5 GHz.
- The clean-clone CI run took 41 minutes 19 s against the plan's 40 minutes (see CPU time below).

## Model

`model/` holds one Verilog-A module a block, compiled with OpenVAF by `make model` into `build/model/`. The
detector takes the carrier amplitude at the bases as a voltage and gives 2 Ic0 I0(eta A/Vt), the TIA gives its
transimpedance with its closed-loop pole and the compression of its DC curve, the low-pass is its R and C, the
converter is its gain with its output pole and a tanh fitted to its DC curve, and the trim DAC adds
(k - 32 + done/2) LSB. The model is continuous-time only.

The `model` bench (`benches/model.py`) fits every parameter at the corner it runs, from small decks of each
block on the same netlist (`benches/model_*.sp`). It runs a level staircase on the transistors
(`benches/model_transistors.sp`, levels of 0.75 ns) and the same staircase on the model, with the base levels
that the transistor run measured, and compares the smallest steps. It then runs 4,016 symbols of PRBS7 on the model from the settled reference, decodes them in Python
with thresholds set once from the settled levels, and fails on any symbol error. The pattern meets the data
requirement at every measured corner, so the gate holds at each of them. Only a filter faster than any of them
can break the requirement for PRBS7, and the bench then prints the errors without failing. A plain PRBS15 of the same
length at the fastest filter corner is printed beside it and gates nothing. The bench writes
`staircase_model.txt` and `staircase_transistor.txt` (time and differential output) in its run folder.

The figures below come from the `model` run of `make datasheet` on revision bceae7d, at the five corners, with
the detector and the TIA extracted and the other blocks on their schematics. The clean-clone CI run of the same
revision printed the same figures.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| low-pass corner (R, C) | 9.71 MHz (2.04 kohm, 8.03 pF) | 8.14 (2.21, 8.83) | 6.40 (2.82, 8.83) | 12.76 (1.73, 7.23) | 16.24 (1.36, 7.23) |
| detector Ic0, eta | 468 uA, 0.787 | 412, 0.769 | 415, 0.729 | 534, 0.795 | 547, 0.830 |
| TIA Z_T, pole, compression current | 131.3 ohm, 6.57 GHz, 4.55 mA | 126.2, 5.28, 2.56 | 127.5, 5.45, 1.87 | 129.0, 7.91, 7.53 | 124.7, 7.46, 8.90 |
| converter gain, pole, vsat | 3.03, 8.35 GHz, 285 mV | 3.12, 7.82, 283 | 3.09, 7.37, 238 | 2.88, 8.97, 266 | 3.11, 9.50, 330 |
| DAC LSB, what done adds | 1.502 mV, 0.500 LSB | 1.491, 0.503 | 1.506, 0.501 | 1.545, 0.499 | 1.537, 0.504 |
| smallest staircase step, transistors | 42.46 mV | 24.35 | 40.01 | 65.36 | 38.71 |
| smallest staircase step, model | 42.75 mV | 24.70 | 41.65 | 65.74 | 38.07 |
| model error (at most 10%, plan 3%) | 0.69% | 1.44% | 4.09% | 0.59% | 1.67% |
| PRBS7, symbol errors in 4,007 decoded | 0 | 0 | 0 | 0 | 0 |
| PRBS7, reference wander | 0.101 step | 0.086 | 0.069 | 0.129 | 0.162 |
| plain PRBS15 at 16.24 MHz, errors and wander | 29, 0.59 step | 28, 0.60 | 30, 0.60 | 30, 0.59 | 28, 0.59 |
| CPU minutes | 2.01 | 1.98 | 2.08 | 1.91 | 1.97 |

The model's smallest step misses the plan's 3% at ss_cold and meets the specification's 10% at every corner.
The detector's steps in its block deck are flat within 2%, where I0 with one eta rises from the bottom step to
the top, so the fitted steps run from 6.4% low to 5.5% high. The design notes give the three attempts at a
better fit. The bench takes about 2 CPU minutes a corner, half of it in the transistor staircase.

## Layout

The detector and the TIA are drawn by short Magic scripts in `layout/`, from the kit's npn13G2 cell and its
device generators. Each has a configuration of kind `analog` (`signoff/detector.toml`, `signoff/tia.toml`) with
DRC in the kit's deck, LVS and capacitance extraction, and one row on the block alone.

- `detector` (99.1 x 18.8 um): two mirrored rows of 12 units between dummies, `R R A B B A A B B A R R` below
  and `R R B A A B B A A B R R` above, where A is inp, B is inn and R the replica. Each row is a palindrome and
  the upper row swaps A and B, so the three centroids coincide. The bases run in one channel between the rows,
  with the replica's line between inp and inn as a shield. The 16 collectors meet on a 0.5 um Metal5 line that
  spans only the detector units and leaves at the right edge.
- `tia` (19.7 x 17.4 um): the NMOS in 10 fingers of 10 um with its guard ring, RD and RF in rppd. Its `in` and
  `fb` pads abut the detector's collector bar, so the collector net is a short abutting wire.

The figures below come from the same clean-clone CI run of bceae7d, on the extracted cells.

| drawn cell | DRC | LVS | wiring capacitance | row on the block alone |
|---|---|---|---|---|
| `detector` | no error | matched | 57.0 fF | smallest step of the collector current, 8.76 uA at ss_hot against at least 8 uA |
| `tia` | no error | matched | 54.1 fF | transimpedance bandwidth into 150 fF, 7.86 GHz at ss_hot against at least 7 GHz |

![detector](layout/detector.png)

![tia](layout/tia.png)

`make pictures` renders both pictures from the built GDS with KLayout (`layout/picture.py`).

## Logic

The search is judged by two command benches without corners, `logic` and `flow`. Neither SPICE corner bears on
them. The logic bench spans the DAC's LSB over the corners itself, and the flow times the kit's own slow and
fast Liberty corners.

`logic` compiles `rtl/offset_search.sv` with `benches/logic_bench.sv` in Icarus. The bench closes the loop
around a behavioural model.

- The DAC adds (code - 32 + done/2) x LSB to the untrimmed offset.
- The output follows each code change with one pole, which leaves 0.1 LSB of a 16 LSB step after 15 ns.
- The comparator samples the output at the strobe's rising edge and decides 2 ns later against its input
  offset.

It sweeps the untrimmed offset from -50 to +50 mV in 0.1 mV steps with a wait of 16 cycles, as in `trim`,
at LSBs of 1.49, 1.50 and 1.54 mV and comparator offsets of -1, 0 and +1 mV. It then sweeps once more with the
full 256-cycle wait at 1.5 mV. Each residual, once `done` has added its half LSB, must lie within half an LSB
plus the comparator offset and the settling residue at the strobe (0.018 LSB). An offset beyond the DAC's
range must end on code 0 or 63. Away from a decision threshold the code must be the ideal search's. Each
search must give six strobes, none sooner than 15 ns after a code change or before the wait is over, and must
hold its code after `done`. The reset test asserts and releases `rst_n` at seeded random points of the wait
and the search, some on a clock edge (400 times with the short wait, 40 with the full one). It fails on any X
or Z on `code`, `strobe` or `done`, checks that the code is 32 under reset, and judges the search after each
release as above. The bench prints `failures`.

`flow` runs the stock OpenROAD flow scripts of `$FLOW_HOME` on the search with `flow/config.mk`, in the run
folder, on one core.

- The clock is 100 MHz, with derates of 0.95 early and 1.05 late on cells and nets (`flow/offset_search.sdc`).
- Timing is repaired and reported at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together, with
  0.1 ns of setup and hold margin.
- Port delays count from the mean clock arrival at the registers, so the SDC is read again once the clock tree
  is built (`flow/post_cts.tcl`), and timing repair runs there.
- The clock tree clusters at most 8 sinks, tracks follow the cells' grid (`flow/tracks.tcl`), and fill has no
  decap cells.

The bench prints the worst setup and hold slack over both corners from the flow's final report, and the
router's violations, and fails on a failed step, a missing report or an SDC without its derates.

These results come from the clean-clone CI run of revision bceae7d. Earlier `signoff sim` runs gave the same.

| row | limit | result | bench |
|---|---|---|---|
| `logic_bench` | no failure | 0 failures in 10,450 searches and 440 resets, no unknown output. Residuals within 0.500 LSB of the comparator's threshold, strobes 20 ns after a code change | `logic` |
| `logic_slack` | at least 0 ns | 0.116 ns, hold at the fast corner. Setup 4.46 ns at the slow corner | `flow` |
| `logic_route` | no violation | 0 | `flow` |

In the final report of the CI run's flow the routed search has 111 cells, 26 of them registers, in a core of
5,988 um².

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

`offset_search` (in `rtl/`) has `clk` (100 MHz), `rst_n`, `decision`, `code[5:0]`, `strobe` and `done`. While
`rst_n` is low the code is held at 32. After `rst_n` rises it waits `WAIT_CYCLES` cycles (256 by default), then
sets each bit from the MSB, waits 2 cycles, strobes the comparator and keeps the bit when `decision` is 0.
`done` rises after the sixth bit. Code k adds (k - 32 + done/2) LSB to the output, with an LSB of 1.49 to
1.54 mV over the corners (`dac-settling`). The search runs while the link sends no carrier.

### Data requirements

The reference is the mean of the TIA output, taken by the low-pass, so the data must keep that mean where it
is. The `model` bench measured the low-pass corner at 6.40 MHz (ss_cold) to 16.24 MHz (ff_hot), from the
block simulation at each corner on the extracted core. We require of the user's data, as the design review
states it in DR21:

- Balance. The level mean, filtered by a one-pole low-pass at the fastest corner (16.24 MHz, a time constant
  of 9.8 ns or 49 symbols), stays within 0.2 step of the centre of the four levels.
- Run length. No symbol repeats more than 8 times.
- Settling. Data is valid 5 low-pass time constants after the carrier starts, 82 ns at tt and 124 ns at the
  slowest corner.

`pam4.requirement` checks a pattern against the first two (`python3 -m pam4.requirement FILE`). Gray-mapped
PRBS7 meets them, with the filtered mean within 0.17 step and runs of at most 4 symbols. Plain PRBS15 does
not (0.61 step from seed 1) and needs a DC-balancing line code. On the model with fixed thresholds, 4,007
symbols of PRBS7 decode with no error at every corner, and plain PRBS15 at 16.24 MHz gives 28 to 30 errors.

## Running

The main job, the eye at the typical corner, printing the base levels, the staircase and the eye:

    make eye

The tests of the measurement package:

    make test

The runs behind the datasheet's plots (`eye` and `ac` at tt and ss_hot, `trim` over 40 seeds at ss_cold and
`model` at every corner, all on the extracted core, about 60 CPU minutes), then the plots:

    make datasheet

`make plots` draws the plots again from those runs alone.

All of these install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which builds the netlists,
the layouts, the stimulus, the search models and the Verilog-A model, runs the tests, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Sign-off

`signoff` is the project's sign-off tool and the project needs it on the path. It is not part of this
repository. Only a verdict of SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending` the
verdict is at best SIGNOFF OPEN.

Four faults are planted as patches that the sign-off applies to a copy: the comparator's preamplifier gates
wired ahead of its isolation resistors (`tests/faults/comparator_gates_before_isolation.patch`, caught by the
bandwidth row), a detector unit whose base lands on the wrong net (`tests/faults/detector_base_swap.patch`,
caught by LVS), a search that raises `done` one step early and leaves bit 0 set without a decision
(`tests/faults/search_done_one_step_early.patch`, caught by the `logic_bench` row), and the low-pass capacitor
drawn a tenth of its size (`tests/faults/lowpass_cap_tenth.patch`, caught by the `filter_corner_high` row, with
a corner of 96.3 MHz at tt in a `signoff sim` run of a patched copy). In a `signoff sim` run of a
patched copy the logic bench counted 19,031 failures, with residuals up to 1.5 LSB above the threshold.

## Tools

ngspice 45 with XSPICE `d_cosim`, Verilator (through ngspice's `vlnggen` script), xschem, Magic, Netgen and
KLayout with the kit's decks, Icarus Verilog 13, Yosys 0.69 with its slang front end, OpenROAD 26Q2 and the
OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with the packages of `requirements.txt`, and the
IHP SG13G2 kit under `$PDK_ROOT`. `make all` checks that the logic tools and the flow are there.

## Records

Runs too long for CI are make targets (`make records`, or one by name), each writing its own folder under
`build/records/`. The table gives what they printed. Every run here had the detector and TIA extracted and the
other blocks on the schematic, as in CI. Failures are listed too. All but `trim-second-draw` and `dac-settling`
ran before the DAC's source resistors followed the 155 ohm loads (1.67 mV an LSB then, 1.5 mV now). That change
moves the offset of the staircase runs and the trim residuals of `crossed`, not their steps, bandwidths or
start-up. The runs of `mismatch`, `settling` and `crossed-eye` also ran the eye's staircase at a relative
tolerance of 1e-4, which moves a step by 0.3% at most against the 1e-3 of the present decks (design notes).

| target | what it runs | result |
|---|---|---|
| `mismatch` | staircase over 20 mismatch seeds at ss_hot | Ic0 383 to 440 uA, sigma 4.1% of the mean (budget 5%). Smallest staircase step 24.49 to 26.64 mV, mean 25.33, sigma 0.55, mean minus three sigma 23.7 mV (budget 20 mV) |
| `trim-second-draw` | `trim` at ss_cold on a second draw of 40 seeds | 40 of 40 runs finished, 40 within 4 mV, from -2.83 to +1.91 mV, sigma 1.21 mV. Offset before the search sigma 8.11 mV |
| `startup-second-draw` | 10 ns power-up of `startup` at ss_cold, 40 seeds of a second draw | 40 of 40 runs finished, settled 339.8 to 349.2 ns after the supply crossed 1.0 V, Ic0 sigma 3.8% |
| `comparator-offset` | comparator with the bias cell over 40 seeds at ss_cold | offset sigma 0.89 mV (budget 1 mV), from -2.05 to +1.95 mV, hysteresis at most 0.30 mV, decision 0.98 to 1.41 ns after the strobe |
| `dac-settling` | whole circuit from the settled point, steps of 16, 1 and 4 LSB through kit buffers, five corners | 1 LSB is 1.49 to 1.54 mV. Every 1 and 4 LSB step lies within 0.022 LSB of its final value 15 ns after the change and within 0.007 LSB after 20 ns |
| `settling` | 150 ns of PRBS at ss_hot from the no-carrier point against the eye's settled start | smallest step 24.298 against 24.295 mV and no symbol error in the last 64 symbols, but the largest step error is 1.42%, against 1%. The base-bias filter (35 ns) is 4.3 time constants from its start at 150 ns, which leaves about 1.4%. Missed, and on the pending list |
| `crossed` | `ac`, `stability`, `startup` and `trim` (2 seeds) at six crossed corners | every row met but one. At ss transistors with fast passives, 1.08 V and 85 C the reference current settles 1781 ns after the supply crosses 1.0 V on the 100 us ramp, against 1000 ns, and is on the pending list. Bandwidth 4.50 to 5.35 GHz, phase margin 98.9 to 127.8 degrees, 10 ns start-up 220.6 to 348.0 ns, residuals -1.58 to +0.15 mV |
| `crossed-eye` | `eye` at ff, 85 C, 1.08 V and at ss, -20 C, 1.32 V | steps 30.16 and 58.36 mV, ratio 0.974 and 0.968, SNR 32.51 and 36.49 dB |

The crossed corners are slow and cold at 1.32 V (`ss_cold_high`), fast and hot at 1.08 V (`ff_hot_low`),
typical transistors with slow and with fast passives (`tt_passives_slow`, `tt_passives_fast`), and slow
transistors with fast passives and the reverse at the opposite supply and temperature (`ss_passives_fast`,
`ff_passives_slow`), in `benches/design.toml`.

## CPU time

The carrier and the search clock set the CI time. The times below are wall times of the runs in the
clean-clone `.ci/run` of revision bceae7d, each on one thread, with up to eight runs sharing the eight cores.

| bench | time a run | runs in a sign-off | sum |
|---|---|---|---|
| `function` | 24.6 to 26.2 min (2.9 us of search, then 66 ns of carrier) | 5 | 128 min |
| `eye` | 6.4 to 6.6 min (a short and a full staircase, 14.4 ns of eye, `.noise`) | 5 | 33 min |
| `trim` | 0.5 to 0.8 min (from the settled point, 16-cycle wait) | 40 | 25 min |
| `startup` | 1.5 to 2.6 min | 10 | 20 min |
| `model` | 1.5 to 1.8 min (block decks, a 3 ns transistor staircase, 8,032 symbols on the model) | 5, and 5 with its planted fault | 17 min |
| `flow` | 2.5 min | 1 | 2.5 min |
| `ac`, `stability`, `logic` | under 10 s | 7, and 2 with planted faults | under 1 min |
| `detector`, `tia` configurations | DRC, LVS, extraction, one row and the planted fault | 2 | under 1 min |

The whole `.ci/run` took 41 minutes 19 s (229 CPU minutes), 1.3 minutes over the plan's 40 minutes and over
the 30 minutes that we aim for. The row checks took 34.6 minutes and the three planted faults 5.6 minutes after
them. `signoff run` starts the runs in about the order of the rows, so the five `function` runs started 7 to 9
minutes in, once the `eye` runs and the 40 `trim` seeds had their cores, and set the end of the row checks. The
sign-off gives each planted fault an equal share of the cores, two of eight, so the low-pass fault runs the
`model` bench at its five corners in three rounds. About 91% of the time points of a `function` run fall in its
66 ns of carrier, which it runs with the trapezoidal rule at a relative tolerance of 2e-3. It has not been timed
on two cores.

Two changes in this revision shortened CI. The eye decks run at a relative tolerance of 1e-3 in place of 1e-4,
and the `model` bench runs a one-pass transistor staircase of its own in place of the eye's two passes (design
notes). The first clean-clone run of the revision before the second change took 45 minutes 23 s, with 10.8
minutes in the planted faults.
