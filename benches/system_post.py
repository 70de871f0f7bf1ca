"""Figures of the system bench, from the waveforms that its deck wrote (system.txt in SIGNOFF_DIR)."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# samples counted by launch from reset release; the deck's rail steps follow the same numbering
POWER_SAMPLES = range(9, 11)
LEVEL_SAMPLES = {12: 1.60, 14: 1.68, 16: 1.76, 18: 1.84, 20: 1.90}
CHECK_SAMPLES = {22: (1.725, 0), 24: (1.755, 1)}
FIRST_NORMAL_SAMPLE = 8
LEVEL_TOLERANCE = 0.01
CAL_LIMIT = 128

COLUMNS = ["v(clk)", "v(rst_n_a)", "v(launch)", "v(cal_done_a)", "v(cal_fail_a)", "v(valid_a)"] + \
    [f"v(dout{bit}_a)" for bit in range(7)] + [f"v(code{bit})" for bit in range(7)] + \
    ["v(vmon)", "v(vdd)", "v(vref)", "i(vpin_vdd)", "i(vpin_vmon)", "i(vpin_vref)"]


def read_waveforms(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then rows of numbers."""
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    for name in ["time"] + COLUMNS:
        if name not in columns:
            raise MeasureError(f"{path} has no column {name}")
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return columns


def level_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = 0.0 if span == 0 else (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{time} s lies after the run")


def figures(waves, vdd):
    times = waves["time"]
    half = 0.5 * vdd

    def first_rise(name):
        edges = measure.crossings(times, waves[name], half)
        return edges[0] if edges else None

    release = first_rise("v(rst_n_a)")
    if release is None:
        raise MeasureError("reset was never released")
    clock_rises = measure.crossings(times, waves["v(clk)"], half)
    launches = [edge for edge in measure.crossings(times, waves["v(launch)"], half) if edge > release]
    valid_rises = measure.crossings(times, waves["v(valid_a)"], half)
    done = first_rise("v(cal_done_a)")
    needed = max(max(LEVEL_SAMPLES), max(CHECK_SAMPLES)) + 1
    if len(launches) < needed:
        raise MeasureError(f"{len(launches)} launches after reset release, {needed} expected")

    def read_sample(sample):
        """The code captured in a sample: dout at the first valid pulse after that launch."""
        start = launches[sample]
        stop = launches[sample + 1] if sample + 1 < len(launches) else times[-1]
        pulses = [edge for edge in valid_rises if start < edge < stop]
        if not pulses:
            raise MeasureError(f"no valid pulse in sample {sample}")
        bits = [measure.logic_level(level_at(times, waves[f"v(dout{bit}_a)"], pulses[0] + 20e-9), vdd)
                for bit in range(7)]
        rail = level_at(times, waves["v(vmon)"], start)
        return bits, rail

    result = {"run_cycles": len(clock_rises)}
    cal_fail = 0
    if done is not None:
        code_bits = [measure.logic_level(level_at(times, waves[f"v(code{bit})"], done + 20e-9), vdd)
                     for bit in range(7)]
        result["cal_code"] = sum(bit << index for index, bit in enumerate(code_bits))
        cal_fail = measure.logic_level(level_at(times, waves["v(cal_fail_a)"], done + 20e-9), vdd)
        # cal_done rises on the capture of the first normal sample, before the next launch
        if not launches[FIRST_NORMAL_SAMPLE] < done < launches[FIRST_NORMAL_SAMPLE + 1]:
            raise MeasureError("cal_done did not rise within the first normal sample")
    result["cal_fail"] = cal_fail

    reads, expected = [], []
    for sample, level in LEVEL_SAMPLES.items():
        bits, rail = read_sample(sample)
        if abs(rail - level) > LEVEL_TOLERANCE:
            raise MeasureError(f"sample {sample}: die-side rail {rail:.3f} V, {level} V intended")
        reads.append(sum(bits))
        expected.append(measure.expected_count(rail))
        result[f"read_{round(level * 1000)}mv"] = sum(bits)
        result[f"die_rail_{round(level * 1000)}mv_mv"] = rail * 1e3
        result[f"bubble_{round(level * 1000)}mv"] = 0 if measure.is_thermometer(bits) else 1
    result["read_error_lanes"] = measure.read_error_lanes(reads, expected)

    checks_pass = True
    for sample, (level, want) in CHECK_SAMPLES.items():
        bits, rail = read_sample(sample)
        result[f"lane3_at_{round(level * 1000)}mv"] = bits[3]
        checks_pass = checks_pass and bits[3] == want

    # calibration counts only when it converged: no cal_fail, and lane 3 splits 1.725 V from 1.755 V
    if done is None or cal_fail or not checks_pass:
        result["cal_cycles"] = len(clock_rises) + 1
        print("calibration did not converge within the run: "
              f"cal_done {'never rose' if done is None else 'rose'}, cal_fail {cal_fail}, "
              f"lane 3 check {'passed' if checks_pass else 'failed'}", file=sys.stderr)
    else:
        result["cal_cycles"] = measure.cal_cycles(clock_rises, release, done)

    start, stop = launches[POWER_SAMPLES.start], launches[POWER_SAMPLES.stop]
    pins = {}
    for pin in ("vdd", "vmon", "vref"):
        pins[pin] = (waves[f"v({pin})"], waves[f"i(vpin_{pin})"])
        result[f"power_{pin}_uw"] = measure.power_uw(times, {pin: pins[pin]}, start, stop)
    result["power_uw"] = measure.power_uw(times, pins, start, stop)
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(read_waveforms(folder / "system.txt"), vdd)
    except MeasureError as error:
        print(f"system bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
