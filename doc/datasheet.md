# skimrail datasheet

skimrail is a hard macro on SKY130 that reads a processor core rail (`vmon`) as a 7-lane thermometer code once
every microsecond, for an adaptive voltage scaling loop. It runs from a clean 1.8 V supply. Each lane is an
inverter powered from the rail through a PMOS header and loaded by a graded MIM capacitor. A launch edge
starts all seven inverters at once, and the same edge, delayed by a current-starved delay line on the clean
supply, clocks seven flip-flops. A lane reads 1 when the rail was high enough for its
inverter to reach the flip-flop first. The nominal thresholds climb from 1.62 V (lane 0) to 1.86 V (lane 6)
in 40 mV steps.

The race drifts with process and temperature, so the macro calibrates itself after reset. Lane 3 is moved
from the rail onto a 1.74 V reference by its header pair, and the logic searches the 7-bit delay code for the
code at which lane 3 flips there. The other lanes keep their places relative to lane 3 through the ratios of
their capacitors.

The macro has two parts. The analog core `skimrail` holds the sense array, the lane flip-flops, the delay
line, the clock buffers and the reference decoupling. The logic top `skimrail_logic` runs the sample
sequence and the calibration, and adds a lane count, a droop flag, a minimum hold, a recalibration request,
a code override and a tracking mode that keeps the code on the reference after calibration.

## Block diagram

```
 vmon ─┬──────────────────────────────────┐
 vref ─┤ header pair x7 ── vs[i]           │ sense_array (drawn)
       │ sense inverter x7 ── ds[i] ── MIM units, graded
       └──────────────────────────────────┘
 launch ─> clock_buffers (P driver) ── p ──> sense inverters
        └> delay_line(code[6:0]) ─> clock_buffers (CP driver) ── cp ──> lane_dff x7 ── q[6:0]
 clk_pad ─> clock_buffers (receiver) ── clk ──> skimrail_logic
 cal ─> clock_buffers (header gate drivers) ── mon_n, ref_n ──> lane 3 headers
 vref ── vref_decap (MOS capacitors)
 skimrail_logic: launch, cal, code[6:0] to the core
                 dout[6:0], valid, count[2:0], droop, minimum[2:0], cal_done, cal_fail to the system
```

## Ports

### Analog core `skimrail`

Digital pins of the core swing between `vss` and `vdd`. In the benches the logic's boundary cells run from a
separate supply at the level of `vdd`, and the logic's power is not counted in any figure of this datasheet.

| Port | Direction | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.71 V to 1.89 V | clean supply and ground |
| `vmon` | analog input | 1.60 V to 1.90 V | monitored core rail, which powers the lanes |
| `vref` | analog input | 1.74 V | calibration reference from a source of at most 1 kohm, decoupled on chip (see Reference input) |
| `clk_pad` | input | 10 MHz, `vss` to `vdd` | clock from the pad |
| `clk` | output | `vdd` | buffered clock to the logic, sized for about 100 fF of clock pins |
| `launch` | input | high | from the logic, high for cycle 0 of each sample |
| `cal` | input | high | from the logic, moves lane 3 onto `vref` |
| `code[6:0]` | input | binary | delay code; a higher code gives a longer delay and lower thresholds |
| `q[6:0]` | output | 1 = lane above its threshold | lane flip-flop outputs |

### Logic top `skimrail_logic`

