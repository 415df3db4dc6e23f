Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan, and a second reading of the plan followed later.
Each finding below gives the failing case, its severity, the fix we took and
the run that covers it. Where the run has not been made yet, the table says so.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At the slow hot corner the base resistance and junction capacitance of each
       emitter leave about 0.8 of the base swing on the junction, so the step is
       about 0.6 of 0.275 Ic0. With Z_T = 200 ohm and a converter gain of 2 the
       step came to 22 mV before layout.
     - risks ``eye_step``
     - Budget a detector factor of 0.65 and a gain ``Z_T x G`` to suit the
       current. We later doubled Ic0 (see DR11), which halves the gain needed.
     - ``eye`` at ``ss_hot`` measured a smallest step of 22.3 mV on the
       schematic in the CI run, above the row but below the 28 mV budget.
   * - DR2
     - With two units a device the collector-node noise at the slow hot corner
       is about 22 pA/rtHz and the SNR falls to 26.5 dB.
     - risks ``snr``
     - Eight units a device, converter noise referred to the collector node
       below 10 pA/rtHz, schematic SNR of at least 29 dB.
     - ``eye`` noise at every corner, with the share of the detector and of the
       OSDI devices. A kT/C run showed that the rppd model makes thermal noise.
   * - DR3
     - At 1.08 V and -20 C a bleed at the TIA input leaves the converter tail
       no headroom, and without it the TIA device current collapses at the top
       level and compresses the top step.
     - risks ``eye_ratio``, ``eye_step``, ``bandwidth``
     - No bleed, a written DC stack with floors on the collector voltage, the
       tail headroom and the TIA device current.
     - ``ac`` prints the DC stack at each corner. At ``ss_cold`` (run before
       the DAC and comparator were in) the collector sat at 0.64 V, the tail
       at 0.21 V and the TIA device carried 2.3 mA, and 0.72 mA with the
       detector current of the top level. ``eye`` at ``ss_cold`` and
       ``ff_cold`` has not finished yet.
   * - DR4
     - On the 100 us ramp the supply is still 0.3 V short of its final value
       one microsecond after crossing 1.0 V, so a settling row judged on a
       voltage measures line sensitivity.
     - risks ``bias_startup``
     - Line sensitivity of at most 3 %/V for the reference current and Ic0,
       and settling judged on those currents.
     - ``startup`` with both ramps, and the bias block's supply sweep.
   * - DR5
     - Data raises the base current by up to 0.5 uA. Through a 4.4 kohm filter
       resistor that drops the bases 2.2 mV and every step 10%, and an eye
       started from the no-carrier base voltage hides most of it.
     - risks ``eye_step``
     - Base-bias filter of 1 kohm with at least 30 pF, and the eye starts both
       filters at settled values found from its own staircase.
     - ``eye`` draws the staircase's mean extra base current off the tap for
       its starting point. The ``settling`` make target runs 150 ns of PRBS at
       ``ss_hot`` from the no-carrier point against the eye's settled start
       (results in the README).
   * - DR6
     - A 64-cycle wait lets the bias and filters move during the search, and
       18 to 27% of seeds end above 4 mV at the slow cold corner.
     - risks ``offset_trimmed``
     - A 256-cycle wait (2.56 us) before the first trial.
     - ``trim`` at ``ss_cold`` prints the converter input at each strobe. With
       no mismatch it stayed within 0.04 mV of zero at all six.
   * - DR7
     - Self-heating of npn13G2 can stall the cold power-up runs.
     - can block cold corners
     - Where a run stalls, the detector and replica units take ``selft=0`` in
       that bench. A stall did come (DR13), and its cause was the integration
       method, not self-heating, so self-heating stays on.
     - See DR13.
   * - DR8
     - A sign search ends on the largest code whose output is not above zero,
       so the residual lies in -1 LSB to 0.
     - costs 0.75 mV of margin
     - The DAC zero was offset by half an LSB. DR20 showed that this cannot
       centre the residual, and the half LSB now follows ``done``.
     - See DR20.
   * - DR9
     - The kit gives each npn13G2 instance a 10% area sigma. One replica
       instance gives Ic0 a sigma of about 10%.
     - costs ``eye_step`` margin
     - Eight separate replica units in the detector cell, in one common-centroid
       array with the detector units.
     - The ``mismatch`` make target, 20 seeds at ``ss_hot`` on the extracted
       core, gave a sigma of Ic0 of 4.1% of its mean, and the ``startup``
       second draw of 40 seeds at ``ss_cold`` gave 3.8%.
   * - DR10
     - A carrier step near 0.2 ps makes the transistor benches the cost of CI.
     - CI time
     - ``function`` runs data for three low-pass time constants and the window
       only, and we keep a CPU time for each bench.
     - The CPU time per bench of the clean-clone CI run is in the README. It
       has not been timed on two cores. See DR17.

