"""The lane race as equations: a lane reads 1 when its sense edge reaches the flip-flop's decision level
before cp, less the flip-flop's setup, so its threshold is the rail at which t_sense(V) = T(code) - t_setup."""
import math

LANES = 7
MIDDLE = 3
BITS = 7
CODES = 1 << BITS
# the 10 % to 90 % width of a gaussian transition, in sigmas
WIDTH_SIGMAS = 2.563


class ModelError(ValueError):
    pass


def finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is {value!r}") from error
    if not math.isfinite(number):
        raise ModelError(f"{name} is {value!r}")
    return number


def search_code(reads_one, bits=BITS):
    """The sequencer's search from the top bit: the largest code at which the middle lane still reads 0."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not reads_one(trial):
            code = trial
    return code


class DelayTable:
    """Launch to cp: T(code) = T(0) + the steps of the bits that are set + a term for each pair of
    adjacent bits that are both set.

    The pair term is there because a starved stage hands a slow edge to the next stage's switch, which
    costs that stage less time when it is starved too (about -36 ps for bits 5 and 6 at tt)."""

    def __init__(self, base, steps, pairs=None):
        self.base = finite(base, "T(0)")
        if self.base <= 0:
            raise ModelError(f"T(0) of {self.base} s")
        if len(steps) != BITS:
            raise ModelError(f"{len(steps)} bit steps, {BITS} expected")
        self.steps = [finite(step, f"step of bit {bit}") for bit, step in enumerate(steps)]
        pairs = [0.0] * (BITS - 1) if pairs is None else pairs
        if len(pairs) != BITS - 1:
            raise ModelError(f"{len(pairs)} adjacent-bit terms, {BITS - 1} expected")
        self.pairs = [finite(pair, f"term of bits {bit} and {bit + 1}") for bit, pair in enumerate(pairs)]
        if self.lsb <= 0:
            raise ModelError("T(127) is not above T(0)")

    def delay(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} out of range")
        delay = self.base + sum(step for bit, step in enumerate(self.steps) if (code >> bit) & 1)
        return delay + sum(pair for bit, pair in enumerate(self.pairs) if (code >> bit) & 3 == 3)

    @property
    def lsb(self):
        return (self.delay(CODES - 1) - self.base) / (CODES - 1)

    def steps_lsb(self):
        """The step into each code from the one below, in LSB, for codes 1 to 127."""
        return {code: (self.delay(code) - self.delay(code - 1)) / self.lsb for code in range(1, CODES)}

    def smallest_step(self):
        steps = self.steps_lsb()
        code = min(steps, key=steps.get)
        return steps[code], code

    def largest_step(self):
        steps = self.steps_lsb()
        code = max(steps, key=steps.get)
        return steps[code], code


def interpolate(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise ModelError(f"{at} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= at:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (at - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


class FlipFlop:
    """Decision level and setup: the flip-flop reads 1 when d is above level a setup before cp."""

    def __init__(self, level, setup, spread=0.0):
        self.level = finite(level, "decision level")
        self.setup = finite(setup, "setup")
        self.spread = finite(spread, "decision spread")
        if not 0 < self.level:
            raise ModelError(f"decision level of {self.level} V")

    @classmethod
    def fit(cls, ramps, window=(-2e-9, 3e-9), steps=80):
        """From ramps of different slopes each clocked at its boundary, given as (cp time, times, d):
        the setup at which d a setup before cp is most nearly the same on every ramp, and that level."""
        if len(ramps) < 2:
            raise ModelError("a level and a setup need ramps of at least two slopes")

        def levels(setup):
            return [interpolate(times, values, clock - setup) for clock, times, values in ramps]

        def spread(setup):
            found = levels(setup)
            mean = sum(found) / len(found)
            return sum((level - mean) ** 2 for level in found)

        low, high = window
        for _ in range(steps):
            first = low + (high - low) / 3
            second = high - (high - low) / 3
            if spread(first) <= spread(second):
                high = second
            else:
                low = first
        setup = 0.5 * (low + high)
        if not window[0] + 1e-12 < setup < window[1] - 1e-12:
            raise ModelError(f"the setup fit ran to the edge of its window ({setup} s)")
        found = levels(setup)
        level = sum(found) / len(found)
        return cls(level, setup, max(abs(value - level) for value in found))


class SenseCurve:
    """One lane's time from launch to its ds crossing the decision level, against the die-side rail.

    ln t is interpolated by the cubic through the four nearest points, because the delay falls about as a
    power of the overdrive: a straight line between points 80 mV apart is off by about 1 % of delay, and a
    natural spline by 0.7 mV of rail in its end intervals."""

    def __init__(self, rails, times):
        if len(rails) != len(times) or len(rails) < 4:
            raise ModelError(f"a sense curve needs at least four points, got {len(rails)} and {len(times)}")
        self.rails = [finite(rail, "rail") for rail in rails]
        self.times = [finite(time, "sense time") for time in times]
        if any(later <= earlier for earlier, later in zip(self.rails, self.rails[1:])):
            raise ModelError("sense curve rails must rise")
        if any(time <= 0 for time in self.times):
            raise ModelError("sense times must be positive")
        if any(later >= earlier for earlier, later in zip(self.times, self.times[1:])):
            raise ModelError("sense times must fall as the rail rises")
        self.logs = [math.log(time) for time in self.times]

    def _log_time(self, rail):
        """ln t and its derivative in the rail."""
        rails = self.rails
        if not rails[0] <= rail <= rails[-1]:
            raise ModelError(f"rail {rail:.4f} V lies outside the characterised {rails[0]:.3f} to {rails[-1]:.3f} V")
        upper = next(index for index in range(1, len(rails)) if rails[index] >= rail)
        first = min(max(upper - 2, 0), len(rails) - 4)
        points = range(first, first + 4)
        value = slope = 0.0
        for j in points:
            weight, weight_slope = 1.0, 0.0
            for m in points:
                if m == j:
                    continue
                span = rails[j] - rails[m]
                weight_slope = weight_slope * (rail - rails[m]) / span + weight / span
                weight *= (rail - rails[m]) / span
            value += self.logs[j] * weight
            slope += self.logs[j] * weight_slope
        return value, slope

    def time_at(self, rail):
        return math.exp(self._log_time(rail)[0])

    def slope_at(self, rail):
        """d t / d V in s/V, negative."""
        value, slope = self._log_time(rail)
        return math.exp(value) * slope

    def rail_at(self, time):
        """The rail at which the lane crosses at the given time after launch."""
        if not self.times[-1] <= time <= self.times[0]:
            raise ModelError(f"sense time {time * 1e9:.4f} ns lies outside the characterised "
                             f"{self.times[-1] * 1e9:.3f} to {self.times[0] * 1e9:.3f} ns")
        low, high = self.rails[0], self.rails[-1]
        for _ in range(50):
            middle = 0.5 * (low + high)
            if self.time_at(middle) > time:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class LaneParameters:
    """The characterised blocks of one corner and the thresholds that follow from them."""

    def __init__(self, table, curves, calibration, flip_flop):
        if len(curves) != LANES:
            raise ModelError(f"{len(curves)} sense curves, {LANES} expected")
        self.table = table
        self.curves = curves
        self.calibration = finite(calibration, "lane 3 time on the reference")
        if self.calibration <= 0:
            raise ModelError("lane 3 time on the reference must be positive")
        self.flip_flop = flip_flop

    def deadline(self, code):
        """The latest crossing of the decision level after launch that still reads 1."""
        return self.table.delay(code) - self.flip_flop.setup

    def calibrate(self):
        return search_code(lambda code: self.calibration < self.deadline(code))

    def threshold(self, lane, code):
        return self.curves[lane].rail_at(self.deadline(code))

    def thresholds(self, code):
        return [self.threshold(lane, code) for lane in range(LANES)]

    def threshold_slopes(self, code):
        """d t_sense / d V of each lane at its threshold, s/V."""
        return [curve.slope_at(rail) for curve, rail in zip(self.curves, self.thresholds(code))]

    def to_dict(self):
        return {
            "delay_base_s": self.table.base,
            "delay_steps_s": self.table.steps,
            "delay_pairs_s": self.table.pairs,
            "decision_level_v": self.flip_flop.level,
            "setup_s": self.flip_flop.setup,
            "decision_spread_v": self.flip_flop.spread,
            "calibration_s": self.calibration,
            "sense": [{"rails_v": curve.rails, "times_s": curve.times} for curve in self.curves],
        }

    @classmethod
    def from_dict(cls, data):
        try:
            table = DelayTable(data["delay_base_s"], data["delay_steps_s"], data["delay_pairs_s"])
            flip_flop = FlipFlop(data["decision_level_v"], data["setup_s"], data.get("decision_spread_v", 0.0))
            curves = [SenseCurve(lane["rails_v"], lane["times_s"]) for lane in data["sense"]]
            return cls(table, curves, data["calibration_s"], flip_flop)
        except (KeyError, TypeError) as error:
            raise ModelError(f"characterisation incomplete: {error!r}") from error


def transition_widths(noise, slopes):
    """10 % to 90 % width of each lane's transition in volts, from its timing noise and d t_sense / d V.

    noise holds sense_s (one a lane), line_s and flip_flop_s, RMS seconds."""
    try:
        sense = [finite(value, "sense noise") for value in noise["sense_s"]]
        line = finite(noise["line_s"], "line noise")
        flop = finite(noise["flip_flop_s"], "flip-flop noise")
    except (KeyError, TypeError) as error:
        raise ModelError(f"timing noise incomplete: {error!r}") from error
    if len(sense) != LANES or len(slopes) != LANES:
        raise ModelError(f"{len(sense)} lane noises and {len(slopes)} slopes, {LANES} expected")
    if min(sense + [line, flop]) < 0:
        raise ModelError("a timing noise is negative")
    widths = []
    for lane_noise, slope in zip(sense, slopes):
        slope = finite(slope, "threshold slope")
        if slope == 0:
            raise ModelError("a lane has no threshold slope")
        sigma_time = math.sqrt(lane_noise ** 2 + line ** 2 + flop ** 2)
        widths.append(WIDTH_SIGMAS * sigma_time / abs(slope))
    return widths


def widest(widths):
    """The widest lane's transition and the lane."""
    if len(widths) != LANES:
        raise ModelError(f"{len(widths)} widths, {LANES} expected")
    lane = max(range(LANES), key=lambda index: widths[index])
    return widths[lane], lane
