Design review
=============

The first landing contains the hand-sized shared op-amp (opamp_shared), its schematic
generator, its testbenches, its Magic layout generator and its signoff configuration.
The tables below hold every finding of the design review of the first plan, the three
cases of a second review, the four findings of the review of the changed plan and the
seven findings of the review of the landed tables and loop, and the twelve findings of the
review of the plan against the specification. Each row gives the fix we took and the test
or run that covers it. Where that part is not built yet, the row names its key in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix taken or reason for none
     - Covered by
   * - 1\. Quantizer timing
     - phi1c coincided with stage 4's own slot, so the latch decided on stage 3's result
     - high
     - Stage 4 is sampled at the falling edge of phi1r and regenerates in phi1c of the next
       period, and the coefficients are synthesised for those delays.
     - tests/test_loop.py (the sample edge ends stage 4's slot, the bit reaches stage 2 one
       period later) and the second loop simulation with a clocked comparator
       (tests/test_second_sim.py, runs of 2026-12-23 in "Loop plan of the audio modulator").
       The quantizer itself is not built yet (``quantizer:*``).
   * - 2\. Phase-margin slot
     - Sizing for 55 deg at the largest CL (i2) leaves i3 at 51.8 deg
     - high
     - The first cut takes the worst slot by beta x CL in the hand calculation (Shared
       op-amp, first cut: "Hand calculation"). The phases bench measures every slot; with
       the provisional sets i2 and i3 are the worst at every point.
     - pm_i2, pm_i3 and pm_i4 in ``signoff run``, which the first cut misses on the plan's
       capacitor sets (``opamp_shared:spec:pm_i2`` and the next two rows). The plan's picker takes the largest
       beta x CL, and tests/test_loop_requirements.py holds the failing case (beta 0.45, 0.59,
       0.59 and CL 0.72, 0.66, 0.41 pF must give i3) in both slot orders. The sizer's use of
       the pick is not built yet (``boma:opamp:shared``)
   * - 3\. Headroom and gain at 1.2 V
     - No input pair works at a 0.6 V input common mode, and L = 0.35 um gives about
       58.6 dB
     - high
     - NMOS input pair with its common mode vcmi = 0.9 V set by the testbench, a folded
       cascode first stage and lengths of 1 to 2 um in the gain path (Shared op-amp,
       first cut: "Circuit").
     - tests/test_oppoint.py (least margin 52.2 mV) and dc_gain in ``signoff run``
       (worst 64.19 dB after extraction), both runs of 2026-12-23. The schematic is not
       yet gated on every row (``boma:prelayout``), and the sizer's refusal of 0.6 V is not built yet
       (``boma:opamp:shared``).
   * - 4\. Second loop simulation
     - A state error of 1e-6 changes a bit within 90 to 450 samples, so bit-exact
       comparison fails correct code
     - high
     - Replay ngspice's bits into the numpy loop filter and compare the states within 2 %,
       both over the whole record and one period at a time from ngspice's states.
     - tests/test_second_sim.py for s = 2, 3, 4 (worst 0.56 % of full scale over 300
       periods, run of 2026-12-23) and the planted fault tests/faults/loop_delay.patch,
       which it catches at the first sample.
   * - 5\. Settling window and reference
     - The row allowed 65.1 ns while a switch is closed for 63.1 ns, and an ideal
       reference fails a 62 dB design
     - medium
     - The settle window is 63.1 ns, measured against the run's own final value from an
       extended run of four slots.
     - tests/test_benches.py and settle_i2 to settle_i4 in ``signoff run``, which are not
       met yet (``opamp_shared:spec:settle_i2`` and the next two rows)
   * - 6\. Two-pole settling
     - At beta = 0.45 and 55 deg the step takes 113.6 ns against 65.1 ns for one pole
     - high
     - The first cut is sized from a hand calculation for p2 >= 2 beta GBW in every slot
       (4.7 to 6.5 in that calculation). The measured margins show a further pole at the fold nodes
       that the hand formula leaves out (Shared op-amp, first cut: "Measured").
     - The settle and phases benches in ``signoff run``. The budget test against the
       closed-form two-pole step is not built yet (``boma:opamp:shared``)
   * - 7\. GBW check
     - A GBW formula without 2 pi is sized into, and ngspice agrees with it
     - high
     - Pin the formulas with the hand values 41.96 MHz and 39.5 V/us within 1 %, and read
       GBW a decade below the crossover.
     - tests/test_firstcut.py and tests/test_loop_requirements.py pin the first cut's and the
       plan's formulas to the hand values. The comparison with ngspice .ac and .tran and its
       planted fault are not built yet (``boma:check:gbw_sr``, ``boma:fault:gbw_2pi``)
   * - 8\. Provisional capacitor sets
     - Without a DAC capacitor at i3 and i4 no NTF is stable
     - medium
     - The provisional sets gave way to the plan's drawn capacitors, every one a whole number
       of its stage's unit, and ``loop`` refuses a pole at \|z\| >= 1 for the ideal
       coefficients and again for the drawn counts.
     - tests/test_loop.py refuses the set without DAC capacitors into stages 3 and 4 at 16
       choices of the other two coefficients, and tests/test_loop_requirements.py refuses a
       drawn set with four times stage 4's DAC capacitor (pole at 1.39).
   * - 9\. CI budget
     - 330 runs with 15 s transients take about 74 min on 2 cores
     - high
     - CI runs the short form of every bench; signoff runs them at the nine points and
       over 40 mismatch samples.
     - .ci/run on a clean clone held to 2 cores (taskset -c 0,1, so BOMA_JOBS=2 and
       signoff two runs at a time), 2026-12-23, on the first commit with this design:
       25.8 min in all, 24.3 min of it the spec check (an earlier commit's run took
       25 min). It is a run, not a test: nothing holds the time.
   * - 10\. Tables, finger width and start-up mode
     - pfet_01v8_lvt gives 0.96 uA/um with 2 um fingers and 0.72 with 10 um, and hsa
       mode changes the result again
     - high
     - Every ngspice run gets signoff's start-up settings, and the gm/ID tables carry finger
       width as an axis (0.7, 2 and 4 um); a lookup at another finger width is refused.
     - tests/test_lut.py: the tt 27 C tables against a direct .op at six points off the
       grid, two of them at W = 20 um with nf = 10 (worst 1.69 % on ID/W, limit 2 %), and
       the same .op without hsa mode, which disagrees by up to 38 % ("gm/ID tables",
       runs of 2026-12-23). The layout drawing the chosen finger width waits for the
       sizer (``boma:opamp:shared``).
   * - 11\. ``--shared-from``
     - ``--shared-from 3`` got Ts/3 instead of Ts/2, so GBW came out 1.5 times too high
     - medium
     - The slot is Ts/max(2, L-s+1), and stages 1 to s-1 have their own op-amps.
     - tests/test_loop.py and tests/test_cli.py (slot, own stages and plan for s = 2, 3, 4
       at L = 4 and s = 2 at L = 2 and 3).
   * - 12\. Spectrum window
     - Without a window an ideal loop measures 101.2 dB at -6 dBFS instead of 126.1 dB
     - high
     - Coherent sampling, a 7-term Blackman-Harris window, the main-lobe bins as the
       signal, and the slope taken at -6 dBFS. Correction: the review's 126.1 dB and 111 dB
       came from the symmetric Hann and a narrow signal lobe. The reference loop at
       -6 dBFS measures 54.2 dB with no window, 111 dB with the symmetric Hann, 131.0 dB
       with the periodic Hann and 131.9 dB with the 7-term window, so only the rectangular
       and the symmetric Hann windows fail.
     - tests/test_loop_checks.py: the rectangular window reads 54.2 dB and numpy's
       symmetric Hann 111.3 dB against 131.9 dB (run of 2026-12-23). The periodic Hann
       reads 131.0 dB, so test_hann_window_reads_below_blackman_harris, written from the
       review's wrong figure, stays in as a listed miss; the OSR 128 value misses the NTF
       integral by 8.1 dB (``boma:check:sqnr_slope``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix taken or reason for none
     - Covered by
   * - 1\. Slew from the previous output
     - Slew and settling ignore the jump from the previous integrator's output to the next
     - not rated
     - The case held (settle bench on the schematic, runs of 2026-12-23): the move adds
       12.6 ns at tt 27 C (40.4 to 53.0 ns) and 17.1 ns at ss 85 C (49.3 to 66.4 ns). The
       settle bench now starts each slot with the op-amp holding the previous slot's
       output (x_prev = +0.5 V) and Ci holding this integrator's output (x_held = -0.2 V),
       so the output moves 1.0 V.
     - tests/test_benches.py and settle_i2 to settle_i4 in ``signoff run``, not met yet
       (``opamp_shared:spec:settle_i2`` and the next two rows). Sizing from the loop's
       largest move is not built yet (``boma:loop:requirements``).
   * - 2\. Quantizer sampler
     - The quantizer has no sampler while its input is undriven in phi1c
     - not rated
     - Recorded for the quantizer's description: sampling switches and hold capacitors
       inside the quantizer cell open at the falling edge of phi1r, and its benches run
       from the held capacitors. Nothing was simulated: the quantizer does not exist.
     - Not built yet (``quantizer:*``, ``boma:quantizer:kickback``)
   * - 3\. Clocking with later sharing
     - The loop's delays cannot be clocked when sharing starts at stage 3
     - not rated
     - Recorded for the loop: slot order, bit timing and difference equations are defined
       for every accepted ``--shared-from``, the coefficients are synthesised from them,
       and the second loop simulation runs for s = 3 and 4. The own stages take each
       other's results one period late, the shared ones hand over within the period.
     - tests/test_loop.py (realised NTF for s = 2, 3, 4 at L = 4) and
       tests/test_second_sim.py (s = 3: 0.42 %, s = 4: 0.44 % of full scale over 300
       periods, runs of 2026-12-23).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix taken or reason for none
     - Covered by
   * - 13\. Slot start state
     - A bench that precharges the whole load to the previous output kicks the input by
       150 mV where the circuit, whose next-stage capacitor starts empty, kicks 239 mV
     - high
     - The plan ranks every record's samples by the input kick of the charge balance, with
       the next stage's capacitor empty and, in i4, the quantizer's hold capacitor at its last
       sample, and exports the three worst per slot. The settle bench runs them one after
       another in one deck run, each from its own charges, and prints each slot's worst. The
       slew requirement comes from the largest kick (Loop plan of the audio modulator,
       "Requirements per amplifier and slot").
     - tests/test_benches.py: an OTA macro-model for which an empty and a precharged
       next-stage capacitor settle at 64.9 and 61.3 ns, either side of 63.1 ns, both through
       settle.sp and both within 0.3 ns of the closed form; the worst of three states in both
       orders. tests/test_loop_requirements.py: the kick of the finding's slot by hand (-0.346 V
       empty, -0.215 V precharged). The sizer's use of the slew requirement is not built yet
       (``boma:opamp:shared``)
   * - 14\. Sizing the planted phase-margin faults
     - The enlarged second-stage pair at 84 fingers still meets 55 deg (55.4 deg at ff 85 C)
     - high
     - The enlarged pair is planted at 168 fingers, six times the design's 28, which gives
       48.7 deg at ff 85 C on the schematic (the phases bench, run of 2026-12-23). The shrunk pair stays in as a listed miss, because
       the phase margin is set at the fold nodes and the smaller pair unloads them.
     - tests/test_faults.py runs each patched schematic once; the large_second_pair fault in
       ``signoff run`` (caught on the provisional sets: 41.06 deg at ff 27 C after extraction, 9 of 9 points out, in the 2-core CI run of 2026-12-23). On the plan's sets pm_i2 fails without
       any patch, so neither pair fault can catch anything
       (``opamp_shared:faults:large_second_pair``, ``opamp_shared:faults:small_second_pair``)
   * - 15\. CI budget after the changes
     - The changes push the pooled work to about 94 CPU-minutes, 52 min of CI on 2 cores
       before R and C extraction
     - high
     - The swing bench reads its edges in a post script, the settle bench's time step is
       limited to 100 ps instead of 50 ps, and the cm bench takes a time-step limit of 1 ns instead of 100 ps. The new common-mode
       loop and start-up benches are short.
     - The benchmark in "Shared op-amp, first cut" ("Bench time"): .ci/run on a clean clone
       held to 2 cores with every fault entry present, 17 min against 33 min before, the spec check 745 s against 1868 s (runs of 2026-12-23). The R and C slowdown is
       not measured yet (``boma:pex:rc``)
   * - 16\. Passive corners
     - A run that loaded the kit's ss section alone would have nominal MIM capacitors, 11 %
       off in GBW against signoff's ss
     - medium
     - Every run composes its corner as signoff does, with the resistor and capacitor files
       of the passive corner swapped into the transistor corner's section.
     - tests/test_kit.py: the header at ss holds only the high resistor and capacitor files
       and at ff only the low ones, and a MIM capacitor measures 1.129 times its typical
       value at ss

