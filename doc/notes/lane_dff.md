# Lane flip-flop notes

## Slow input stage

With the input inverter and both master inverters drawn at W 1 um and L 1 um, the input inverter could not discharge the master's 1 um^2 gates fast enough on a 0.18 V/ns ramp. The decision fell at d of 1.16 V, 2.7 ns after d crossed the DC switching point. The input nmos was redrawn at W 2 um and L 0.5 um (the same area, four times the W/L) with a weak long pmos, and the master loop was skewed towards the falling din. The decision level is now 0.92 V and the setup from the DC switching point 1.7 ns.

## Arbitrary slave state at the operating point

The slave holds while cp is low, so the operating point left q at an arbitrary level and the clock-to-q measure found no rising edge. The block testbench now gives cp a short pulse before the launch, which clears q to 0.

## Reparsing on every bisection step

Each `alterparam` and `reset` reloaded the kit models, about 5 s a step, and the first typical run took almost 5 minutes. The bisection now alters the cp source vector directly, with no reset.

## Power of the matching-sized gates

The 1 um^2 input and master devices put about 50 fF of switched capacitance on vdd, and it is charged once a sample whatever the lane reads. With the crowbar current, this gives 0.97 uW for seven lanes at 1 MS/s (`make lane-dff-typ`, tt, data_seven_uw), against the 0.5 uW budgeted for the input crowbar. It is not fixed, since the sizes are set by the matching rule.
