"""Reference pin current between samples, from the blocks that the reference_load deck wrote."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

RAILS_MV = list(range(1600, 1901, 50))
CAL_STATES = (0, 1)
# the second half of each run, so a settling start from the operating point is left out
WINDOW = (50e-9, 100e-9)
RAIL_TOLERANCE = 0.005
COLUMNS = ["time", "i(vpin_vref)", "v(vmon)", "v(vref)", "v(cal)"]


def read_blocks(path):
    """wrdata with appendwrite and wr_vecnames: one header of names before each run's rows."""
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    blocks = []
    names = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == "time":
            names = [name.lower() for name in fields]
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise MeasureError(f"{path}:{number} has no column {missing[0]}")
            blocks.append({name: [] for name in names})
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: data before a header")
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            blocks[-1][name].append(value)
    if not blocks:
        raise MeasureError(f"{path} holds no run")
    return blocks


def idle_case(block, vdd):
    """(cal, rail in mV, mean pin current, change of the mean between the window's halves) of one run."""
    times = block["time"]
    start, stop = WINDOW
    middle = 0.5 * (start + stop)
    cal = measure.logic_level(measure.average(times, block["v(cal)"], start, stop), vdd)
    rail = measure.average(times, block["v(vmon)"], start, stop)
    nearest = min(RAILS_MV, key=lambda level: abs(level * 1e-3 - rail))
    if abs(nearest * 1e-3 - rail) > RAIL_TOLERANCE:
        raise MeasureError(f"die-side rail {rail:.4f} V is no level of the bench")
    current = measure.average(times, block["i(vpin_vref)"], start, stop)
    drift = measure.average(times, block["i(vpin_vref)"], middle, stop) - \
        measure.average(times, block["i(vpin_vref)"], start, middle)
    return cal, nearest, current, drift


def figures(blocks, vdd):
    cases = {}
    drifts = []
    for block in blocks:
        cal, rail, current, drift = idle_case(block, vdd)
        if (cal, rail) in cases:
            raise MeasureError(f"cal {cal} at {rail} mV was run twice")
        cases[(cal, rail)] = current
        drifts.append(drift)
    for cal in CAL_STATES:
        for rail in RAILS_MV:
            if (cal, rail) not in cases:
                raise MeasureError(f"no run with cal {cal} at {rail} mV")

    (cal, rail), worst = max(cases.items(), key=lambda item: abs(item[1]))
    result = {
        "reference_current_na": abs(worst) * 1e9,
        "reference_current_signed_na": worst * 1e9,
        "worst_rail_mv": rail,
        "worst_cal": cal,
        "settling_na": max(abs(drift) for drift in drifts) * 1e9,
    }
    for state, name in ((0, "normal"), (1, "calibration")):
        result[f"{name}_current_na"] = max(abs(cases[(state, level)]) for level in RAILS_MV) * 1e9
    for (state, level), current in sorted(cases.items()):
        result[f"current_cal{state}_{level}mv_na"] = current * 1e9
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(read_blocks(folder / "reference_load.txt"), vdd)
    except MeasureError as error:
        print(f"reference_load bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
