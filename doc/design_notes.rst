Design notes
============

Each note records a design failure met while building the receiver, with its
cause and the fix. Figures name the run that gave them and come from the
schematic unless a note says otherwise.

Bandwidth short at Ic0 = 0.25 mA
--------------------------------

With the planned Ic0 of 0.25 mA, a gain ``Z_T x G`` of 650 ohm was needed at
the slow hot corner, and the best sizing of the TIA and converter reached only
3.2 GHz there (block sweeps in plain ngspice, ideal bias). The cause is the
TIA loop gain. At 1.08 V only about 0.25 V can drop across RD, so with 2 mA in
the TIA device the loop gain stays near 1.6, and the collector node carries
about 130 fF of detector and gate capacitance against an RF of 530 ohm.

We doubled Ic0 to 0.5 mA with the same eight units a device and halved RF.
The step current doubles, so the same output step needs half the
transimpedance, and the input pole moves up by the same factor. The RF drop,
and so the DC stack, is unchanged. The ``ac`` bench now gives 4.4 GHz at
``ss_hot``. The cost is 0.5 mA in the detector and 0.25 mA more in the
replica feed, and a base current twice as large through the base-bias filter.

Balun secondary resonated at the wrong frequency
------------------------------------------------

The first balun had an 80 pH secondary tuned with a capacitor of the
resonating value less an assumed 30 fF of base capacitance. The 16 bases
present about 34 fF differentially, so the tuning capacitor came out negative
and the first transient stopped with a time step too small in the detector.
With the capacitor removed the secondary resonated near 85 GHz. We made the
secondary 40 pH, which resonates at 127 GHz with the bases and a small
capacitor.

Eye staircase started from the wrong base bias
----------------------------------------------

The eye deck gave the filter nodes an initial condition for its final
transient, and the same ``.ic`` applied to the staircase run before it, with
default values 25 mV below the real base bias. That cut Ic0 by a factor of
2.6 for the whole staircase and gave steps of 11 mV at the TIA output. The
staircase now starts from the operating point, and only the eye transient
takes the settled values.

Loop gain with a phase lead
---------------------------

The first ``stability`` deck gave a loop gain whose phase rose with frequency.
The current return ratio of Tian's method had the wrong sign. We checked the
formula on a single-pole loop with a known answer (gain 500, margin 90
degrees) and against a conventional broken-loop run of the TIA, which agree
with the corrected deck.

Noise split of OSDI devices
---------------------------

ngspice prints integrated output noise for each device, but for the devices
that come through OSDI (the PSP MOS and the r3_cmc poly resistors) the per
device figures do not add up to the total, while the total itself is right.
A kT/C run of an rppd resistor into 1 pF gave 64.3 uV, the same as an ideal
resistor. The ``eye`` bench therefore gives the share of the native devices
(the npn13G2 units and the bench) by block, and the OSDI devices together as
the rest.

Bias reference
--------------

- A plain beta multiplier moved by 50 to 100 %/V, because its current is set
  by a gate voltage difference of about 0.1 V and the mirror and K device see
  the supply on their drains. An amplifier now holds the mirror drains equal,
  so no core device sees the supply.
- A cascoded core with cascode biases derived from the current had a second,
  low-current stable state at the slow cold corner that the start-up circuit
  did not detect. We dropped it.
- The first amplifier-forced core oscillated (margin of -26 degrees) because
  the path through the diode-side input won at high frequency. Making both
  branches diode-connected gave about 80 degrees.
- A plain PMOS mirror for the replica feed moved by 20 to 80 %/V, because it
  sits in triode with 0.2 to 0.35 V of headroom. A second amplifier now holds
  the drain of a reference device at the replica voltage. Long input devices
  removed a further 2.8 %/V at the slow cold corner.
- The replica loop had no defined start, and with a weak start the base-bias
  capacitor charged slowly. A strong start-up pull-down fixed both.
- A single-finger PMOS wider than about 20 um needs more gate drive than the
  same width in fingers (0.566 V against 0.436 V at 10 uA for 40u/2u), so the
  bias uses fingers of 5 um or less.

Co-simulation of the search through Icarus
------------------------------------------

The first benches ran the search in Icarus through ngspice's ``ivlng``. Some
runs hung at the start with the simulator waiting on a lock, and others lost
the model's ports (0 inputs and 0 outputs) and ran on with the logic absent.
An instance also serves one analysis only, so an operating point followed by
a transient fails. We build the same SystemVerilog with Verilator through
ngspice's ``vlnggen`` script, which has run without a hang since, and each
deck with the search runs a single transient. The function bench therefore
takes its source amplitudes from a separate AC deck of the same corner.

Operating point of the whole circuit
------------------------------------

With the first trim DAC in the assembly, the operating point needed source
stepping, and with an ``.ic`` on the filter nodes it failed at every corner
we tried. The DAC's switch drivers held a break-before-make pair of
cross-coupled NOR gates for each bit, 144 devices in all. We replaced them
with two inverters a bit, on the assumption that the brief overlap of the
switches would settle well within the 20 ns that the search waits after each
code change. That assumption was wrong (see "Search errs by up to 3 mV"). The
operating point now converges without stepping, and the eye deck seeds the start of its
transient with a node set of the settled point, because an ``.ic`` alone
defeats source stepping.

CPU time of the search benches
------------------------------

Each clock edge of the search draws about 40 time points, so a 3.1 us search
run costs about 25,000 points, and the whole circuit costs 10 to 17 ms a point.
A trim run took about 10 minutes at a relative tolerance of 1e-4 and
3.4 minutes at 1e-3, with the same offset after the search to 0.01 uV at
``ss_cold``. The ``trim`` and ``function`` benches run at 1e-3.

Search absent from the function bench
--------------------------------------

The first CI run of ``function`` at tt printed no search time, and a diagnostic
run at ``ss_hot`` ended with code 0 and an offset of -56.7 mV. The bench is a
command that writes its own decks, and it substituted the project root only in
the deck itself, not in the included ``digital.inc``. ngspice could not open
``$ROOT/build/cosim/offset_search.so``, left the search instance silent and ran
on, so the code bridges stayed low and ``done`` never rose. The deck writer
now inlines the project's own includes with the root substituted, and it
fails a run whose log shows a model that did not load or a failed
measurement.

Cost of the device count
------------------------

A time point of the whole circuit costs about three Newton iterations, and
an iteration took 3.4 ms at tt in a 1 ns carrier run with the code held.
Leaving the trim DAC out cut that to 1.9 ms, with the same number of
iterations. These runs shared the machine with other simulations, so the
times are rough. A profile of a short run later showed the PSP evaluation of
the MOS devices as the largest share, and the r3_cmc resistors as a small
one.

We drew each 2R leg of the ladders, the termination and the span resistor
as one resistor of twice the length instead of two units in series, and the
bias mirrors as one device with ``m`` copies instead of separate units. The
kit's MOS mismatch scales with ``m``, so the spread of each total current is
unchanged. The circuit went from 287 to 236 instances and an iteration to
about 2.7 ms in the same 1 ns run. ``trim`` at ``ss_cold`` gave the same
code and offset as before (code 31, -0.60 mV, schematic). The detector and
replica units stay separate instances, since their matching is judged.

