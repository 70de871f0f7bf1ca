# Design notes

Each entry is a design failure met while building skimrail, with its cause and the fix taken.

## Rail steps inside the power window

The first draft of the system bench placed the rail steps one microsecond early, because it took the first
launch to come one cycle after reset release. The sequencer's release passes through two flip-flops and a full
phase count, so the first launch comes 220 ns after release plus one sample (1.22 us in the bench), and the
step to 1.60 V fell inside the last sample of the power window. The steps now come 0.58 us after launches 14,
17, 20 and so on, which an Icarus run of the sequencer alone placed at 15.22, 18.22 and 21.22 us.

## Calibration on the reference disagreed with the rail by 10 mV

At ff_hot the thresholds bench calibrated to a code at which lane 3 read 0 on the reference at 1.74 V but 1
on the rail at 1.735 V, so the middle lane error came to -10 mV. The lane's own edge was the same in both
modes. The clock `cp` was not: with ngspice's default tolerances and a 250 ps step limit, the slow ramps of the
delay line let the time step grow, and `cp` moved by up to 95 ps between two samples that differed only in
`cal`. The lane bench now runs with trtol=1, which holds the scatter to about 1 ps at 1.6 s a sample (a
reltol of 1e-4 with a 20 ps step gave the same answer at 3.8 s a sample).

## Calibrated codes off centre

