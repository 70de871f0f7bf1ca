Design review
=============

The plan was reviewed before design work by reading it against the specification, the kit's model cards and
the sign-off manual, and by hand calculation. Each finding below is a failing case that the plan had, the fix
taken, and the test or run that now covers it. R8 and R9 came from a second reading of the plan and were
checked against the circuit as built. R10 to R14 came from a review of the first whole circuit on transistors,
made by reading every cell, bench and measurement and by simulating a sense event at typical.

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
