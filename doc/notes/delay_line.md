# Delay line and clock buffers

## Design

The delay line is an input inverter followed by eight starved stages, a base stage and one stage for each code bit. In every stage four to eight pfet legs (w 1 um, l 2 um, the sense pfet's length) charge a source node from `vdd`. When the falling edge from the stage before turns the stage's switch on, the legs charge the ramp node, which is loaded by 1.5 um MIM units, and a receiver of about 1 um² a device turns the rising ramp into the falling edge for the next stage. A code bit high turns its own legs off, so that stage charges more slowly. Only the launch rising edge is starved, and the line output falls at the delayed edge. The CP driver (three inverters) turns it into the rising `cp`.

| Stage | Legs on | Legs switched by the code | MIM load | Step when set |
|---|---|---|---|---|
| base | 4 | none | a 1.67 um trim | none |
| bit 0 | 5 | 1 | 1 unit and a 1.33 um trim | 1 LSB |
| bit 1 | 6 | 1 | 6 units | 2 LSB |
| bit 2 | 3 | 1 | 1 unit and a 1.8 um trim | 4 LSB |
| bit 3 | 4 | 2 | 6 units and a 1.66 um trim | 8 LSB |
| bit 4 | 3 | 3 | 6 units and a 1.66 um trim | 16 LSB |
| bit 5 | 2 | 4 | 6 units and a 1.48 um trim | 32 LSB |
| bit 6 | 1 | 7 | 4 units and a 1.46 um trim | 64 LSB |

The bit stages' loads set the LSB, and the base stage's trim sets T(64) without changing the steps. The delay
line runs from `vdd` while lane 3 is calibrated on `vref`, so the ends of the stated ranges are slow silicon at
0 C and 1.71 V, where the line is slowest against the lanes, and fast silicon at 0 C and 1.89 V, where it is
fastest. Their ratios of the lanes' delay to T(64) lie about 60 % apart, so the LSB must be above 0.57 % of
T(64) for the calibrated codes to fit inside 10 to 117. It is about 0.61 %, and the trim centres the two ends
in that range.

The clock buffers hold the clock receiver (two inverters), the P driver (three inverters, 14 um of nmos on `p`), the CP driver and the header gate drivers. The header gate drivers have strong pull-ups and weak pull-downs, so a header is turned off before the other one of lane 3 is turned on.

## Results

Figures from `make delay-line-codes` (tt, ss_cold, ff_hot) and `make delay-line-typ` (tt), all on transistors
with the kit's corner models.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T(0) | 3.55 ns | 6.03 ns | 2.25 ns |
| T(64) | 5.88 ns | 9.89 ns | 3.71 ns |
| T(127) | 8.16 ns | 13.66 ns | 5.15 ns |
| mean LSB, % of T(64) | 0.617 | 0.607 | 0.614 |
| smallest step | −0.20 LSB (code 96) | −0.27 LSB (code 96) | 0.75 LSB |
| largest step | 1.28 LSB | 1.23 LSB | 2.04 LSB (code 80) |
| no step below −1 LSB | yes | yes | yes |

| Figure at tt | Value |
|---|---|
| launch rising to `p` falling | 0.260 ns |
| `p` fall, 90% to 10% | 293 ps |
| delay line, CP driver and flip-flop clocks, one sample at code 64 | 1.53 µW |
| P and CP drivers with their loads | 3.98 µW |
| clock receiver at 10 MHz | 3.12 µW |

## Open points

- The line runs from `vdd` while lane 3 is calibrated at 1.74 V, so T(64) moves by x1.68 at ss_cold and x0.63
  at ff_hot against about x1.24 and x0.78 for the lanes. The whole circuit calibrates at code 15 at ss_cold,
  59 at tt and 103 at ff_hot (`system` bench), and the search alone at 30 to 111 at the five crossings of the
  `crossing_calibration` bench, the highest at fast silicon, 0 C and 1.89 V.
- In its set state bit 6 keeps a single 2 um^2 leg, and its receiver sees the slowest ramp of the line. The
  share study puts about 1.1 mV of every lane's sigma on that leg and about 1.4 mV on the receivers (seeds 1
  to 8). Two changes to the bit-6 stage were tried and dropped, because the step at code 64 stopped tracking
  the other bits over corners, although tt matched after trimming. Two unit legs in series in place of the
  leg gave +7.8 LSB at ss_cold and -4.0 LSB at ff_hot, and a receiver of twice the area with its gate in place
  of two units gave -5.0 LSB and +8.8 LSB.
- The P driver alone takes about 3.7 uW, because about 1.1 pF of sense gates at 1.8 V once a sample is 3.6 uW
  before any crossover current.
