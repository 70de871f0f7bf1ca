"""Recovery of the middle lane after a step of the clean supply, by the logic's tracking rule, on transistors.

Run by signoff as a command bench, from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. The core calibrates with the clean supply at 1.80 V, the supply then steps to 1.74 V, and
the working code follows the tracking rule at one reference sample in four. Only reference samples can
change the code, so only they are simulated, each as one lane sample with cal high.
"""
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import lanes  # noqa: E402
import measure  # noqa: E402
from ngshared import SimulationError  # noqa: E402

CALIBRATION_SUPPLY = 1.80
STEPPED_SUPPLY = 1.74
INTERVAL = 4
WINDOW = 0.015
# 16 reference samples are 64 samples, beyond the row's 48, so a run that stops there has already failed
REFERENCES = 16
# the window test places the die-side rail within this of its level
RAIL_TOLERANCE = 0.0005
TOP_CODE = 127


def recovery_samples(reference_reads_one, within_window, code, interval=INTERVAL, references=REFERENCES):
    """Samples from the supply step until the middle lane is back inside its window, as the logic counts them.

    The step comes as cal_done rises, so reference samples are samples interval, 2 interval and so on, and
    the first of them tests the working code. reference_reads_one(code) is lane 3's bit on the reference,
    within_window(code) tells whether the middle lane lies inside its window at that code. Returns
    (samples or None when the lane did not recover, final code, codes taken in turn)."""
    if interval < 1 or references < 1:
        raise measure.MeasureError(f"interval {interval} and {references} reference samples")
    if not 0 <= code <= TOP_CODE:
        raise measure.MeasureError(f"working code {code}")
    codes = [code]
    if within_window(code):
        return 0, code, codes

    test_above = False
    for count in range(1, references + 1):
        moved = code
        if test_above:
            probe = min(code + 1, TOP_CODE)
            if not reference_reads_one(probe) and code < TOP_CODE:
                moved = code + 1
        elif reference_reads_one(code) and code > 0:
            moved = code - 1
        test_above = not test_above

        if moved != code:
            code = moved
            codes.append(code)
            if within_window(code):
                return count * interval, code, codes
    return None, code, codes


class Window:
    """The middle lane is inside the window when lane 3 reads 0 with the rail at reference - window and 1
    at reference + window. The side that failed last is sampled first, because one failed side decides."""

    def __init__(self, sample, reference, window=WINDOW):
        if not (math.isfinite(reference) and math.isfinite(window) and window > 0):
            raise measure.MeasureError(f"window of {window} V about {reference} V")
        self.sample = sample
        self.levels = {0: reference - window, 1: reference + window}
        self.first = 0
        self.samples = 0

    def read(self, code, want):
        level = self.levels[want]
        bit, die_rail = self.sample(level, code)
        self.samples += 1
        if not math.isfinite(die_rail) or abs(die_rail - level) > RAIL_TOLERANCE:
            raise measure.MeasureError(f"die-side rail at {die_rail} V for a stimulus of {level:.4f} V")
        if bit not in (0, 1):
            raise measure.MeasureError(f"lane 3 read {bit!r}")
        return bit == want

    def __call__(self, code):
        for want in (self.first, 1 - self.first):
            if not self.read(code, want):
                self.first = want
                return False
        return True


def set_supply(bench, level):
    """The IP's clean supply alone; the boundary cells keep their own."""
    bench.spice.command(f"alter vsupply dc={level:.4f}")
    bench.vdd = level


def run(bench, references):
    set_supply(bench, CALIBRATION_SUPPLY)
    calibrated = bench.calibrate()
    set_supply(bench, STEPPED_SUPPLY)

    def reference_reads_one(code):
        bits, _ = bench.sample(lanes.CALIBRATION_RAIL, code, cal=True)
        return bits[lanes.MIDDLE] == 1

    def lane3(rail, code):
        bits, die_rail = bench.sample(rail, code)
        return bits[lanes.MIDDLE], die_rail

    window = Window(lane3, bench.vref)
    samples, code, codes = recovery_samples(reference_reads_one, window, calibrated, INTERVAL, references)
    figures = {"calibrated_code": calibrated, "final_code": code, "code_steps": len(codes) - 1,
               "recovered": int(samples is not None)}
    # a lane that has not recovered by the last sample run could at best recover at the next reference sample
    figures["recovery_samples"] = samples if samples is not None else (references + 1) * INTERVAL
    figures["samples_tracked"] = samples if samples is not None else references * INTERVAL
    figures["window_samples"] = window.samples
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--references", type=int, default=REFERENCES,
                        help="reference samples after which the run stops")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or str(lanes.ROOT / "build" / "tracking")
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        bench = lanes.LaneBench(folder)
        figures = run(bench, args.references)
    except (SimulationError, measure.MeasureError) as error:
        print(f"tracking failed: {error}", file=sys.stderr)
        return 1
    figures["samples"] = bench.samples
    figures["cpu_s"] = lanes.cpu_seconds()
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
