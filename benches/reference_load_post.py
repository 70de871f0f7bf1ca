"""Pin currents of the reference_load deck's operating points, with each supply present or missing."""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

RAILS_MV = [0, 1200, 1600, 1650, 1700, 1750, 1800, 1850, 1900]
# the clean supply's range, besides the corner's own level and off
SUPPLY_ENDS = (1.71, 1.89)
CAL_STATES = (0, 1)
LEVEL_TOLERANCE = 0.005
COLUMNS = ["i(vpin_vref)", "i(vpin_vmon)", "i(vpin_vdd)", "v(vdd_pad)", "v(rail_source)", "v(vref_source)", "v(cal)", "v(vio)"]
PINS = {"vref": "i(vpin_vref)", "vmon": "i(vpin_vmon)", "vdd": "i(vpin_vdd)"}


def read_points(path):
    """wrdata with appendwrite and wr_vecnames after each op: a header of names, then one row."""
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    points = []
    names = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if any(field.lower() in COLUMNS for field in fields):
            names = [name.lower() for name in fields]
            missing = [name for name in COLUMNS if name not in names]
            if missing:
                raise MeasureError(f"{path}:{number} has no column {missing[0]}")
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: data before a header")
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        points.append(dict(zip(names, values)))
        names = None
    if not points:
        raise MeasureError(f"{path} holds no operating point")
    return points


def supplies(vdd):
    """Clean supply levels of the deck: off, both ends of the range and the corner's own, in volts."""
    levels = [0.0, *SUPPLY_ENDS]
    if all(abs(vdd - level) > 1e-3 for level in SUPPLY_ENDS):
        levels.append(vdd)
    return sorted(levels)


def nearest(value, levels, what):
    level = min(levels, key=lambda candidate: abs(candidate - value))
    if abs(level - value) > LEVEL_TOLERANCE:
        raise MeasureError(f"{what} at {value:.4f} V is no level of the bench")
    return level


def classify(point, vdd, vref):
    """(supply in V, rail in mV, reference present, cal) of one operating point.

    The case is read from the sources behind the pins' impedances, because a fault that loads a pin moves its
    die-side level off the bench's levels while its current is what the rows must see."""
    supply = nearest(point["v(vdd_pad)"], supplies(vdd), "clean supply")
    rail = nearest(point["v(rail_source)"], [level * 1e-3 for level in RAILS_MV], "rail")
    present = nearest(point["v(vref_source)"], [0.0, vref], "reference") > 0
    cal = measure.logic_level(point["v(cal)"], point["v(vio)"])
    return supply, round(rail * 1e3), present, cal


def worst(cases, pin):
    """The case whose pin current has the largest magnitude, and that current in amps."""
    key = max(cases, key=lambda case: abs(cases[case][pin]))
    return key, cases[key][pin]


def figures(points, vdd, vref):
    cases = {}
    for point in points:
        case = classify(point, vdd, vref)
        if case in cases:
            raise MeasureError(f"supply {case[0]} V, rail {case[1]} mV, reference {'present' if case[2] else 'missing'}, "
                               f"cal {case[3]} was run twice")
        cases[case] = {pin: point[column] for pin, column in PINS.items()}
    for supply in supplies(vdd):
        for rail in RAILS_MV:
            for present in (True, False):
                for cal in CAL_STATES:
                    if (supply, rail, present, cal) not in cases:
                        raise MeasureError(f"no run at supply {supply} V, rail {rail} mV, reference "
                                           f"{'present' if present else 'missing'}, cal {cal}")

    present = {case: value for case, value in cases.items() if case[0] > 0 and case[2]}
    missing = {case: value for case, value in cases.items() if not case[2]}
    supply_off = {case: value for case, value in cases.items() if case[0] == 0}

    (supply, rail, _, cal), current = worst(present, "vref")
    result = {
        "reference_current_na": abs(current) * 1e9,
        "reference_current_signed_na": current * 1e9,
        "reference_worst_supply_v": supply,
        "reference_worst_rail_mv": rail,
        "reference_worst_cal": cal,
    }
    for state, name in ((0, "normal"), (1, "calibration")):
        chosen = {case: value for case, value in present.items() if case[3] == state}
        result[f"{name}_current_na"] = abs(worst(chosen, "vref")[1]) * 1e9

    (supply, rail, _, cal), current = worst(missing, "vref")
    result |= {
        "missing_reference_current_na": abs(current) * 1e9,
        "missing_reference_signed_na": current * 1e9,
        "missing_worst_supply_v": supply,
        "missing_worst_rail_mv": rail,
        "missing_worst_cal": cal,
    }

    pins = {pin: abs(worst(supply_off, pin)[1]) * 1e9 for pin in PINS}
    result["supply_off_current_na"] = max(pins.values())
    for pin, value in pins.items():
        result[f"supply_off_{pin}_na"] = value
    result["cases"] = len(cases)
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        result = figures(read_points(folder / "reference_load.txt"), vdd, vref)
    except KeyError as error:
        print(f"reference_load bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (MeasureError, ValueError) as error:
        print(f"reference_load bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