Review of the landed tables and loop
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix taken or reason for none
     - Covered by
   * - 17\. Finger count at the corners
     - pfet_01v8_lvt at ff -40 C with 7 fingers of 4 um reads ID/W 8.7 % above a direct .op,
       because the corner's threshold shift scales with the total width
     - high
     - Every lookup names the finger count. Each table holds the threshold of 1 to 64
       fingers for every length and finger width (read linearly in 1/nf), and a lookup
       reads one finger at VGS less the shift. A current factor from the same sweep takes
       the mobility's part, which the shift alone leaves at up to 3.1 % on 0.7 um fingers.
     - tests/test_lut.py: the review's two points (now 0.00 and 0.01 % in ID/W) and 24
       drawn multi-finger points at tt, ss and ff; tests/test_gmid_table.py: the shift, the
       factor and the count read between the table's counts. ``make lutcheck`` at all nine
       corner and temperature points: worst 0.70 % over 216 points ("gm/ID tables",
       "Checks", run of 2026-12-24).
   * - 18\. Length grid and bin edges
     - Between the grid lengths 0.35 and 0.5 um a lookup misses fT by 6.0 %
     - medium
     - Length is discrete, as amended by finding 21.
     - As finding 21.
   * - 19\. Scaling on one record
     - The plan's loop from an empty bit history reaches 0.589 V on stage 4 at -4 dBFS,
       where the plan scaled to 0.500 V on one record
     - medium
     - As amended by finding 20.
     - As finding 20. On the earlier plan's coefficients the set reaches 0.590, 0.556,
       0.607 and 0.868 V at -4 dBFS (run of 2026-12-24, "Loop plan of the audio
       modulator", "Steps and moves").
   * - 20\. Stable amplitude from one record
     - At the plan's -4 dBFS, 4 of 390 records run away, and the largest moves per slot
       on bounded records are about twice those of the plan's record
     - high
     - The plan runs 390 records (DC of both signs and every odd in-band bin, from bit
       histories +1, -1 and empty) on a 0.5 dB grid from the tone's run-away amplitude
       down, finds the lowest amplitude at which any record runs away (-4 dBFS), scales
       every stage to the set's largest peak 1 dB below it (-5 dBFS), and reads the
       steps and moves from the same set there. The plan records the set, the counts,
       the run-away amplitude and the back-off.
     - tests/test_loop_records.py: the survey against the time loop record by record, a
       set in which a record other than the first sets the peak (both orders), a single
       record running away lowering the scaling amplitude (both orders), the walk down
       and up the grid, and the committed plan's set (4 of 390 lost at -4 dBFS, none
       below). Runs of 2026-12-24 in "Loop plan of the audio modulator".
   * - 21\. Grid lines at the bin edges
     - Lines at the bin edges leave finding 18's error inside the bins (5.7 % between 0.5
       and 1.0 um)
     - high
     - The tables hold 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1, 1.4, 2, 2.8 and 4 um, and a
       lookup at another L is refused with the lengths listed. The lines at 0.6 and 0.85 um
       come from the steps in fT and pfet gm/gds between 0.5 and 1 um ("gm/ID tables",
       "Lengths").
     - tests/test_gmid_table.py (lengths just off a line refused, with the list);
       tests/test_lut.py (the review's lengths 0.411, 0.368 and 3.508 um refused, and the
       points at the nearest lines within 0.2 %)
   * - 22\. Budget of a width axis
     - A total-width axis would cost about 20 times the sweep
     - high
     - No width axis. One sweep of all counts side by side (the finger deck, 2.7 s alone in
       a trial whose script was not kept) per table; the 18 tables took 68.2 s on 8 cores against 80.8 s before, with 12
       lengths instead of 8 ("gm/ID tables", "Budget", runs of 2026-12-24).
     - As finding 17
   * - 23\. Drain capacitance of many fingers
     - One finger overstates the drain capacitance of 7 to 32 fingers by 50 to 67 % at
       every corner
     - medium
     - The grid stores the intrinsic cdd and the junctions of one finger apart. A bulk sweep
       of one and three fingers gives the junction per finger against the reverse bias, and
       the lookup scales the grid's junctions by the share of fingers that own a drain or
       source strip, at VDS + VSB and at VSB.
     - tests/test_gmid_table.py (the share at one, two and three fingers, the voltage of each
       junction in both orders); the drain capacitance is a figure of the corner check
       (worst 0.09 %), and at
       32 fingers of 4 um at ff -40 C one finger times 32 reads 69.4 % high where the table
       reads 0.00 % ("gm/ID tables", "Several fingers")