Changes after the first reading
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - With Ic0 = 0.25 mA the TIA and converter reached 3.2 GHz at the slow
       hot corner for the gain the step needs (see the design notes).
     - risks ``bandwidth``
     - Ic0 = 0.5 mA with the same eight units a device and half the RF. This
       changes the plan, and the new plan has not had a second independent
       reading yet.
     - ``ac`` at ``ss_hot``, and ``eye`` at every corner.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The reference follows the data. At the fastest filter corner a run of
       top-level symbols decays towards the threshold within about 21
       symbols, and random data moves the reference by about 0.11 step rms,
       yet no data limit was stated and no row decoded a long PRBS.
     - risks the link, no row catches it
     - The README states the data balance, run length and settling time the
       IP needs. The model command will decode the long PRBS with fixed
       thresholds at every corner and fail on any symbol error.
     - The ``model`` bench at every corner in CI decodes 4,007 symbols of
       PRBS7 with fixed thresholds. See DR21.

Review of the first cut
-----------------------

The first cut was read and run beyond CI, with other corners, another PRBS
seed and another draw of mismatch seeds. DR11 and SR1 above were recorded
during the first cut. Figures below name their run and say whether they come
from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The smallest step at ``ss_hot`` was 22.3 mV against 20 mV, 11% of
       margin before layout and mismatch.
     - ``eye_step``
     - RD of 72 ohm, converter loads of 155 ohm and a 130 um pair, and Ic0
       flat over temperature (see DR19). Five recorded attempts in the design
       notes show the plan's 26 mV out of reach within the DC stack at 1.08 V,
       so the budget stays on the pending list.
     - ``eye`` and ``ac`` at every corner in CI: 24.32 mV and 4.14 GHz at
       ``ss_hot`` on the extracted core (24.45 mV and 4.50 GHz on the
       schematic). The ``mismatch`` make target: smallest staircase step over
       20 seeds at ``ss_hot``, mean 25.33 mV, sigma 0.55 mV, mean minus three
       sigma 23.7 mV (extracted).
   * - DR13
     - One power-up ``trim`` run at ``ss_cold`` stopped at 8.4 ns with a time
       step too small in a replica unit.
     - ``offset_trimmed``
     - The cause is the trapezoidal rule at 1e-3 during power-up, not
       self-heating (a stalled sample stalled again with self-heating off and
       finished with gear). ``trim`` now starts from the settled point, and
       power-up under mismatch is ``startup``'s, with gear.
     - ``trim-second-draw``: 40 of 40 runs finished. ``startup-second-draw``:
       40 of 40 runs of the 10 ns ramp finished at ``ss_cold``, settled in
       339.8 to 349.2 ns (extracted core).
   * - DR14
     - On a second draw the residuals spread from -3.2 to +2.8 mV, and some
       searches ended two to four codes off.
     - ``offset_trimmed`` margin
     - Break-before-make switch drivers and a faster span follower in the DAC,
       and larger latch devices in the comparator (design notes).
     - ``dac-settling`` and ``comparator-offset`` make targets (README), and
       both draws of ``trim``.
   * - DR15
     - The bases saw levels 1 to 2% low.
     - ``eye_ratio`` accuracy
     - A short first staircase measures the base levels and corrects the
       source amplitudes.
     - ``eye`` prints the four base levels. In CI each lies within 0.06% of
       its target at every corner.
   * - DR16
     - ``make test`` failed on a fresh clone with no pytest.
     - the README's promise
     - The Makefile installs ``requirements.txt`` (numpy and pytest, pinned)
       before the stimulus and the tests.
     - Both README commands in a fresh clone with an empty HOME (see the
       README).
   * - DR17
     - CI took 44 minutes. Each ``trim`` seed spent 80% of its points in the
       256-cycle wait, and the ``function`` runs started 17 minutes in.
     - CI time
     - The wait is the parameter ``WAIT_CYCLES`` of ``offset_search``, 256
       in ``function`` and 16 in ``trim``, which starts from the settled
       point and takes about 35 s. Listing ``function`` first did not change
       the order, since the sign-off starts runs in about the order of the
       rows. The eye decks run at a relative tolerance of 1e-3, and the
       ``model`` bench runs a short staircase of its own (design notes).
     - The CPU time of each bench of the clean-clone CI run, in the README.
       That run took 41 minutes 19 s, still over the plan's 40 minutes, and
       the miss is on the pending list.
   * - DR18
     - A PMOS source that raises the TIA loop gain makes the TIA output pole
       dominant.
     - ``bandwidth``
     - No PMOS source. The TIA output node carries 224 to 234 fF on the
       schematic, against 0.35 pF.
     - ``ac`` and ``stability`` at every corner in CI.
   * - DR19
     - Raising Ic0 with temperature lowered the step, because the TIA output
       sits RF x 2 Ic0 above the collector node. The first cut's bias already
       raised Ic0 from 0.34 mA at ``ss_cold`` to 0.74 mA at ``ff_hot``.
     - ``eye_step``, ``bandwidth``, ``eye_ratio``
     - A Vbe/R share in the replica feed holds Ic0 flat over temperature
       (412 to 415 uA at the slow corners, 534 to 547 uA at the fast ones).
     - ``eye`` and ``ac`` in CI, and ``eye`` at ff, 85 C and 1.08 V in the
       ``crossed`` make target.
   * - DR20
     - A sign search ends on the largest code whose output is not above zero,
       whatever constant the DAC adds, so the residual lay between -1 LSB and
       0.
     - half the residual budget
     - The DAC adds its half LSB only once ``done`` rises, through the
       switched termination of its second ladder, a new input of the IP.
     - ``trim`` residuals at ``ss_cold`` in CI: 40 of 40 within 4 mV, from
       -2.30 to +2.61 mV (extracted core). The second draw is in the README.
       The ``logic`` bench sweeps the offset over +-50 mV in 0.1 mV steps at
       three LSBs and three comparator offsets, and finds every residual
       within half an LSB of the comparator's threshold.
   * - DR21
     - In 4,000 Gray-mapped symbols of plain PRBS15, 8% of the 64-symbol
       windows have a mean beyond 0.25 step, and the mean filtered at the
       fastest corner reaches 0.30 step. With fixed thresholds a long run can
       fail on wander alone.
     - the model's long run and the data requirement
     - The data requirement is now the filtered mean at the fastest low-pass
       corner within 0.2 step of the centre and no run longer than 8 symbols,
       checked by ``pam4.requirement`` with its tests. The ``model`` bench
       measures the corner at every corner (6.40 to 16.24 MHz, the fastest at
       ``ff_hot``), runs 4,016 symbols of PRBS7, which stays within 0.17 step
       at 16.24 MHz with runs of at most 4 symbols, and reports plain PRBS15
       at 16.24 MHz beside it. Plain PRBS15 from seed 1 reaches 0.61 step,
       more than the 0.30 of the failing case, which another seed may give.
     - ``model`` at every corner in CI: no symbol error in the 4,007 decoded
       PRBS7 symbols. The plain PRBS15 run gives 28 to 30 errors at every
       corner and gates nothing. ``make test`` runs the requirement's tests.