Integration method and the carrier
----------------------------------

The transistor benches first ran with ``method=gear``, which damps a
sinusoid and so needs small steps to hold the carrier's amplitude. The
trapezoidal rule needs about 30% fewer time points for the same tolerance
on the carrier, and about 25% fewer on the search clock edges. At tt the
``eye`` bench with the trapezoidal rule and a step of at most 0.4 ps gave a
smallest step of 39.29 mV, a ratio of 0.958 and 34.4 dB, against 38.97 mV,
0.959 and 34.3 dB with gear at 0.2 ps, and took 8.7 minutes instead of 15.4.
The staircase steps moved by less than 1%. ``trim`` at ``ss_cold`` gave the
same code and an offset within 0.1 uV of the gear run. With gear and a
step of 1 ps instead, the staircase steps fell by 3%. The ``eye``, ``trim``
and ``function`` benches now use the trapezoidal rule, and ``startup`` keeps
gear for its supply ramps.

Power-up stalls under mismatch
------------------------------

A power-up run of the whole circuit with no carrier, at ``ss_cold`` with the
trapezoidal rule at a relative tolerance of 1e-3, stopped with a time step too
small in one of 40 mismatch samples of the third draw (sample 30031, 10.6 ns
after the start of a 10 ns supply ramp, in a replica unit). The same sample
stopped at the same time with self-heating off in all 24 units, and finished
with gear at 1e-3 or with the trapezoidal rule at 1e-4. The cause is the
undamped trapezoidal rule on the stiff exponential junctions while the bias
starts, not self-heating. A trapezoidal rule damped with ``xmu=0.45`` cured
that sample but stopped another (sample 50004 of the fifth draw, on the
extracted core), so we did not take it.

The ``trim`` bench no longer powers up. It starts from the settled
no-carrier operating point with the search's short wait, which also cuts its
time from about 2.5 minutes to about 35 s a seed. Power-up under mismatch is
the ``startup`` bench's, which runs gear at 1e-4, and a second draw of its
10 ns ramp over 40 seeds at ``ss_cold`` is a make target. The ``function``
bench powers up with the trapezoidal rule, since its carrier needs it, and
it has no mismatch samples.

Staircase steps at the output
-----------------------------

The staircase of the ``eye`` bench holds each level for 1.5 ns while the
reference low-pass, with its 16 ns time constant, creeps up after the TIA
output. Measured at the differential output, the steps at tt came out as
39.0, 35.0 and 30.3 mV, where the eye gave a ratio of 0.96. The bench now
scales each output step by the TIA output step over the converter input step,
which gives the step that a reference held at the data mean would see (44.3,
43.9 and 42.4 mV in the same run, schematic). These staircase steps only
serve the mismatch spread. The rows still come from the eye.

Detector base lines
-------------------

The first drawing of the detector ran the inp and inn base lines side by side
in the channel between the two rows. Their antiphase coupling of 14 fF counts
twice at the carrier, and the detector's own block bench gave a step of
4.7 uA at ``ss_hot`` on the extracted cell. The replica's line now runs
between them as a shield, which leaves 3.0 fF between inp and inn.

Layout traps
------------

- Magic's ``erase psc`` also erases plain Metal1 in the box, so the
  substrate ring is painted as four strips after the stubs.
- ``magic::gencell`` returns a status, not the instance. The script finds the
  cell by its definition, deletes the instance and places the cell with
  ``getcell``. Generated cells are centred on their origin.
- Metal beside the gate bar of the generated NMOS guard ring breaks M1.e, so
  the ring reaches vss through a Metal1 apron on its far side.
- Magic writes rppd without EXTBlock (111/0). ``layout/extblock.py`` adds it
  over each rppd with the extent of its pSD, as in the kit's own cell.
- The generator names its rppd cells with random suffixes, so the TIA's GDS
  differs from build to build in its cell names only.

Search errs by up to 3 mV
-------------------------

On a second draw of seeds at ``ss_cold`` the residuals after the search spread
from -3.2 to +2.8 mV, and several searches ended two to four codes off. The
``dac_settling`` bench (whole circuit from the settled point, codes through kit
buffers) showed the cause. With two inverters a bit, the vhi switch and the
ground switch of a leg conducted together on every falling bit and pulled the
span node vhi down by up to 75 mV. The span follower and the transconductor
loops then took 20 to 30 ns to recover. Since vhi scales the whole output, the
error grows with the distance from code 32. A 1 LSB step at ``ss_cold`` was
still 1.29 LSB off 15 ns after the change.

- Each bit now has a third inverter and weak pull-ups, so each switch turns off
  within a gate delay and turns on about 1 ns later.
- The follower's bleed went from 10 to 40 uA, and the compensation
  capacitors of the follower and the transconductors were cut.

Every 1 and 4 LSB step is now within 0.03 LSB 15 ns after the change, at all
five corners (``dac_settling``, schematic). The comparator added the rest of
the error. Its offset over 40 seeds at ``ss_cold`` had a sigma of 1.14 mV
against 1 mV, and runs with the latch's mismatch switched off showed that the
latch gave a third of it. We doubled the latch input devices and the
cross-coupled pair (0.89 mV after, ``comparator_offset``, schematic). A
wider input pair gave 0.54 mV but doubled the lag through the 10 kohm
isolation resistors, so we did not take it.

Trim range short at the cold corner
-----------------------------------

The DAC's span came from the PTAT half unit of the bias alone, so the LSB was
1.17 mV at ``ss_cold`` and 2.0 mV at ``ff_hot``, and the range at ``ss_cold``
was +-37 mV against the plan's +-40 mV. An npn13G2 diode now feeds the span
node through a 57 kohm rppd beside a smaller PTAT resistor, so the falling
diode voltage offsets the rising PTAT share. The LSB is 1.48 to 1.53 mV at
every corner and the range is -47.6 to +47.9 mV at its widest and monotonic at
all five corners (block DC run of bias, converter and DAC over all 64 codes,
schematic, with the 137 ohm loads of the time). The DAC draws about 0.64 mA, 0.04 mA over its budget.

Ic0 rose with temperature
-------------------------

The replica feed was a multiple of the constant-gm core's current, which
rises with temperature. Ic0 ran from 0.34 mA at ``ss_cold`` to 0.52 mA at
``ss_hot`` and 0.74 mA at ``ff_hot``, so the first cut already had the rising
Ic0 that the design review warns about. A sweep of the replica feed at
``ss_hot`` on the extracted core showed the cost. With Ic0 0.82 times as large
the staircase's smallest step was unchanged (25.5 against 25.4 mV) and the
bandwidth rose from 3.96 to 4.09 GHz, while 1.18 times as large gave 23.3 mV
and 3.80 GHz, because the TIA output sits RF x 2 Ic0 above the collector node.

The feed's reference branch now sinks only 0.28 of a core unit and carries a
47 kohm rppd from its drain, which the loop holds at the replica's Vbe, to
ground. The falling Vbe/R share cancels the core's rise. Ic0 is now 415 and
412 uA at ``ss_cold`` and ``ss_hot``, 468 uA at tt and 534 and 547 uA at the
fast corners (operating point of the whole circuit, extracted core).

