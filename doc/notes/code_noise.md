# Code noise estimate

## Method

A lane's transition width comes from the timing noise of three edges: its own sense node `ds` reaching the
flip-flop's decision level, `cp` arriving through the delay line and the CP driver, and the flip-flop's
decision. ngspice has no periodic noise analysis and its devices are silent in transient, so `model/noise.py`
estimates each from `.noise` at the operating point that the edge passes at its crossing, and every figure it
gives is an estimate.

One transient of the real cells (clock buffers, delay line at the given code, sense array, seven flip-flops
loading `ds` and `cp`) gives every edge's crossing time and slew. A noise deck then freezes the circuit at each
crossing: forty listed nodes are held at their levels of that instant by bench sources through inductors. The
probed node's inductor is 1 kH, which holds it at DC and leaves it free in the band, and every other hold is a
short, so the noise of the stage before is not counted again at the stage after. `.noise` referred to a current
probe on the node gives the node's own Norton noise current.

| Edge | Charge window | Probes |
|---|---|---|
| starved ramp (`ds` of each lane, the eight line ramps) | from the edge that starts it to the crossing | ramp node at its receiver's or flip-flop's mid-supply crossing |
| inverter output (P driver, receivers, CP driver, flip-flop input and local clock) | half the supply over the crossing slew | output at mid-supply |
| reset level of a ramp | sampled once | ramp node before the launch, integrated over the band |

The noise current is integrated over the window with the weight sin²(πfT)/(πf)², which for white noise gives
σ_v² = S_i T / (2 C²). The node's capacitance C is the current that its devices deliver at the frozen crossing
divided by the transient's slew, and σ_t = σ_v / slew. A reset level enters as a charge, its voltage noise
before the launch times the node's capacitance there. At the crossing the small-signal capacitance at 1 GHz to
10 GHz is not used, because the flip-flop input sees its master latch only through the pass gate, so that
capacitance (about 3 fF) misses most of what the edge charges (9 fF to 20 fF). Stages add in quadrature. A
lane's sense figure takes the three P driver edges, its ramp and the ramp's reset level. The line figure takes
the input inverter, the eight ramps and their reset levels, the eight receivers and the CP driver. The flip-flop
figure is the worst input inverter of the lanes that decide at least 100 ps before `cp`, each with the local
clock of lane 3.

The band runs from 1 Hz to 100 GHz at 10 points a decade. Flicker below the sample rate is kept down to 1 Hz
because no step of a sample removes it. It is at most 7.4 % of any edge's variance at the three corners, and
that on the P driver's output, which adds almost nothing. Every `.noise` run must report Sparse 1.3 as its
solver, and every device noise term must be a finite number of at least zero, because the kit's fully-on
`nfet_g5v0d10v5` gives a negative thermal term that shows as nan.

The transition width uses each lane's threshold slope d t_ds / d V from two transients 10 mV apart (the `ds`
crossing of a fixed decision level): σ_v = σ_t / |d t_ds / d V| with σ_t = (sense² + line² + flip-flop²)^½, and
the 10 % to 90 % width is 2.563 σ_v.

## Results

Rail 1.74 V, calibrated code of each run, extracted sense array from `signoff extract signoff/sense_array.toml`,
with the other blocks as schematics, on the delay line before its step was enlarged. The script now stops at
an import (`signoff/pending`), so these runs were not repeated on the present line. Command: `python3
scripts/code_noise.py CORNER --array build/extracted/sense_array.spice`.

| Figure (estimate) | tt | ss_cold | ff_hot |
|---|---|---|---|
| calibrated code | 65 | 17 | 111 |
| sense, lanes 0 to 6 | 1.58 to 2.02 ps | 1.77 to 2.30 ps | 1.48 to 1.82 ps |
| line and CP driver | 3.10 ps | 2.78 ps | 2.69 ps |
| flip-flop | 1.40 ps | 1.44 ps | 1.64 ps |
| threshold slope, lanes 0 to 6 | 9.3 to 15.2 ps/mV | 12.3 to 20.9 ps/mV | 6.3 to 9.9 ps/mV |
| widest transition (lane 0) | 1.03 mV | 0.75 mV | 1.42 mV |
| `timing_noise` wall time (CPU time of its ngspice runs) | 19.5 s (18.2 s) | 24.1 s (20.4 s) | 25.3 s (20.9 s) |

`make code-noise` runs tt on the schematic sense array, which calibrates at code 41 and gives a widest
transition of 0.94 mV. The slopes are taken at 1.74 V for every lane, where lane 0 is far above its own
threshold and ramps fastest, so its width is the widest here.
