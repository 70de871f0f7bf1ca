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
| tt | 64 | 65 | 0.53 mV | 28 | 135 s |
| ss_cold | 16 | 17 | 3.48 mV (lane 5) | 40 | 171 s |
| ff_hot | 111 | 111 | 4.79 mV (lane 6) | 36 | 130 s |

The CPU time is of one core while other simulations shared the machine, and splits into about 37 s for the
55 block runs, 21 s for the noise estimate and the rest for the lane bench (about 2.7 s a sample).

At tt the model's thresholds are 1629.3, 1668.5, 1704.8, 1736.1, 1775.0, 1817.8 and 1859.7 mV, and the lane
bench's 1629.2, 1668.0, 1704.8, 1735.8, 1774.6, 1817.3 and 1859.1 mV. The model calibrates one code lower than
the transistors at tt and ss_cold. The error common to all lanes that moves the code is taken out by the
calibration, so the thresholds still agree. At ss_cold the model is high by 0.3 mV (lane 1) to 3.5 mV
(lane 5), with the error growing towards the upper lanes, and at ff_hot low by 1.1 mV (lane 1) to 4.8 mV
(lane 6), most on lanes 0, 4 and 6. The cause of these lane-to-lane errors has not been isolated. The
flip-flop's level and setup fit its three ramps least well at ss_cold (5.3 mV of spread in the level against
1.4 mV at tt and 1.7 mV at ff_hot).

## Code noise

The transition width of each lane is its timing noise over its threshold slope,

    width_i = 2.563 sqrt(sense_i^2 + line^2 + flip_flop^2) / |d t_sense,i / d V|

with the slope from the model's sense curve at the lane's threshold and the three timing noises from the
`.noise` estimate of `model/noise.py`, taken once at the model's code with the rail at 1.74 V. The bench
prints the widest lane as `transition_width_mv`, an estimate, and fails when the noise estimate is missing.

| Corner | Widest transition (estimate, model) | Lane |
|---|---|---|
| tt | 0.98 mV | 6 |
| ss_cold | 0.72 mV | 6 |
| ff_hot | 1.42 mV | 6 |

## Delay line steps

The rows `delay_line_min_step` (at least -1 LSB) and `delay_line_max_step` (at most 3 LSB) judge the model's
delay table, with LSB = (T(127) - T(0)) / 127.

| Corner | Smallest step | Largest step | LSB |
|---|---|---|---|
| tt | -0.13 LSB (code 96) | 1.46 LSB (code 16) | 31.6 ps |
| ss_cold | -0.37 LSB (code 96) | 1.27 LSB (code 72) | 52.0 ps |
| ff_hot | 0.69 LSB (code 90) | 2.69 LSB (code 32) | 19.8 ps |

`python3 benches/blocks/delay_line_codes.py tt` simulates all 128 codes of the line with capacitors in place
of the sense gates and flip-flop clocks. Its smallest step is -0.17 LSB (code 96) and its largest 1.38 LSB
(code 36). A table built from its own codes 0, single bits and adjacent pairs reproduces all 128 codes within
0.8 ps and gives -0.15 LSB (code 96) and 1.37 LSB (code 36). Its single bits alone give 0.30 LSB (code 64) and
1.35 LSB (code 52). The bit steps of the two decks at tt, in LSB of their own line:

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| model bench (real loads) | 0.78 | 1.91 | 4.12 | 8.06 | 16.46 | 32.57 | 64.50 |
| `delay_line_codes.py` (capacitor loads) | 0.87 | 1.95 | 4.19 | 8.22 | 16.44 | 32.47 | 64.43 |

The largest pair terms at tt are -39.2 ps for bits 5 and 6 and -9.3 ps for bits 4 and 5 in the model bench,
and -35.7 ps and -8.9 ps in `delay_line_codes.py`.

The planted fault `tests/faults/delay_leg_weight.patch` leaves out one of bit 4's switched legs. On a copy
with the patch, the model bench gave a smallest step of -2.03 LSB (code 112) and a largest of 4.24 LSB (code
32) at tt, and `delay_line_codes.py tt` -2.08 LSB (code 48) and 4.11 LSB (code 32).

## Records

`make model-records` (or `model-transfer`, `model-codes`, `model-drift`) characterises the blocks again at the
conditions below, with the rail from 1.40 to 2.08 V, and writes its tables under `build/model/`. The cells are
those that the last `signoff sim signoff/skimrail.toml model --corner tt` simulated (`MODEL_CELLS`), so the
array is the extracted one. Every figure below is from the model at tt, unless it is marked as a lane bench
check.

| Record | Figures |
|---|---|
| transfer curve, 1 mV steps from 1.55 to 1.95 V (`transfer_tt.txt`) | code 64, the count steps at 1629.3, 1668.5, 1704.8, 1736.0, 1775.0, 1817.8 and 1859.7 mV |
| thresholds at codes 0 to 127 (`codes_tt.txt`) | lane 3 from 2000.0 mV at code 0 to 1613.3 mV at code 127, 2.0 mV a code at code 64 |
| clean supply at 1.71, 1.80 and 1.89 V, code 64 held (`drift_tt.txt`) | 0.76 mV/mV (lane 0) to 1.04 mV/mV (lane 6) |
| temperature at 0, 27 and 100 C, code 64 held (`drift_tt.txt`) | -0.19 mV/C (lane 0) to +0.33 mV/C (lane 6) |
| lane bench check, lane 3 at 1.89 V, code 64 | model 1817.0 mV, lane bench 1820.8 mV |
| lane bench check, lane 3 at 100 C, code 64 | model 1738.9 mV, lane bench 1740.2 mV |

The thresholds follow the clean supply almost one for one because the delay line runs from `vdd` while the
lanes run from the rail, so the code must be recalibrated when the clean supply or the die temperature moves.