Gain and bandwidth at the slow hot corner
-----------------------------------------

The plan asked for a smallest step of 26 mV with 4.2 GHz at ``ss_hot`` on the
schematic, from 22.3 mV at 4.28 GHz. Every resize of the TIA or converter
traded one for the other at a nearly fixed product (``ac`` at ``ss_hot``,
schematic):

- one size at a time (RL, M1, RF, the converter pair, RD) kept the product
  of transimpedance and bandwidth within about 8% of the first cut's
  1423 ohm GHz;
- a coordinate search over RD, RF, M1, the pair, the tail and RL under the
  DC floors gave at best 351 ohm at 4.28 GHz;
- a cascoded pair with its gates on vdd left the pair in triode at 1.08 V;
- a narrower pair with more tail current took the tail node below its floor
  at ``ss_cold`` and the tt power over 13 mW;
- the detector alone with its collector held from 0.5 to 0.8 V gave the same
  step within 1.3%.

The cause is the DC stack at 1.08 V. The collector floor fixes the TIA input,
RF carries 2 Ic0, so the RD drop stays near 0.26 V and the loop gain near 1.5,
and the converter's tail floor at ``ss_cold`` stops the TIA output from
falling. We took RD down to 72 ohm, so that the TIA device carries more
current, the converter loads up to 155 ohm and the pair down to 130 um, which
loads the TIA output less. The smallest step at ``ss_hot`` rose to 23.9 mV on
the schematic, and with the flat Ic0 above to 24.3 mV on the extracted core.
The 26 mV budget stays on the pending list with these attempts.

Collector wiring of the drawn core
----------------------------------

The first drawn detector ran its collector bus in 1.5 um of Metal3 along both
outer channels, past the replica units, and the TIA reached its gate through a
tall Metal4 piece. The collector node carried 25 fF of wiring in the detector
and 11 fF in the TIA against the 4 fF estimate, and the bandwidth at
``ss_hot`` fell from 4.28 GHz on the schematic to 3.79 GHz extracted. A run
with 30 fF more on the collector node cost 7% of bandwidth, where the same on
the TIA output cost 0.4%. The replica units now sit at the ends of the rows, so
the bus spans only the 16 detector units, on 0.5 um of Metal5, and the TIA's
gate and feedback wiring is shorter. The wiring fell to 16.1 fF and 6.5 fF,
and the extracted bandwidth rose to 3.94 GHz with the same sizes.

CPU time of the function bench
------------------------------

With the drawn core, the seventh DAC bit and the new switch drivers, a
``function`` run at tt took 34 minutes on a loaded machine, which would have
set CI past 40 minutes. About 91% of its 158,000 time points fall in the
66 ns of carrier. At a relative tolerance of 2e-3 the same run took 26 minutes
and gave the same code (31), residual (-0.857 mV), power (12.66 and 12.67 mW)
and no symbol error. Its eye in the decoded window moved from 40.7 to 39.8 mV,
which no row judges. The power-up at 2e-3 finished at all five corners and on
40 mismatch seeds at ``ss_cold`` (a 60 ns power-up deck of the whole circuit
with the trapezoidal rule). The ``function`` bench now runs at 2e-3.

DAC step after the load change
------------------------------

The DAC's LSB is 2 span x Rload / (64 Rs), a ratio of rppd resistors. When
the converter loads went from 137 to 155 ohm, the whole-circuit
``dac_settling`` run gave a 1 LSB step of 1.67 to 1.72 mV over the corners and
a range near +-53 mV, where the design sets 1.5 mV and +-48 mV. The source
resistors of both transconductors went from 3.78 to 4.25 um to follow, which
gave 1.49 to 1.54 mV over the five corners in the same bench.

Logic bench traps
-----------------

The first runs of the ``logic`` bench counted failures in a search that was
right. Each came from the bench.

- Icarus 13 gave 1 from ``$isunknown`` on a concatenation of known bits, so
  every output counted as unknown and the loop model ignored every code
  change. The bench now reduces the outputs with an exclusive or, which any X
  or Z makes X.
- A reset held low from its declaration gives no falling edge, so the
  search's registers stayed unknown until the first clock edge. The bench
  now drives the reset low at the start.
- A reset that fell on a falling clock edge met the under-reset check in the
  same time step, before the registers had cleared. The check now starts in
  the time step after the reset edge, and a separate check 1 ps after each
  reset covers the edge itself.

Model steps at the slow cold corner
-----------------------------------

The first model had a linear TIA and converter, and eta fitted by least
squares to the three detector steps of the block deck. Its smallest step
agreed with the transistor staircase within 0.4 to 2.1% at four corners and
missed by 15.0% at ``ss_cold`` (48.0 against 41.8 mV, ``model``, extracted
core). At ``ss_cold`` the transistor steps were 49.3, 46.4 and 41.8 mV, so
the chain compresses the top step, while the model's rose with level as
``I0`` does. The small errors at the other corners were partly chance, since
the model's smallest step was the bottom one and the transistors' the top.

Three attempts followed, each rerun at all five corners on the same
transistor staircases.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - first model
     - 0.38%
     - 1.77%
     - 14.97%
     - 0.59%
     - 2.13%
   * - 1. converter compression
     - 0.25%
     - 1.72%
     - 14.73%
     - 0.96%
     - 2.19%
   * - 2. and TIA compression
     - 1.47%
     - 0.09%
     - 4.16%
     - 2.66%
     - 2.97%
   * - 3. TIA compression, linear converter, eta from the top step
     - 4.46%
     - 2.19%
     - 2.10%
     - 6.41%
     - 4.79%

- Attempt 1 gave the converter ``vsat tanh(v / vsat)``, fitted to its DC
  curve with the reference held (vsat 238 to 330 mV). It moved little because
  the pair is not what compresses. Inside the transistor staircase at
  ``ss_cold`` the converter's gain was 3.100, 3.117 and 3.105 on the three
  steps, and the TIA output steps were 15.9, 14.9 and 13.5 mV.
- Attempt 2 added the TIA's compression. A DC sweep of the current drawn from
  the collector node, detector and next stages attached, gives a slope that
  falls nearly linearly with the extra current, 128 ohm near the no-carrier
  point and 105 ohm at the top step at ``ss_cold``. The model takes
  ``zt (i - i^2 / (2 icompress))``, with icompress fitted up to the top
  level's current (1.87 mA at ``ss_cold``, 4.6 mA at tt, 8.9 mA at
  ``ff_hot``).
- What remains comes from the detector. Its steps in the block deck are flat
  within 2% at every corner (126.6, 126.8 and 125.9 uA at ``ss_cold``), as a
  pure square law gives them, since the levels step evenly in A squared.
  ``I0`` adds a fourth-order term that one eta cannot remove, so the fitted
  steps run from 6.4% low at the bottom to 5.5% high at the top. Attempt 3
  fitted eta to the top step alone, the step that the TIA leaves smallest.
  That met 3% at ``ss_cold`` and broke it at tt and the fast corners, where
  the model's bottom step then fell below the transistors' smallest.

