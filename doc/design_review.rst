Design review
=============

The plan was reviewed before design work by reading it against the specification, the kit's model cards and
the sign-off manual, and by hand calculation. Each finding below is a failing case that the plan had, the fix
taken, and the test or run that now covers it. R8 and R9 came from a second reading of the plan and were
checked against the circuit as built. R10 to R14 came from a review of the first whole circuit on transistors,
made by reading every cell, bench and measurement and by simulating a sense event at typical. R16 to R22 came
from a review of the landing with the drawn array, the model and the logic, each shown by a run on the landed
netlists, and R23 to R27 from a review of the plan for the work beyond the specification, by hand calculation.
R34 and R35 came from runs of the landed circuit at crossings of the stated ranges; R28 to R33 are kept for
findings on the work beyond the specification that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - A sense PMOS of 2 um\ :sup:`2` gives 4.1 mV of threshold sigma alone, and a 20-sample sigma scatters by
       about 16 %, so the seven sigma rows would rarely all pass. Mismatch that moves ``cp`` or ``p`` counts in
       every lane at a fixed code.
     - high
     - Sense PMOS pfet_01v8 of at least 8 um\ :sup:`2`, never lvt. Flip-flop master inverters of at least
       1 um\ :sup:`2` a device. A budget line for the common terms and a target of 3.5 mV.
     - ``mismatch`` bench (20 seeds at tt, rows lane0_sigma to lane6_sigma and lane_spacing), results in the
       README. The flip-flop offset run ``make lane-dff-offset`` (tt, seeds 1 to 20) gave 16.9 ps of decision
       offset sigma on the resized flip-flop, 1.24 mV of lane threshold against the 2.0 mV budgeted.
   * - R2
     - Power averaged over a window that held a rail step counts the recharge of the 2 nF rail decoupling
       (about 54 uW, negative after a downward step). ``clk`` drove 2 fF where 100 fF of sequencer clock was
       budgeted.
     - high
     - Zero-volt probes at the IP's own ``vdd``, ``vmon`` and ``vref`` pins. Six samples at 1.80 V after
       calibration, power over the last five. ``clk`` loaded with about 100 fF of kit clock-cell inputs.
     - ``system`` bench power_uw at tt, and ``test_power_of_a_known_load_in_both_directions`` in
       tests/cases/test_measure.py. Met: 13.57 uW at tt in the sign-off run recorded in the README.
   * - R3
     - Legs that add current give a delay of 1/(m + 127 - code), so range and LSB cannot both hold, and an
       NMOS-starved line calibrates near code 8 at ff_hot.
     - high
     - The rising ``cp`` edge is starved by PMOS legs of the sense device's flavour and length into MIM-loaded
       nodes, one stage a bit, so delay is linear in the code.
     - ``make delay-line-codes`` (all 128 codes at three corners: monotonic, LSB, range), recorded in the
       README, the stretch row calibrated_code, and the ``thresholds`` bench at ss_cold and ff_hot.
   * - R4
     - A row with only a maximum fails an error that meets it by being negative.
     - medium
     - Every judged error is a magnitude. Signed values are printed as ``*_signed_mv``, which no row uses.
     - tests/cases/test_measure.py, errors of both signs with known answers, and missing or garbled input.
   * - R5
     - Kind models runs no DRC, LVS or extraction, so a dirty array could pass.
     - high
     - A configuration of kind analog for the drawn sense array, with one row on the array alone.
     - ``signoff run signoff/sense_array.toml``: no DRC violation, LVS match, the array_offsets row
       (offset_error_mv) met at all three corners, and the planted layout fault (a lane 3 unit left open)
       caught by LVS. Met.
   * - R6
     - Half a unit of lane 0's load moves its threshold 5 to 7.6 mV, and adjacent lanes rounded in opposite
       directions lose about 10 mV of spacing.
     - medium
     - One 1.0 um trim unit a lane for half-unit steps, and rounding that never opposes on adjacent lanes.
     - ``thresholds`` bench lane thresholds and the lane_spacing row, on the extracted array. Every lane has its
       trim unit drawn, and lanes 2, 3, 4 and 6 use it in the table graded on the extracted array. Met, figures
       in the README.
   * - R7
     - The mismatch bench needs 42 to 49 single-sample runs a seed, about 75 s a sample, not 30.
     - budget
     - 75 s a sample, and the whole CI run planned at about 25 minutes on 8 cores.
     - The CI time of each bench, recorded in the README.
   * - R8
     - The line runs from ``vdd`` but lane 3 is calibrated at a fixed 1.74 V. A slow part at 0 C and 1.89 V needs
       a delay factor of 1.26 against typical, which an LSB of 0.4 % (code 127 gives 1.252) cannot reach, so the
       search ends at 127 with ``cal_fail`` set. The locked corners pair slow with 1.71 V and miss it.
     - high
     - The LSB is raised from 0.4 % to about 0.56 % of T(64), which keeps quantisation under 1 % of delay, and
       T(64) is trimmed to centre the slow and fast codes. Calibration cases at ss, 0 C, 1.89 V and at ff,
       100 C, 1.71 V.
     - The ``crossings`` bench runs the thresholds bench at both supply crossings in every sign-off run, with
       the project's own rows calibration_slow_high_supply, calibration_fast_low_supply (codes 1 to 126) and
       the middle lane error at each. As built, the LSB is 0.55 % to 0.56 % of T(64), and with the extracted
       array the calibrated codes sit between 17 (ss_cold) and 111 (ff_hot), README figures.
   * - R9
     - ``cal_cycles`` is about 82 whatever code the sequencer finds, and a code 18 LSB low still reads the five
       levels within one lane, so no binding row catches a calibration that converged to the wrong code.
     - high
     - The system bench reports ``cal_cycles`` only for a calibration that converged: ``cal_fail`` clear, and
       lane 3 at the final code reading 0 at 1.725 V and 1 at 1.755 V on ``vmon``. Otherwise it prints the run's
       cycle count plus one, which fails the 128-cycle row.
     - ``system`` bench (samples 32 and 35) and its post script, with tests in
       tests/cases/test_system_post.py. Met at all three corners: lane 3 read 0 at 1.725 V and 1 at 1.755 V.
   * - R10
     - The lane benches calibrated with the rail at the reference voltage, so they could not see whether lane 3
       was ever on ``vref``. With lane 3's headers wired as the other lanes' the thresholds bench gave the same
       figures as the intact circuit.
     - high
     - The lane benches calibrate with the rail held at 1.60 V, 140 mV below the reference.
     - Planted fault ``monitor_driver_tied_off`` (the monitor header's gate driver tied to ``vdd``, so lane 3's
       monitor header stays on during calibration), caught by middle_lane_error. On a patched copy the
       thresholds bench gave 69.2 mV at tt, 68.0 mV at ss_cold and 59.5 mV at ff_hot, and 2.97 mV at tt
       when it calibrated at 1.74 V. Met.
   * - R11
     - The first whole circuit gave 3.53 mV of lane sigma pooled over the seven lanes and 4.63 mV on lane 4
       (20 seeds at tt), 7 % under the limit, and any netlist change, extraction included, redraws the seeds.
     - medium
     - Each block's share measured over the signoff seeds with mismatch on in one block at a time
       (``make sigma-shares``): sense devices 2.07 mV, flip-flops 1.93 mV, delay line with the clock buffers
       1.88 mV (all common to the lanes), unit capacitors 0.20 mV, pooled. The sense PMOS went from 10 to
       19 um\ :sup:`2` and the flip-flop's input nmos from 1.0 to 2.1 um\ :sup:`2`. Two trials on the
       delay line's bit-6 stage lost its corner tracking and were dropped.
     - The ``mismatch`` rows on the extracted array (20 seeds at tt): lane sigmas 2.05 to 3.15 mV, 2.71 mV
       pooled, least spacing 28 mV, against the target of 3.0 mV pooled and 4.0 mV on the worst lane. Power
       stays met. Met.
   * - R12
     - The reference headers of the six outer lanes had their gates on their own ``vs`` and conducted in weak
       inversion whenever the rail was below the reference: 2.85 uA into ``vref`` at ff_hot with the rail at
       1.60 V.
     - medium
     - Those headers are dummies with drain, source and gate on their own ``vs``. Lane 3's pair is unchanged.
     - ``reference_load`` bench and the project's row reference_pin_current (at most 150 nA). Met: 1.40 nA at
       tt, 0.21 nA at ss_cold and 108 nA at ff_hot on the extracted array, the worst case being lane 3's off
       reference header with the rail at 1.90 V, above the clean supply. The 100 nA target is missed there by
       8 %, which moves a 10 ohm reference by about 1 uV.
   * - R13
     - The system bench and the lane bench differed by 2 to 3 mV on the same lane threshold, because the system
       deck ran ngspice's default truncation tolerance.
     - low
     - The system deck integrates with gear and trtol=1, as the lane benches do, and keeps its 0.2 ns and 5 ns
       steps, because the lane benches' 20 ps step took 694 s a corner.
     - One system run and one thresholds run at ff_hot, compared at the five levels (README). Every count
       agrees with at least 12.3 mV of margin, and the calibrated codes differ by two (103 against 101), one of
       them from the calibration rail, so the system bench sits at most about 4.4 mV low. Met.
   * - R14
     - Only two of the supply crossings had been run, with the thresholds bench alone. Passives against
       transistors, the reversed temperatures, the system bench and the block benches had run at none.
     - medium
     - Six crossings, each with the block benches and the system bench once, outside CI, as make targets.
     - ``make crossing-blocks`` (schematic cells) and ``make crossing-system`` (extracted sense array), results
       in the README. Every crossing calibrates (codes 28 to 87), passes the lane 3 check and reads the five
       levels within one lane, so no block needed mending. Four crossings read one lane short at one level,
       which the row allows. The two supply crossings stay in every sign-off run as the ``crossings`` bench.
   * - R15
     - After calibration the thresholds follow the clean supply, because the delay line runs from ``vdd`` and
       the lanes from the rail. With code 64 held at tt, lane 3 moves by 0.89 mV for every millivolt of
       ``vdd``, so a 17 mV move of the supply after calibration takes the middle lane past its 15 mV limit.
     - medium
     - No change to the circuit. The logic's recalibration request reruns the search without a reset in at
       most 100 cycles, and the datasheet asks a system that moves ``vdd`` to request one. A delay line that
       tracks the rail would need a new review first.
     - ``make model-drift`` (model, tt) with two lane bench points on transistors: lane 3 at ``vdd`` = 1.89 V
       read 1820.8 mV against the model's 1817.0 mV. Recalibration without reset is checked by the logic
       bench. Open as a condition of use.
   * - R16
     - After calibration the thresholds follow the clean supply at 0.76 to 1.04 mV per mV with the code held.
       At ss_cold the middle lane sits 4.8 mV from the reference and leaves its 15 mV once ``vdd`` falls by
       about 11 mV, and a recalibration request (R15) cannot help against supply noise at the sample.
     - high
     - Starving legs whose common source is regulated from ``vref`` (R23), a tracking mode in the logic, and the
       clean-supply tolerance after calibration stated in the datasheet.
     - Rows supply_rejection (rejection bench) and tracking_recovery (tracking bench), tracking cases in the
       logic bench and the planted fault ``tracking_step_dropped``, all built. With the line on ``vdd`` both rows
       miss (1.075 mV/mV at tt, 68 samples) and stand in ``signoff/pending``. A regulated line met them in the
       sign-off run on f03bb69 but missed the lane sigma rows (R23), so it is out of the core. Open, with R15
       standing as a condition of use.
   * - R17
     - Lane 3's two headers shared one n-well on ``vs``. With the rail at 0 V the ``vref`` pin sourced 272 uA
       into the dead rail after calibration, and with ``vref`` at 0 V during calibration the rail drove 375 uA
       into the reference pin.
     - high
     - Each header sits in an n-well of its own, which a cross-coupled pair of small hvt devices switches to
       the higher of the header's two terminals, drawn alike in both headers of every lane. The sense device
       keeps its well on ``vs``. The headers are hvt, eight fingers of 6 um, about 80 ohm on at tt.
     - ``reference_load`` bench at every corner with the rail at 0 V, 1.2 V and 1.60 V to 1.90 V, ``vref`` at
       1.74 V and 0 V, ``vdd`` at the corner's level, 1.71 V, 1.89 V and 0 V, both ``cal`` states. Rows
       reference_pin_current (100 nA), missing_reference_current and supply_off_current (1 uA each), figures
       in the README. With the rail at 0 V and ``vref`` up the pin carries at most 1.48 nA (ff_hot). Met.
   * - R18
     - The reference-current row sat at 150 nA, just above its ff_hot figure, and its corners missed the worst
       case: fast silicon, 100 C, 1.71 V and the rail at 1.90 V gave 982 nA through the off monitor header,
       whose gate at ``vdd`` had 0.19 V of drive.
     - medium
     - hvt headers, whose leakage at 0.19 V of drive stays in the nanoamps. The 150 nA row is replaced by one
       at 100 nA (about 1 mV at a 10 kohm source), and the bench runs the clean supply at 1.71 V and 1.89 V at
       every corner, so ff_hot covers the crossing.
     - reference_pin_current in ``reference_load``: 9.50 nA at ff_hot with ``vdd`` at 1.71 V, the rail at
       1.90 V and ``cal`` low. Met.
   * - R19
     - The calibrated code followed the rail present during calibration (70, 65, 62 and 61 at 0, 1.60, 1.80 and
       1.90 V, tt), and after a calibration with the rail off the middle lane sat 17.7 mV from the reference.
       The extracted array put 7.8 fF between ``ds3`` and the other six ``ds`` nets.
     - high
     - Lane 3's columns are walled in by ``vss`` on metal 4, and ``ds3`` leaves the array on metal 2 under the
       plate to a landing of its own behind the shield, so no wire of another lane runs beside or across it
       (0.64 fF to the other ``ds`` nets). Lane 3 takes 26 units and the trim unit for the added wire load. The
       thresholds bench calibrates at 0 V, 1.60 V and 1.90 V and judges the worst.
     - middle_lane_error and lane_error as the worst of the three calibrations, at every corner on the
       extracted array. The sign-off run calibrated at codes 67, 66 and 66 at tt, 17, 17 and 16 at ss_cold and
       115, 114 and 114 at ff_hot, within one of each other, with middle lane errors of 2.78, 2.03 and 2.72 mV
       and worst lane errors of 10.44, 14.16 and 15.35 mV. Met.
   * - R20
     - Lane error was measured at only two of the six crossings and had no row there, while the span of the
       lanes grows with the clean supply.
     - medium
     - Rows on the crossings bench's lane errors and bubbles, and ``make crossing-thresholds`` for the four
       other crossings.
     - lane_error_slow_high_supply and lane_error_fast_low_supply (40 mV) and the two bubble rows: 11.41 mV and
       13.28 mV with no bubble in the sign-off run. The four other crossings were recorded in the README from
       the circuit before the reference-path repairs and were not rerun on the final one. Met.
   * - R21
     - The bench's 10 ohm reference refilled lane 3's charge within about 1 ns, so no row saw the 30 pF of
       reference decoupling.
     - medium
     - The IP accepts a reference source of up to 1 kohm, every bench feeds ``vref`` through 1 kohm, and the
       decoupling is 100 pF of nfet gates under MIM plates.
     - Planted fault ``vref_decap_left_out``, caught by middle_lane_error in the sign-off run (figures in the
       README), against 2.78 mV at worst with the decoupling. Met.
   * - R22
     - ``.ci/run`` cost 164 CPU-minutes and up to 31 minutes on 8 cores, and the ground array would double its
       largest benches.
     - medium
     - A lane sample halts where ``cp`` rises, the mismatch bracket is 12 mV about the typical thresholds in
       five bisections, the system deck holds each level for two samples, and two planted faults moved to
       cheaper rows. ``.ci/run`` prints its CPU time.
     - The CI run's CPU time and the table of CPU by bench in the README: 271.6 CPU-minutes and 55 min 39 s on 8
       cores, against 150 CPU-minutes and 25 minutes. Open, listed in ``signoff/pending``.
   * - R23
     - A self-biased current for the starving legs loses the line's tracking of the lanes, so the search would
       end at 127 at ff_hot, and its current drifts about 4 mV/K against the lanes.
     - high
     - Legs with hard-wired gates on a regulated common source of about 1.5 V derived from ``vref``.
     - search_bracket, search_bracket_crossings and temperature_drift built and met on the line on ``vdd``. The
       regulated line (f03bb69) met temperature_drift (0.294 mV/C), code_change_settling, regulator_phase_margin
       and regulator_startup, but its amplifier's and followers' offset moved every lane together: lane sigma
       16.1 to 22.2 mV against 5 mV at the mismatch bench's fixed code. Open until the regulator's offset is
       sized for the sigma budget.
   * - R24
     - NMOS ground lanes cannot share the PMOS-starved line over process, and their sensitivity is about half.
     - high
     - Ground lanes are the supply lanes' PMOS sense inverters on ``vdd``, reached by the ground through their
       gate.
     - The ground rows of the plan, none built yet. Open.
   * - R25
     - A well on each header's own source only moves the junction, and with ``vdd`` off both gate drivers gave
       0 V, joining ``vref`` to ``vmon`` through about 180 ohm.
     - high
     - Switched wells as in R17. The drivers' high level is the clean supply while it is present and the higher
       of ``vmon`` and ``vref`` while it is missing, and without ``vdd`` both drivers hold their headers off. A
       cross-coupled choice of all three was built first and dropped, because the three sit within a threshold
       of each other and the choice settled at 1.42 V (design notes).
     - ``reference_load`` with ``vref`` at 0 V in both ``cal`` states and with ``vdd`` at 0 V: 65.6 nA into a
       missing reference and 3.88 nA at any pin with ``vdd`` off at ff_hot, against 1 uA. Met.
   * - R26
     - The decoupling fault could not be caught at 100 ohm whatever the decoupling's size, and a ``gref``
       decoupled by MIM alone would need about 14000 um\ :sup:`2`.
     - medium
     - The accepted source of 1 kohm decides, with 100 pF sized to hold the middle lane, as in R21. ``gref``
       belongs to the ground array.
     - The decoupling fault of R21, met. The ``gref`` part is open.
   * - R27
     - The savings named for sign-off added up to 50 to 65 CPU-minutes against about 150 more for the ground
       array and the new rows.
     - medium
     - A table of CPU by bench with every landing, a budget of 150 CPU-minutes now and 180 with the ground
       array.
     - The README's table of CPU by bench from the sign-off run. The table is kept, and the budget is missed as
       in R22. Open.
   * - R34
     - The documents gave the drift of a held code with temperature without its corner and asked for a
       recalibration only when ``vdd`` moves, so a code held across 0 to 100 C looked good.
     - low
     - The documents name tt for the drift and ask for a recalibration when ``vdd`` or die temperature moves.
     - Documents only; no run.
   * - R35
     - Fast silicon at 0 C and 1.89 V calibrated at code 124; the codes over the ranges spanned 108 of 107.
     - low
     - Bit stage loads scaled by 1.20 for a larger step, base trim recentred.
     - ``calibrated_code_fast_cold_high`` (crossing_calibration): 111, met.
