"""Measurements of the skimrail benches. Every error that a row judges is a magnitude."""
import math

LANES = 7
MIDDLE = 3
NOMINAL_V = [round(1.62 + 0.04 * lane, 3) for lane in range(LANES)]


class MeasureError(ValueError):
    pass


def logic_level(volts, vdd):
    """A flip-flop output read as a bit; a level between 30% and 70% of vdd is not a decision."""
    if not math.isfinite(volts):
        raise MeasureError(f"output level {volts}")
    if volts > 0.7 * vdd:
        return 1
    if volts < 0.3 * vdd:
        return 0
    raise MeasureError(f"output at {volts:.3f} V is undecided")


def search_code(reads_one, bits=7):
    """The sequencer's search: the largest code at which the middle lane still reads 0."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not reads_one(trial):
            code = trial
    return code


def is_thermometer(bits):
    ones = sum(bits)
    return list(bits) == [1] * ones + [0] * (len(bits) - ones)


def bubble_count(rows):
    if not rows:
        raise MeasureError("no codes to judge")
    return sum(0 if is_thermometer(bits) else 1 for bits in rows)


def bracket_from_sweep(levels, bits):
    """The sweep levels either side of a lane's last rise: (reads 0, reads 1); None where it lies outside."""
    if len(levels) != len(bits) or not levels:
        raise MeasureError("sweep levels and bits differ in length")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("sweep levels must rise")
    if bits[-1] == 0:
        return levels[-1], None
    index = len(bits) - 1
    while index > 0 and bits[index - 1] == 1:
        index -= 1
    if index == 0:
        return None, levels[0]
    return levels[index - 1], levels[index]


def bisect_threshold(reads_one, low, high, steps):
    """Bisect between a rail reading 0 (low) and one reading 1 (high).

    reads_one(rail) gives (bit, die-side rail at launch). The threshold is the final midpoint, moved by
    the mean difference between the die-side rail and the stimulus.
    """
    if not low < high:
        raise MeasureError(f"bracket {low} to {high} is empty")
    offsets = []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        bit, die_rail = reads_one(middle)
        offsets.append(die_rail - middle)
        if bit:
            high = middle
        else:
            low = middle
    offset = sum(offsets) / len(offsets) if offsets else 0.0
    return 0.5 * (low + high) + offset


def bracket_from(reads_one, guess, step, shifts=6):
    """From a guess, rails a doubling step apart on the side where the lane flips: (reads 0, reads 1)."""
    if step <= 0:
        raise MeasureError(f"step of {step} V")
    previous = guess
    above = reads_one(guess)
    direction = -1 if above else 1
    for _ in range(shifts):
        probe = previous + direction * step
        if reads_one(probe) != above:
            return (probe, previous) if above else (previous, probe)
        previous = probe
        step *= 2
    raise MeasureError(f"still reads {int(above)} at {previous:.4f} V")


def bisections(low, high, resolution):
    """Bisections that narrow a bracket to the resolution or below, at least one."""
    if not low < high or resolution <= 0:
        raise MeasureError(f"bracket {low} to {high} at {resolution}")
    return max(1, math.ceil(math.log2((high - low) / resolution - 1e-9)))


def threshold_figures(thresholds, reference):
    if len(thresholds) != LANES:
        raise MeasureError(f"{len(thresholds)} lane thresholds, {LANES} expected")
    errors = [threshold - nominal for threshold, nominal in zip(thresholds, NOMINAL_V)]
    worst = max(errors, key=abs)
    middle = thresholds[MIDDLE] - reference
    figures = {
        "mid_error_mv": abs(middle) * 1e3,
        "mid_error_signed_mv": middle * 1e3,
        "lane_error_mv": abs(worst) * 1e3,
        "lane_error_signed_mv": worst * 1e3,
    }
    for lane, threshold in enumerate(thresholds):
        figures[f"lane{lane}_mv"] = threshold * 1e3
    return figures


def calibration_figures(codes, thresholds_by_code, reference):
    """The middle-lane and every-lane errors after each calibration, judged by the worst calibration.

    codes maps each calibration rail (V) to its code, and thresholds_by_code each code to its seven lane
    thresholds. Each calibration's code and signed errors are named after its rail in mV."""
    if not codes:
        raise MeasureError("no calibration")
    figures = {}
    worst_middle = worst_lane = None
    for rail, code in sorted(codes.items()):
        if not math.isfinite(rail) or code not in thresholds_by_code:
            raise MeasureError(f"calibration at {rail} V gave code {code}, which has no thresholds")
        found = threshold_figures(thresholds_by_code[code], reference)
        name = f"cal_{round(rail * 1e3)}mv"
        figures[f"{name}_code"] = code
        figures[f"{name}_mid_error_signed_mv"] = found["mid_error_signed_mv"]
        figures[f"{name}_lane_error_signed_mv"] = found["lane_error_signed_mv"]
        if worst_middle is None or found["mid_error_mv"] > abs(worst_middle):
            worst_middle = found["mid_error_signed_mv"]
        if worst_lane is None or found["lane_error_mv"] > abs(worst_lane):
            worst_lane = found["lane_error_signed_mv"]
    figures["code_spread"] = max(codes.values()) - min(codes.values())
    figures["mid_error_mv"] = abs(worst_middle)
    figures["mid_error_signed_mv"] = worst_middle
    figures["lane_error_mv"] = abs(worst_lane)
    figures["lane_error_signed_mv"] = worst_lane
    return figures


