# Lane threshold model

## Design

A lane reads 1 when its `ds` node reaches the flip-flop's decision level a setup time before `cp` rises. Both
edges start at the launch edge, so lane i's threshold is the rail V at which

    t_sense,i(V) = T(code) - t_setup

where t_sense,i is the time from `launch` to `ds` crossing the decision level and T(code) the time from
`launch` to `cp` at the flip-flops. The model runs the sequencer's search on its own T(code), with lane 3 on
the reference and the rail at 1.60 V as in the lane benches, and then solves the equation for every lane at
the code it found. The code lives in `model/thresholds.py`, and `model/characterise.py` simulates the blocks
through the corner's model header and cell netlist.

The delay table is

    T(code) = T(0) + sum of s_b over the set bits + sum of p_b over the adjacent set pairs (b, b+1)

The pair terms are needed because a starved stage hands a slow edge to the next stage's switch, and that
stage loses less time to it when it is starved too. A table of single bits alone misses the backward step at
code 96 (see below).

## Characterisations

Each is one ngspice process that reruns one deck with `alter`, with the lane bench's launch instant and its
integration settings (gear, trtol 1).

| Block | Deck | Runs | Parameters |
|---|---|---|---|
| launch path | bench sources, clock buffers, delay line, seven flip-flop clocks on `cp`, the sense array's gates on `p` | 14: code 0, each bit, each adjacent pair | T(0), s_b, p_b |
| lane flip-flop | a sense inverter from its header pair into lane 3's 27 units and trim unit drives the flip-flop, the real CP driver into seven flip-flop clocks, lane supply at 1.62, 1.74 and 1.86 V | about 33: a bisection of the `cp` edge a slope | decision level and setup |
| sense lanes | bench sources, P driver, the extracted array with its seven flip-flop inputs, `cp` held low | 8: rail at 1.50 to 1.98 V in 80 mV steps, and lane 3 on `vref` at a 1.60 V rail | t_sense,i(V), lane 3's time on the reference |

The decision level and setup are the level and the time before `cp` at which the three ramps, each clocked at
its own boundary, are most nearly at the same voltage. The flip-flop's DC switching point is no substitute.
At tt it is 0.58 V, while the flip-flop decides with `ds` near 0.90 V, about 1.6 ns later, and that level
moves with the slope. ln t_sense is interpolated in the rail by the cubic through the four nearest points,
which follows a finer sweep (20 mV) within 0.11 mV of rail.

## Results

The `model` bench of `signoff/skimrail.toml` compares the model with a transistor run of its own on the
extracted sense array. The lane bench calibrates, brackets each lane from the model's threshold and bisects
it to 0.5 mV. Figures from `signoff sim signoff/skimrail.toml model --corner CORNER`.

| Corner | Model code | Lane bench code | Worst model error | Lane samples | CPU time |
|---|---|---|---|---|---|
| tt | 58 | 59 | 1.65 mV | 28 | 174 s |
| ss_cold | 15 | not run | | | 83 s |
| ff_hot | 102 | not run | | | 79 s |

These are the model benches of the sign-off run on 66756dc. The bench runs its lane bench at tt alone, where
the specification compares model and transistors. The CPU time is of one core while other simulations shared
the machine, and splits at tt into about 54 s for the 55 block runs, 26 s for the noise estimate and 94 s for
the lane bench.

At tt the model's thresholds are 1625.8, 1666.1, 1702.3, 1740.4, 1772.9, 1815.2 and 1863.1 mV, and the lane
bench's 1625.5, 1665.4, 1701.3, 1739.7, 1771.8, 1813.5 and 1861.9 mV. The model calibrates one code lower than
the transistors. The error common to all lanes that moves the code is taken out by the calibration, so the
thresholds still agree. An earlier run with lane benches at every corner, on the delay line before its step
was enlarged, put the model high by 0.3 mV (lane 1) to 3.5 mV (lane 5) at ss_cold, with the error growing
towards the upper lanes, and low by 1.1 mV (lane 1) to 4.8 mV (lane 6) at ff_hot, most on lanes 0, 4 and 6.
The cause of these lane-to-lane errors has not been isolated. The flip-flop's level and setup fit its three
ramps least well at ss_cold (5.3 mV of spread in the level against 0.1 mV at tt and 0.3 mV at ff_hot in the
sign-off run).

## Code noise

The transition width of each lane is its timing noise over its threshold slope,

    width_i = 2.563 sqrt(sense_i^2 + line^2 + flip_flop^2) / |d t_sense,i / d V|