We kept attempt 2. Its smallest step misses the plan's 3% at ``ss_cold``
(4.16%) and meets the specification's 10% at every corner. With the eye decks
at a relative tolerance of 1e-3 (below) the transistor staircase at
``ss_cold`` gives 41.73 mV in place of 41.77, and the same model misses by
4.26% there. With the bench's own staircase of 0.75 ns levels (below) it
misses by 4.09% at ``ss_cold`` and lies within 1.7% at the other corners. A detector form
closer to a square law over the four levels, or an eta chosen from the block
decks for the smallest TIA output step, would be the next step. Neither has
been tried.

Eye decks at a relative tolerance of 1e-3
-----------------------------------------

The ``eye`` runs held five cores for 11.5 minutes at the start of CI, so the
``function`` runs, which set the end, could not start before them. Both eye
decks ran the trapezoidal rule at a relative tolerance of 1e-4 with steps of
at most 0.4 ps. At 1e-3 the smallest step moved from 43.09 to 42.96 mV at
tt, from 24.37 to 24.32 mV at ``ss_hot`` and from 37.55 to 37.46 mV at
``ff_hot`` (``signoff sim`` of ``eye``, extracted core, against the CI run of
the revision before), and the SNR by 0.03 dB at most. A run took about 7.5
minutes in place of 10.5 on a quiet machine. The step is what the eye's
0.4 ps limit holds, so we kept that and took the looser tolerance. The
``model`` bench's transistor staircase is the same deck and gained the same.

Long pattern under the planted low-pass fault
---------------------------------------------

With the low-pass capacitor a tenth of its size the corner rises to 63.5 to
161 MHz, and the reference follows the data within a few symbols. The model's
PRBS7 run then gave 65 errors at ``ff_cold`` and 317 at ``ff_hot``, and a
bench that failed on any error stopped there. A stopped run gives the sign-off
no figure, so the fault counted as not caught, although the filter rows saw
the corner at the other three corners. The IP decodes without error only data
that meets its requirement at its own filter corner, so the bench now checks
PRBS7 against the requirement at the corner it measured and fails on errors
only where the pattern meets it. At every corner of the specification it does
(0.17 step at 16.24 MHz, less at the slower corners), so the gate is unchanged
there. Under the fault every corner ran to its end and printed a corner above
20 MHz (``signoff sim`` of ``model`` on a patched copy, extracted core).

Cost of the model bench
-----------------------

The first ``model`` bench compared the model with the eye's own staircase,
two passes of 8 ns in all, which took 2.5 of its 3.2 CPU minutes. A planted
fault reruns the bench at all five corners, and the sign-off shares its cores
among the three faults, two each, so the low-pass fault ran in three rounds
and took 10.8 of the 45.4 minutes of the clean-clone CI run. The model is
given the base levels that the transistor run measures, so the eye's
correction pass is not needed. The bench now runs one pass of its own with
levels of 0.75 ns, which takes about 1 CPU minute. The chain settles within
0.3 ns of an edge, and at tt the smallest step moved from 42.62 to 42.46 mV
between levels of 1 ns and 0.75 ns.

Supply ripple at the output
---------------------------

With AC on the supply the differential output carried the ripple at +2.0 dB
at tt and +5.7 dB at ``ss_cold`` (``psrr`` deck, schematic, before any
change). The TIA output carries about 0.3 of the ripple and the reference,
returned to vss, almost none above the low-pass corner. We split RF into two
rppd parts and brought out the tap between them, 0.59 of RF from the output.
The tap carries the output's share of the ripple and little signal, so the
low-pass now returns its capacitor there. The recorded attempts, all on the
schematic with the first ``psrr`` deck:

- Tap at 0.59 with the capacitor returned to it: -13.1 dB at ``ss_cold``, but
  the bandwidth at ``ss_hot`` fell to 3.56 GHz. The converter's ref input
  hung its gate capacitance on the tap.
- Tap at 0.53: -15.1 dB at ``ss_hot``, 3.83 GHz.
- Tap at 0.59 and 96 fF from outn to the tap, which cancels the load of the
  ref input: -13.3 dB, 4.71 GHz, and a smallest eye step of 27.08 mV at
  ``ss_hot`` against 24.45 mV before, since the chain gain is now set by the
  part of RF above the tap.
- A capacitor from the tap to vdd over-corrected at one operating point or the
  other, and with the first trim DAC the ``ss_hot`` operating point failed.

Two paths then set the floor. The first deck injected 4.1 Ic0 at the top level,
as the ``ac`` bench does, which left the TIA device 0.37 mA at ``ss_cold``; the
model's detector deck gives 2.5 to 3.2 Ic0 there. The ``psrr`` bench now runs
that deck at the corner and injects the current it measures, which gave -17.1
to -19.9 dB, limited near 5 to 8 MHz by the detector's bias. The replica
feed's PMOS gate followed its amplifier and not vdd above the loop's
bandwidth, so Ic0 carried the ripple. An ideal capacitor from that gate to vdd
gave -18.2 dB (2 pF), -19.3 dB (5 pF) and -21.2 dB (10 pF) without carrier at
``ss_cold``, and 20 fF from the tap to vdd took the top level at 1 GHz from
-19.6 to -21.0 dB. We drew both in the kit's MIM.

The current-steering DAC then put the ripple back at 1 GHz (-12.7 dB at
``ss_cold``). Its switch gates sat on vdd, and each on switch is a cascode
whose source carries the leg devices' drain capacitance, so gate ripple
reached the outputs as current (0.63 of the ripple on outp against 0.85 on
outn at 1 GHz). The switch drivers now sit on a rail filtered from vdd
(10 kohm, 1.35 pF), with a second inverter for the switch to outn, so that
code inputs from buffers on vdd carry no ripple to the gates either. The
``psrr`` bench ties the high code inputs to vdd for that reason. Every corner
then met -20 dB, -21.2 dB at worst at ``ss_cold`` (``psrr`` at five corners,
extracted TIA and detector).

Staircase steps with the tap
----------------------------

The eye and model staircases scale each step for the reference's creep,
taking the TIA output step as the converter's. With the tap the reference
follows the tap at the data rate, so the converter sees the output less the
tap, and the staircase read 24.61 mV at ``ss_hot`` where the eye gave
27.08 mV. The decks now scale by the step of the output less the tap, and the
model's TIA is characterised as that difference. At ``ss_hot`` the staircase
gives 28.38 mV against the eye's 27.14 mV and the model agrees with the
transistor staircase within 1.84% (extracted TIA and detector).

Supply switch in the TIA
------------------------

With no detector current the TIA device is diode-connected through RF and
draws several mA, so the TIA needs a switch. A 500 um PMOS header between vdd
and RD has 4.1 ohm at tt and 5.9 ohm at ``ss_hot``. We shortened RD to 68 ohm
so that the sum stays near 72 ohm, and the ``ac`` bench at ``ss_hot`` gave the
same bandwidth and transimpedance as before (4.50 GHz, 126.3 ohm, schematic).
The header's drain sits at the supply end of RD, where its capacitance loads
no signal node. It leaks 1.5 uA at ``ff_hot`` in power-down.

