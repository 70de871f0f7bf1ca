# Delay line and clock buffers

## Design

The delay line is an input inverter followed by eight starved stages, a base stage and one stage for each code bit. In every stage four to eight pfet legs (w 1.2 um, l 1 um) charge a source node from `legs`, the node that the leg regulator holds at about 1.57 V. When the falling edge from the stage before turns the stage's switch on, the legs charge the ramp node, which is loaded by 1.5 um MIM units, and a receiver of about 1 um² a device, also on `legs`, turns the rising ramp into the falling edge for the next stage. A code bit high turns its own legs off, so that stage charges more slowly. Only the launch rising edge is starved, and the line output falls at the delayed edge. The CP driver (three inverters) turns it into the rising `cp`.

| Stage | Legs on | Legs switched by the code | MIM load | Step when set |
|---|---|---|---|---|
| base | 4 | none | 5 units and a 1.0 um trim | none |
| bit 0 | 5 | 1 | 1 unit | 1 LSB |
| bit 1 | 6 | 1 | 5 units | 2 LSB |
| bit 2 | 3 | 1 | 2 units | 4 LSB |
| bit 3 | 4 | 2 | 6 units | 8 LSB |
| bit 4 | 3 | 3 | 6 units | 16 LSB |
| bit 5 | 2 | 4 | 5 units and a 1.34 um trim | 32 LSB |
| bit 6 | 1 | 7 | 3 units and a 1.45 um trim | 64 LSB |

T(64) is trimmed with the base stage's unit count, at about 0.1 ns a unit, without changing the steps, or with
the legs' common width. The legs' width is set so that the calibrated codes of the slow and fast corners sit
inside 10 to 117 with about the same room on either side.

The legs are half the sense pfet's length. At the regulated level a leg of 2 um length needs twice the width
for the same current, and the larger drain charge on each source node, shared with the ramp when the switch
closes, made the short stages of bits 0 to 3 lose up to a third of their weight at ff_hot (design notes).

The clock buffers hold the clock receiver (two inverters), the P driver (three inverters, 14 um of nmos on `p`), the CP driver and the header gate drivers. The header gate drivers have strong pull-ups and weak pull-downs, so a header is turned off before the other one of lane 3 is turned on.

## Results

Figures from `make delay-line-codes` (tt, ss_cold, ff_hot) and `make delay-line-typ` (tt), all on transistors
with the kit's corner models.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T(0) | 4.21 ns | 5.82 ns | 3.01 ns |
| T(64) | 5.80 ns | 8.07 ns | 4.04 ns |
| T(127) | 7.34 ns | 10.23 ns | 5.03 ns |
| mean LSB, % of T(64) | 0.424 | 0.431 | 0.393 |
| smallest step | 0.10 LSB (code 96) | 0.63 LSB (code 96) | −0.48 LSB (code 96) |
| largest step | 1.25 LSB (code 64) | 1.76 LSB (code 64) | 1.25 LSB (code 27) |
| no step below −1 LSB | yes | yes | yes |

| Figure at tt | Value |
|---|---|
| launch rising to `p` falling | 0.260 ns |
| `p` fall, 90% to 10% | 293 ps |
| delay line with its regulator, CP driver and flip-flop clocks, one sample at code 64 | 3.13 µW |
| the same with the line idle, mostly the regulator's bias | 1.82 µW |
| P and CP drivers with their loads | 3.98 µW |
| clock receiver at 10 MHz | 3.12 µW |

## Open points

- With the legs on the regulated node, T(64) moves by x1.39 at ss_cold and x0.70 at ff_hot against about
  x1.24 and x0.78 for the lanes, and the thresholds bench calibrates at codes 34 to 35 at ss_cold, 61 to 63 at
  tt and 99 to 100 at ff_hot (`signoff sim signoff/skimrail.toml thresholds`, schematic line, extracted array).
  The six crossings were not rerun with the regulated line.
- In its set state bit 6 keeps a single 2 um^2 leg, and its receiver sees the slowest ramp of the line. The
  share study puts about 1.1 mV of every lane's sigma on that leg and about 1.4 mV on the receivers (seeds 1
  to 8). Two changes to the bit-6 stage were tried and dropped, because the step at code 64 stopped tracking
  the other bits over corners, although tt matched after trimming. Two unit legs in series in place of the
  leg gave +7.8 LSB at ss_cold and -4.0 LSB at ff_hot, and a receiver of twice the area with its gate in place
  of two units gave -5.0 LSB and +8.8 LSB.
- The P driver alone takes about 3.7 uW, because about 1.1 pF of sense gates at 1.8 V once a sample is 3.6 uW
  before any crossover current.
