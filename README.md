# skimrail

skimrail is hard IP on SKY130 at 1.8 V that reads a processor core rail as a 7-lane thermometer code at 1
MS/s, for an adaptive voltage scaling loop, in under 20 uW. Each lane is an inverter powered from the rail
through a PMOS header and loaded by a graded MIM capacitor, drawn as one common-centroid array. A launch edge
starts all seven inverters at once, and the same edge, delayed by a current-starved delay line on the clean
supply, clocks seven flip-flops. A lane reads 1 when the rail was high enough for its inverter to win the
race, so the thresholds climb with the load from 1.62 V (lane 0) to 1.86 V (lane 6) in 40 mV steps.

Uncalibrated, the race drifts with process and temperature. At start-up the header pair of lane 3 moves its
inverter onto a 1.74 V reference, and the sequencer runs a binary search on the 7-bit delay code until lane 3
flips there. The other lanes keep their place relative to lane 3 through the capacitor ratios alone.

## Block diagram

```
 vmon ─┬──────────────────────────────────┐
 vref ─┤ header pair x7 ── vs[i]           │ sense_array
       │ sense inverter x7 ── ds[i] ── MIM units, graded
       └──────────────────────────────────┘
 launch ─> clock_buffers (P driver) ── p ──> sense inverters
        └> delay_line(code[6:0]) ─> clock_buffers (CP driver) ── cp ──> lane_dff x7 ── q[6:0]
 clk_pad ─> clock_buffers (receiver) ── clk ──> skimrail_logic
 cal ─> clock_buffers (header gate drivers) ── mon_n, ref_n ──> lane 3 headers
 skimrail_logic: launch, cal, code[6:0] to the core; dout[6:0], valid, count, droop, minimum out
```

## Results

