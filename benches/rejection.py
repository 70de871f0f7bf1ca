"""Lane thresholds with the delay code held from calibration, against the clean supply and the temperature.

Run by signoff as a command bench, like benches/lanes.py, whose deck and sample it uses. The code is found
by the sequencer's search with the rail at 1.60 V, at the corner's own supply and temperature.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import lanes  # noqa: E402
import measure  # noqa: E402
from ngshared import SimulationError  # noqa: E402

LANES = lanes.LANES
MIDDLE = lanes.MIDDLE
SUPPLY_STEP = 0.020
COLD_C = 0.0
HOT_C = 100.0
# lane 3 is bracketed in 4 mV steps, every other lane in 1 mV steps from the shift of the lanes found before
MIDDLE_STEP = 0.004
NEAR_STEP = 0.001
# 1 mV on each end is 0.025 mV/mV over the 40 mV supply span and 0.01 mV/C over the 100 C span
RESOLUTION = 0.001
ORDER = [3, 2, 4, 1, 5, 0, 6]
# the supply at the pin may differ from the source by the drop across the 0.5 ohm feed
SUPPLY_TOLERANCE = 0.005
# the delay line's edge moved by 9% between 0 C and 100 C at typical, so a change below this share means that
# the temperature never reached the devices
LEAST_EDGE_CHANGE = 0.01


def predicted_shift(lane, shifts):
    """A lane's shift on the straight line through the two nearest lanes already found, or the one found."""
    if not shifts:
        raise measure.MeasureError("no lane found to predict from")
    nearest = sorted(shifts, key=lambda found: (abs(found - lane), found))[:2]
    if len(nearest) == 1:
        return shifts[nearest[0]]
    near, far = nearest
    return shifts[near] + (shifts[near] - shifts[far]) * (lane - near) / (near - far)


def threshold_near(bench, lane, code, guess, step, resolution=RESOLUTION, shifts=6):
    """One lane from a guess: a bracket of the resolution centred on the guess, widened outwards in doubling
    steps until the lane flips inside it, then bisected to the resolution.

    The threshold is the final midpoint, moved by the mean difference between the die-side rail and the
    stimulus over every sample of the lane."""
    offsets = []

    def reads_one(rail):
        bits, die_rail = bench.sample(rail, code)
        offsets.append(die_rail - rail)
        return bits[lane] == 1

    low, high = guess - 0.5 * resolution, guess + 0.5 * resolution
    if reads_one(low):
        high = low
        for _ in range(shifts):
            low = high - step
            if not reads_one(low):
                break
            high, step = low, 2 * step
        else:
            raise measure.MeasureError(f"lane {lane} still reads 1 at {low:.4f} V")
    elif not reads_one(high):
        for _ in range(shifts):
            low, high = high, high + step
            if reads_one(high):
                break
            step *= 2
        else:
            raise measure.MeasureError(f"lane {lane} still reads 0 at {high:.4f} V")
    while high - low > resolution * (1 + 1e-6):
        middle = 0.5 * (low + high)
        if reads_one(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high) + sum(offsets) / len(offsets)


def lane_thresholds(bench, code, reference, middle_guess):
    """Every lane at the held code, lane 3 first from its guess and the others from the reference moved."""
    found = {}
    for lane in ORDER:
        if lane == MIDDLE:
            guess, step = middle_guess, MIDDLE_STEP
        else:
            shifts = {done: found[done] - reference[done] for done in found}
            guess, step = reference[lane] + predicted_shift(lane, shifts), NEAR_STEP
        found[lane] = threshold_near(bench, lane, code, guess, step)
    return [found[lane] for lane in range(LANES)]


def two_ends(bench, code, calibrated, first, second, apply, probe):
    """The lanes at two settings either side of the calibration, the second bracketed from the first.

    Lane 3 starts from the reference at the first setting, and at the second from the straight line through
    the reference at the calibration and lane 3 at the first. probe reads the last sample at each setting."""
    apply(first)
    at_first = lane_thresholds(bench, code, lanes.TYPICAL_THRESHOLDS, bench.vref)
    first_probe = probe()
    apply(second)
    middle_guess = bench.vref + (at_first[MIDDLE] - bench.vref) * (second - calibrated) / (first - calibrated)
    at_second = lane_thresholds(bench, code, at_first, middle_guess)
    return at_first, at_second, first_probe, probe()