Reading of the fourth revision
------------------------------

The fourth revision goes beyond the specification with supply rejection, a
power-down input and a current-steering trim DAC. DR22 to DR25 came from the
built design and DR26 to DR30 from one independent reading of the revision.
Figures name their run. The CI run is the clean-clone ``.ci/run`` of this
revision, with the detector and TIA extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - With AC on the supply the output carried the ripple at -1.8 dB at tt
       and +0.1 dB at ``ss_hot``, flat from 10 MHz to 1 GHz, since the
       reference returns to vss and the TIA output carries about 0.3 of the
       ripple.
     - every eye row in a real supply
     - The low-pass returns its capacitor to a tap in RF, which carries the
       output's share of the ripple and little signal. 96 fF from outn cancel
       the converter's ref input on the tap, 20 fF go from the tap to vdd, and
       10 pF hold the replica feed's gate to vdd. The trim DAC's switch
       drivers sit on a filtered rail. No standing current is added.
     - ``psrr`` row at every corner in CI. The design notes give the attempts.
   * - DR23
     - A held-out draw gave one ``trim`` run at ``ss_hot`` whose operating
       point failed at a DAC ladder node.
     - sign-off reliability
     - On the first DAC every operating point of draw 4 needed gmin stepping
       and 29 of 200 warned of a singular matrix at DAC nodes. The
       current-steering DAC has no amplifier and no floating compensation
       node.
     - ``make operating-point``, draws 4 and 5 of 40 seeds at every corner:
       400 of 400 runs finished, each after gmin stepping (README).
   * - DR24
     - CI took 41 minutes, with ``function`` started 10 minutes in.
     - the 30-minute aim
     - The locked rows list ``function`` first. The current-steering DAC
       cuts the cost of a time point (a schematic ``function`` run at tt
       took 16 min against 24.8 min), and the extracted TIA's switch is drawn
       in 20 fingers.
     - The clean-clone CI run took 37 min 40 s and 238 CPU minutes, since
       ``function`` still takes 24 to 26 min in CI. Missed, and on the
       pending list.
   * - DR25
     - The power row had 3% left, 12.61 mW against 13 mW.
     - ``power``
     - Nothing added draws standing current. The DAC draws 0.43 mA in place
       of 0.64 mA.
     - ``function`` at tt in CI, and the split by block from ``powerdown``.
   * - DR26
     - A capacitor ratio cannot follow the TIA's supply share, whose zero near
       2 GHz and spread over the corners left -17 dB at best at ``ss_hot``.
     - the supply-rejection budget
     - The return follows the tap, whose share tracks the TIA output at every
       corner. The ``psrr`` bench measures the top level's collector current
       at the corner with the model's detector deck and injects it, since the
       ``ac`` bench's 4.1 Ic0 overstates it at the slow corners.
     - ``psrr`` at both operating points and every corner in CI.
   * - DR27
     - A held reference would be lost on wake-up, since the TIA output falls
       about 0.1 V before Ic0 returns.
     - the plan's hold and ``filter_corner_low``
     - The low-pass keeps no switch and re-acquires within the wake-up time.
       The bias discharges the replica's node in power-down so that its
       start-up acts on wake.
     - ``wake`` row at every corner in CI.
   * - DR28
     - ``pd`` during the search left the code at 0 or 63.
     - the offset row in use
     - ``pd`` sets the first flop of a two-flop synchroniser at once. The
       search parks with its strobe low a cycle before its clock stops, a flop
       set by ``pd`` blocks any strobe until it wakes, an unfinished search
       restarts with the full wait and a finished one keeps its code.
     - ``logic`` bench in CI: seeded pulses, glitches shorter than a cycle,
       one-cycle pulses and edges on a strobe, 480 power-downs.
   * - DR29
     - The search stayed clocked in power-down, about 29 uA by estimate.
     - standby current
     - The search gates its own clock with ``sg13g2_lgcp_1``. The flow bench
       prints the power-down current from OpenSTA's power report at the fast
       corner with the free clock running.
     - ``flow`` in CI prints ``logic_powerdown_ua`` beside the analog
       ``standby`` row.
   * - DR30
     - Listing ``function`` first leaves CI near 35 minutes.
     - the CI budget
     - The current-steering DAC and the smaller extracted TIA cut the cost of
       a time point. The planted faults stay on short benches.
     - The CI time in the README: 37 min 40 s, missed.