The sense array is drawn and every threshold, mismatch and system figure below simulates its extracted netlist
(capacitance only), with the flip-flops, delay line, clock buffers and reference decoupling as schematics. The
figures come from `signoff run` on both configurations inside `.ci/run` on a clean clone of main at 66756dc,
2026-12-25. Its verdicts were SIGNOFF PASS for `signoff/sense_array.toml` and SIGNOFF OPEN for
`signoff/skimrail.toml`, whose only failed rows are the project's own supply_rejection and tracking_recovery,
both listed in `signoff/pending`. Every locked row was met. The sign-off table calls these rows "met on the
schematic" because the blocks other than the array stay schematic. The model, logic and flow figures come from
the same run. The benches feed `vref` through 1 kohm, the largest reference source that the macro accepts.

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| middle lane error, worst of three calibration rails (thresholds, extracted) | at most 15 mV | 0.47 mV | 0.78 mV | 1.09 mV |
| worst lane error, worst of three calibration rails (thresholds, extracted) | at most 40 mV | 8.28 mV | 11.72 mV | 15.16 mV |
| codes with a bubble, 31-step sweep (thresholds, extracted) | 0 | 0 | 0 | 0 |
| five-level read error (system, extracted) | at most 1 lane | 0 | 0 | 0 |
| calibration cycles, converged (system, extracted) | at most 128 | 85 | 85 | 85 |
| average power at the pins (system, extracted) | at most 20 uW | 13.55 uW | not judged (13.42 uW) | not judged (19.69 uW) |
| calibrated code, stretch (system, extracted) | 10 to 117 | 59 | 15 | 103 |
| least adjacent spacing, 20 seeds (mismatch, extracted) | at least 15 mV | 26.95 mV | | |
| worst lane sigma, 20 seeds (mismatch, extracted) | at most 5 mV | 3.08 mV (lane 6) | | |
| lane offsets from lane 3, array alone (array_offsets in `signoff/sense_array.toml`, extracted) | at most 40 mV | 9.14 mV | 11.25 mV | 15.55 mV |
| `vref` pin current with `vref` present (reference_load, the project's own row) | at most 100 nA | 0.031 nA | 0.029 nA | 9.50 nA |
| current into or out of a missing reference (reference_load, the project's own row) | at most 1 uA | 0.055 nA | 0.028 nA | 65.6 nA |
| current at any pin with `vdd` off (reference_load, the project's own row) | at most 1 uA | 0.109 nA | 0.041 nA | 3.88 nA |
| logic bench failures and unknown outputs after reset (logic) | 0 | 0 and 0 | | |
| worst lane, model against transistors (model, extracted) | at most 10 mV at tt | 1.65 mV | not run | not run |
| transition width, widest lane, stretch (model, estimate from `.noise`) | below 5 mV | 0.89 mV | 0.71 mV | 1.41 mV |
| smallest and largest delay step, model's table (model, the project's own rows) | at least -1 LSB, at most 3 LSB | -0.28 and 1.38 LSB | -0.28 and 1.23 LSB | 0.66 and 2.40 LSB |
| logic flow: router violations, worst setup and hold slack over the slow and fast libraries (flow) | 0, at least 0 ns, at least 0 ns | 0, 3.06 ns, 0.106 ns | | |
| supply_rejection, worst lane, code held, `vdd` 20 mV either way (rejection, the project's own row) | at most 0.3 mV/mV | 1.075 mV/mV, pending | 1.20 mV/mV, pending | 0.875 mV/mV, pending |
| temperature_drift, worst lane, code held, 0 C to 100 C (rejection, the project's own row) | at most 0.33 mV/C | 0.297 mV/C (lane 6) | | |
| search_bracket, least distance of the calibrated codes from 0 and 127 (thresholds, the project's own row) | at least 1 | 59 | 16 | 25 |
| search_bracket_crossings, five other crossings, search only (crossing_calibration, the project's own row) | at least 1 | 16 (codes 64, 48, 30, 80, 111) | | |
| calibrated_code_fast_cold_high, ff, 0 C, 1.89 V, search only (crossing_calibration, the project's own row) | 10 to 117 | 111 | | |
| tracking_recovery, samples after a step of `vdd` from 1.80 V to 1.74 V (tracking, the project's own row) | at most 48 | 68, the bound, pending | | |

The model bench runs its transistor lanes at tt alone, where model_agreement is judged. The crossing rows run
their own crossing corners and are reported under tt.

The lane thresholds at tt are 1625.2, 1665.5, 1701.1, 1739.5, 1771.7, 1814.2 and 1861.7 mV for lanes 0 to 6,
at the code of the calibration with the rail at 1.60 V. The thresholds bench calibrates three times, with the
rail at 0 V, 1.60 V and 1.90 V, and judges the worst of the three. It calibrated at code 59 at all three rails
at tt, 16 at ss_cold and 102 at ff_hot. The lane sigmas over the 20 seeds are 2.64, 2.26, 1.83, 2.18, 2.61,
1.75 and 3.08 mV, 2.38 mV pooled, at the fixed code 59. The system bench read 0, 2, 4, 6 and 7 lanes at 1.60,
1.68, 1.76, 1.84 and 1.90 V at every corner, and lane 3 at the calibrated code read 0 at 1.725 V and 1 at
1.755 V. Power at tt splits into 8.26 uW from `vdd`, 5.29 uW from `vmon` and nothing measurable from `vref`.

The two supply crossings of the clean supply run in the same sign-off as rows of the project's own
(`crossing_slow_high` and `crossing_fast_low` benches, the same three calibrations). Slow silicon at 0 C and
1.89 V calibrates at code 71 with a middle lane error of 1.09 mV and a worst lane error of 11.09 mV, and fast
silicon at 100 C and 1.71 V at code 54 with 0.78 mV and 15.78 mV, with no bubble at either.

### Drawn sense array

`layout/sense_array.tcl` draws the array in Magic from the kit's device generators and the lane table
`cells/sense_array_lanes.tsv`, which `scripts/gen_sense_array.py` also reads to write the schematic. The MIM
units sit in a common-centroid grid of 25 by 13 sites with a ring of dummies on one `vss` bottom plate. Every
lane's units are point-symmetric about the centre, and lane 3 has the centre column and columns of its own.
The `ds` lines run on metal 4 down to buses on metal 5. Lane 3's columns are walled in by `vss` on metal 4,
and `ds3` runs on metal 2 under the plate's metal 3 to a landing of its own behind a `vss` shield. Each
lane has three n-wells: the sense PMOS's on `vs`, and one for each header, which a cross-coupled pair of small
hvt devices switches to the higher of that header's two terminals. The headers are hvt devices of eight 6 um
fingers, lane 3's two are mirror images, and the outer lanes' reference headers are dummies on their own `vs`
with the same geometry and well switches. `signoff run signoff/sense_array.toml` gave no DRC violation, an LVS
match and an area of 12149 um2, and its planted fault (a lane 3 unit left open) was caught by LVS.

| Lane | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| 1.5 um units | 18 | 22 | 25 | 26 | 33 | 37 | 40 |
| 1.0 um trim unit on `ds` | no | no | yes | yes | yes | no | yes |

![sense array layout](doc/sense_array.png)

`doc/sense_array.png` is made from the built GDS by `make layout-png`.

### Lane sigma by block

`make sigma-shares` reruns the mismatch bench over the sign-off seeds 1 to 20 at tt with mismatch on in one
block at a time. The other blocks' kit devices are given a large `mult`, which the kit's models use only in
their mismatch terms. The all-on group reproduced `signoff sim signoff/skimrail.toml mismatch --samples 20`
seed for seed. The shares below are from the schematic netlists before the resize, at code 67 (mV).

| Mismatch on in | Lane 0 | 1 | 2 | 3 | 4 | 5 | 6 | Pooled | Common to all lanes |
|---|---|---|---|---|---|---|---|---|---|
| every block | 3.08 | 2.66 | 3.46 | 3.78 | 4.51 | 3.15 | 3.42 | 3.48 | 2.09 |
| sense inverters and headers | 2.20 | 1.79 | 1.65 | 2.53 | 2.43 | 1.98 | 1.73 | 2.07 | 0.59 |
| unit capacitors | 0.24 | 0.11 | 0.22 | 0.11 | 0.11 | 0.24 | 0.26 | 0.20 | 0.07 |
| flip-flops | 1.64 | 1.77 | 1.74 | 1.74 | 2.19 | 2.32 | 1.98 | 1.93 | 0.75 |
| delay line and clock buffers | 1.58 | 1.58 | 1.80 | 1.85 | 1.99 | 2.08 | 2.21 | 1.88 | 1.85 |

The kit's transistor mismatch is a threshold shift alone. The sense PMOS was raised from 10 to 19 um2 and the
flip-flop's input nmos from 1.0 to 2.1 um2, with the delay line unchanged. On the schematic this gave 2.83 mV
pooled and 3.15 mV on the worst lane, and the mismatch bench on the extracted array gives the figures in the
table above, inside the design target of 3.0 mV pooled and 4.0 mV on the worst lane. The mismatch bench holds
the typical code, now 59, at which bit 6 is clear, so the single leg that bit 6 keeps in its set state is out
of the race there. The shares above were not rerun with the present delay line.

### Crossings

Each crossing ran once, outside CI, on the netlists of the previous landing, before the header wells, lane 3's
walls and the 1 kohm reference, and was not rerun since: the system bench through `make crossing-system`
(extracted sense array, `scripts/system_run.py`) and the block benches through `make crossing-blocks`
(schematic cells). Power is judged at tt only.

| Crossing | Code | Read error | Reads at 1.60 to 1.90 V | Cal cycles | Lane 3 at 1.725 and 1.755 V | Power | T(64) | Flip-flop clock to q | Lane 3 delay at 1.74 V, schematic | `vref` decoupling |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C, 1.89 V, R and C high | 76 | 0 | 0 2 4 6 7 | 85 | 0 and 1 | 15.25 uW | 6.48 ns | 309 ps | 6.00 ns | 30.7 pF |
| ss, 100 C, 1.89 V, R and C high | 71 | 1 | 0 2 4 5 7 | 85 | 0 and 1 | 16.13 uW | 6.07 ns | 308 ps | 5.56 ns | 30.5 pF |
| ff, 100 C, 1.71 V, R and C low | 56 | 0 | 0 2 4 6 7 | 85 | 0 and 1 | 16.07 uW | 4.67 ns | 235 ps | 3.43 ns | 30.5 pF |
| ff, 0 C, 1.71 V, R and C low | 48 | 1 | 0 1 4 6 7 | 85 | 0 and 1 | 11.80 uW | 5.29 ns | 243 ps | 3.63 ns | 30.7 pF |
| ss, 0 C, 1.71 V, R and C low | 28 | 1 | 0 1 4 6 7 | 85 | 0 and 1 | 11.55 uW | 6.83 ns | 382 ps | 3.98 ns | 30.7 pF |
| ff, 100 C, 1.89 V, R and C high | 87 | 1 | 0 2 4 5 7 | 85 | 0 and 1 | 22.00 uW | 4.93 ns | 204 ps | 5.12 ns | 30.5 pF |

Every crossing calibrates, passes the lane 3 check and reads the five levels within the one lane that the row
allows, so no block was mended. The misses are lane 1 reading 0 at 1.68 V at the low supply and lane 5 reading
0 at 1.84 V at the high supply, each level 20 mV from that lane's nominal threshold, as the span of the lanes
moves with the clean supply that runs the delay line. The `vref-decap-typ` leakage figure reads 0 at every
crossing because the kit's transistor models carry no gate current, so it measures nothing.

The thresholds bench at the four crossings that the `crossings` bench leaves out ran through `make
crossing-thresholds` (extracted sense array, two runs at a time), with the faster lane sample but before the
header wells, lane 3's walls, the 1 kohm reference and the three calibration rails, and was not rerun on the
final netlists. Every lane error is inside the 40 mV of the
locked row, but the span of the lanes grows with the clean supply, so the high-supply crossings come closest.

| Crossing | Code | Middle lane error | Worst lane error | Codes with a bubble |
|---|---|---|---|---|
| ss, 100 C, 1.89 V, R and C high | 71 | 1.41 mV | 27.97 mV | 0 |
| ff, 0 C, 1.71 V, R and C low | 51 | 5.16 mV | 17.66 mV | 0 |
| ss, 0 C, 1.71 V, R and C low | 31 | 5.16 mV | 20.16 mV | 0 |
| ff, 100 C, 1.89 V, R and C high | 89 | 4.53 mV | 26.09 mV | 0 |

### Reference pin current

Each of lane 3's headers sits in an n-well of its own, switched to the higher of the header's two terminals,
so no junction of the reference path forward-biases whichever of `vdd`, `vmon` and `vref` is missing. The
header gate drivers run from the clean supply while it is present and from the higher of `vmon` and `vref`
while it is missing, and without `vdd` both drivers hold their headers off. The headers are hvt devices, which
keep the leakage of the off header low under the whole rail or reference, and with a gate at `vdd` up to
0.19 V below the rail. A choice of the highest of all three supplies for the drivers was built first and
dropped, because the three lie within a threshold of each other and that choice settled 0.3 V low (design
notes).

The `reference_load` bench takes an operating point between samples for every combination of the clean supply
(the corner's level, 1.71 V, 1.89 V and off), the rail (0 V, 1.2 V and 1.60 V to 1.90 V in 50 mV steps), the
reference (1.74 V and 0 V) and `cal`, and judges three rows of the project's own. Each case is identified by the
levels of the bench's sources, so a fault that loads a pin still shows as current. The worst reference current
with the reference present is at ff_hot with `vdd` at 1.71 V, the rail at 1.90 V and `cal` low, the crossing of
fast silicon at 100 C with the low supply, where the landed circuit gave 982 nA. With the rail at 0 V and the
reference up, the pin carried 272 uA into the dead rail before the wells were switched, and now at most 0.03 nA
at tt. The figures are in the results table above, from the sign-off run.

### Lane and system benches

The system deck integrates with gear and trtol=1, as the lane benches do, and keeps its 0.2 ns and 5 ns steps.
Before the delay line's step was enlarged, on the schematic at ff_hot (`signoff sim ... system --corner
ff_hot` against `thresholds --corner ff_hot`), the system run calibrated at code 103 and read 0, 2, 4, 6 and 7 lanes, exactly the counts that the thresholds
run's lane thresholds (code 101) predict, with at least 12.3 mV between each level and the nearest threshold.
The thresholds bench calibrates at 102 when its rail is held at 1.80 V as in the system bench, so one code of
the two comes from the calibration rail and one from the benches. One code is about 2.2 mV of lane 3 threshold
at ff_hot, so the system bench reads at most about 4.4 mV low against the lane bench.

### Model

`model/` predicts each lane's threshold as the rail at which its `ds` node reaches the flip-flop's decision
level a setup time before `cp` arrives (`doc/notes/model.md`). Its parameters come from block runs at the same
corner through the sign-off netlists: the launch path at code 0, at each bit and at each adjacent pair of bits,
each lane's sense delay against the rail on the extracted array, and the flip-flop's decision level and setup
fitted to ramps of three slopes. It runs the sequencer's search on its own delay table with the rail at 1.60 V,
then solves the thresholds. The `model` bench compares it with a lane bench of its own on the extracted array,
bracketed from the model's thresholds and bisected to 0.5 mV. The sign-off run gave the figures in the table
above, with model codes 58, 15 and 102 at tt, ss_cold and ff_hot, and the lane bench at 59 at tt. At tt the
model put the lanes at 1625.8, 1666.1, 1702.3, 1740.4, 1772.9, 1815.2 and 1863.1 mV, and the lane bench at
1625.5, 1665.4, 1701.3, 1739.7, 1771.8, 1813.5 and 1861.9 mV.

The model's delay table also gives the line's steps at every corner, which two rows of the project's own hold
to the rule that the line was designed to. The planted fault `delay_leg_weight.patch` leaves one of bit 4's
switched legs out, and in the sign-off run's fault the model bench gave a smallest step of -2.16 LSB (code
48) and a largest of 4.02 LSB (code 32) at tt, so both rows fail.

The model's records at tt (`make model-records`) are model figures. The transfer curve steps at the model's
thresholds above, lane 3 moves from 2025 mV at code 0 to 1595 mV at code 127, and with code 58 held the
thresholds drift by 0.75 (lane 0) to 1.03 (lane 6) mV per mV of `vdd` and by -0.24 to 0.28 mV per C. Two lane
bench points check the drift on transistors: lane 3 at `vdd` = 1.89 V read 1824.5 mV against the model's
1819.8 mV, and at 100 C 1743.1 mV against 1739.9 mV. The thresholds therefore hold only at the supply and
temperature at which the circuit calibrated, and a system whose `vdd` or die temperature moves must request a
recalibration. The datasheet
(`doc/datasheet.md`) collects these figures with the plots.

### Logic and its flow

The logic bench compiles every file of `rtl/` in Icarus and runs two testbenches. The first drives
`skimrail_logic` against a behavioural model of its own, clock by clock, with the encoder checked on all 128
lane codes, droop at every count and level, the minimum with unequal values in both orders and cleared on
read, recalibration without reset to five new codes, the override and tracking. It made 370872 checks with no
failure in the sign-off run on 66756dc.
The reset testbench checks all 30 output bits for unknowns after two resets, with reads and a recalibration
under override, and found none (`signoff sim signoff/skimrail.toml logic --corner tt`).

`flow/run.sh` hardens `skimrail_logic` with the kit's stock OpenROAD flow on sky130hd, then times the routed
layout at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, each in a session of its own
with a 5% derate, early and late. The platform has one extraction rules file, so both corners use the same
parasitics. `signoff sim signoff/skimrail.toml flow --corner tt` gave no router violation, a worst setup slack
of 3.06 ns and a worst hold slack of 0.106 ns (at the fast library), with 477 cells on a core of 7408.4 um2,
in the sign-off run on 66756dc. Before the tracking mode the flow placed 332 cells on 5237.5 um2, with 3.09 ns
of worst setup slack (the `launch` output, held to 5 ns after the clock) and 0.103 ns of worst hold slack
(reset removal into `cal_done` at the fast library).

### Code noise

The code noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. `model/noise.py` freezes the circuit at each edge's crossing, takes the node's noise current from
`.noise`, integrates it over the edge's charge window, and divides by the slew (`doc/notes/code_noise.md`).
With the extracted array at the calibrated code and the rail at 1.74 V, the sense edges give 1.6 ps to 2.0 ps,
the delay line and CP driver 3.1 ps and the flip-flop 1.4 ps at tt, and the widest 10 % to 90 % transition is
1.03 mV at tt, 0.75 mV at ss_cold and 1.42 mV at ff_hot (`python3 scripts/code_noise.py CORNER --array
build/extracted/sense_array.spice`), against the specification's stretch aim of 5 mV. These figures are from
the delay line before its step was enlarged. The script now stops at an import (`signoff/pending`), so they
were not rerun, and the model bench's transition widths in the results table are the current estimate.

### Planted faults

Each fault is a patch that `signoff` applies to a copy of the project. A fault reruns its row's bench at every
corner, so each is aimed at the cheapest row that catches it honestly. The figures are from the faults of the
sign-off run named under "Results".

| Patch | Slip | Caught by | Figure in the sign-off run |
|---|---|---|---|
| `launch_every_ninth.patch` | the sequencer launches every ninth clock | sequencer_bench (logic) | 44419 failed checks |
| `monitor_driver_tied_off.patch` | the monitor header's gate driver takes `vdd` at its input, so lane 3's monitor header stays on while it calibrates | reference_pin_current (reference_load) | 0.46 mA to 0.60 mA |
| `vref_decap_left_out.patch` | the reference decoupling left out of the core | middle_lane_error (thresholds, extracted) | 41.3 mV to 52.9 mV |
| `lane_units_swapped.patch` | lanes 4 and 5 exchange their unit counts in the lane table, so LVS still matches | no_bubble_slow_high_supply (crossing_slow_high, extracted) | 2 codes |
| `lane3_unit_open.patch` | one lane 3 unit's top plate left unconnected in the layout script | lvs (`signoff/sense_array.toml`) | no match |
| `tracking_step_dropped.patch` | the tracking branch of the sequencer's next-code logic repeats the search's step range, so no tracking step is applied | sequencer_bench (logic) | 2580 failed checks |
| `delay_leg_weight.patch` | one of the legs that code bit 4 switches left out of the delay line | delay_line_min_step (model) | -2.16, -2.18 and -1.16 LSB at tt, ss_cold and ff_hot |

With both of lane 3's headers on while `cal` is high, the rail drives the reference pin through them, so the
reference pin current catches the monitor driver fault on a bench of operating points. The decoupling fault
guards the lane benches' calibration instead: without the decoupling, lane 3 draws its charge from the 1 kohm
source during each calibration sample, and the thresholds bench calibrated at codes 75, 75 and 75 at tt. A lane
bench that never put lane 3 on `vref` could not see this fault. With lanes 4 and 5 swapped, the `crossing_slow_high`
bench gave 2 codes with a bubble at ss, 0 C, 1.89 V, while on the circuit before the reference-path repairs
the lane errors of both supply crossings stayed under 40 mV (39.2 mV and 37.3 mV), so the bubbles catch it and
the lane errors do not.

### Block runs

| Run | Corner | Result |
|---|---|---|
| `make delay-line-codes` | tt | T(0) 3.55 ns, T(64) 5.88 ns, T(127) 8.16 ns, LSB 0.617 % of T(64), steps from -0.20 (code 96) to 1.28 LSB (code 72) |
| `make delay-line-codes` | ss_cold | T(0) 6.03 ns, T(64) 9.89 ns, T(127) 13.66 ns, LSB 0.607 %, steps from -0.27 to 1.23 LSB |
| `make delay-line-codes` | ff_hot | T(0) 2.25 ns, T(64) 3.71 ns, T(127) 5.15 ns, LSB 0.614 %, steps from 0.75 to 2.04 LSB |
| `make delay-line-typ` | tt | launch to `p` 0.260 ns, `p` fall 293 ps, P and CP drivers 3.98 uW, into a plain 1.1 pF stand-in for the sense gates, which the gates of the extracted array fall faster than (158 ps, design notes) |
| `make lane-dff-offset` | tt, seeds 1 to 20 | decision offset sigma 16.9 ps, 1.24 mV of lane threshold |
| `make lane-dff-typ` | tt | clock to q 268 ps, 1.00 uW for seven flip-flop inputs |

The delay line is unchanged since its `make delay-line-codes` runs. No step falls below -1 LSB at any corner,
so the search cannot stop on the wrong side of a step. The steps at tt and ss_cold are not all positive (code
96), which the -1 LSB rule allows.

### Sign-off time

`.ci/run` ends by printing the whole run's CPU time (user and system time of every process that it waited for)
and its wall time, however the run ends, and `python3 scripts/signoff_cost.py build/signoff/skimrail` sums CPU
time by bench and by planted fault from the run folders that `signoff run` leaves. A lane, crossings or model
run prints its own `cpu_s` and the system deck prints ngspice's analysis time. Any other run is counted by its
wall time since signoff queued it, shown in a column of its own because it overstates a run that waited for a
core.

The last whole run, `.ci/run` on a clean clone of 66756dc (2026-12-25, 8 cores), took 140.5 CPU-minutes and
31 min 57 s on the wall, against a budget of 150 CPU-minutes and 25 minutes, so the wall time is missed and
stands in `signoff/pending`. By bench:

| Part | Bench | Runs | CPU-minutes |
|---|---|---|---|
| rows | mismatch | 20 seeds at tt | 40.9 |
| rows | system | 3 corners | 20.4 |
| rows | thresholds | 3 corners | 14.4 |
| rows | rejection | 3 corners | 13.5 |
| rows | crossing_slow_high, crossing_fast_low | 1 each | 4.9 and 4.1 |
| rows | model | 3 corners, transistor lanes at tt only | 5.6 |
| rows | flow | 1, two threads | 2.5 |
| rows | crossing_calibration | five crossings, search only | 1.7 |
| rows | tracking | 1 | 1.6 |
| rows | reference_load | 3 corners | 0.9 |
| rows | logic | 1 | 0.0 |
| faults | vref_decap_left_out (thresholds), delay_leg_weight (model), lane_units_swapped (crossing_slow_high) | 3, 3 and 1 | 15.0, 5.0 and 4.1 |
| faults | monitor_driver_tied_off (reference_load), launch_every_ninth and tracking_step_dropped (logic) | 3, 1 and 1 | 1.7, 0.2 and 0.0 |
| all | | 53 | 136.6 |

Every mismatch seed took 35 lane samples, because every lane fell inside its 12 mV bracket. The rest of the
run is the build from source (the logic flow, the layout and its checks) and the tests. A looser truncation
error, the one setting that would halve a lane sample, moves `cp` by 32 ps to 80 ps (design notes), so the
wall time is not in reach on 8 cores with the present rows, and a machine of 2 cores would take longer still.

### Regulated delay line

A delay line whose legs and receivers run from a level regulated from `vref` (`cells/leg_regulator.spice`
at f03bb69) met its own rows in the whole run on f03bb69 (2026-12-25): supply rejection 0.025, 0.05 and 0.10 mV/mV at tt, ss_cold and
ff_hot against 0.3, temperature drift 0.294 mV/C at tt against 0.33, the tracking bench's middle lane back
within 15 mV in 0 samples, phase margin at least 70.5 degrees, start-up within 0.55 us and code settling
within 0.0072 LSB. It missed the locked lane sigma rows (16.1 to 22.2 mV against 5 mV) and the delay line's
smallest step at ff_hot (-1.04 LSB against -1), because the regulator's offset and the smaller receivers move
every lane together in the mismatch bench, which holds the typical code. It was taken out of the core until its
offset fits the lane sigma budget, so supply_rejection and tracking_recovery stand in `signoff/pending` with
the figures of the line on `vdd` (design notes).

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | clean 1.8 V supply (1.71 V to 1.89 V) and ground |
| `vmon` | input | monitored core rail, 1.60 V to 1.90 V |
| `vref` | input | 1.74 V calibration reference from a source of at most 1 kohm, decoupled on chip by about 100 pF |
| `clk_pad` | input | 10 MHz clock from the pad |
| `clk` | output | buffered clock to the sequencer |
| `launch` | input | from the sequencer, high for cycle 0 of each sample |
| `cal` | input | from the sequencer, moves lane 3 onto `vref` |
| `code[6:0]` | input | delay code; a higher code gives a longer delay and lower thresholds |
| `q[6:0]` | output | lane flip-flop outputs, captured by the sequencer on cycle 2 |

The logic top `rtl/skimrail_logic.sv` holds the sequencer, which drives `launch`, `cal` and `code`, and the
blocks that read its captured code. It is the module that the system bench runs through d_cosim and that the
OpenROAD flow hardens.

| Port | Direction | Width | Level | Reset value | Description |
|---|---|---|---|---|---|
| `clk` | input | 1 | rising edge | | 10 MHz clock from the clock receiver |
| `rst_n` | input | 1 | low | | asynchronous reset; the sample counter waits for its synchronised release |
| `q[6:0]` | input | 7 | 1 = lane above its threshold | | lane flip-flop outputs, taken on the edge that opens cycle 2 |
| `recal` | input | 1 | high, one clock | | requests a new search; taken only while `cal_done` is high, acted on at the next capture edge |
| `override_en` | input | 1 | high | | replaces the search's code at the delay line from the next capture edge |
| `override_code[6:0]` | input | 7 | binary | | delay code while `override_en` is high |
| `droop_level[2:0]` | input | 3 | binary | | `droop` is asserted while the count is below this level; 0 never asserts it |
| `minimum_read` | input | 1 | high, one clock | | re-arms `minimum` to 7, or to the sample of its valid cycle |
| `track_en` | input | 1 | high | | after `cal_done`, runs one reference sample an interval to keep the code on the reference |
| `track_interval[1:0]` | input | 2 | binary | | a reference sample every 4, 16 or 64 samples for 0, 1 and 2; 3 acts as 2 |
| `launch` | output | 1 | high | 0 | cycle 0 of every sample |
| `cal` | output | 1 | high | 1 | lane 3 on `vref` during a search |
| `code[6:0]` | output | 7 | binary | 64 | delay code, changes only on a capture edge |
| `dout[6:0]` | output | 7 | thermometer | 0 | captured lanes, held through a recalibration |
| `valid` | output | 1 | high, one clock | 0 | cycle 2 of each normal sample |
| `cal_done` | output | 1 | high | 0 | set at the end of a search, cleared when a recalibration starts |
| `cal_fail` | output | 1 | high | 0 | the search ended at code 0 or 127; updated at the end of each search |
| `count[2:0]` | output | 3 | binary | 0 | ones count of `dout`, combinational from `dout` |
| `droop` | output | 1 | high | 0 | `count < droop_level`, registered one clock after `dout`, low until the first sample |
| `minimum[2:0]` | output | 3 | binary | 7 | lowest count since the last read, one clock after `dout` |

The count is the number of lanes that read 1, so a code with one bubble reads within one lane of its
thermometer code. A recalibration request reruns the settling sample and the seven search samples without a
reset, and `cal_done` returns at most 100 cycles after the request. Meanwhile `dout`, `count`, `droop` and
`minimum` hold and `valid` stays low. The override replaces the search's code at the delay line from the next
capture edge, for test.

With `track_en` high after `cal_done`, one sample in each interval is a reference sample: `cal` is high for the
whole sample, `valid` stays low and `dout` holds. Reference samples test the working code (the largest code at
which lane 3 reads 0 on `vref`) and the code above it in turn, and move the working code by one only on a read
that shows it wrong. The override freezes tracking, a recalibration request restarts the search, and with
`track_en` low the logic behaves as without the mode. The datasheet's section "Tracking" gives the rule in
full.

## Operation

A sample is ten cycles of the 10 MHz clock. `launch` rises on cycle 0 and the P driver pulls `p` low, which
starts every sense inverter. The delay line turns the same edge into the rising `cp` about 6 ns later at
typical, and the flip-flops decide. `q` is registered on cycle 2. From cycle 1 to the next launch `p` is high
and every sense node is held low.

After reset the sequencer asserts `cal`, waits one sample, and runs seven search samples from the most
significant bit, keeping a bit when lane 3 reads 0. It then releases `cal` and starts normal samples. The
calibrated code is the largest code at which lane 3 still reads 0 on `vref`, so the search alone would leave
the middle threshold at most one LSB (about 2.3 mV) above 1.74 V. On the extracted array it lands 3.9 mV to
4.8 mV below, mostly because the other lanes rise more slowly on the 1.60 V rail of the lane benches'
calibration than when they are read, and their `ds` lines couple into lane 3's by about 9 fF.

## Building and testing

The project needs `signoff`, the sign-off command installed on the machine, which judges every figure against
the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the list in `signoff/pending`, which is printed at the end of every test run.

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer for ngspice and the array layout, and runs the whole circuit at typical, printing the calibrated code and the lanes read at each rail level |
| `make test` | builds everything from source, runs the project's own tests, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails when sign-off fails |

`.ci/run` installs what the build needs and calls `make test`. It also needs ngspice 45 with its shared
library and `vlnggen`, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Python 3.11 and the sky130A kit
under `PDK_ROOT`, which come with the machine.

| Make target | Run |
|---|---|
| `layout`, `layout-png` | the sense array's GDS from its Magic script, and its picture |
| `delay-line-typ`, `delay-line-codes` | the delay line at tt, and all 128 codes at the three corners |
| `lane-dff-typ`, `lane-dff-offset` | the lane flip-flop at tt, and its decision offset over seeds 1 to 20 |
| `sense-array-typ`, `vref-decap-typ` | lane delays against the rail, and the reference decoupling |
| `sigma-shares` | the mismatch bench with mismatch on in one block at a time |
| `crossing-blocks`, `crossing-system` | the block benches and the system bench at the six crossings |
| `crossings` | the `crossings` bench outside sign-off |
| `crossing-thresholds` | the thresholds bench on the extracted array at the four crossings that the `crossings` bench leaves out, two at a time |
| `logic-bench`, `cosim-smoke` | the logic's Icarus benches, and the logic top alone in ngspice through d_cosim |
| `code-noise` | the code-noise estimate from `.noise` at `NOISE_CORNER` (tt by default) |
| `model-records` (`model-transfer`, `model-codes`, `model-drift`) | the model's transfer curve in 1 mV steps, thresholds at every code, and drift with `vdd` and temperature at tt, from the cells of the last `signoff sim signoff/skimrail.toml model --corner tt` |
| `datasheet-plots`, `area-estimate` | the datasheet's plots (matplotlib in `build/venv`), and the estimated area of the schematic blocks |

Each block target takes `BLOCK_CORNER` (a locked corner or a crossing of `scripts/corner_header.py`).

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the core `skimrail.spice`, and the lane table `sense_array_lanes.tsv` |
| `layout/` | the Magic script of the sense array |
| `rtl/` | the logic top, the sequencer, the count, droop and minimum blocks, the d_cosim wrapper and the Icarus testbenches |
| `flow/` | the OpenROAD flow script of the logic, its configuration, constraints and report parser |
| `model/` | the lane threshold model, its block characterisations and the code-noise estimate |
| `benches/` | the system deck, the lane, array and reference benches, their measurements and the block decks |
| `scripts/` | the schematic generator, corner headers, the sigma, crossing, noise and model record runners, the area estimate and the pictures |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/cases/` | tests of the measurement code |
| `tests/faults/` | planted faults, applied by `signoff` to a copy of the project |
| `doc/` | the datasheet and its plots, design review table, design notes, block notes and the layout picture |