The second random fault draw (seed 27719) left two survivors in the table code. With the
strict rise of the grid's lengths turned into a plain one, ``--lengths 1 1`` built a table
that every lookup refused, because the tests tried only a falling axis. tests/test_lut.py
now gives repeated lengths to the command and to the grid, and on that change, applied to a
copy, 4 of its cases fail. With the check's test of the .op figures taken on the largest
figure in place of the least, gds = 0 ended in a bare division error and gds < 0 passed.
The test now feeds zero and a negative value of each of ID, gm, gds, cgg and cdd, and all 10
cases fail on that change (runs of 2026-12-24).

Review of the plan against the specification
--------------------------------------------

A review of the plan against the specification and the changed sections "The shared
op-amp" and "Signoff" of the architecture gave findings 24 to 35, without severities. The
plan's part and the sizer's part are built ("Shared op-amp, sized design"), and the second
cut's part stays under the rows named below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 32 24

   * - Finding
     - Failing case
     - Fix taken or reason for none
     - Covered by
   * - 24\. Slew floor from the input kick
     - i2 asked 102.2 V/us from its 0.607 V kick, which no input pair meets at 1.2 V
     - The slew floor is eq. (4) with the larger of step and move (66.65 V/us in i2). The
       kick stays in the plan as the first stage's linear-range figure, and its slewing
       time past beta dVo is taken out of T_lin (6.86 ns in i2, 10.9 % of T). The sizer's
       two-stage macro-model of each slot slews for at most 3.3 % of T (i2, ss 85 C) and
       refuses a design past 30 %.
     - tests/test_loop_requirements.py (the figure by hand with no kick, a kick inside the
       linear range, a kick of twice the range in both signs, a move larger than the step,
       the committed slots against the formulas); the plan run of 2026-12-24 in "Loop plan
       of the audio modulator", "Requirements per amplifier and slot"; tests/test_sizer.py
       (the macro-model against the settle bench within 10 %, slewing share within 30 %)
   * - 25\. GBW floor without allowance
     - Eq. (3) counts 8.32 time constants from a step, while the bench starts a move away
       and extraction cost the first cut 33 to 40 ns
     - The plan gives ln(e0/band) / (2 pi beta T_lin), with T_lin = 0.8 T less the slewing
       time, beside eq. (3), which stays printed. The sizer holds that GBW at ss 85 C
       (61.3 MHz against 43.4 MHz on the converged plan).
     - As finding 24; "Shared op-amp, sized design", sizer run of 2026-12-24
   * - 26\. Start states ranked by kick only
     - i3's exported states moved 0.083 to 0.086 V against the slot's 0.237 V
     - Each slot exports the worst state by settling demand ln(e0/band) / beta first, then
       the worst by kick (i3_1 now starts 0.237 V from its final value).
     - tests/test_loop_requirements.py (rankings that pick different states in both input
       orders, the worst of both rankings taken once, the states of a record set against
       the loop's own next state); the committed capsets test; settle bench run of
       2026-12-24 (the first cut on the schematic at tt 27 C)
   * - 27\. No second-pole target and no GBW ceiling
     - The first cut's loop crossover lies twice the need from the fold-node pole, and
       pm_i2 falls to 10.8 deg after extraction
     - The sizer holds the second pole at 2.5 times the loop's crossover in every slot at
       the nine points (worst 2.56 in i2 at ff -40 C). The ceiling is dropped (finding 30).
       pm_i2 is 76.9 deg after extraction.
     - tests/test_sizer.py; signoff's pm_i2 to pm_i4 rows (run of 2026-12-24)
   * - 28\. Port capacitances frozen at the first cut
     - Cin of 100 fF raises i3's floor from 33.0 to 35.2 MHz
     - The sizer repeats size, ports and plan until the plan gives back the design; beta
       and CL moved by at most 0.66 % (i4's CL) after the first step, and a two-design
       cycle keeps the design that meets every rule on both plans.
     - tests/test_sizer.py (largest move in both orders, plans of other slots refused);
       ``make sizecheck`` in CI
   * - 29\. Noise budget and scaling at different amplitudes
     - kT/C was sized at -4.5 dBFS, where stage 4 peaks at 0.613 V
     - The noise budget is taken at the scaling amplitude, -5 dBFS. Every kT/C-sized
       capacitor grows 12 % (Cs1 from 3.711 to 4.164 pF, Ci2 from 3.388 to 3.801 pF).
     - tests/test_loop_requirements.py (the committed plan's noise amplitude is its scaling
       amplitude, and its signal power that of -5 dBFS); plan run of 2026-12-24 in "Loop
       plan of the audio modulator", "Capacitors and noise"
   * - 30\. A GBW ceiling that no bias meets
     - The first cut spreads 1.66 times in GBW over the nine points with a fixed reference
     - No ceiling. The second pole and the phase margin are checked in every slot at each
       of the nine points by the sizer and by signoff's pm rows, and the GBW and SR check
       compares with the sizer's tt 27 C prediction (GBW 0.953 to 0.959 of it).
     - signoff's pm_i2 to pm_i4 rows; tests/test_sizer.py; boma:check:gbw_sr for the slew
       rate of i3 and i4
   * - 31\. CI time before R and C
     - Three i2 states with kicks within 0.2 % of each other, and about 41.7 min of CI on
       2 cores with the coming work
     - Three states per slot, the worst by demand first, and a state within 5 % of an
       earlier one both in kick and in e0 is skipped. The settle bench ran 7.29, 6.53 and
       6.09 s before and 6.91, 7.78 and 6.23 s after (three states per slot both times).
       Verify's mismatch pass stays outside CI, and the slowdown of R and C is measured
       before it is switched on.
     - tests/test_loop_requirements.py (near-equal states and mirror images merged, states
       just inside and just past the 5 % limit, too few distinct states refused);
       boma:verify; boma:pex:rc
   * - 32\. Phase-margin picker formula for a fold-node compensation
     - The Miller formula picks i3 where the fold-node design's worst margin is in i2
     - Each slot's margin comes from the sizer's four-node model of the chosen topology at
       each point. The plan's picker still names the largest beta x CL, and signoff measures
       every slot.
     - tests/test_sizer.py (largest CL, beta x CL and beta in three different slots, both
       orders); signoff's pm_i2 to pm_i4 rows
   * - 33\. The lightest-beta fault under the demand rule
     - A picker that takes the lightest factor sizes GBW 14.4 % low, and no settle row
       fails in a macro-model
     - The plan's settling pick is the largest demand. On the converged plan the lightest
       factor is i3's, the same slot, so the sizer prints the same design and settling for
       the faulty picker (35.0, 42.4 and 41.6 ns at ss 85 C) and the fault cannot fire. The
       fault's patch is not built yet.
     - boma:fault:lightest_beta; sizer run of 2026-12-24
   * - 34\. Plan to netlist with iterations
     - Two plan steps and the sizing exceed 60 s
     - The record surveys are run once per process and reused. ``make opamp`` still took
       81 s, over the 60 s budget ("Shared op-amp, sized design", "Plan to netlist").
     - sizer run of 2026-12-24
   * - 35\. No noise rule in the sizer
     - At -5 dBFS the shared op-amp's white-noise allowance falls to 2.70e-16 V^2/Hz
       against 6.76e-16 measured on the first cut
     - The sizer holds 0.9 of the allowance on the input pair and loads. The ports run of
       the sized schematic reads 2.52e-16 V^2/Hz against the converged plan's allowance of
       2.74e-16.
     - tests/test_ports.py (white noise of the pair and loads by hand); sizer run of
       2026-12-24

The review of the landed tables named two faults and the third random fault draw (seed
50867) three survivors, all in the table code. The thermal noise density of a device of
several fingers now carries the current factor like the currents: at 10 fingers of 0.7 um
of the pfet at ff, -40 C (L = 0.5 um) the table reads sth at 100 MHz 0.69 % below a direct
.noise of the drawn device, against 3.28 % below without the factor ("gm/ID tables",
"Checks", run of 2026-12-24). The flicker density of such a device still reads 6.3 % (10
fingers) and 6.8 % (37 fingers) low at 1 Hz; tests/test_lut.py keeps these two cases as
listed misses. ``lut`` refuses a NaN or infinite temperature, length, finger width, VSB or
supply before any ngspice run, and ``lookup`` names a NaN in any of its numbers
(tests/test_lut.py and tests/test_gmid_table.py, with ngspice replaced by a stub that fails
if it is called). Each survivor was applied to a copy and the table tests were run on it
(tests/test_lut.py, tests/test_gmid_table.py, tests/test_sweep.py and tests/test_cli.py,
runs of 2026-12-24): the check's pfet point at VSB 0.25 V in place of 0.5 V fails the test
that holds the check's points equal to tests/cases/lut_check_points.toml; the grid's VSB
guard reading the least VSB fails both cases of a VSB just above vdd; and the sweep's
temperatures at -40, 13.5 and 85 C fail the test that holds them equal to the temperatures
of the specification's corner rows. The benchmark and the check now take the sweep's
temperatures, so ``make lutbench`` builds the tables that it loads.