STEP_V = 0.04


def offset_figures(thresholds):
    """Each lane's threshold against lane 3's, less 40 mV a lane, and the worst of them as a magnitude."""
    if len(thresholds) != LANES:
        raise MeasureError(f"{len(thresholds)} lane thresholds, {LANES} expected")
    if not all(math.isfinite(threshold) for threshold in thresholds):
        raise MeasureError(f"thresholds {thresholds}")
    offsets = [(threshold - thresholds[MIDDLE]) - STEP_V * (lane - MIDDLE)
               for lane, threshold in enumerate(thresholds)]
    worst = max(offsets, key=abs)
    figures = {"offset_error_mv": abs(worst) * 1e3, "offset_error_signed_mv": worst * 1e3}
    for lane, (threshold, offset) in enumerate(zip(thresholds, offsets)):
        figures[f"lane{lane}_mv"] = threshold * 1e3
        figures[f"lane{lane}_offset_mv"] = offset * 1e3
    return figures


def min_spacing_mv(thresholds):
    if len(thresholds) < 2:
        raise MeasureError("spacing needs two lanes")
    return min(upper - lower for lower, upper in zip(thresholds, thresholds[1:])) * 1e3


def expected_count(rail):
    """Lanes whose nominal threshold lies below the die-side rail."""
    return sum(1 for nominal in NOMINAL_V if rail > nominal)


def read_error_lanes(reads, expected):
    if not reads or len(reads) != len(expected):
        raise MeasureError("reads and expected counts differ in length")
    return max(abs(read - want) for read, want in zip(reads, expected))


def crossings(times, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def average(times, values, start, stop):
    """Time average of a waveform from start to stop, by the trapezoid rule."""
    if not times or times[0] > start or times[-1] < stop or not start < stop:
        raise MeasureError(f"window {start} to {stop} s is not inside the run")
    area = 0.0
    for index in range(1, len(times)):
        left = max(times[index - 1], start)
        right = min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(time):
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span
        area += 0.5 * (at(left) + at(right)) * (right - left)
    return area / (stop - start)


def power_uw(times, pins, start, stop):
    """Mean power into the IP's pins: pins maps a name to (voltages, currents into the pin)."""
    if not pins:
        raise MeasureError("no supply pins")
    total = 0.0
    for name, (volts, amps) in pins.items():
        if len(volts) != len(times) or len(amps) != len(times):
            raise MeasureError(f"pin {name} has {len(volts)} and {len(amps)} points, {len(times)} expected")
        total += average(times, [v * i for v, i in zip(volts, amps)], start, stop)
    return total * 1e6


def cal_cycles(clock_rises, release, done):
    """Rising clock edges from reset release up to and including the one that raised cal_done."""
    if done is None:
        raise MeasureError("cal_done never rose")
    if done < release:
        raise MeasureError("cal_done rose before reset was released")
    return sum(1 for edge in clock_rises if release < edge <= done)


def slopes(lower, upper, span):
    """Each lane's threshold change from the lower to the upper condition, per unit of the span between them."""
    for name, thresholds in (("lower", lower), ("upper", upper)):
        if len(thresholds) != LANES:
            raise MeasureError(f"{len(thresholds)} {name} thresholds, {LANES} expected")
        if not all(math.isfinite(threshold) for threshold in thresholds):
            raise MeasureError(f"{name} thresholds {thresholds}")
    if not math.isfinite(span) or span == 0:
        raise MeasureError(f"span of {span}")
    return [(high - low) / span for low, high in zip(lower, upper)]


def worst_lane(values):
    """The lane whose value has the largest magnitude; the lower lane where two tie."""
    if len(values) != LANES or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"lane values {values}")
    return max(range(LANES), key=lambda lane: (abs(values[lane]), -lane))


def code_margin(codes, bits=7):
    """Least distance of the calibrated codes from the ends of the search, 0 and the full code."""
    codes = list(codes)
    if not codes:
        raise MeasureError("no calibrated code")
    full = (1 << bits) - 1
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= full:
            raise MeasureError(f"code {code!r} is not a code of {bits} bits")
    return min(min(code, full - code) for code in codes)


def print_figures(figures):
    """Figures as signoff reads them, one "name = value" line each."""
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