def cp_delay_ns(bench):
    """The delay line's edge after the launch in the last sample."""
    times = bench.spice.vector("time")
    edges = [edge for edge in measure.crossings(times, bench.spice.vector("v(xdut.cp)"), 0.5 * bench.vdd)
             if edge > lanes.LAUNCH_NS * 1e-9]
    if not edges:
        raise SimulationError("cp never rose after the launch")
    return (edges[0] - lanes.LAUNCH_NS * 1e-9) * 1e9


def check_supply(pins, settings):
    """The IP's supply pin must sit at each level that its source was given."""
    for pin, volts in zip(pins, settings):
        if not abs(pin - volts) <= SUPPLY_TOLERANCE:
            raise SimulationError(f"vdd at the pin is {pin} V with the source at {volts:.4f} V")


def check_temperature(cold_ns, hot_ns):
    """The delay line's edge must move between the two temperatures, or the devices never saw them."""
    for edge in (cold_ns, hot_ns):
        if not edge > 0:
            raise measure.MeasureError(f"cp edge at {edge} ns after the launch")
    if abs(hot_ns - cold_ns) < LEAST_EDGE_CHANGE * cold_ns:
        raise SimulationError(f"cp edge at {cold_ns:.4f} ns and {hot_ns:.4f} ns: the temperature did not change")


def slope_figures(name, unit, lower, upper, span, scale):
    values = [slope * scale for slope in measure.slopes(lower, upper, span)]
    worst = measure.worst_lane(values)
    figures = {f"{name}_{unit}": abs(values[worst]), f"{name}_signed_{unit}": values[worst], f"{name}_lane": worst}
    for lane, value in enumerate(values):
        figures[f"lane{lane}_{name}_{unit}"] = value
    return figures


def run_supply(bench, code):
    def apply(volts):
        bench.spice.command(f"alter vsupply dc={volts:.6f}")

    def pin():
        return bench.spice.value_at("v(vdd)", lanes.LAUNCH_NS * 1e-9)
    high, low = bench.vdd + SUPPLY_STEP, bench.vdd - SUPPLY_STEP
    at_high, at_low, high_pin, low_pin = two_ends(bench, code, bench.vdd, high, low, apply, pin)
    check_supply((high_pin, low_pin), (high, low))
    apply(bench.vdd)

    figures = slope_figures("supply_rejection", "mv_per_mv", at_low, at_high, high - low, 1.0)
    for lane in range(LANES):
        figures[f"lane{lane}_high_supply_mv"] = at_high[lane] * 1e3
        figures[f"lane{lane}_low_supply_mv"] = at_low[lane] * 1e3
    return figures


def run_temperature(bench, code, calibrated):
    def apply(celsius):
        bench.spice.command(f"option temp={celsius}")
    at_cold, at_hot, cold_ns, hot_ns = two_ends(bench, code, calibrated, COLD_C, HOT_C, apply,
                                               lambda: cp_delay_ns(bench))
    check_temperature(cold_ns, hot_ns)
    apply(calibrated)

    figures = slope_figures("temperature_drift", "mv_per_c", at_cold, at_hot, HOT_C - COLD_C, 1e3)
    for lane in range(LANES):
        figures[f"lane{lane}_cold_mv"] = at_cold[lane] * 1e3
        figures[f"lane{lane}_hot_mv"] = at_hot[lane] * 1e3
    figures["cp_delay_cold_ns"] = cold_ns
    figures["cp_delay_hot_ns"] = hot_ns
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or str(lanes.ROOT / "build" / "rejection")
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        temperature = None
    if not corner or temperature is None:
        print("rejection: SIGNOFF_CORNER or SIGNOFF_TEMP is missing or garbled", file=sys.stderr)
        return 1
    try:
        bench = lanes.LaneBench(folder)
        code = bench.calibrate()
        figures = {"code": code}
        figures.update(run_supply(bench, code))

        # temperature drift is judged at typical alone, from a calibration at the corner's 27 C
        if corner == "tt":
            figures.update(run_temperature(bench, code, temperature))
    except (SimulationError, measure.MeasureError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    figures["samples"] = bench.samples
    figures["cpu_s"] = lanes.cpu_seconds()
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