with the slope from the model's sense curve at the lane's threshold and the three timing noises from the
`.noise` estimate of `model/noise.py`, taken once at the model's code with the rail at 1.74 V. The bench
prints the widest lane as `transition_width_mv`, an estimate, and fails when the noise estimate is missing.

| Corner | Widest transition (estimate, model) | Lane |
|---|---|---|
| tt | 0.89 mV | 6 |
| ss_cold | 0.71 mV | 6 |
| ff_hot | 1.41 mV | 6 |

## Delay line steps

The rows `delay_line_min_step` (at least -1 LSB) and `delay_line_max_step` (at most 3 LSB) judge the model's
delay table, with LSB = (T(127) - T(0)) / 127. The figures are from the model benches of the sign-off run
on 66756dc.

| Corner | Smallest step | Largest step | LSB |
|---|---|---|---|
| tt | -0.28 LSB (code 96) | 1.38 LSB (code 80) | 36.0 ps |
| ss_cold | -0.28 LSB (code 96) | 1.23 LSB (code 27) | 59.5 ps |
| ff_hot | 0.66 LSB (code 91) | 2.40 LSB (code 32) | 22.6 ps |

`python3 benches/blocks/delay_line_codes.py tt` simulates all 128 codes of the line with capacitors in place
of the sense gates and flip-flop clocks. Its smallest step is -0.20 LSB (code 96) and its largest 1.28 LSB
(code 72). A table built from its own codes 0, single bits and adjacent pairs reproduces all 128 codes within
0.8 ps and gives -0.21 LSB (code 96) and 1.27 LSB (code 8). Its single bits alone give 0.10 LSB (code 64) and
1.26 LSB (code 56). The bit steps of the two decks at tt, in LSB of their own line:

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| model bench (real loads) | 0.96 | 2.05 | 4.02 | 8.33 | 16.63 | 32.58 | 64.34 |
| `delay_line_codes.py` (capacitor loads) | 0.96 | 1.99 | 4.04 | 8.26 | 16.47 | 32.42 | 64.24 |

The largest pair terms at tt are -42.2 ps for bits 5 and 6 and -15.7 ps for bits 4 and 5 in the model bench,
and -36.6 ps and -8.9 ps in `delay_line_codes.py`.

The planted fault `tests/faults/delay_leg_weight.patch` leaves out one of bit 4's switched legs. In the
sign-off run's fault the model bench, on a copy with the patch, gave a smallest step of -2.16 LSB and a largest
of 4.02 LSB at tt, -2.18 and 4.46 LSB at ss_cold and -1.16 and 4.80 LSB at ff_hot, every smallest step at code
48. On the same patched line `delay_line_codes.py tt` gave -2.14 LSB (code 48) and 4.01 LSB (code 32).

## Records

`make model-records` (or `model-transfer`, `model-codes`, `model-drift`) characterises the blocks again at the
conditions below, with the rail from 1.40 to 2.08 V, and writes its tables under `build/model/`. The cells are
those that the last `signoff sim signoff/skimrail.toml model --corner tt` simulated (`MODEL_CELLS`), so the
array is the extracted one. Every figure below is from the model at tt, unless it is marked as a lane bench
check.

| Record | Figures |
|---|---|
| transfer curve, 1 mV steps from 1.55 to 1.95 V (`transfer_tt.txt`) | code 58, the count steps at 1626, 1667, 1703, 1741, 1773, 1816 and 1864 mV, the first millivolt above the model's thresholds 1625.9, 1666.1, 1702.3, 1740.4, 1772.9, 1815.2 and 1863.1 mV |
| thresholds at codes 0 to 127 (`codes_tt.txt`) | lane 3 from 2024.8 mV at code 0 to 1595.4 mV at code 127, 2.7 mV a code from code 57 to 65 |
| clean supply at 1.71, 1.80 and 1.89 V, code 58 held (`drift_tt.txt`) | 0.75 mV/mV (lane 0) to 1.03 mV/mV (lane 6) |
| temperature at 0, 27 and 100 C, code 58 held (`drift_tt.txt`) | -0.24 mV/C (lane 0) to +0.28 mV/C (lane 6) |
| lane bench check, lane 3 at 1.89 V, code 58 | model 1819.8 mV, lane bench 1824.5 mV |
| lane bench check, lane 3 at 100 C, code 58 | model 1739.9 mV, lane bench 1743.1 mV |

The thresholds follow the clean supply almost one for one because the delay line runs from `vdd` while the
lanes run from the rail, so the code must be recalibrated when the clean supply or the die temperature moves.