| Port | Direction | Width | Level | Reset value | Description |
|---|---|---|---|---|---|
| `clk` | input | 1 | rising edge | | 10 MHz clock from the clock receiver |
| `rst_n` | input | 1 | low | | asynchronous reset; the sample counter waits for its synchronised release |
| `q[6:0]` | input | 7 | 1 = lane above its threshold | | lane flip-flop outputs, taken on the edge that opens cycle 2 |
| `recal` | input | 1 | high, one clock | | requests a new search; taken only while `cal_done` is high, acted on at the next capture edge |
| `override_en` | input | 1 | high | | replaces the search's code at the delay line from the next capture edge |
| `override_code[6:0]` | input | 7 | binary | | delay code while `override_en` is high |
| `track_en` | input | 1 | high | | runs reference samples after `cal_done` to keep the code on the reference (see Tracking) |
| `track_interval[1:0]` | input | 2 | binary | | one reference sample in 4, 16 or 64 samples for 0, 1 and 2; 3 acts as 2 |
| `droop_level[2:0]` | input | 3 | binary | | `droop` is asserted while the count is below this level; 0 never asserts it |
| `minimum_read` | input | 1 | high, one clock | | re-arms `minimum` to 7, or to the sample of its valid cycle |
| `launch` | output | 1 | high | 0 | cycle 0 of every sample |
| `cal` | output | 1 | high | 1 | lane 3 on `vref` during a search and in reference samples |
| `code[6:0]` | output | 7 | binary | 64 | delay code, changes only on a capture edge |
| `dout[6:0]` | output | 7 | thermometer | 0 | captured lanes, held through a recalibration and in reference samples |
| `valid` | output | 1 | high, one clock | 0 | cycle 2 of each normal sample |
| `cal_done` | output | 1 | high | 0 | set at the end of a search, cleared when a recalibration starts |
| `cal_fail` | output | 1 | high | 0 | the search ended at code 0 or 127; updated at the end of each search |
| `count[2:0]` | output | 3 | binary | 0 | number of lanes set in `dout`, combinational from `dout` |
| `droop` | output | 1 | high | 0 | `count < droop_level`, registered one clock after `dout`, low until the first sample |
| `minimum[2:0]` | output | 3 | binary | 7 | lowest count since the last read, one clock after `dout` |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| clean supply `vdd` | 1.71 | 1.80 | 1.89 | V |
| monitored rail `vmon` | 1.60 | | 1.90 | V |
| reference `vref` | | 1.74 | | V |
| source impedance of `vref` | | | 1 | kohm |
| clock at `clk_pad` | | 10 | | MHz |
| sample rate | | 1 | | MS/s |
| temperature | 0 | 27 | 100 | C |

The figures below are given at the three corners of the specification.

| Corner | Process | `vdd` | Temperature | Resistors and capacitors | `vref` |
|---|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical | 1.74 V |
| ss_cold | slow | 1.71 V | 0 C | high | 1.74 V |
| ff_hot | fast | 1.89 V | 100 C | low | 1.74 V |

The benches drive the macro as a board would. The clock comes from a 50 ohm source with 1 ns edges into 1 pF
of pad, the reference from a 1 kohm source through 2 nH into 1 pF of pad, and the rail through 0.1 ohm and 1 nH of package into
2 nF of rail decoupling. The clean supply is fed through 0.5 ohm.

### Reference input

`vref` feeds lane 3 only while `cal` is high. In each calibration sample lane 3 charges its `ds` node from
`vref`, about 0.15 pC, and the on-chip decoupling supplies that charge while the source refills it between
samples. The macro accepts a reference source of up to 1 kohm, and the benches feed `vref` through exactly
1 kohm, 2 nH and 1 pF of pad.

The decoupling is 68 cells of a 10 um by 15 um nfet gate in inversion under a 12 um by 12 um MIM plate
(`cells/vref_decap.spice`, schematic). The plates sit over the gates, so they add capacitance and no area.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| decoupling at 1 MHz | 100.2 pF | 103.0 pF | 97.4 pF | `make vref-decap-typ` (`BLOCK_CORNER=CORNER`) |
| middle lane error, worst of the three calibration rails | 6.03 mV | 4.84 mV | 11.16 mV | `signoff sim signoff/skimrail.toml thresholds --corner CORNER` |
| middle lane error with the decoupling left out | 47.47 mV | | | the same, with `tests/faults/vref_decap_left_out.patch` applied |

The source and the decoupling settle with a time constant of 100 ns, so `vref` must be present for at least
1 us before reset is released. Between samples the pin carries at most 150 nA (the `reference_load` row),
which moves `vref` by at most 0.15 mV across 1 kohm.

## Operation

### Sample

A sample is ten cycles of the 10 MHz clock. `launch` is high for cycle 0. Its rising edge makes the P driver
pull `p` low, which starts every sense inverter charging its `ds` node from its own `vs`. The same edge runs
through the delay line and the CP driver and raises `cp` T(code) later, which clocks the seven lane
flip-flops. A lane whose `ds` crossed the flip-flop's decision level before `cp` reads 1. From cycle 1 to the
next launch `p` is high and every `ds` is held low.

The logic takes `q` on the edge that opens cycle 2, about 195 ns after `cp`, so a lane that decided late has
long resolved. On that edge `dout` is loaded, `valid` is high for cycle 2, and `code` and `cal` may change.
They never change between a launch and its capture.

