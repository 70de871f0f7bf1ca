# skimrail

skimrail is hard IP on SKY130 at 1.8 V that reads a processor core rail as a 7-lane thermometer code at
1 MS/s, for an adaptive voltage scaling loop, in under 20 uW. Each lane is an inverter powered from the rail
through a PMOS header and loaded by a graded MIM capacitor. A launch edge starts all seven inverters at once,
and the same edge, delayed by a current-starved delay line on the clean supply, clocks seven flip-flops. A
lane reads 1 when the rail was high enough for its inverter to win the race, so the thresholds climb with the
load from 1.62 V (lane 0) to 1.86 V (lane 6) in 40 mV steps.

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
 clk_pad ─> clock_buffers (receiver) ── clk ──> skimrail_seq
 cal ─> clock_buffers (header gate drivers) ── mon_n, ref_n ──> lane 3 headers
 skimrail_seq: launch, cal, code[6:0] to the core; dout[6:0], valid, cal_done, cal_fail out
```

## Results

Every figure below is on transistors from the schematic netlists (the sense array is not drawn yet). The
sign-off figures come from `signoff run signoff/skimrail.toml` inside `.ci/run` on a clean clone of main,
2026-12-23, whose verdict was SIGNOFF OPEN with the rows of `signoff/pending` open.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| middle lane error (thresholds) | at most 15 mV | 0.47 mV | 2.34 mV | 1.41 mV |
| worst lane error (thresholds) | at most 40 mV | 6.4 mV | 13.6 mV | 7.7 mV |
| codes with a bubble, 31-step sweep (thresholds) | 0 | 0 | 0 | 0 |
| five-level read error (system) | at most 1 lane | 0 | 0 | 0 |
| calibration cycles, converged (system) | at most 128 | 85 | 85 | 85 |
| average power at the pins (system) | at most 20 uW | 12.8 uW | not judged | not judged |
| calibrated code, stretch (system) | 10 to 117 | 67 | 24 | 101 |
| least adjacent spacing, 20 seeds (mismatch) | at least 15 mV | 24.0 mV | | |
| worst lane sigma, 20 seeds (mismatch) | at most 5 mV | 4.63 mV (lane 4) | | |
| sequencer bench failures and unknown outputs after reset (logic) | 0 | 0 and 0 | | |
| model against transistors | at most 10 mV | not built | | |
| sequencer flow: routing, setup and hold slack | 0, at least 0 | not built | | |

The lane thresholds at tt are 1626.4, 1664.2, 1700.8, 1740.5, 1778.0, 1815.8 and 1854.5 mV for lanes 0 to 6.
The lane sigmas over the 20 seeds are 3.09, 2.70, 3.38, 3.80, 4.63, 3.14 and 3.63 mV. The system bench at tt
read 0, 2, 4, 6 and 7 lanes at 1.60, 1.68, 1.76, 1.84 and 1.90 V, and lane 3 at the calibrated code read 0 at
1.725 V and 1 at 1.755 V. Power at tt splits into 7.15 uW from `vdd`, 5.65 uW from `vmon` and nothing
measurable from `vref`.

The supply crossings that the locked corners leave out run in the same sign-off as the project's own rows
(`crossings` bench). Slow silicon at 0 C and 1.89 V calibrates at code 91 with a middle lane error of 0.78 mV,
and fast silicon at 100 C and 1.71 V at code 50 with 2.03 mV.

### Block runs

| Run | Corner | Result |
|---|---|---|
| `make delay-line-codes` | tt | T(0) 3.60 ns, T(64) 5.65 ns, T(127) 7.64 ns, LSB 0.563 % of T(64), steps from -0.20 to 1.36 LSB |
| `make delay-line-codes` | ss_cold | T(0) 6.11 ns, T(64) 9.49 ns, T(127) 12.78 ns, LSB 0.553 %, steps from -0.33 to 1.15 LSB |
| `make delay-line-codes` | ff_hot | T(0) 2.29 ns, T(64) 3.58 ns, T(127) 4.82 ns, LSB 0.557 %, steps from 0.63 to 2.51 LSB |
| `make lane-dff-offset` | tt, seeds 1 to 20 | decision offset sigma 19.4 ps, 1.43 mV of lane threshold |
| `make lane-dff-typ` | tt | clock to q 268 ps, 0.97 uW for seven flip-flop inputs |

No step of the delay line falls below -1 LSB at any corner, so the search cannot stop on the wrong side of a
step. The steps at tt and ss_cold are not all positive (code 96), which the -1 LSB rule allows.

### Sign-off time

The whole `.ci/run` took 11 min 27 s on 8 cores (70 min of CPU). Each ngspice run uses one thread, and the
times below are wall times of one run while the others ran beside it.

| Bench | Runs | Time a run |
|---|---|---|
| thresholds | 3 corners | 152 s to 166 s |
| mismatch | 20 seeds at tt | 117 s to 131 s (71 s alone on an idle core) |
| system | 3 corners | 295 s to 305 s |
| crossings | 1, two thresholds runs side by side | 188 s |
| logic | 1 | 1 s |

The mismatch, thresholds and system runs exceed their planned CPU budgets of 75 s, 120 s and 300 s a run when
the machine is full, because eight simulations share the cores' caches and memory bandwidth. The budgets are
planning figures and gate nothing, and the whole run stays inside the specification's aim of 30 minutes.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | clean 1.8 V supply (1.71 V to 1.89 V) and ground |
| `vmon` | input | monitored core rail, 1.60 V to 1.90 V |
| `vref` | input | 1.74 V calibration reference, decoupled on chip by about 30 pF |
| `clk_pad` | input | 10 MHz clock from the pad |
| `clk` | output | buffered clock to the sequencer |
| `launch` | input | from the sequencer, high for cycle 0 of each sample |
| `cal` | input | from the sequencer, moves lane 3 onto `vref` |
| `code[6:0]` | input | delay code; a higher code gives a longer delay and lower thresholds |
| `q[6:0]` | output | lane flip-flop outputs, captured by the sequencer on cycle 2 |

The sequencer `rtl/skimrail_seq.sv` drives `launch`, `cal` and `code`, and returns the captured code on
`dout[6:0]` with a one-cycle `valid` pulse. `cal_done` rises at the end of calibration, about 85 cycles after
reset release, and `cal_fail` is set with it when the search ended at code 0 or 127.

## Operation

A sample is ten cycles of the 10 MHz clock. `launch` rises on cycle 0 and the P driver pulls `p` low, which
starts every sense inverter. The delay line turns the same edge into the rising `cp` about 6 ns later at
typical, and the flip-flops decide. `q` is registered on cycle 2. From cycle 1 to the next launch `p` is high
and every sense node is held low.

After reset the sequencer asserts `cal`, waits one sample, and runs seven search samples from the most
significant bit, keeping a bit when lane 3 reads 0. It then releases `cal` and starts normal samples. The
calibrated code is the largest code at which lane 3 still reads 0 on `vref`, so the middle threshold lands at
most one LSB (about 2.3 mV) above 1.74 V.

## Building and testing

The project needs `signoff`, the sign-off command installed on the machine, which judges every figure against
the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the list in `signoff/pending`, which is printed at the end of every test run.

| Command | What it does |
|---|---|
| `make demo` | builds the sequencer for ngspice and runs the whole circuit at typical, printing the calibrated code and the lanes read at each rail level |
| `make test` | builds everything from source, runs the project's own tests, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and fails when sign-off fails |

`.ci/run` installs what the build needs and calls `make test`. It also needs ngspice 45 with its shared library
and `vlnggen`, Verilator, Icarus Verilog, Python 3.11 and the sky130A kit under `PDK_ROOT`, which come with the
machine. Block-level runs are make targets of their own: `make delay-line-typ`, `make delay-line-codes`,
`make lane-dff-typ`, `make lane-dff-offset`, `make sense-array-typ`, `make vref-decap-typ`, `make logic-bench`,
`make cosim-smoke` and `make crossings`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the core `skimrail.spice` |
| `rtl/` | sequencer, its d_cosim wrapper and its Icarus testbenches |
| `benches/` | the system deck, the lane benches, their measurements and the block decks |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/cases/` | tests of the measurement code |
| `tests/faults/` | planted faults, applied by `signoff` to a copy of the project |
| `doc/` | design review table and design notes |