Power-down of the bias
----------------------

The first power-down held the replica's filter node at 0.55 V, so on wake the
replica start-up never acted, and wake-up took 709 ns at tt. Discharging
``rep`` in power-down brought it to 594 ns. The operating point of the
``powerdown`` deck failed at tt in the first trim DAC's Vbe diode, in one
version and not in another that differed in two parameter lines, so the deck
powers up on a 10 ns ramp and takes every settled value from the transient.
The first version of the deck's per-block supply split left the baseband's vss
on a floating node, and Ic0 came out at 10.8 uA. In power-down the first trim
DAC's output gates rested at 0.34 to 0.41 V and sank 2.4 to 2.9 uA through the
converter loads. The current-steering DAC opens its ladder's return when nbias
falls, after its legs leaked 15.6 uA at ``ff_hot`` without that switch.

Reference at the crossed corner
-------------------------------

At slow transistors with fast passives, 1.08 V and 85 C, the reference settled
1781 ns after the supply crossed 1.0 V on the 100 us ramp. The core
amplifier's input device was in triode below 1.02 V, with 0.094 V across it at
1.0 V, because the 0.13 V lift at fast passives left it no room. The lift
resistors went from 16 to 10 um, a lift of 0.06 V, and the reference now
settles 560 ns before the supply reaches 1.0 V (``startup`` at
``ss_passives_fast``, schematic).

Current-steering trim DAC
-------------------------

The DAC of two voltage ladders and three amplifiers is now an R-2R current
ladder with 59 devices in place of 138. Its failures on the way:

- Switches that set the leg voltages themselves would leave the LSB legs only
  span/32, and switch mismatch (15 to 28 mV of Vth) would give errors near
  1 LSB. This was found by analysis. Matched 16u/2u leg devices now sit below
  the switches and hold every leg at the span.
- The first sizing left the Vbe diode at 0.11 V, since its resistor took more
  than the feed gave.
- An all-rppd span resistor gave an LSB of 1.47 mV at ``ss_cold`` and 1.71 mV
  at ``ff_hot``, since the feed current moves by 1.57 between ss and ff.
  Three quarters of it in rhigh give 1.47 to 1.55 mV.
- Bit 5's switch costs bandwidth at ``ss_hot``: 8 um gave 4.32 GHz, 4 um
  4.52 GHz with a DNL of 0.24 LSB, and 5.6 um 4.43 GHz with 0.105 LSB at most.
- A static sweep after a transient read an LSB of 1.17 mV, because the HBT
  thermal nodes left the diode off. The ``dac_settling`` deck sweeps first.

A ``function`` run at tt took 24 min 49 s with the old DAC and 16 min 01 s
with the new one, on a loaded machine (schematic, before the quiet rail).

Power-down of the search
------------------------

A plain two-flop synchroniser misses a pd pulse shorter than a clock cycle,
and a scratch copy of the search with one gave 221 failures in the ``logic``
bench. The first flop is now set by pd at once. Even so the search sees a pulse
one edge late, and a strobe that it starts on that edge can fall after pd has
gone, so a flop set by pd blocks the strobe until the search wakes. A scratch
copy without that block gave 46 failures (strobes in power-down), and one
whose park did not clear the strobe 117.

The kit's Verilog of ``sg13g2_lgcp_1`` was first taken not to compile in
Icarus (edge paths with ifnone), so the benches simulated the search with a
functional model of the cell. It compiles once the kit's ``sg13g2_udp.v`` is
given beside ``sg13g2_stdcell.v``: Icarus prints a 'sorry' for each edge path
with ifnone, drops those paths and simulates the cells. Verilator builds the
pair for ``d_cosim`` once its warning on specify blocks is off. The ``logic``
bench and both co-simulation models now take the kit's cell, and the
functional model is gone. The bench gave the same 0 failures in 10,887
searches with either cell, and the planted logic fault 19,706 failures with
the kit's (Icarus). A ``trim`` run at tt over 40 seeds through the new
co-simulation model left 40 of 40 within 4 mV, from -3.09 to +1.55 mV
(``signoff sim``, extracted detector and TIA).

OpenSTA's power report crashed with a case analysis on the clock gate's
output, so the flow bench stops the gated clock by disabling the gate's clock
arc. With the default clock tree of ``sg13g2_buf_4`` the search drew 51 uA in
power-down at the fast corner, nearly all in the free clock's tree and the
three flops on it. The tree from ``sg13g2_buf_1`` gave 35 uA with the same
slack.

Operating point of the whole circuit
------------------------------------

On draw 4 of 40 seeds at every corner, with the first trim DAC, every one of
the 200 operating points converged, but every one needed gmin stepping and 29
warned of a singular matrix at a DAC ladder or compensation node first
(``operating_point`` deck, schematic). The current-steering DAC has no
amplifier and no floating compensation node.

CI time with the new circuit
----------------------------

The current-steering DAC cut a schematic ``function`` run at tt from 24.8 to
16.0 minutes, alone on a loaded machine, but in the clean-clone CI run of
revision e86eb10 the five ``function`` runs took 24.4 to 26.0 minutes each, as
before, and the whole run 37 min 40 s. The extracted TIA now holds its supply
switch. Its first layout, 50 fingers of 10 um, added 50 PMOS devices to every
simulation, and the second draws it in 20 fingers of 25 um. A trial of
ngspice's KLU solver on one ``trim`` run took 48 s against 46 s and warned of
singular matrices at the start, so it was not taken. We have not yet measured
which part of the circuit sets the time of a ``function`` time point.

Logic bench hung under the planted fault
----------------------------------------

The power-down test waited for a given strobe with no bound. The planted logic
fault ends the search after five strobes, so a wait for the sixth never ended,
and the first clean-clone CI run of the revision could not count the fault as
caught. The wait now ends after the search's time-out as well, and the fault
gives 19,706 failures in Icarus.

Model agreement with the tap
----------------------------

Since the low-pass returned its capacitor to the TIA's tap, the model's
smallest staircase step read 2 to 6% low at every corner. We compared the
blocks inside the transistor staircase, whose deck now prints the detector's
mean current and the TIA output less its tap at each level, with the same
figures of the model. At tt and ``ff_cold`` the TIA's output less tap over the
detector current agreed within 0.7%, and the converter's gain on the bottom
step within 0.4%. The detector did not. Its block deck gave steps of 114.9,
115.9 and 116.0 uA at tt, and one eta in ``2 Ic0 I0(eta A / Vt)`` gave 109.9,
115.8 and 120.2 uA (193.6, 194.9, 195.2 against 181.3, 194.3, 205.2 uA at
``ff_cold``). The model's bottom step was therefore its smallest and lay 4 to
6% under the transistors' (``model``, extracted detector and TIA, before the
change). Before the tap the TIA output's compression shrank the top steps of
both, which hid most of this. The output less the tap is nearly linear.

The steps are flatter than ``I0`` makes them, as if the rise of the mean
current, up to 0.62 mA at the top level, lowered the junctions' bias across a
series resistance. The model's detector now solves

``i = 2 Ic0 I0(eta A / Vt) exp(-(i - 2 Ic0) R / Vt)``