| Cycle | Event |
|---|---|
| 0 | `launch` high, `p` falls, the lanes race `cp` |
| 1 | `launch` low, `p` high, every `ds` held low |
| 2 | `q` captured on its opening edge, `dout` loaded, `valid` high, `code` and `cal` updated |
| 3 to 9 | idle |

### Calibration

After `rst_n` is released the sample counter waits two clocks for the synchronised release. The logic holds
`cal` high, so lane 3 runs on `vref`, and `code` at 64. The first sample only settles the reference path. Seven
search samples follow, from bit 6 down to bit 0. Each trial bit is kept when lane 3 reads 0 and cleared when
it reads 1, so the search ends at the largest code at which lane 3 still reads 0 on the reference. `cal` is
released at the capture edge of the last search sample, and the next sample is the first normal one. Its
capture raises `cal_done` and the first `valid`, 85 cycles after the release of reset at every corner (run
S). `cal_fail` is set with `cal_done` when the search ended at code 0 or 127, because the reference was then
not bracketed.

The search alone would leave the middle threshold at most one code above 1.74 V, and one code is about
0.61 % of the delay (run B). On the extracted array lane 3 lands 0.5 mV to 1.1 mV below the reference at the
three corners (run T). This is mostly because the lane benches calibrate with the rail at 1.60 V, where the
other lanes rise more slowly than when they are read, and their `ds` lines couple into lane 3's.

### Lane count, droop and minimum

`count` is the number of lanes set in `dout`. It is a ones count rather than a thermometer decode, so a code
with one lane flipped out of order still reads within one lane of the true count. `droop` is a registered
`count < droop_level`. It follows a new count one clock after `dout` and a new level on the next clock, and it
is held low until the first sample. A level of 0 disables it.

`minimum` holds the lowest count since it was last read. A `minimum_read` pulse re-arms it to 7, the top
count, so that the next sample of any count sets it. When the read falls in the `valid` cycle of a sample,
that sample was not yet in the value read, so the register is re-armed to its count instead.

### Recalibration

A `recal` pulse is taken only while `cal_done` is high, and a request made during a search is dropped. The
search restarts on the next capture edge, or on that edge itself when the request is seen there. At the
restart `cal` rises, `code` returns to 64 and `cal_done` falls. The settling sample and the seven search
samples then run as after reset, and `cal_done` rises again 90 cycles after the restart edge, at most 100
cycles after the request (run L). `cal_fail` is updated then. During the search `dout` holds the last sample
and `valid` stays low, so `count`, `droop` and `minimum` hold too.

### Code override

While `override_en` is high, `override_code` drives the delay line from the next capture edge on. The search
keeps its own code, and `code` returns to it at the first capture edge after `override_en` falls. Note that a
search run under the override sees lane 3 at the override's delay, so its result calibrates nothing. With an
override above the calibrated code such a search ends at 0 and sets `cal_fail`.

### Tracking

With the code held, the thresholds follow the clean supply and the temperature after calibration. While
`track_en` is high after `cal_done`, the logic keeps the code on the reference in the background. One sample
in each interval is a reference sample, in which `cal` is high for the whole sample so that lane 3 runs on
`vref`. A reference sample captures nothing, so `valid` stays low and `dout`, `count`, `droop` and `minimum`
hold. The other samples are normal ones.

| `track_interval` | Interval | Normal samples |
|---|---|---|
| 0 | 4 samples | 750 kS/s |
| 1 | 16 samples | 937.5 kS/s |
| 2 | 64 samples | 984.4 kS/s |
| 3 | 64 samples, as 2 | 984.4 kS/s |

The search leaves the working code, the largest code at which lane 3 reads 0 on the reference. Reference
samples test the working code and the code above it in turn, beginning with the working code. The working code
is lowered by one when lane 3 reads 1 at it, raised by one when lane 3 reads 0 at the code above, and kept
otherwise, within 0 to 127. At 127 the test of the code above repeats the test of 127. `code` carries the code
under test during a reference sample and the working code otherwise, and still changes only on a capture edge.
The first reference sample is the last sample of the first interval after the sample that raised `cal_done`.
A threshold that drifts by one code every two intervals is followed with at most one code of lag (run L).
`cal_fail` reports the search alone and is not changed by tracking.

