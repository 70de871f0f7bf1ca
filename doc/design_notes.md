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
codes sit inside 10 to 117 with room left for the supply crossings.

## Lane grading from whole units

The first grading (28 to 53 units) was computed from lane delay curves with a 3 fF flip-flop stand-in. In the
whole circuit lane 0 came 34 mV above its nominal threshold and lane 1 19 mV above, because the real
flip-flop input (about 12 fF), the header and the wiring add a fixed load that weighs most on the smallest
lane. The counts were recomputed from the measured thresholds with the lane sensitivity (about 3 per volt at
1.64 V and 2.3 per volt at 1.86 V). Whole units alone then left lane 0 at +11 mV and lane 1 at +9 mV at tt and
+18 mV at ss_cold, so the trim units of lanes 0, 1, 2 and 4 were connected in place of one whole unit each,
which balanced the slow and fast corners (worst lane error 6.4 mV at tt, 13.6 mV at ss_cold, 7.7 mV at ff_hot,
`signoff sim` thresholds runs).
