# Delay line and clock buffers

## Design

The delay line is an input inverter followed by eight starved stages, a base stage and one stage for each code bit. In every stage four to eight pfet legs (w 1 um, l 2 um, the sense pfet's length) charge a source node from `vdd`. When the falling edge from the stage before turns the stage's switch on, the legs charge the ramp node, which is loaded by 1.5 um MIM units, and a receiver of about 1 um² a device turns the rising ramp into the falling edge for the next stage. A code bit high turns its own legs off, so that stage charges more slowly. Only the launch rising edge is starved, and the line output falls at the delayed edge. The CP driver (three inverters) turns it into the rising `cp`.

| Stage | Legs on | Legs switched by the code | MIM load | Step when set |
|---|---|---|---|---|
| base | 4 | none | 4 units | none |
| bit 0 | 5 | 1 | 1 unit and a 1.02 um trim | 1 LSB |
| bit 1 | 6 | 1 | 5 units | 2 LSB |
| bit 2 | 3 | 1 | 2 units | 4 LSB |
| bit 3 | 4 | 2 | 6 units | 8 LSB |
| bit 4 | 3 | 3 | 6 units | 16 LSB |
| bit 5 | 2 | 4 | 5 units and a 1.34 um trim | 32 LSB |
| bit 6 | 1 | 7 | 3 units and a 1.6 um trim | 64 LSB |

T(64) is trimmed with the base stage's unit count, at about 0.1 ns a unit, without changing the steps.

The clock buffers hold the clock receiver (two inverters), the P driver (three inverters, 14 um of nmos on `p`), the CP driver and the header gate drivers. The header gate drivers have strong pull-ups and weak pull-downs, so a header is turned off before the other one of lane 3 is turned on.

## Results

Figures from `make delay-line-typ` (corner tt) and `make delay-line-codes` (tt, ss_cold, ff_hot), all on transistors with the kit's corner models.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T(0) | 3.44 ns | 5.83 ns | 2.19 ns |
| T(64) | 5.49 ns | 9.21 ns | 3.49 ns |
| T(127) | 7.48 ns | 12.50 ns | 4.73 ns |
| mean LSB, % of T(64) | 0.58 | 0.57 | 0.57 |
| smallest step | −0.22 LSB (code 96) | −0.36 LSB (code 96) | 0.60 LSB |
| largest step | 1.33 LSB | 1.17 LSB | 2.54 LSB (code 32) |
| no step below −1 LSB | yes | yes | yes |

| Figure at tt | Value |
|---|---|
| launch rising to `p` falling | 0.198 ns |
| `p` fall, 90% to 10% | 182 ps |
| delay line, CP driver and flip-flop clocks, one sample at code 64 | 1.47 µW |
| P and CP drivers with their loads | 2.52 µW |
| clock receiver at 10 MHz | 3.12 µW |

## Design failures

- Bit 6 drawn as two legs on and fourteen switched, on 11.5 units, stepped ×1.77 from tt to ss_cold and ×0.57 to ff_hot, against about ×1.64 and ×0.62 for bits 3 to 5, which left the step at code 64 at −8.9 LSB at ff_hot. The fast state of a stage with many legs is held back by its switch and receiver, which do not follow the legs over corners, so bit 6 was redrawn as one leg on and seven switched on a smaller load.
- With 1 um² receivers of l 1 um each stage carried about 0.26 ns of fixed delay and T(0) came to 4.1 ns against 3.4 ns. A receiver nmos of w 2 um and l 0.5 um removed most of it.
- The last receiver drives only the CP driver's input, so its delay on the slow bit-6 ramp was 150 ps shorter than in the stage characterisation. The 5 fF wire estimate on `line` was added and bit 6 was retuned with it in place.
- With a 50 ps maximum step and reltol 1e-3 the measured delays scattered by about 6 ps (0.3 LSB at ff_hot), so the small bits looked up to twice too large or small at the corners. Both decks now use reltol 1e-4 and a 20 ps maximum step.
- A set bit makes a slow falling edge into the next stage's switch, which slows that stage's fast state. The bit-5 step is therefore about 1 LSB smaller with bit 6 set (code 96) than with it clear (code 32). The weights of bits 5 and 6 were centred between the two cases with the two trim capacitors.
- The first P driver (8 um of nmos, a 2 um predriver pull-up) gave a 307 ps fall on 650 fF. The final stage was raised to 14 um and the predriver pull-up to 4 um.

## Open points

- The line runs from `vdd`, while lane 3 is calibrated at 1.74 V, so T(64) moves by ×1.68 at ss_cold and ×0.64 at ff_hot. A lane 3 stand-in (sense inverter on 1.74 V with 38 units, no header) moved by ×1.24 and ×0.78, which puts the calibrated code near 20 at ss_cold and near 102 at ff_hot. This is an estimate, and no calibration run has been made.
- The mean LSB is 0.57 to 0.58% of T(64) rather than 0.6%.
- In its set state bit 6 keeps a single 2 um² leg, about 1% of current sigma, which is roughly 20 ps of T(64) by hand calculation. No mismatch run has been made.
- The P driver alone takes about 2.3 µW, because 650 fF at 1.8 V once a sample is 2.1 µW before any crossover current.
- The crossing corners have not been run.