While `override_en` is high no reference sample starts, and the working code, the alternation and the interval
count hold. The read of a reference sample that ends under the override is dropped. A recalibration request
restarts the search on the next capture edge, during a reference sample too, and tracking begins again one
interval after the new `cal_done`. With `track_en` low every sample is a normal one and the logic behaves as
without the mode. A reference sample that has already started when `track_en` falls ends without a step.

After a calibration at `vdd` = 1.80 V and a step of the clean supply to 1.74 V, tracking at every 4th sample
must bring the middle lane back within 15 mV of the reference in at most 48 samples (the project's
`tracking_recovery` row, run K). With the delay line's legs on `vdd` the row is missed. In run K, 16 reference
samples moved the code from 59 to 51 and the middle lane was still more than 15 mV below the reference. Only the
tests of the working code can lower it, so the code falls by at most one every 8 samples at this interval.

## Characteristics

### Runs

Every figure in the tables below names one of these runs at the corner of its column. The runs marked
extracted simulate the drawn sense array from its extracted netlist (capacitance only) with the flip-flops,
delay line, clock buffers and reference decoupling as schematics. The sign-off run is `.ci/run` on a clean clone
of main at 66756dc, 2026-12-25, which ran `signoff run` on both configurations. It ended SIGNOFF PASS on the
sense array's and SIGNOFF OPEN on the macro's, whose only failed rows are the project's own supply rejection
and tracking recovery rows; every row of the specification was met. The runs T, S, R,
P, L and F are the benches of that run too, and it gave the same figures. A cell left empty holds a figure that
is given at tt only.

| Run | Command | From |
|---|---|---|
| T | `signoff sim signoff/skimrail.toml thresholds --corner CORNER` | extracted |
| S | `signoff sim signoff/skimrail.toml system --corner CORNER` (at tt through `make demo`, which runs the same) | extracted |
| R | `signoff sim signoff/skimrail.toml reference_load --corner CORNER` | extracted |
| M | mismatch bench of the sign-off run (`signoff run signoff/skimrail.toml`), seeds 1 to 20 at tt | extracted |
| N | `python3 scripts/code_noise.py CORNER --array build/extracted/sense_array.spice`, on the delay line before its step was enlarged, not rerun since (`signoff/pending`) | estimate from `.noise`, extracted |
| B | `make delay-line-typ`, `make lane-dff-typ` (tt) and `make delay-line-codes` (three corners) | schematic |
| L | `signoff sim signoff/skimrail.toml logic --corner tt`, and the RTL | logic simulation in Icarus |
| F | `signoff sim signoff/skimrail.toml flow --corner tt` | routed logic layout |
| K | `signoff sim signoff/skimrail.toml tracking --corner tt` | extracted |
| A | `signoff run signoff/sense_array.toml` of the sign-off run | drawn sense array |
| E | `make area-estimate` | schematic, estimate |
| D | `make model-drift` (tt, code 58 held; `vdd` 1.71, 1.80 and 1.89 V; 0, 27 and 100 C) | model, with two lane bench points on transistors |
| P | `signoff sim signoff/skimrail.toml model --corner CORNER` | model, against a lane bench of its own on the extracted array |

### Thresholds and reading

