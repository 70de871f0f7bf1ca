"""Figures of the leg regulator's decks: loop gain, start-up and the delay line's settling after a code change."""
import cmath
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = 128
STARTUP_SUPPLY_V = 1.71
STARTUP_BAND = 0.0025
# the settled level is the mean over the end of the run, which must itself hold inside the band
FINAL_WINDOW_S = 200e-9
SAMPLE = re.compile(r"^sample\s+(\S+)\s+code\s+(\S+)\s+delay_ns\s+(\S+)\s*$")


def read_table(path, columns):
    """A wrdata file with wr_vecnames: the named columns as lists, a complex vector as two like-named columns."""
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    table = {}
    for name in columns:
        places = [index for index, column in enumerate(header) if column == name]
        if not places:
            raise MeasureError(f"{path} has no column {name}")
        table[name] = [[row[index] for row in rows] for index in places]
    return table


def loop_figures(frequencies, gain):
    """Crossover and phase margin of a loop gain T(f), which must be above 1 and in phase at the lowest frequency.

    The phase is unwrapped from the lowest frequency, so a loop that is positive feedback at DC is refused
    rather than given a margin near 180 degrees.
    """
    if len(frequencies) != len(gain) or len(frequencies) < 2:
        raise MeasureError("frequency and loop gain differ in length")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if abs(gain[0]) <= 1:
        raise MeasureError(f"loop gain {abs(gain[0]):.3g} at {frequencies[0]:.3g} Hz is not above 1")
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain at {frequencies[0]:.3g} Hz is not in phase, the loop is not negative feedback")

    phases = [math.degrees(cmath.phase(gain[0]))]
    for earlier, later in zip(gain, gain[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(later / earlier)))

    magnitudes = [20 * math.log10(abs(value)) if value != 0 else -math.inf for value in gain]
    for index in range(1, len(gain)):
        if magnitudes[index - 1] > 0 >= magnitudes[index]:
            share = magnitudes[index - 1] / (magnitudes[index - 1] - magnitudes[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            crossover = 10 ** (low + share * (high - low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return {
                "phase_margin_deg": 180 + phase,
                "crossover_mhz": crossover * 1e-6,
                "loop_gain_db": magnitudes[0],
            }
    raise MeasureError("the loop gain never falls through 1")


def startup_time(times, supply, level):
    """Time from the supply reaching 1.71 V until the level stays within 0.25% of its settled value, in s.

    The supply is read 0.1 mV short of 1.71 V, so that a ramp that ends at 1.71 V counts from its end."""
    if not len(times) == len(supply) == len(level) or len(times) < 2:
        raise MeasureError("start-up columns differ in length")
    end = times[-1]
    if end - times[0] <= 2 * FINAL_WINDOW_S:
        raise MeasureError("start-up run too short")
    target = STARTUP_SUPPLY_V - 1e-4
    reached = next((time for time, volts in zip(times, supply) if volts >= target), None)
    if reached is None:
        raise MeasureError(f"the supply never reached {target:.4f} V")
    final = measure.average(times, level, end - FINAL_WINDOW_S, end)
    band = STARTUP_BAND * abs(final)
    window = [volts for time, volts in zip(times, level) if time >= end - FINAL_WINDOW_S]
    if max(abs(volts - final) for volts in window) > band:
        raise MeasureError(f"the level still moves at the end of the run, around {final:.4f} V")
    outside = [time for time, volts in zip(times, level) if abs(volts - final) > band]
    if outside and outside[-1] > end - FINAL_WINDOW_S:
        raise MeasureError("the level leaves its band inside the final window")
    settled = outside[-1] if outside else times[0]
    return max(0.0, settled - reached), final


def startup_figures(table):
    times = table["time"][0]
    supply = table["v(vdd_pad)"][0]
    result = {}
    worst = None
    for case in ("discharged", "precharged"):
        delay, final = startup_time(times, supply, table[f"v(legs_{case})"][0])
        result[f"startup_{case}_us"] = delay * 1e6
        result[f"level_{case}_v"] = final
        worst = delay if worst is None else max(worst, delay)
    result["startup_us"] = worst * 1e6
    return result


def parse_samples(text):
    """(code, delay in ns) of each sample in order, from the deck's `sample K code C delay_ns D` lines."""
    samples = {}
    for line in text.splitlines():
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        try:
            index, code, delay = int(match.group(1)), int(match.group(2)), float(match.group(3))
        except ValueError as error:
            raise MeasureError(f"unreadable line {line!r}") from error
        if index in samples:
            raise MeasureError(f"sample {index} reported twice")
        if not 0 <= code < CODES:
            raise MeasureError(f"code {code} out of range")
        if not math.isfinite(delay) or delay <= 0:
            raise MeasureError(f"sample {index} has no delay ({delay})")
        samples[index] = (code, delay)
    if not samples:
        raise MeasureError("no samples")
    missing = [index for index in range(max(samples) + 1) if index not in samples]
    if missing:
        raise MeasureError(f"sample {missing[0]} missing")
    return [samples[index] for index in range(len(samples))]


def settling_figures(samples):
    """Delay of the first sample after each change of code against the same code held for three samples, in LSB.

    The LSB is (T(127) - T(0)) / 127 from the held samples. Each held value is the third sample in a row at
    its code, and every change must start from 0, 64 or 127 and land on another of them."""
    held = {}
    for index in range(2, len(samples)):
        code = samples[index][0]
        if samples[index - 1][0] == code == samples[index - 2][0]:
            held.setdefault(code, samples[index][1])
    for code in (0, 127):
        if code not in held:
            raise MeasureError(f"code {code} is never held for three samples")
    lsb = (held[127] - held[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("T(127) is not above T(0)")

    result = {"lsb_ps": lsb * 1e3}
    worst = None
    for index in range(1, len(samples)):
        before, (code, delay) = samples[index - 1][0], samples[index]
        if code == before:
            continue
        if code not in held:
            raise MeasureError(f"code {code} is never held for three samples")
        error = (delay - held[code]) / lsb
        result[f"change_{before}_to_{code}_lsb"] = error
        worst = abs(error) if worst is None else max(worst, abs(error))
    if worst is None:
        raise MeasureError("the code never changes")
    result["settling_error_lsb"] = worst
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        if kind == "loop":
            table = read_table(folder / "regulator_loop.txt", ["frequency", "v(legs)", "v(sense)"])
            legs = [complex(re_, im) for re_, im in zip(*table["v(legs)"])]
            sense = [complex(re_, im) for re_, im in zip(*table["v(sense)"])]
            if any(value == 0 for value in sense):
                raise MeasureError("the sense input carries no signal")
            gain = [-out / into for out, into in zip(legs, sense)]
            result = loop_figures(table["frequency"][0], gain)
        elif kind == "startup":
            columns = ["time", "v(vdd_pad)", "v(legs_discharged)", "v(legs_precharged)"]
            result = startup_figures(read_table(folder / "regulator_startup.txt", columns))
        elif kind == "settling":
            log = folder / "run.log"
            if not log.is_file():
                raise MeasureError(f"missing {log}")
            result = settling_figures(parse_samples(log.read_text()))
        else:
            print("regulator_post: name loop, startup or settling", file=sys.stderr)
            return 1
    except MeasureError as error:
        print(f"regulator_post {kind}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