with eta and R fitted to the current at each of the four levels. It meets the
block deck's steps within 0.3% at every corner, with eta 0.91 to 0.95 and R
6.1 to 12.4 ohm (one eta alone had been 0.73 to 0.83). R is an effective
resistance fitted at the corner, not one resistor of the layout. This alone
brought the error to 0.31% at tt, 0.17% at ``ss_hot``, 1.29% at ``ss_cold``
and 2.47% at ``ff_cold``. The block split then showed three smaller causes,
now fixed.

- The detector deck held the collector with a source. With the TIA as the
  collector's load, as in the whole circuit, the top step at tt fell by 1.2%
  (scratch deck, extracted detector and TIA). The deck now drives the TIA and
  its next stages, and reads the current with a probe in the TIA loop.
- The converter's gain was a tanh fitted to its DC curve, and the DC sweep
  stopped at 60 mV where the staircase reaches 61 mV at ``ff_cold``. The pair
  is driven from one side, and 0.5 ns after a step it compresses 2.5% at
  -60 mV but only 0.7% at +60 mV (``ff_cold``). The staircase uses the positive
  side. Its gain also creeps by 1.2 to 2.3% over about 1.7 ns after a step
  (2.898 at DC, 2.861 at 183 MHz at ``ff_cold``). The deck now steps the input
  from balance to eight values and holds each for 0.75 ns, as a staircase
  level is held, and runs one step on to 3 ns. The model takes
  ``gain (vsat tanh(v / vsat) + even v^2)`` from those steps and adds a share
  of that which follows with one time constant (a share of 1.2 to 2.3%, 1.5
  to 1.8 ns).
- The TIA's Z_T at 300 MHz is read with the low-pass between the output and
  the tap, which loads it by about 6%. The model's TIA now has an unloaded
  Z_T and both port resistances, so it loads itself the same way (below).
  The DC slope, with no load, lies 0.4 to 0.6% below the unloaded figure at
  300 MHz and sets only the compression.

The model's TIA gives the output and the tap as two ports. A current that
leaves the output and returns at the tap, as the low-pass's does, sees 119 to
143 ohm, nearly the upper part of RF alone. The collector node takes no
current but the detector's, so none of it returns through the part below the
tap. The output alone shows 16 to 27 ohm and the tap alone 48 to 79 ohm. The
model takes the output's resistance and gives the tap the rest of the loop.
With 150 ohm across the low-pass resistor in a scratch deck at tt, the
transistors settle with a time constant of 2.197 ns and the model with 2.179
ns, where the model before would have given about 1.13 ns. The loop alone
gives 0.86 to 1.26 ns of the fast time constant with the 7.2 to 8.8 pF
capacitor, so a switch for 2.5 ns needs Rsw in parallel with R at most 140 ohm
at the slow corners.

Results of ``model`` at each corner after the change (``signoff sim``,
extracted detector and TIA):

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - model
     - error
     - eta, R
     - loop, output
   * - tt
     - 42.47 mV
     - 42.65 mV
     - 0.41%
     - 0.934, 8.5 ohm
     - 130.7, 20.4 ohm
   * - ss_hot
     - 27.46
     - 27.75
     - 1.05%
     - 0.911, 12.4
     - 143.0, 27.5
   * - ss_cold
     - 51.11
     - 51.20
     - 0.16%
     - 0.914, 10.6
     - 142.0, 26.9
   * - ff_cold
     - 61.34
     - 60.88
     - 0.74%
     - 0.955, 6.1
     - 119.0, 15.8
   * - ff_hot
     - 34.62
     - 34.70
     - 0.23%
     - 0.942, 6.6
     - 119.5, 17.0

The long PRBS7 run gives no symbol error at any corner. The bench takes 1.5 to
1.9 CPU minutes a corner, against 1.0 before at tt and ``ff_cold``, since the
detector deck now holds the TIA and the converter deck nine short transients.
What remains is mostly the detector's bottom step, 0.3 to 0.8% above the
staircase's. The deck's levels last 400 ps and the staircase's 0.75 ns, and a
scratch detector deck with levels of 0.75 ns left 0.23% at tt, at more than
twice the deck's time.

Two failures on the way:

- A grid over eta and R that narrowed around its least point lost the fit,
  since the two trade against each other along a narrow valley. The fit now
  takes the best eta for each R and narrows only R.
- With the capacitor on the model's tap, the tap moves with the data through
  its resistance, and the reference's wander read 0.18 step at tt in place of
  0.10. The bench now takes the wander from the capacitor's voltage, as
  before the tap.

A record that stopped once in two runs
--------------------------------------