| Figure | Specification's limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| lane 0 threshold | 1620 mV ± 40 mV | 1625.2 mV | 1631.7 mV | 1610.2 mV | T |
| lane 1 threshold | 1660 mV ± 40 mV | 1665.5 mV | 1671.7 mV | 1650.2 mV | T |
| lane 2 threshold | 1700 mV ± 40 mV | 1701.1 mV | 1707.7 mV | 1689.8 mV | T |
| lane 3 threshold | 1740 mV ± 15 mV | 1739.5 mV | 1739.2 mV | 1738.9 mV | T |
| lane 4 threshold | 1780 mV ± 40 mV | 1771.7 mV | 1775.5 mV | 1768.0 mV | T |
| lane 5 threshold | 1820 mV ± 40 mV | 1814.2 mV | 1814.5 mV | 1815.5 mV | T |
| lane 6 threshold | 1860 mV ± 40 mV | 1861.7 mV | 1858.0 mV | 1875.2 mV | T |
| delay code of the thresholds above | none | 59 | 16 | 102 | T |
| middle lane error from 1.74 V | at most 15 mV | 0.47 mV | 0.78 mV | 1.09 mV | T |
| worst lane error from nominal | at most 40 mV | 8.28 mV | 11.72 mV | 15.16 mV | T |
| codes with a bubble, rail 1.60 V to 1.90 V in 10 mV steps | 0 | 0 | 0 | 0 | T |
| lane threshold sigma, lanes 0 to 6 (20 seeds) | at most 5 mV each | 2.64, 2.26, 1.83, 2.18, 2.61, 1.75, 3.08 mV | | | M |
| least spacing of adjacent lanes (20 seeds) | at least 15 mV | 26.95 mV | | | M |
| read error, rail stepped through 1.60, 1.68, 1.76, 1.84, 1.90 V | at most 1 lane | 0 | 0 | 0 | S |
| lanes read at those five levels | none | 0, 2, 4, 6, 7 | 0, 2, 4, 6, 7 | 0, 2, 4, 6, 7 | S |
| threshold transition width, widest lane (estimate) | below 5 mV (stretch) | 0.89 mV | 0.71 mV | 1.41 mV | P |
| lane threshold drift with `vdd`, code 58 held, lanes 0 to 6 (model) | none | 0.75, 0.79, 0.84, 0.88, 0.92, 0.97, 1.03 mV per mV | | | D |
| lane threshold drift with temperature, code 58 held, lanes 0 to 6 (model) | none | -0.24, -0.16, -0.08, 0.01, 0.08, 0.18, 0.28 mV per C | | | D |

The thresholds bench calibrates three times, with the rail held at 0 V, 1.60 V and 1.90 V, so that a reference
path that is open or on the wrong lane moves the middle lane, and its middle lane and worst lane errors are the
worst of the three calibrations. The lane thresholds in the table are those at the code of the calibration at
1.60 V, at which the rail is also swept for bubbles. The system bench, whose rail sits at 1.80 V during calibration, ends within
one code of these (59, 15 and 103). The transition width comes from the model, which divides the `.noise` estimate of the
timing noise of the sense edges, the delay line and the flip-flop (run N gives 1.6 ps to 2.0 ps, 3.1 ps and
1.4 ps at tt) by each lane's threshold slope at its own threshold. The widest lane is lane 6 in the model bench. Run N takes
every lane's slope at 1.74 V instead, where lane 0 is widest (1.03 mV at tt).

Calibration holds the thresholds only at the clean supply and temperature at which it ran. With the code held,
the model moves lane 3 by 0.88 mV for every millivolt of `vdd`, because the delay line runs from `vdd` while
the lanes run from the rail, and by 0.01 mV per C at tt. A lane bench run on transistors at `vdd` = 1.89 V with code
58 held put lane 3 at 1824.5 mV against the model's 1819.8 mV, and one at 100 C at 1743.1 mV against 1739.9 mV
(`make model-drift`). A system whose `vdd` or die temperature moves after calibration must request a
recalibration, which takes at most 100 cycles, or run the tracking mode. The drift with temperature is
characterised at tt alone.

### Calibration and timing

| Figure | Specification's limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| calibration cycles from reset release to `cal_done` | at most 128 | 85 | 85 | 85 | S |
| calibrated code | 10 to 117 (stretch) | 59 | 15 | 103 | S |
| lane 3 at the calibrated code, rail at 1.725 V and 1.755 V | none | 0 and 1 | 0 and 1 | 0 and 1 | S |
| recalibration, request to `cal_done` | none | at most 100 cycles | | | L |
| `launch` rising to `p` falling | none | 0.260 ns | | | B |
| `launch` to `cp`, T(0) | none | 3.55 ns | 6.03 ns | 2.25 ns | B |
| `launch` to `cp`, T(64) | none | 5.88 ns | 9.89 ns | 3.71 ns | B |
| `launch` to `cp`, T(127) | none | 8.16 ns | 13.66 ns | 5.15 ns | B |
| mean delay step, share of T(64) | none | 0.617 % | 0.607 % | 0.614 % | B |
| smallest delay step | none | -0.20 LSB | -0.27 LSB | 0.75 LSB | B |
| lane flip-flop clock to `q` | none | 268 ps | | | B |

The delay line must have no step below -1 LSB, or the search can stop on the wrong side of a step. Its
smallest steps, at code 96 at tt and ss_cold, stay inside that rule.

### Power

Power is the mean of each pin's current times its voltage over five samples with the rail held at 1.80 V
after calibration, measured at the macro's own pins.

