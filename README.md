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

RESULTS_TABLE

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
`make lane-dff-typ`, `make lane-dff-offset`, `make logic-bench`, `make cosim-smoke` and `make crossings`.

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
