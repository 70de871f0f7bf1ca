"""The lane threshold model against the transistors at one corner.

Run by signoff as a command bench, from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. The blocks are characterised, the model calibrates and solves every lane, and the lane
bench then calibrates on transistors and bisects each lane from the model's prediction (at typical only).
"""
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the model package first, because this file's own name would otherwise hide it once benches/ is on the path
sys.path.insert(0, str(ROOT))

from model.characterise import CharacterisationError, characterise  # noqa: E402
from model.thresholds import ModelError, transition_widths, widest  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from lanes import LANES, LaneBench  # noqa: E402
from ngshared import SimulationError, bench_inputs  # noqa: E402

# each lane is bracketed from the model in steps of 1 mV and more, then bisected to 0.5 mV as the thresholds
# bench ends
BRACKET_V = 0.001
RESOLUTION_V = 0.0005
# the middle lane first, because calibration ties it closest to the model
ORDER = (3, 2, 4, 1, 5, 0, 6)
NOISE_RAIL = 1.74
# model_agreement is judged at typical only, so the transistor run (about two thirds of the bench) is left
# out at the other corners
TRANSISTOR_CORNERS = ("tt",)


def worst_error(model, transistors):
    if len(model) != LANES or len(transistors) != LANES:
        raise measure.MeasureError(f"{len(model)} and {len(transistors)} thresholds, {LANES} expected")
    return max((predicted - found for predicted, found in zip(model, transistors)), key=abs)


def transistor_thresholds(bench, predictions):
    """The lane bench's calibration, then each lane bracketed about the model's threshold and bisected.

    The model's thresholds after its own calibration are the guesses even where the lane bench calibrates
    to another code, because calibration takes out the error common to the lanes that moved the code. Each
    guess is moved by the mean error of the lanes already found, which saves samples where the model is off
    by some millivolts on every lane."""
    code = bench.calibrate()
    found = {}
    for lane in ORDER:
        offset = sum(found[done] - predictions[done] for done in found) / len(found) if found else 0.0
        found[lane] = bench.threshold_near(lane, code, predictions[lane] + offset, BRACKET_V, RESOLUTION_V)
    return code, [found[lane] for lane in range(LANES)]


def timing_noise(header, netlist, folder, code, vdd):
    """The code-noise estimate from .noise; a missing estimator fails the bench."""
    try:
        from model import noise
    except ImportError as error:
        raise ModelError(f"no noise estimate: {error}") from error
    try:
        return noise.timing_noise(header, netlist, str(folder), code, NOISE_RAIL, vdd)
    except noise.NoiseError as error:
        raise ModelError(f"noise estimate failed: {error}") from error


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "bench")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    status = 0
    try:
        header, netlist = bench_inputs()
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        parameters, runs = characterise(header, netlist, folder / "blocks", vdd)
        model_code = parameters.calibrate()
        model = parameters.thresholds(model_code)
        smallest, smallest_code = parameters.table.smallest_step()
        largest, largest_code = parameters.table.largest_step()
        figures.update({
            "delay_min_step_lsb": smallest, "delay_min_step_code": smallest_code,
            "delay_max_step_lsb": largest, "delay_max_step_code": largest_code,
            "delay_lsb_ps": parameters.table.lsb * 1e12,
            "decision_level_mv": parameters.flip_flop.level * 1e3,
            "setup_ps": parameters.flip_flop.setup * 1e12,
            "decision_spread_mv": parameters.flip_flop.spread * 1e3,
            "model_code": model_code,
        })
        figures.update({f"model_lane{lane}_mv": rail * 1e3 for lane, rail in enumerate(model)})

        phase = cpu_seconds()
        figures["block_cpu_s"] = phase
        if os.environ.get("SIGNOFF_CORNER", "tt") in TRANSISTOR_CORNERS:
            (folder / "lanes").mkdir(exist_ok=True)
            bench = LaneBench(folder / "lanes")
            transistor_code, transistors = transistor_thresholds(bench, model)
            error = worst_error(model, transistors)
            figures.update({"threshold_error_mv": abs(error) * 1e3, "threshold_error_signed_mv": error * 1e3,
                            "transistor_code": transistor_code})
            figures.update({f"transistor_lane{lane}_mv": rail * 1e3 for lane, rail in enumerate(transistors)})
            figures["lane_samples"] = bench.samples
            figures["lane_cpu_s"] = cpu_seconds() - phase
        figures["block_runs"] = sum(runs.values())
        phase = cpu_seconds()

        noise = timing_noise(header, netlist, folder / "noise", model_code, vdd)
        width, lane = widest(transition_widths(noise, parameters.threshold_slopes(model_code)))
        figures["transition_width_mv"] = width * 1e3
        figures["transition_width_lane"] = lane
        figures["noise_cpu_s"] = cpu_seconds() - phase
    except (CharacterisationError, SimulationError, measure.MeasureError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        status = 1
    figures["cpu_s"] = cpu_seconds()
    measure.print_figures(figures)
    return status


if __name__ == "__main__":
    sys.exit(main())