| Figure | Specification's limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| power from `vdd` | none | 8.26 uW | 7.29 uW | 15.05 uW | S |
| power from `vmon` | none | 5.29 uW | 6.13 uW | 4.64 uW | S |
| power from `vref` | none | 0.00 uW | 0.00 uW | 0.00 uW | S |
| total power at the pins, 1 MS/s | at most 20 uW at tt | 13.55 uW | 13.42 uW, not judged | 19.69 uW, not judged | S |

The specification states power at typical only. A negative figure means that the pin returns current to its
source. The current that the reference pin carries between samples is given under the power sequencing
below.

![power by block and by pin at tt](power_by_block.png)

The plot above is made by `make datasheet-power-plot` (part of `make datasheet-plots`). It reads the block
runs `make delay-line-typ` and `make lane-dff-typ` at tt, which simulate schematics, and the pin powers of the
system bench at tt from `make demo`, which simulates the extracted array. The block runs drive stand-in loads,
such as a plain 1.1 pF capacitor in place of the sense gates on `p`, so their bars are shares of the clean
supply's power. They add up to 9.6 uW against 8.3 uW at the `vdd` pin, and the pins of the system bench are
the figures that the specification judges.

### Power sequencing and the reference pin

Any of the clean supply, the rail and the reference may be missing while the others are up. Each of lane 3's
two headers sits in an n-well of its own, which a pair of small devices switches to the higher of the header's
two terminals, so no junction of the reference path is forward-biased whichever supply is missing. The
headers' gate drivers run from a high level that is the clean supply while it is present and the higher of
`vmon` and `vref` while it is missing, and without the clean supply both drivers hold their headers off. The
headers are hvt devices, which keep the off header's leakage low under the whole rail or reference.

The `reference_load` bench (run R) takes an operating point between samples, with `launch` low, the clock
idle and the code at 0, for every combination of these levels:

| Input | Levels |
|---|---|
| clean supply `vdd` | the corner's level, 1.71 V, 1.89 V and 0 V |
| rail `vmon` | 0 V, 1.20 V, and 1.60 V to 1.90 V in 50 mV steps |
| reference `vref` | 1.74 V and 0 V |
| `cal` | low and high, from boundary cells that keep their own supply while `vdd` is off |

At ff_hot the 1.71 V supply is the crossing of fast silicon at 100 C with the low clean supply.

| Figure | Limit (the project's own rows) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| `vref` pin current with `vref` at 1.74 V and `vdd` present, worst case | at most 100 nA | 0.031 nA | 0.029 nA | 9.50 nA | R |
| current into or out of `vref` held at 0 V, worst case | at most 1 uA | 0.055 nA | 0.028 nA | 65.6 nA | R |
| largest current at the `vmon`, `vref` or `vdd` pin with `vdd` at 0 V | at most 1 uA | 0.109 nA | 0.041 nA | 3.88 nA | R |

At ff_hot the worst reference current flows with the clean supply at 1.71 V, the rail at 1.90 V and `cal`
low, from the rail through the off reference header, whose gate sits at the clean supply. With the reference
at 0 V the worst case is the same, 65.6 nA out of the pin. With the rail at 0 V and the reference up the pin
sources at most 0.031 nA at tt and 1.48 nA at ff_hot. The row's 100 nA would move the reference by 1 mV
through a 10 kohm source.

### Model records

The Python model of the lane thresholds takes its parameters from block characterisations at the same corner.
It gives the records that are too long for transistor runs. Both plots below are model figures at tt.

![lane thresholds against the delay code, model, tt](thresholds_by_code.png)

`make datasheet-codes-plot` draws the lane thresholds at every delay code from `build/model/codes_tt.txt`,
which `make model-codes` writes.

![transfer curve, model, tt](transfer_curve.png)

`make datasheet-transfer-plot` draws the lanes read against the die-side rail in 1 mV steps at the calibrated
code, from `build/model/transfer_tt.txt`, which `make model-transfer` writes. The dashed curve steps at the
nominal thresholds.

### Model against transistors

The model solves each lane's threshold as the rail at which its `ds` node reaches the flip-flop's decision
level a setup time before `cp`, from three block characterisations at the same corner (the launch path at code
0, each bit and each adjacent pair of bits; each lane's sense delay against the rail on the extracted array;
the flip-flop's decision level and setup), after running the sequencer's search on its own delay table. The
model bench compares it with a lane bench run of its own on the extracted array, at tt alone.

| Figure | Specification's limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| worst lane, model against transistors | at most 10 mV at tt | 1.65 mV | not run | not run | P |
| calibrated code, model and transistors | none | 58 and 59 | 15 (model) | 102 (model) | P |
| flip-flop decision level and setup (model) | none | 0.794 V, 528 ps | 0.808 V, 591 ps | 0.780 V, 433 ps | P |
| smallest delay step, model's table | at least -1 LSB (the project's own row) | -0.28 LSB | -0.28 LSB | 0.66 LSB | P |
| largest delay step, model's table | at most 3 LSB (the project's own row) | 1.38 LSB | 1.23 LSB | 2.40 LSB | P |