Review of the fourth revision and reading of the fifth
------------------------------------------------------

The fourth revision's review found DR31 to DR36 in the built design, and one
reading of the fifth revision's plan DR37 to DR40. DR41 was filed against
the built search after the CI run. The CI run is the clean-clone ``.ci/run``
of this revision, with the detector and TIA extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR31
     - ``psrr`` at corners where transistors and passives part gave -17.4 dB
       at 1 GHz (ff with wcs passives, ss at 1.32 V and -20 C), since fixed
       capacitors cancel a residue that follows the MOS devices and RD.
     - the -20 dB budget at a real pairing of process corners
     - Not fixed. The residue was traced to the TIA output's lead over the
       tap, which scales with the output's share of the ripple (0.23 to 0.54
       over the corners), against the converter's share. Every capacitor
       injects in proportion to one less that share, so no passive
       correction tracks it. Three attempts at a device correction failed
       (design notes), and the fixed 96 fF and 20 fF stay.
     - ``psrr`` in ``make crossed`` at the six crossed corners, ``sf`` and
       ``fs``: -17.91 dB at worst (ss with bcs passives at -20 C), with five of ten
       crossings missing -20 dB, after the CI run. On the pending list with its best figure.
   * - DR32
     - The model read 2 to 6% low at every corner since the tap.
     - the plan's 3%
     - The detector's steps are flatter than one eta gives. The model's
       detector now solves its law with a series resistance fitted to the
       four levels, the detector deck loads the collector with the TIA, the
       converter is fitted from steps at the staircase's rate, and the TIA
       carries its port resistances.
     - ``model_agreement`` in CI: 0.06 to 0.92%.
   * - DR33
     - A ``function`` run at tt took 122,144 accepted and 42,543 rejected
       time points, 26 minutes in CI.
     - the 30-minute aim
     - The burst's preamble under ``acquire`` cuts the carrier window from
       66 to 24.8 ns. The rejected points are the step control's on the
       carrier (0.37 for each accepted point in the carrier against 0.12 in
       the search), and a maximum step that removes them costs as many
       accepted points, so the window is the lever.
     - Counts before and after in the README, and the CPU time of the two
       runs side by side: 419.8 s against 874.9 s, 0.48.
   * - DR34
     - Records describe an earlier circuit.
     - figures a user reads beside the rows
     - Every record is rerun once on the final circuit, with every leaf
       extracted, in the next revision. ``dac-settling`` was rerun on this
       one.
     - Not covered yet: the README names each record's revision, and the
       pending list holds the rerun.
   * - DR35
     - ``dac_settling`` stopped once at ``ff_hot`` on an invalid plot
       reference in its ``done`` figure.
     - record reliability
     - The deck read ``done`` through a second analysis and plot names. It
       now sweeps code 32 with ``done`` high as the last point of its static
       sweep, so no line names a plot. The stop was not seen again in five
       runs of the old deck.
     - ``dac-settling`` twice at every corner with no error (README).
   * - DR36
     - The logic benches simulated the search with a hand-written clock gate.
     - the cell that the flow places is not the one verified
     - The ``logic`` bench and both co-simulation models take the kit's
       ``sg13g2_lgcp_1`` with its primitives, in Icarus and in Verilator.
       The hand-written model is gone.
     - ``logic`` in CI: 0 failures in 10,887 searches, and the planted logic fault 19,706
       failures.
   * - DR37
     - The preamble's ripple is held when the switch opens, up to 0.12 step
       with outer levels at ``ff_hot``.
     - the acquisition target and ``function``'s slicer
     - A preamble of inner levels, a fast time constant of 1.26 to 2.26 ns,
       and a gate ramp with a dummy driven from it.
     - ``acquire_error`` in CI, released at three phases at every corner:
       0.061 step at worst (``ff_cold``).
   * - DR38
     - The tap's resistance sits in the fast path, and the model, whose TIA
       drove the low-pass through 1 ohm, would acquire twice as fast.
     - the acquisition target and the model's burst
     - The switch is sized against the settling that the bench measures
       after a current step with the TIA in the loop, which leaves 1.3 ns
       at ``ss_hot`` even for an ideal switch (scratch deck, extracted core), since the capacitor then sits
       across the upper part of RF. The model's TIA has its output and tap
       resistances and its low-pass takes ``acquire``.
     - ``acquire_time_constant`` in CI: 1.26 to 2.26 ns, and the model's figure
       beside it in the README.
   * - DR39
     - The plan's example fixes for supply rejection break the step, noise,
       power or bandwidth.
     - step, noise, power, bandwidth
     - The capacitor stays on the tap. No replica TIA and no PMOS source
       load was built.
     - Every row at the five corners in CI.
   * - DR40
     - Little of the CI budget is left for five more extracted leaves.
     - the CI budget
     - ``function`` halved, the eye decks step at 0.5 ps and ``startup`` at
       5,000 points a run. The extracted detector and TIA hold 47
       capacitors, 14 of them under 0.1 fF and 0.4 fF in all, which join
       nodes that devices already join and cost no unknown, so no threshold
       was set. The cost of a time point on the fully extracted IP is
       measured when every leaf is drawn.
     - The CI time in the README: 21 min 06 s and 121 CPU minutes.
   * - DR41
     - A reset that sees no rising ``clk`` edge can block every strobe,
       ending the search on code 0 or 63.
     - 4 mV offset
     - Datasheet and README require ``rst_n`` low across a rising ``clk``
       edge.
     - No bench covers it.