One ``dac_settling`` run at ``ff_hot`` stopped on an invalid expression in the
line that gives the step of ``done`` (ngspice's 'RHS invalid'), and a rerun of
the same deck passed. That line was the deck's only one that named plots. It
ran an operating point with ``done`` high after the static sweep and took the
difference of a vector in plot ``op1`` and one in plot ``dc1``. That operating
point needed gmin stepping, and the sweep before it warned of a singular
matrix at the tap. An operating point that fails would leave no plot ``op1``
and void the reference, which fits the stop, but we did not see the stop
again: five more runs of the old deck at ``ff_hot`` gave the same figures. Index 64 of the static sweep is now
code 32 with ``done`` high, so one sweep gives every static figure and no line
names a plot. The figures did not move, and ``dac-settling`` ran twice at every
corner with no error.

Start-up time steps
-------------------

The ``startup`` deck cut each run into 20,000 steps, 0.1 ns on the fast ramp,
and each of its ten runs took about 80 s. With 5,000 steps the settling times
moved by 1.6 ns at most (302.6 against 304.2 ns at tt), the worst stayed
333.18 ns at ``ss_cold``, and the ten runs took 3.8 CPU minutes in place of
about 13 (``signoff sim``, extracted detector and TIA).


Supply rejection at the crossed corners
---------------------------------------

The ``psrr`` row met -20 dB at the five corners (-21.17 dB at ``ss_cold``)
but missed it where transistors and passives part: -17.43 dB at
``ff_passives_slow``, -17.65 at ``ss_cold_high`` and -19.40 at
``tt_passives_slow``, all at 1 GHz. ``sf`` and ``fs`` gave -22.65 and
-21.53 dB and the other three crossed corners -20.67 to -25.89 dB. ff
transistors with wcs passives at 85 C gave -17.45 dB, and ss transistors with
bcs passives at -20 C -19.12 dB at the top level (``psrr``, extracted
detector and TIA).

To find the path we split the supply of a scratch copy of the ``psrr`` deck
into one source for each block (the TIA with its switch, the low-pass, the
converter's loads, the DAC, the comparator, the bias and the code inputs)
and ran AC on one at a time. The sum lies within 0.6 dB of the full deck,
which shares the 0.2 ohm source. At 1 GHz with no carrier:

.. list-table::
   :header-rows: 1

   * - supply branch
     - ``ff_passives_slow``
     - ``ss_cold_high``
     - tt
   * - TIA
     - -13.8 dB at 64 deg
     - -11.8 dB at 64 deg
     - -12.4 dB at 64 deg
   * - converter loads
     - -10.5 dB at -132 deg
     - -9.4 dB at -132 deg
     - -11.1 dB at -130 deg
   * - low-pass (C3)
     - -25.1 dB
     - -24.0 dB
     - -26.2 dB
   * - bias
     - -34.9 dB
     - -33.2 dB
     - -34.7 dB
   * - trim DAC
     - -64.1 dB
     - about -60 dB
     - -64.1 dB
   * - all
     - -16.9 dB
     - -17.1 dB
     - -21.6 dB

The DAC's outputs, the comparator and the code inputs carry nothing that
matters. Two nearly opposite shares remain. The TIA's own share is its
output's lead over the tap: with the TIA's supply alone at
``ff_passives_slow`` the output carries 0.248 of the ripple at +14.6 deg and
the tap 0.225 at -5.2 deg, since the current that charges the collector node
and the tap's loads flows through RF1. The converter's share comes from the
ripple on its loads, which C2 (from ``outn``) and the ref input's gate-drain
capacitance (from ``outp``) carry into the tap. Without C2 the converter's
share fell to -17.3 dB at ``ff_passives_slow``.

The lead over the tap is proportional to the TIA output's share of the
ripple, k0, which M1's transconductance and RD set. The bench prints it at
100 MHz: 0.230 at ``ff_passives_slow``, 0.291 at tt, 0.391 at
``ss_passives_fast`` and 0.538 at its top level at -20 C. Every capacitor
from vdd or from the converter's loads to the tap injects in proportion to
1 - k0, which falls as k0 rises. Over the thirteen corners of the plan's
budget, the capacitance from the tap to vdd that would null the 1 GHz residue
runs from 66 fF less than today (``ff_passives_slow``) to 81 fF more (the top
level at ``ss_passives_fast``), and it moves with k0. Between ``sf`` and
``fs``, where only the MOS devices differ, it moves by about 6 fF for each
0.01 of k0, while the MIM corners account for only about 11 fF either way. No
fixed capacitor meets -20 dB at every corner. The best found here (C2
removed, C3 at 60 fF) gave -19.6 dB and would lose the bandwidth (3.36 GHz at
``ss_hot`` without C2 and C3, ``ac``).

A correction proportional to the tap's own ripple does track. In a scratch
deck an ideal negative capacitance of 240 fF at the tap, with 110 fF less
capacitance from the tap to vdd and C3 removed, gave -26.2 to -33.1 dB above
50 MHz at the fifteen corners (the thirteen and the two further crossings).
Its bandwidth matters: with a single pole at 5 GHz it gave -21.9 dB at worst,
at 4 GHz -20.8 dB and at 1 GHz -13.5 dB. With the 5 GHz pole it also raised
the bandwidth at ``ss_hot`` from 4.31 to 5.47 GHz (``ac``). No passive
network gives it. Any capacitor from the tap to another node subtracts its
value from the coefficient of the tap's ripple in the injected current, so a
positive coefficient needs a node without signal whose ripple exceeds the
tap's, which only a non-inverting gain above one provides.

The three recorded attempts ran on the extracted detector and TIA with the
other blocks on their schematics, the first two at the thirteen corners and
the third also at the two further crossings:

- A device capacitance in place of C3, an NMOS of L = 0.75 um with its gate on
  vdd and its channel on the tap, as M1's gate capacitance would follow the
  MOS corner: -18.92, -17.94 and -17.01 dB at ``ff_passives_slow`` for a width
  of 1, 2 and 3 um. A capacitance moves by about 10% over the corners while
  the need moves by a factor of 2.7, and a MOS capacitance grows at ff, where
  less is needed.
- An NMOS follower on the tap (80 uA from nbias) with 85 to 120 fF of source
  capacitance split between vss and vdd, and a PMOS mirror of gain 3 back into
  the tap: -13.6 to -14.0 dB, worse than none. nbias carries 3% of the supply
  ripple above 10 MHz, and through the follower and the mirror that put
  0.2 mA per volt of ripple into the tap. With an ideal current source in its
  place the mirror's output conductance (L = 0.13 um) still put 88 uA per volt
  into the tap at 1 MHz, and at L = 0.5 um its gate node lagged vdd by 9% at
  1 GHz, which gave 0.2 mA per volt again.
- The same follower (100 uA from an ideal current source) into an rppd of
  5 kohm from vdd, whose drop drives a PMOS from vdd into the tap, so that no
  mirror gate has to follow vdd: -18.20 dB at ff transistors with wcs passives
  at 85 C and -19.15 dB at ss with bcs passives at -20 C, with 35 fF from the
  follower's source to vdd. The capacitance at the PMOS gate, scaled by the
  PMOS gain, injects like a capacitor from vdd and follows the PMOS corner.

By estimate, a corrector of 240 fF with 4 GHz of bandwidth needs about 5 mS
in its input device, and its input noise voltage reaches the tap multiplied
by 2 pi f times 240 fF. A MOS stage of about 100 uA has about 4.7 nV per
root Hz, which would put 15 pA per root Hz into the tap at 2 GHz, against
about 22 pA per root Hz of input noise. The circuit is therefore unchanged,
and the row stays at -17.43 dB at ``ff_passives_slow``. Were the 1 GHz
residue removed, the bias path from 3.5 to 7 MHz would limit the crossed
corners at -20.6 dB (``ss_cold_high``).

Fast acquisition: the time constant of the wrong transfer
----------------------------------------------------------

We first sized the acquisition switch from the pole of the reference over the
TIA output, (Rsw || R1 + R_tap) C, which a 20 um switch put at 2.39 ns at
ss_hot. After a carrier step the reference settled on a slower exponential,
3.34 ns at ss_hot and 2.37 ns at tt. With the switch on, C1 sits across RF1, so
the TIA output itself sags above the corner (from 127 to 89 ohm of
transimpedance with an 80 um trial switch at ss_hot) and the TIA's loop lies
in the path. A scratch trial
with an ideal resistor in place of the switch settled in 1.30 ns plus 8.2 pF
times the resistance at ss_hot, so even a perfect switch leaves 1.3 ns. The
``acquire`` bench now takes the time constant from the settling of the
reference after a current step into the collector node, and the switch is
44 um, 2.26 ns at ss_hot and 1.26 ns at ff_cold.

Wide fingers in the kit's PMOS model
------------------------------------

A 44 um switch in two fingers had no shorter time constant than a 30 um one,
and 80 um in two fingers a longer one. At ss_hot with 10 mV across it, 44 um in two
fingers gives 184 ohm and in eight 117 ohm, and 80 um in two fingers gives
228 ohm against 64.5 ohm in sixteen (scratch deck, kit model). The kit's model
gives a finger wider than about 5 um less conductance per width. The switch
uses fingers of 5.5 um and its dummy fingers of 4.4 um.

Charge injection of the acquisition switch
------------------------------------------

A 20 um switch opened on a gate ramp alone left the reference 0.97 mV, 0.15
step, above the TIA output 2 ns after ``acquire`` fell at tt, with no
carrier. The ramp is slow against the switch's own time constant but C1 is
large, so most of the channel charge stays on C1, and a half-width dummy does
not match it. A dummy driven by an inverter from the switch's gate, sized by
a sweep at every corner, cancels it. With the body on the reference the gate
couples into C1 as well, and the 44 um switch needs a 17.5 um dummy, which
leaves 0.001 to 0.027 step at the five corners.

The first ramps, from pull-ups of 0.3 and 1 um, were too slow. With the 1 um
one the dummy turned on at ss_hot 2 ns after ``acquire`` fell, just when the
bench reads the reference, and left -0.22 step there. A 4 um pull-up opens the
44 um switch in about 0.5 ns at ss_hot, and the release is over by 1.8 ns.

Acquire bench readings
----------------------

- With the time step free, the trapezoidal rule rang on the slow no-carrier
  waveform after the release, by about 0.5 mV at the reference and the TIA
  output, and ``meas avg`` over a 0.8 ns window found no point inside it. The
  switch deck holds the time step to 20 ps.
- At ss_hot the kit buffer's delay made ``acquire`` high for 10.04 ns of
  preamble. Its source now falls 0.15 ns early, and the bench fails a run
  with more than 10 ns.
- The deck runner takes any line that begins with "error" as an ngspice
  error, so the burst deck prints the held error as ``held_mv``.

Filter corner and bandwidth with the acquisition switch
-------------------------------------------------------

With the switch, its driver and its dummy, the ``model`` bench read the
corner at ff_hot as 16.14 MHz against 16.24 MHz before. The dummy's channel
and the switch's junction and gate add 57 fF to C1, and the off switch's
leakage at 85 C lowers R by 0.2%. C1 is now 72.8 um a side in place of 73 um,
which gives 16.23 MHz at ff_hot and 6.39 MHz at ss_cold (6.40 MHz before).

The switch's inner drain still loads the TIA output. The ``ac`` bench at
ss_hot gives 4.09 GHz against 4.31 GHz before. In scratch trials at ss_hot the
switch alone with a floating gate gave 4.15 GHz, with its gate tied to the TIA
output 4.05 GHz, and with the driver but no dummy 4.12 GHz, so most of the loss
is the drain junction, which the 44 um that the time constant needs sets.

The model's acquisition switch
------------------------------

The model's low-pass now takes ``acquire`` and passes
``V(in, out) (1 / R + on / Rsw)`` through its resistor, where ``on`` is
``V(acquire) / vdd`` held within 0 and 1. The ``model`` bench measures Rsw on
a third copy of the low-pass with ``acquire`` at vdd and its output 10 mV
below the TIA's no-carrier output, as the second copy measures R with
``acquire`` low. R, C and the filter corner are still measured with
``acquire`` low, and the staircase and both long patterns run with it low. A
model deck then steps the collector current by 50 uA with ``acquire`` high
and takes the fast time constant as the ``acquire`` bench takes it from the
transistors, from what is left 2 and 6 ns into the step. The deck takes
under 0.1 CPU seconds.

Results of ``model`` at each corner (``signoff sim``, extracted detector and
TIA), with the transistors' figure from the ``acquire`` bench:

.. list-table::
   :header-rows: 1

   * - corner
     - Rsw
     - (R || Rsw + R_loop) C
     - model
     - transistors
   * - tt
     - 82.7 ohm
     - 1.690 ns
     - 1.698 ns
     - 1.696 ns
   * - ss_hot
     - 116.7
     - 2.244
     - 2.251
     - 2.258
   * - ss_cold
     - 105.8
     - 2.156
     - 2.164
     - 2.169
   * - ff_cold
     - 58.8
     - 1.274
     - 1.282
     - 1.261
   * - ff_hot
     - 64.2
     - 1.310
     - 1.317
     - 1.303

The model lies within 1.7% of the transistors at every corner, and 0.007 to
0.008 ns above its own RC product, which the TIA's closed-loop pole adds. With
``acquire`` low every other figure of the bench is the same as before the
change at all five corners, so the model's agreement (0.06 to 0.92%), the
long pattern (no symbol error) and the filter corner (6.39 to 16.23 MHz)
stand.

Two failures on the way:

- With the low-pass capacitor a tenth of its size, the planted fault, the
  fast time constant is about 0.18 ns at tt, and 2 ns into the step the
  reference has settled within the simulator's tolerance. A scratch copy of
  the deck with C scaled at tt read 0.843 ns for an RC product of 0.841 ns,
  and at 0.50 ns stopped on a reference that did not settle on one
  exponential, which would have stopped the bench before the filter rows got
  their figure. The bench now prints the RC product and runs the deck only
  where it is at least 0.8 ns. Under the fault it prints that the time
  constant was not measured, and the filter corner reads 90.45 MHz at tt.
- The model's folder keeps the parameters of the last run, the PRBS15 one
  with the capacitor of the fastest corner, so the fast deck run again by
  hand there read 1.01 ns at tt. The bench writes the corner's own
  parameters before the deck.

The planted fault's patch still names C1 at 73 um a side and no longer
applies to the schematic, whose C1 is now 72.8 um. A copy of the patch for
72.8 um (23.02 um a side) applied, and ``filter_corner_high`` caught it at
tt.

Cost of a whole-circuit run
---------------------------

A ``function`` run at tt (extracted detector and TIA, revision 222629d) spent
109,698 of its 122,068 accepted time points and
41,094 of its 42,525 rejected ones in its 66 ns of carrier, and 12,370 and
1,431 in the 3 us of power-up and search before it. We counted each phase in a
copy of the deck that stops at 2.999 us, prints ngspice's ``rusage`` and
resumes. The carrier took 13.1 points a cycle from its first nanosecond on.

Scratch decks of 3 ns of carrier on the whole circuit at tt, with the code
held (``signoff sim``, extracted detector and TIA), gave the cause of both
figures:

- With no XSPICE instance in the deck, the step control took 5.6 points a
  carrier cycle and rejected 30% of its tries, and the TIA output less its tap
  lay 8.8 mV rms from a reference run at steps of 0.2 ps, against a 51 mV
  swing.
- One ``adc_bridge`` anywhere in the deck, even on a grounded source, raised
  that to 13 points a cycle, 1.4 mV rms from the reference, with the same share
  of rejected tries (27%). ``function`` holds the search's bridges, so its
  carrier runs at that density.
- The rejected points are the step control's own on the carrier: each
  accepted step lets the next grow, and a try that reaches the carrier's
  curvature is refused. A maximum step of 0.5 ps removed them all but took
  6,064 accepted points in place of 4,956 and 1,854 rejected, for the same
  time. A maximum step cannot be set for the carrier alone, since the search
  before it needs steps of up to 1 ns.

The lever was therefore the carrier window. With the preamble under
``acquire`` the window is 24.8 ns in place of 66 ns. The counts of both runs at
tt, made side by side, are in the README.

Eye decks at 0.5 ps
-------------------

The eye decks stepped the carrier at up to 0.4 ps. At 0.5 ps the smallest step
moved by -0.10% at tt and -0.15% at ``ss_hot``, the ratio and SNR by 0.03% at
most, and the runs took 188 and 208 s in place of 293 and 259 s (``signoff
sim``, extracted detector and TIA, machine otherwise loaded by other runs).