The first whole-circuit runs calibrated at code 107 at tt, 35 at ss_cold and 110 at ff_hot. The line is
slower than the lanes at ss_cold and faster at ff_hot, mostly because it runs from `vdd` (1.71 V and 1.89 V)
while lane 3 is calibrated at 1.74 V. T(64) was raised with the base stage's load so that the slow and fast
codes sit inside 10 to 117. That left no room for fast silicon at 0 C and 1.89 V (see "Delay line:
code 124 at fast silicon, 0 C, 1.89 V").

## Lane grading from whole units

The first grading (28 to 53 units) was computed from lane delay curves with a 3 fF flip-flop stand-in. In the
whole circuit lane 0 came 34 mV above its nominal threshold and lane 1 19 mV above, because the real
flip-flop input (about 12 fF), the header and the wiring add a fixed load that weighs most on the smallest
lane. The counts were recomputed from the measured thresholds with the lane sensitivity (about 3 per volt at
1.64 V and 2.3 per volt at 1.86 V). Whole units alone then left lane 0 at +11 mV and lane 1 at +9 mV at tt and
+18 mV at ss_cold, so the trim units of lanes 0, 1, 2 and 4 were connected in place of one whole unit each,
which balanced the slow and fast corners (worst lane error 6.4 mV at tt, 13.6 mV at ss_cold, 7.7 mV at ff_hot,
`signoff sim` thresholds runs).

## Lane flip-flop: Slow input stage

With the input inverter and both master inverters drawn at W 1 um and L 1 um, the input inverter could not discharge the master's 1 um^2 gates fast enough on a 0.18 V/ns ramp. The decision fell at d of 1.16 V, 2.7 ns after d crossed the DC switching point. The input nmos was redrawn at W 2 um and L 0.5 um (the same area, four times the W/L) with a weak long pmos, and the master loop was skewed towards the falling din. The decision level is now 0.92 V and the setup from the DC switching point 1.7 ns.

## Lane flip-flop: Arbitrary slave state at the operating point

The slave holds while cp is low, so the operating point left q at an arbitrary level and the clock-to-q measure found no rising edge. The block testbench now gives cp a short pulse before the launch, which clears q to 0.

## Lane flip-flop: Reparsing on every bisection step

Each `alterparam` and `reset` reloaded the kit models, about 5 s a step, and the first typical run took almost 5 minutes. The bisection now alters the cp source vector directly, with no reset.

## Lane flip-flop: Power of the matching-sized gates

The 1 um^2 input and master devices put about 50 fF of switched capacitance on vdd, and it is charged once a sample whatever the lane reads. With the crowbar current, this gives 0.97 uW for seven lanes at 1 MS/s (`make lane-dff-typ`, tt, data_seven_uw), against the 0.5 uW budgeted for the input crowbar. It is not fixed, since the sizes are set by the matching rule.

## Delay line: Too many legs on bit 6

Bit 6 drawn as two legs on and fourteen switched, on 11.5 units, stepped ×1.77 from tt to ss_cold and ×0.57 to ff_hot, against about ×1.64 and ×0.62 for bits 3 to 5, which left the step at code 64 at −8.9 LSB at ff_hot. The fast state of a stage with many legs is held back by its switch and receiver, which do not follow the legs over corners, so bit 6 was redrawn as one leg on and seven switched on a smaller load.

## Delay line: Slow receivers

With 1 um² receivers of l 1 um each stage carried about 0.26 ns of fixed delay and T(0) came to 4.1 ns against 3.4 ns. A receiver nmos of w 2 um and l 0.5 um removed most of it.

## Delay line: Light load on the last receiver

The last receiver drives only the CP driver's input, so its delay on the slow bit-6 ramp was 150 ps shorter than in the stage characterisation. The 5 fF wire estimate on `line` was added and bit 6 was retuned with it in place.

## Delay line: Delay scatter from the time step

With a 50 ps maximum step and reltol 1e-3 the measured delays scattered by about 6 ps (0.3 LSB at ff_hot), so the small bits looked up to twice too large or small at the corners. Both decks now use reltol 1e-4 and a 20 ps maximum step.

## Delay line: Coupling between delay stages

A set bit makes a slow falling edge into the next stage's switch, which slows that stage's fast state. The bit-5 step is therefore about 1 LSB smaller with bit 6 set (code 96) than with it clear (code 32). The weights of bits 5 and 6 were centred between the two cases with the two trim capacitors.

## Delay line: Slow P driver

The first P driver (8 um of nmos, a 2 um predriver pull-up) gave a 307 ps fall on 650 fF. The final stage was raised to 14 um and the predriver pull-up to 4 um.

## Reference path fault hidden by calibration at the reference

With the monitor header's gate driver tied to `vdd`, lane 3 keeps its monitor header on while `cal` also
turns on its reference header. While the lane benches calibrated with the rail at 1.74 V, both headers sat at
the same voltage, and the thresholds bench at tt gave a middle lane error of 2.97 mV, a pass. The benches now
calibrate with the rail at 1.60 V, so lane 3 is fed from between the rail and the reference, and the same
fault gives 69.2 mV at tt, 68.0 mV at ss_cold and 59.5 mV at ff_hot. It is kept as a planted fault on the
middle lane error row.

## Reference pin current from held-off headers

The reference headers of the six outer lanes had their gates on their own `vs`, so they conducted in weak
inversion whenever the rail was below the reference, 2.85 uA into `vref` at ff_hot with the rail at 1.60 V
(`reference_load` bench on the earlier netlist). They are now dummies with no terminal on `vref`. What remains
is lane 3's off reference header, whose gate sits at `vdd`. It leaks once the rail rises above the clean
supply, about 105 nA at ff_hot with the rail at 1.90 V, which moves a 10 ohm reference by about 1 uV, so the
row's limit is 150 nA rather than the 100 nA target.

## System bench code moved with the integration rule

With the trapezoidal rule the system bench's calibrated code at ff_hot was 101 with the default settings, 102
with reltol=1e-4 and 99 with the lane benches' 20 ps and 250 ps steps, so it followed the step rather than
converging. With gear it stayed at 103 for both steps. The deck now uses gear with trtol=1, as the lane benches
do, and keeps its 0.2 ns and 5 ns steps, because the shorter step took 694 s a corner.

## Wire load of the drawn array

The first extraction put 45 to 108 fF of wiring on each lane node, against the 8 fF that the schematic
estimated, and the thresholds bench calibrated at code 87 at tt and ran out of range (code 127) at ff_hot.
Magic counts the metal 4 over each unit's top plate as load to the metal 3 plate below it, and the `ds` tracks
ran over a solid metal 3 plate. The plate became a comb under the columns, the top-plate contact was cut to
30 % of the plate, and the lane table was recomputed so that each lane's extracted load ratio to lane 3 matches
the schematic's.

## Middle lane pulled by its neighbours during calibration

The first extracted array gave an 11.7 mV middle lane error at tt, against 0.47 mV on the schematic. `ds3` was
coupled by 28 fF to the other `ds` lines through neighbouring buses and shared columns. With the rail at 1.60 V
during calibration the other lanes rise more slowly than when the lanes are measured, so lane 3 calibrated
slow. Lane 3 now has columns of its own, and its bus comes first beside the plate behind a `vss` shield on
metal 5, which cut the coupling to 8.8 fF and the error to 1.72 mV.

## Lane sigma split three ways

The sense PMOS, the flip-flop input and the delay line each carried about a third of the lane threshold
variance (2.07, 1.93 and 1.88 mV pooled, `make sigma-shares` at tt over the signoff seeds). The delay line's
share moved every lane together, and the flip-flop's sat almost wholly in its input nmos, which sets the
decision level. The sense PMOS was raised from 10 to 19 um^2 and the input nmos from 1.0 to 2.1 um^2, and the
mismatch bench on the extracted array then gave 2.71 mV pooled and 3.15 mV on the worst lane.

## Bit-6 stage changes that lost corner tracking

The bit-6 set-state leg and its receiver hold most of the delay line's share of sigma. Two unit legs in series,
and a receiver of twice the area, both matched the old line at tt after trimming, but the step at code 64 went
to +7.8 and -4.0 LSB, and to -5.0 and +8.8 LSB, at ss_cold and ff_hot, against the -1 LSB rule. Every change to
the make-up of that stage broke its tracking over corners, so the line was left as drawn.

## Calibrated code at the top of the range after the sense PMOS grew

With the sense PMOS at 19 um^2 and the old lane table, the extracted array calibrated at code 82 at tt, 31 at
ss_cold and 127 at ff_hot, where the search ran out of range, and the grading compressed to a worst lane error
of 18 mV at ss_cold. The lanes had slowed against the delay line at every corner, and the slower `p` edge
explains under one LSB of it. The lane loads had to come down, but lane 0 was already at the layout's floor of
one column pair. The layout now lets a lane shorter than a column start one, while no column holds more than
two lanes, and every lane was scaled down by about 17 % and re-trimmed (codes 65, 17 and 111).

## Sense gate load on the P driver

The seven 19 um^2 sense gates about double the load that the P driver was sized for (650 fF). At tt the fall
of `p` from 1.62 V to 0.18 V grew from 92 ps to 158 ps on the extracted array, and the delay from `launch` to
`p` from 128 ps to 156 ps (186 ps at ss_cold). The edge stays under 200 ps and the driver was left as drawn,
but the P driver now takes about 3.7 uW against the 1.9 uW of its budget line.

## Logic bench: Ones count of an expression in Icarus

The first sequencer bench checked the count with `$countones` of a cast, which Icarus Verilog 13 evaluates
wrongly (`$countones(7'(0))` gave 6). The testbench now counts lanes with a function of its own.

## Logic bench: Recalibration request on the capture edge

The testbench's behavioural model at first missed a recalibration request that arrives on the capture edge
itself, and reported failures that the RTL did not have. The model now takes the request on that edge, as the
RTL does.

## Flow: Slack per corner

The timing engine in this OpenROAD has no per-corner option on `report_worst_slack`, so a session with both
libraries loaded gave one mixed figure. The flow's report script now times each corner in a session of its
own with only that corner's library.

## Code noise: Noise counted twice

With every node of the frozen crossing held through a large inductor, an inverter's output also carried its
input node's amplified noise, and the line's last stage read 23.6 ps. Only the probed node's hold is large
now, and every other hold is a short, so each stage's noise is counted once.

## Code noise: Flip-flop input read up to five times high

The small-signal capacitance of the flip-flop's input node (about 3 fF) misses the master latch behind the
pass gate (9 to 20 fF), which gave 7.1 ps at ff_hot. The node capacitance is now the operating-point current
over the transient slew.

## Code noise: Bent slopes near the clock kick

Lanes timed by their `din` crossing gave bent slopes where the `cp` kick coincides (lane 4 read 4.1 ps/mV
against 8 to 13). The slopes now time `ds` crossing a fixed level, and the flip-flop figure skips lanes that
decide within 100 ps of `cp`.

## Model: Delay line not additive per bit

The first delay table added one step a bit to T(0), and showed no backward step, while all 128 codes of the
line step back by 0.17 LSB at code 96 at tt. A starved stage hands a slow edge to the next stage's switch,
and that stage loses less time to the slow turn-on when it is starved too, so bits 5 and 6 together fall
36 ps (1.1 LSB) short of the sum of their steps and bits 4 and 5 fall 9 ps short. The model's table now takes
one more run for each adjacent pair of bits, and matches all 128 codes within 0.8 ps.

## Model: Decision level of the flip-flop

The flip-flop's input inverter switches at 0.58 V at tt, but on a lane's ramp the flip-flop decides about
1.6 ns later with `ds` near 0.90 V, and that level moves with the slope (0.87 V at 0.13 V/ns to 0.94 V at
0.26 V/ns). Taking the DC switching point put every lane's threshold off by the same tens of millivolts. The
model now fits a decision level and a setup time to ramps of three slopes (0.80 V and 0.50 ns at tt).

## Model: Interpolation of the sense delay

The sense delay follows a power law of the rail. Straight lines between points 80 mV apart were off by about
1 % of the delay, about 4 mV of threshold, and a natural spline was off by 0.7 mV in its end intervals. The
model interpolates the logarithm of the delay with a cubic through the four nearest points, within 0.11 mV.

## Datasheet: Block power against the pins

The block runs' shares of power add up to 9.5 uW at tt, against 8.1 uW at the system bench's `vdd` pin,
because each block run drives stand-in loads. The power plot labels those bars as shares from their own runs,
and only the system bench's pin figures are given as the macro's power.

## Sign-off time over its limit

A third whole `.ci/run` on unchanged benches took 30 min 52 s against 28 min 37 s and 24 min 16 s before,
because the system runs start only once the thresholds and mismatch runs hold the cores. The mismatch bench
now samples a bracket's ends only when every bisection step read alike, which gives the same thresholds at 42
samples a seed instead of 56, and the next run took 25 min 28 s.

## Reference path: the drivers' high level

The first gate drivers took their high level from a cross-coupled choice of the highest of `vdd`, `vmon` and
`vref`. In use the three inputs lie within a threshold of each other, so every choosing device sat in
subthreshold and passed less than the leakage of the nodes that it fed. On the schematic at tt, with `vdd` at
1.71 V and the rail at 1.90 V, the high level settled at 1.42 V, the off reference header had 0.48 V of gate
drive, and 21 nA flowed from the rail into `vref` (`signoff sim signoff/skimrail.toml reference_load --corner
tt --schematic`). The clean supply is now switched onto the high level whenever it is present, by a device
whose gate an inverter of `vdd` pulls low, and the higher of `vmon` and `vref` takes over only while `vdd` is
missing. The off header's gate then sits at the clean supply, up to 0.19 V below the rail, which
the hvt header tolerates (9.50 nA at ff_hot with `vdd` at 1.71 V, run R of the datasheet).

## Reference path: a kit bin without a model

The well switches were first drawn as hvt devices of 0.42 by 0.5 um. At ss that bin's model has a negative
Dsub and Pclm, and an off device leaked 550 nA, which read as 472 nA into a missing reference at ss_cold.
The switches and the level shifter's pull-ups are 0.42 by 1 um, which leaks a few pA at every corner.

## Reference path: header on-resistance

hvt headers of the old 40 um width have about 96 ohm on at tt instead of 81 ohm. With 44 um the extracted
array's worst lane offset at ff_hot rose from 19.84 mV to 23.75 mV (`signoff run signoff/sense_array.toml`),
because every lane's drop grew. Eight 6 um fingers (48 um) give 80 ohm at tt, and the same run gave 19.84 mV
again at ff_hot, 13.59 mV at tt and 14.92 mV at ss_cold.

## Sign-off cost: a lane sample's time

A lane sample was thought to spend most of its time on its fresh operating point. ngspice's own counters on
the thresholds deck at tt (extracted array, code 65) put the operating point at 0.08 s of a 3.2 s sample and
the rest in the transient, about 375 accepted and 125 rejected time points at 3.5 iterations each, three
quarters of it in the device load. Several samples in one transient would not pay either, because the falling
launch edge that resets the delay line and discharges the `ds` nodes costs about as many time points as the
launch itself (the system deck spends about 300 of the 1576 points of a sample on each launch edge), while a
new operating point costs almost nothing.

A sample now halts where `cp` rises and resumes to 2 ns later, so the quiet tail up to 25 ns is no longer
simulated. Over a calibration, an 11-level sweep and three bisections at tt the solver iterations fell by 11 %
(55582 to 49478), with the same `cp` edges to 0.01 ps and the same bits. Three settings that save more were
rejected because they move `cp` between samples. Device bypass (`.options bypass=1`) cut the device load by a
third but scattered `cp` by up to 3.5 ps between rails within 4.2 mV of each other, against 0.6 ps without it,
and flipped lane 3 at 1.736 V. A 1 ns step limit moved `cp` by up to 3.6 ps, and a gear order of 3 or 4 saved
nothing and moved `cp` by 2.4 ps. Note that `cp` also moves with the rail itself at a fixed code, by up to 20
ps between 1.60 V and 1.86 V at tt with or without bypass.

## Calibration: Lane 3 coupled to the other lanes in the drawn array

The calibrated code followed the rail that was present during calibration: 70, 65, 62 and 61 with the rail at
0, 1.60, 1.80 and 1.90 V (lane bench at tt), and after a calibration with the rail off the middle lane sat
17.7 mV below the reference. `ds3` carried 7.85 fF to the six other `ds` nets in the extracted array, about 5 %
of its load, mostly where the other lanes' metal 4 tracks ran under its metal 5 bus and where its own connector
ran under theirs. When the other lanes rose they helped `ds3` along, so lane 3 calibrated faster with the rail
up. Quieting the other lanes during calibration would have left the same help in every normal sample.

Lane 3's columns now have continuous `vss` walls on metal 4 on both sides, and `ds3` leaves the array on
metal 2 beneath the plate's metal 3 bar and a metal 3 cover, down to a landing of its own below every other
bus, so that nothing of another lane crosses it. `signoff extract signoff/sense_array.toml` gives 0.64 fF from
`ds3` to the other `ds` nets (0.20 fF to `ds0` at most) and 40.7 fF from `ds3` to `vss` against 31.3 fF before.
The added wire load made lane 3 slower than the others: with 27 units and the trim unit the thresholds bench
at tt (then with the 10 ohm reference) put lanes 4 and 5 at 16.4 mV and 14.8 mV below nominal, and with 25
units and no trim unit every other lane 16 mV to 20 mV above, so the lane table now gives lane 3 26 units and
the trim unit. No other lane moved.

With the walls the thresholds bench calibrates at codes 68, 66 and 66 with the rail at 0, 1.60 and 1.90 V at
tt, at 18, 17 and 16 at ss_cold, and at 118, 115 and 114 at ff_hot. The codes with the rail up agree within
one, and the rail-off code comes from the shared `p` line rather than from the array's wiring. With the rail
at 0 V the other lanes' `vs` nodes are driven by nothing, so the falling `p` edge pulls them to about -0.89 V
through their 19 um^2 sense gates, and they recover over several nanoseconds. `p` settles a few millivolts
higher meanwhile, which gives lane 3 less drive. In one calibration sample at code 69 at tt, `ds3` reached 0.8
V 52 ps later with the rail at 0 V than at 1.60 V on the extracted array with every coupling capacitance
removed, `vs0` was still at -0.67 V at 8.5 ns, and 20 pF added on each other lane's `vs` did not remove the
difference. These runs used the lane bench's deck outside sign-off. The rail-off case costs the middle lane
6.0 mV at tt and 11.2 mV at ff_hot, against 0.2 mV and 3.3 mV after a calibration with the rail at 1.60 V, and
it leaves normal samples alone because the rail is then present. It is not mended. The candidates are a `p`
driver that holds `p` against that current and a path that keeps each lane's `vs` near ground with the rail
off, and neither was tried. The netlists carry no diode from an n-well to the substrate, which in silicon
would hold `vs` nearer ground than the simulated -0.89 V.

## Reference: Decoupling that no row could see

The benches fed `vref` from 10 ohm, which refills lane 3's charge within about 1 ns, so the 30 pF of reference
decoupling showed in no row. In the review of the drawn array the middle lane at tt read 3.9 mV with it and
3.0 mV without it. The specification has the reference decoupled on chip, so the macro now accepts a reference
source of up to 1 kohm, and the lane, system, model and reference load benches feed `vref` through 1 kohm.
Accepting only a stiff source and dropping the decoupling would save its area, but it would leave the
reference undecoupled against the specification and put the burden of a sub-nanosecond source on the board.

With lane 3 walled in, one calibration with the rail at 1.60 V and a bisection of lane 3 (the lane bench's
deck outside sign-off, tt) put lane 3 at +1.3 mV from the reference with 10 ohm and 30 pF, at -3.3 mV with
1 kohm and 30 pF, and at -42.3 mV with 1 kohm and no decoupling. The decoupling is now 100 pF at tt
(`make vref-decap-typ`), 68 cells of a 10 um by 15 um nfet gate under a 12 um by 12 um MIM plate. The plates
sit over the gates, so the estimate is 13243 um^2 against about 16550 um^2 for the same capacitance in gates
alone. The planted fault `tests/faults/vref_decap_left_out.patch` leaves the decoupling out of the core, and
the thresholds bench at tt then gave a middle lane error of 47.47 mV (codes 85, 83 and 83), against 6.03 mV
with it.

## Sign-off cost: a lane still resolving when the sample was read

With samples that end 2 ns after `cp` rises, the first whole sign-off run failed the thresholds bench at ss_cold
in calibration: a flip-flop that the search had put at its decision point read 0.716 V at that instant, which
the bench refuses as undecided. Clock to q is below 0.4 ns at every corner only away from the decision point,
and at ss_cold a flip-flop held there resolves more slowly. A sample whose outputs are not all at a logic level
at `cp` plus 2 ns now runs on to the old end of the sample at 25 ns and is read there, as every sample was
before, so only such samples pay for the quiet tail. The rerun at ss_cold (`signoff sim
signoff/skimrail.toml thresholds --corner ss_cold`) calibrated at codes 17, 17 and 16 with the rail at 0, 1.60
and 1.90 V, with a middle lane error of 2.03 mV and a worst lane error of 14.16 mV.

## Logic bench timed out under its planted fault

The same run missed the fault `launch_every_ninth`, because the logic bench on the patched copy printed a line
for each of its 44419 failed checks and ran past its 20 s limit while the machine was full, so the bench failed
as crashed rather than with a count. The testbench now prints only the first 50 failures and still counts
them all, and the time limits of the compile and the run (120 s and 300 s) only guard against a hang. On a
patched copy the bench gave 44419 failures in 18.5 s with the machine idle.

## Calibration with the rail off, after the switched wells

The walls alone left the calibration with the rail off 1 to 3 codes above the one with the rail at 1.60 V
(68, 66 and 66 at tt, 118, 115 and 114 at ff_hot) and the middle lane up to 11.2 mV off at ff_hot. With the
header wells switched, the hvt headers and the new gate drivers in the same netlists, the sign-off run
calibrated at 67, 66 and 66 at tt, 17, 17 and 16 at ss_cold and 115, 114 and 114 at ff_hot, and the worst
middle lane error of the three calibrations fell to 2.78 mV (tt). No run separated which of those changes
removed the rail-off offset, so the floating `vs` nodes of the other lanes remain a candidate for a later
review.

## Tracking: one reference sample in five

The first draft of the tracking logic counted only normal samples in its interval count and started a
reference sample once the count reached the interval. Stepped by hand at every 4th sample, that gives four
normal samples and then a reference sample, so one sample in five. The count now holds the place of the
running sample in its interval, the reference sample included, and the reference sample is the last place.
The logic bench checks the spacing of reference samples at every interval setting, and a scratch copy of the
sequencer with an interval of five failed it with 155 checks.

## Tracking: a restart that kept the alternation

A scratch copy of the sequencer that left the alternation of the reference tests set across a restart passed
the first tracking cases of the logic bench. The recalibration case placed its request in whichever reference
sample came first, which tested the working code, so the flag was already clear when the search restarted.
The case now waits for a reference sample of the code above, and the same copy failed 24 checks.

## Tracking recovery with the legs on the clean supply

The tracking bench calibrated at code 66 with `vdd` at 1.80 V, then stepped `vdd` to 1.74 V. After its 16
reference samples the code had fallen to 58 and the middle lane was still more than 15 mV below the reference,
so the row printed its bound of 68 samples against 48 (`signoff sim signoff/skimrail.toml tracking --corner
tt`, 154 s of CPU). With 64 reference samples the same bench brought the lane back after 124 samples, at code
50. The delay line's legs run from `vdd`, so a lower supply slows `cp` and lowers every threshold, and the
working code can only fall on the tests of the working code itself, one code in 8 samples at this interval. The
regulated legs are the fix, and the row stays in the pending list until they land.

## Thresholds against the clean supply and temperature, code held

The rejection bench calibrates at the corner's own supply with the rail at 1.60 V, holds the code, and bisects
every lane to 1 mV with the clean supply 20 mV above and below its level, and at typical also at 0 C and 100 C
from the 27 C calibration. Its runs (`signoff sim signoff/skimrail.toml rejection --corner CORNER` on 955c3cf,
schematic blocks around the extracted array) missed the supply row at every corner.

| Corner | Code | Lane 0 | Lane 3 | Lane 6, worst | Samples | CPU |
|---|---|---|---|---|---|---|
| tt | 66 | 0.775 mV/mV | 0.925 mV/mV | 1.075 mV/mV | 99 | 474 s |
| ss_cold | 17 | 0.875 mV/mV | 1.075 mV/mV | 1.175 mV/mV | 82 | 315 s |
| ff_hot | 114 | 0.675 mV/mV | 0.800 mV/mV | 0.850 mV/mV | 77 | 242 s |

The starved legs of the delay line draw from `vdd`, so a higher clean supply brings `cp` earlier, and each
lane must then be faster to win, which needs a higher rail. The slope grows from lane 0 to lane 6 because the
span of the lanes grows with the same supply. The fix is the regulated common source of the legs, and the row
stays pending until it is in. The tt figures include the temperature points, which held the worst drift to
0.314 mV/C (lane 6, limit 0.33 mV/C), with lane 0 at −0.216 mV/C and lane 3 at 0.044 mV/C. The figure's
resolution is 0.01 mV/C, and the run at tt on 825c1d1, with a coarser bracket, gave 0.323 mV/C on the same
lane, so the margin is small. `cp` came 5.93 ns after the launch at 0 C and 5.40 ns at 100 C, which shows that
the temperature set in the loaded circuit reached the devices.

## Sign-off cost: what a looser truncation error would cost

A looser truncation error was tried once more as a cheaper sample, on the thresholds deck at tt (extracted
array, code 66, eight samples at rails from 1.66 V to 1.80 V). At `trtol=1` the samples took 2451 time points
and `cp` crossed 0.9 V at 8775.2 ps to 8778.6 ps. At `trtol=3` they took 1622 points, and `cp` came 32 ps
earlier and scattered over 12 ps. At `trtol=7` they took 1115 points, and `cp` came 80 ps earlier and
scattered over 47 ps, about 3 mV of lane threshold. The slow ramps of the delay line set the error, so the
setting stays at 1. The savings kept instead are device counts and sample counts: the reference decoupling is
one kit device with `m=68` in place of 68 instances (about 12% of a lane sample, the same `cp` edges), the
system deck judges power over two samples and ends at 25.6 us, the two supply crossings are a bench each so
that the bubble fault reruns one, the model bench runs its transistor lanes only at typical, where
model_agreement is judged, and lanes at a second code are bisected to 0.5 mV.

## Leg regulator: decoupling on the wrong pins

The first regulator put its nfet decoupling in with the drain on the regulated node and the gate on `vss`, so
the node had about 90 fF where 20 pF was meant (an ac run of the device alone at tt). A sample's ramps then
pulled the node down by 275 mV. The gate is now on the node, with drain, source and body on `vss`.

## Leg regulator: phase margin of a high-gain amplifier

With 1 um devices in its error amplifier, the amplifier's gain of about 100 put its output pole below the
crossover that the 20 pF decoupling sets, and the node rang at about 3 MHz after start-up. The loop gain,
opened at the sense gate, gave 27 degrees of phase margin at 1.5 MHz (tt). Devices of 0.3 um hold the gain
near 30 and a tail of twice the bias current moves the output pole up, which gave 81 degrees at 1.1 MHz
(`regulator_loop` deck, tt).

## Leg regulator: legs that lose weight at ff_hot

Legs of w 2 um and l 2 um at the regulated level kept T(64) near its old value, but the delay line's
block deck at codes 0, 1, 2, 4, 8, 16, 32, 63, 64 and 127 showed bits 0 to 3 at 0.68 to 0.85 of their weight
at ff_hot against 0.96 to 1.11 at ss_cold, a step of 5.8 LSB at code 64. Each stage's source node, charged
to the legs' level between samples, shares its charge with the ramp when the switch closes, and twice the
leg width doubles that charge against the same current. Two other arrangements were simulated and dropped.
A code switch in series with each bit's legs sits at the ramp's level, where it hardly conducts, and took
bits 0 to 2 down to a third of their weight. A stage switch between the regulated node and the legs' sources
made the ramp dip to -0.3 V as the legs' channels formed, and T(0) grew to 13 ns. The legs are now w 1.2 um
and l 1 um, which carry the same current on half the drain area, and the receivers run from the legs node
so the legs stay in saturation up to the receivers' trip point. `make delay-line-codes` on all 128 codes then gave
steps from 0.10 to 1.25 LSB at tt, 0.63 to 1.76 LSB at ss_cold and -0.48 to 1.25 LSB at ff_hot.

## Leg regulator: a code change that the node could not shed

With the legs at w 2 um and l 2 um, a change of code 0 to 64 turned seven legs off, and the charge left in
their channels raised the node by 11 mV (tt). The pass device cannot pull the node down, and the bias
current of 0.32 uA took the rest of the sample to remove it, so the next launch still saw 1.7 mV, about one
LSB of delay. The narrower legs hold about a third of that charge, and the bias pmos from the node now draws
0.46 uA. The `code_settling` deck at tt then gave at most 0.006 LSB.

## Leg regulator: start-up overshoot

With the supply rising from 0 V to 1.8 V in 1 us, the node overshot by 18 mV while the amplifier's output
slewed back, and the 0.32 uA bias current then needed 1.2 us to bring it inside 0.25 % (`regulator_startup`
deck, tt). A diode clamp on the pass gate limited the overshoot but also the charging current, and the node
reached its level only 2.2 us after the supply. The larger bias current of the entry above, with the level
shifts' and the tail's currents halved against it, settles in 0.58 us at tt.

## Code settling: time steps after a change of code

The first `code_settling` run at ss_cold put the first sample after the change from 64 to 127 at 0.32 LSB
(11 ps) from the held samples, with the node back at its level to 0.01 mV. The ramps of the line are slow at
ss_cold, and with ngspice's default truncation error the sample whose time steps followed the change landed
`cp` elsewhere than the repeating samples did. The deck now runs with trtol=1, as the lane benches do, and
the same sample then differs by 0.02 ps.

## Leg regulator

The starved legs of the delay line and its receivers run from `legs`, a node held at about 1.57 V by the
regulator `cells/leg_regulator.spice`, so the clean supply no longer moves `cp`. The regulator's level is
`vref` shifted down by an nfet's gate voltage and back up by an lvt nfet's at a quarter of its current
density, about 0.17 V below `vref`. The two gate voltages drift alike, so the level moves by -0.06 mV/K at tt
and by about 4 mV over the three corners, and `vref` only sees a gate. An nmos-input amplifier compares the
two shifted levels and drives a pmos pass device from `vdd`, and a single nfet gate of 250 um by 10 um (about
20 pF) decouples the node. The amplifier's bias comes from a long pmos on the node itself, which is also the
node's only steady load, and a small pmos from `vdd` starts it. With `vref` at 0 V the pass device is off and
the start-up pmos holds the node at 0.56 V to 0.83 V, with at most 1.5 uA from `vdd` (operating points of the
regulator and the line at the three corners), so the legs hardly conduct and lane 3 reads 0 at every code.
The system deck at tt with `vref` at 0 V (`signoff sim signoff/skimrail.toml system --corner tt --at vref=0`)
ended the search at code 127 and raised `cal_fail`, and every lane then read 0.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| level | 1.573 V | 1.576 V | 1.566 V | `regulator_startup`, settled level |
| level against temperature | -0.06 mV/K | | | operating points of the regulator alone with 0.4 uA of load at 0 C, 27 C and 100 C |
| level against `vdd`, 1.71 V to 1.95 V | at most 0.002 mV/mV | at most 0.001 mV/mV | at most 0.005 mV/mV | the same, `vdd` swept |
| quiescent current from `vdd` | 1.0 uA (1.8 uW) | | | the same, less the load |
| phase margin, crossover | 72 deg, 1.8 MHz | 69 deg, 1.8 MHz | 73 deg, 2.1 MHz | `regulator_loop` |
| start-up, worst of discharged and precharged | 0.58 us | 0.47 us | 0.49 us | `regulator_startup` |
| dip from one sample's ramps | 22.6 mV | 26.0 mV | 20.0 mV | `code_settling` |
| first sample after a change of code | 0.022 LSB | 0.001 LSB | 0 LSB | `code_settling` |

The dip comes back long before the next launch, so every sample starts from the same level. The budget line
of the power table grows by the regulator's 1.8 uW, about 0.8 uW above the 1 uW planned, because a smaller
bias current left the node 18 mV high for 1.2 us after start-up. The legs' own charge, about 0.5 pC a sample,
was drawn from `vdd` before and still is, through the pass device.

With the code held from a calibration at 1.80 V (code 62, tt), lanes 0, 3 and 6 moved by at most 0.091 mV per
mV of `vdd` when it was moved by 20 mV either way (lane 6 at 1.78 V; lanes 0 and 3 at most 0.009 mV/mV),
against 0.76 to 1.04 mV/mV with the legs on `vdd`. The run was the thresholds bench's own lane sample and
bisection to 0.2 mV, driven by a short script outside sign-off; the supply rejection row itself is not yet
written.

## Leg regulator: thresholds that drift with temperature

With the code held from a calibration at 27 C (code 62, tt), the same script moved the circuit to 0 C and 100 C
and found lane 3 at +0.43 and +0.34 mV/C, lane 0 at +0.07 and +0.04 mV/C and lane 6 at +0.78 and +0.67 mV/C
(0 C to 27 C and 27 C to 100 C). This is past the 0.33 mV/C planned for the temperature row, against -0.19 to
0.33 mV/C with the legs on `vdd`. The regulated level itself moves by only -0.06 mV/K, so the drift is the
legs' own: at 1.57 V and 1 um length their overdrive and its temperature behaviour differ from the sense
pfets' at 1.74 V, and the line runs relatively faster when hot. About 1 mV of leg level moves the middle lane
by about 1.5 mV, so a level that falls by about 0.25 mV/K would cancel the middle lane's drift. The level
shifts can give that slope (an lvt follower at a lower current density adds a falling term), but the level
then falls by about 50 mV and the codes must be centred again. This is not yet done, and the spread between
lanes 0 and 6 (about 0.6 mV/C) would remain.

## Leg regulator: a level that falls with temperature

With the legs on the regulated node, the lanes drifted by +0.06 to +0.69 mV/C after a calibration at 27 C,
because the legs at 1.57 V have less overdrive than the sense pfets at 1.74 V and so gain speed faster with
temperature. The fix needs a level that falls when hot without giving up the overdrive. Each attempt was
judged first with a short script outside sign-off, which ran the delay line decks' circuit
(`benches/blocks/delay_line_circuit.sp`) at code 62 at 0, 27 and 100 C. Its reference, the line as landed,
put `cp` 6.02, 5.74 and 5.18 ns after the launch (0.84 ns between 0 C and 100 C), and about 0.49 ns is what
leaves lane 3 without drift.

| Attempt | Level at tt | Level against temperature | `cp`, 0 C to 100 C | Outcome |
|---|---|---|---|---|
| lvt follower 22 um wide, nfet reference follower | 1.488 V | -0.31 mV/K | 7.54 to 6.43 ns | worse: the lower level took more overdrive from the legs than the falling slope gave back |
| both followers lvt, 1/38 of the current density on the feedback side | 1.592 V | -0.39 mV/K | 5.61 to 5.23 ns | too far the other way: by the `cp` shift, lane 3 near -0.1 mV/C and lane 0 past its row |
| lvt legs, level as landed | 1.573 V | -0.06 mV/K | 3.75 to 3.61 ns | far too little drift, and the legs would no longer be the sense pfets' device type |
| both followers lvt, receivers with a 0.5 um pmos | 1.592 V | -0.39 mV/K | 5.93 to 5.44 ns (code 62, legs w 1 l 1.1) | kept |

The receivers' weak pmos puts their trip point low, where it falls with temperature, so the line keeps part
of its own speed-up and the two effects meet near the lanes' drift. The narrower, longer legs recentre the
line for the faster receivers. The rejection bench (`signoff sim signoff/skimrail.toml rejection --corner
tt`, code 60, 127 samples, 1091 s of CPU on a loaded machine) then gave these slopes.

| Lane | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| temperature drift, mV/C | -0.226 | -0.146 | -0.096 | +0.024 | +0.064 | +0.194 | +0.294 |
| supply rejection, mV/mV | -0.025 | 0 | +0.025 | 0 | 0 | 0 | +0.025 |

`cp` came 5.93 ns after the launch at 0 C and 5.45 ns at 100 C. This run predates the bit 6 trim of the next
entry, which leaves code 60's delay almost unchanged. The thresholds bench at tt before and after the trim
found every lane within 0.34 mV of the other run. The worst lane is lane 6 at 0.294 mV/C against 0.33 mV/C,
and the supply rejection is 0.025 mV/mV against 0.3 mV/mV.

## Delay line: bit 6 short at ff_hot after the receiver change

With the weak receiver pmos and the legs at w 1 um and l 1.1 um, `make delay-line-codes` gave a step of -1.73
LSB at code 64 at ff_hot, past the -1 LSB row, against -0.40 LSB at tt and +0.41 LSB at ss_cold. The receivers
and the legs changed the stages' weights unequally over process, and bit 6, whose one leg charges the longest
ramp, came out short of bits 0 to 5 together, most of all at ff_hot. The bit 6 trim was raised from 1.45 um to
1.52 um square, and the same script at ff_hot then gave -0.70 LSB at code 64 and at most 1.57 LSB (code 32).
With the planted leg fault applied to the final line, the same script at tt gave -1.77 LSB at code 48.

## Leg regulator and delay line after the temperature correction

The figures below come from the regulator's block decks (`signoff sim signoff/skimrail.toml BENCH --corner
CORNER` for `regulator_loop`, `regulator_startup` and `code_settling`), from the delay line script
(`benches/blocks/delay_line_codes.py`, all 128 codes), and from operating points of the regulator with the
line as its load at 0 C, 27 C and 100 C and with `vdd` swept from 1.71 V to 1.95 V.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| level | 1.592 V | 1.596 V | 1.569 V |
| level against temperature | -0.39 mV/K | | |
| level against `vdd`, 1.71 V to 1.95 V | at most 0.002 mV/mV | at most 0.002 mV/mV | at most 0.004 mV/mV |
| current from `vdd`, regulator and idle line | 1.07 uA (1.9 uW) | 0.93 uA | 1.55 uA |
| phase margin, crossover | 73 deg, 2.0 MHz | 71 deg, 1.9 MHz | 74 deg, 2.2 MHz |
| start-up, worst of discharged and precharged | 0.53 us | 0.43 us | 0.55 us |
| dip from one sample's ramps | 22.3 mV | 25.8 mV | 19.4 mV |
| first sample after a change of code | 0.002 LSB | 0 LSB | 0 LSB |
| T(0), T(64), T(127) | 4.13, 5.83, 7.49 ns | 5.83, 8.28, 10.65 ns | 2.94, 4.05, 5.15 ns |
| steps | 0.44 to 1.67 LSB | 0.67 to 1.85 LSB | -0.70 to 1.57 LSB |

The same current with the level set as before was 1.01 uA at tt. With `vref` at 0 V the node sits at 0.67 V
to 0.83 V over the three corners, with at most 1.5 uA from `vdd`, close to the earlier 0.56 V to 0.83 V.

The thresholds bench (`signoff sim signoff/skimrail.toml thresholds --corner CORNER`) calibrated as follows.

| Corner | Code at 0 V, 1.60 V, 1.90 V rail | Middle lane | Worst lane | Samples | CPU |
|---|---|---|---|---|---|
| tt | 61, 60, 60 | 4.22 mV | 10.34 mV | 120 | 719 s |
| ss_cold | 31, 31, 31 | 0.47 mV | 12.97 mV | 87 | 487 s |
| ff_hot | 98, 95, 95 | 4.59 mV | 18.53 mV | 124 | 757 s |

At tt the lanes sat at 1625.5, 1665.5, 1701.4, 1739.5, 1771.7, 1814.5 and 1860.8 mV, which are the mismatch
bench's typical thresholds about code 60. At ss_cold they sat at 1633.0, 1672.0, 1708.9, 1740.5, 1778.0,
1816.7 and 1861.4 mV, and at ff_hot at 1609.8, 1652.0, 1690.5, 1740.2, 1767.7, 1814.5 and 1873.3 mV (code at
the 1.60 V rail).

The rejection bench (`signoff sim signoff/skimrail.toml rejection --corner CORNER`) on the final line gave
0.05 mV/mV at ss_cold (code 31, lanes 3 and 6, 77 samples, 317 s of CPU) and 0.10 mV/mV at ff_hot (code 95,
lanes 5 and 6, 82 samples, 354 s of CPU), against 0.3 mV/mV.
The reference pin rows at tt (`signoff sim signoff/skimrail.toml reference_load --corner tt`) gave 0.031 nA
into `vref`, 0.055 nA with `vref` at 0 V and 0.109 nA with `vdd` off.

## Leg regulator: lane sigma from the regulator's offset

The sign-off run on f03bb69, with the regulated line in the core, missed the locked lane sigma rows: 16.1 to
22.2 mV against 5 mV, where the line on `vdd` gave 2.3 to 3.8 mV. In every seed the seven lanes moved
together, by up to 50 mV (lane 3 from 1693 mV to 1778 mV over the 20 seeds), because the mismatch bench holds
the typical code and does not calibrate. The common shift is the line's own mismatch. The regulated level
carries the offset of the amplifier's input pair (1 um by 0.3 um, about 9 mV of threshold sigma each) and of
the two followers, and about 14 mV of level sigma moves the legs' current by about 2% and `cp` by about
100 ps, about 10 mV of every threshold. The receivers, made 0.5 um wide for the temperature slope, add their
own. The same run's model bench put bit 6 at -1.04 LSB at ff_hot (code 64) against the -1 LSB row, while
`make delay-line-codes` had read -0.70 LSB there. A bit 6 trim of 1.56 um in place of 1.52 um gave -0.45 LSB
at ff_hot and 0.78 LSB at ss_cold in the model bench (`signoff sim ... model` on a copy), not yet run at tt.

The regulated line is taken out of the core until its offset is sized for the lane sigma budget: an input
pair and followers of some tens of um^2 each, and receivers back near 1 um^2 with the temperature slope set
by the level alone. Its rows (supply rejection 0.025 to 0.10 mV/mV, temperature drift 0.294 mV/C, tracking
recovery in 0 samples, phase margin at least 70.5 degrees, start-up at most 0.55 us, code settling at most
0.0072 LSB) come from the same run, and the cells and decks are in the history at f03bb69.

## Delay line: code 124 at fast silicon, 0 C, 1.89 V

The crossing search bench, with fast silicon at 0 C and the clean supply at 1.89 V (R and C low) added,
calibrated there at code 124, above the 117 of the specification's stretch row, while ss_cold calibrated at 16
in the system bench. The line runs from `vdd` while lane 3 is calibrated on `vref`, so these two crossings are
the ends of the stated ranges. Read from the `delay_line_codes.py` tables at their calibrated codes, the
lanes' delay is 0.737 and 1.341 times the line's T(64) there, 0.60 of T(64) apart, and with the LSB at
0.563 % of T(64) that is 108 codes against the 107 from 10 to 117. The base stage's trim moves both ends
together, so the step had to grow.

The step of a bit stage follows the whole capacitance of its ramp node, of which the switch, reset and
receiver hold about a third. A block run with every bit stage's MIM load scaled by 1.30 grew the steps of bits
3 to 6 by 0.65 to 0.72 of that at tt, ss_cold and ff_hot, and T(0) by 0.63 ns at tt, because the clear stages
slow too. The codes at the two ends were then predicted from block runs of the line alone, against the delay
that each end needed on the old line. These sizing runs used the deck of `benches/blocks/delay_line_codes.py`
on edited copies of the cell, driven by a short script outside the project that was not kept, so only the
transistor runs named below can be repeated from the project.

| Bit stage loads | Base stage load | LSB at tt | Predicted codes, ss_cold to fast at 0 C and 1.89 V |
|---|---|---|---|
| as before | 5 units and a 1.0 um trim | 0.563 % | 16 to 124 (calibrated) |
| scaled by 1.143 | 5 units and a 1.0 um trim | 0.569 % | 6 to 106 |
| scaled by 1.143 | 2 units and a 1.378 um trim | 0.597 % | 14 to 114 |
| scaled by 1.20 | a 1.67 um trim | 0.617 % | 15 to 111 |

The last was taken, with each stage's scaled load made of whole units and one trim. On transistors the search
then calibrated at 111 at that crossing (`signoff sim signoff/skimrail.toml crossing_calibration --corner
tt`), and the system bench at 59, 15 and 103 at tt, ss_cold and ff_hot. The heavier ramps left the supply
rejection at 1.075 mV/mV and the tracking bench at its bound of 68 samples at tt, and moved the temperature
drift from 0.314 to 0.297 mV/C (`rejection` and `tracking` at tt).

The sign-off run on 66756dc met every row that the line met before. The supply rejection moved from 1.175 to
1.20 mV/mV at ss_cold and from 0.85 to 0.875 mV/mV at ff_hot, within a tenth of the earlier figures. The lane
sigmas fell from 2.30 to 3.81 mV to 1.75 to 3.08 mV. The mismatch bench holds the typical code, which moved
from 66 to 59 and so clears bit 6, whose single set-state leg the share study had charged with about 1.1 mV
of every lane's sigma. The shares were not rerun, so the sigma at codes of 64 and above, as at ff_hot, is not
known for the present line.