### Logic

The kit's stock OpenROAD flow places and routes `skimrail_logic` on sky130_fd_sc_hd at 40 % utilisation. It
times the routed layout with the kit's ss library at 100 C and 1.60 V and its ff library at -40 C and 1.95 V,
which lie beyond the operating conditions, with a 5 % derate on cells and nets.

| Figure | Specification's limit | Value | Run |
|---|---|---|---|
| failed checks of the self-checking bench | 0 | 0 | L |
| outputs unknown after reset | 0 | 0 | L |
| violations left by the detailed router | 0 | 0 | F |
| worst setup slack, slow library | at least 0 | 3.056 ns | F |
| worst setup slack, fast library | at least 0 | 4.196 ns | F |
| worst hold slack, slow library | at least 0 | 0.199 ns | F |
| worst hold slack, fast library | at least 0 | 0.106 ns | F |
| standard cells, taps and fill not counted | none | 477 | F |

The logic figures above come from runs L and F of the sign-off run, on the logic with the tracking mode.
Before the mode the flow placed 332 cells with 3.094 ns and 0.103 ns of worst setup and
hold slack.

## Area

| Block | Area | Specification's limit | Run |
|---|---|---|---|
| sense array | 11989 um^2 | none | A |
| logic `skimrail_logic`, core area | 7408.4 um^2 | none | F |
| delay line | 1179 um^2 | none | E |
| lane flip-flops, seven | 608 um^2 | none | E |
| clock buffers | 170 um^2 | none | E |
| reference decoupling | 13243 um^2 | none | E |
| total | about 34600 um^2 | none | |

The total adds a drawn, a routed and four estimated figures. The flip-flops, delay line, clock buffers and
reference decoupling are not drawn. Their areas are estimated by `scripts/area_estimate.py` from the device
areas in their netlists, as the gate area plus the drain and source areas given on each transistor and the
plate area of each MIM capacitor, multiplied by an assumed factor for each kind of device.

| Device | Factor | Reason |
|---|---|---|
| transistor | 4 | wells, taps, contacts and local wiring around devices of a few um^2 |
| MOS capacitor (drain, source and body on one net) | 1.25 | one large gate with its contact ring and a tap |
| MIM capacitor | 5.65 | the drawn array's site of 5.3 um by 2.4 um over a 1.5 um unit's plate |
| MIM plate over its own gate in a decoupling cell | 0 | drawn above the gate, up to the gate's footprint |

A cell that holds nothing but gates and plates between the same two nets is counted as a decoupling cell,
whose plates sit above its gates. Other MIM units are counted beside the transistors, although they could sit
above them. Applied to the sense array's schematic, the same estimate gives 4615 um^2 against the 11989 um^2
drawn. The drawn array also carries a ring of dummy units, the `ds` buses, lane 3's walls and three n-wells in each
lane, which the estimate does not count, so the estimate of the four schematic blocks is likely to be low as well.

## Layout

![sense array layout](sense_array.png)

The sense array is drawn in Magic from the kit's device generators. Its MIM units sit in a common-centroid grid
of 25 by 13 sites with a ring of dummies on one `vss` bottom plate, and every lane's units are point-symmetric
about the centre. Lane 3's columns are walled in by `vss` on metal 4, and `ds3` leaves the array on metal 2
under the bottom plate's metal 3, so that no wire of another lane runs beside or across it. The extraction
(`signoff extract signoff/sense_array.toml`) puts 0.64 fF between `ds3` and the six other `ds` nets.
`signoff run signoff/sense_array.toml` gave no DRC violation and an LVS match. The picture is made from the
built GDS by `make layout-png`.
