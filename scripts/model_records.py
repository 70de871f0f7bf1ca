#!/usr/bin/env python3
"""Records of the lane threshold model too long for sign-off, from the same block characterisations."""
import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.characterise import CharacterisationError, characterise  # noqa: E402
from model.thresholds import LANES, MIDDLE, LaneParameters, ModelError  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import corner_header  # noqa: E402
import measure  # noqa: E402
from lanes import LaneBench  # noqa: E402
from ngshared import SimulationError  # noqa: E402

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# wide enough for every lane at codes 0 to 127 at tt
RECORD_RAILS = tuple(round(1.40 + 0.04 * step, 2) for step in range(18))
TRANSFER_MV = range(1550, 1951)
CONDITIONS = {
    "tt": {},
    "vdd_low": {"vdd": 1.71},
    "vdd_high": {"vdd": 1.89},
    "cold": {"temp": 0},
    "hot": {"temp": 100},
}
CHECK_BRACKET_V = 0.0005
CHECK_RESOLUTION_V = 0.0005


class RecordError(RuntimeError):
    pass


def condition_corner(name):
    corner = corner_header.lookup("tt")
    corner.update(CONDITIONS[name])
    corner["name"] = f"tt, {corner['vdd']} V, {corner['temp']} C"
    return corner


def write_header(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header.header(corner) + f".include {KIT_CELLS}\n")
    return header


def load(path):
    try:
        data = json.loads(pathlib.Path(path).read_text())
        return data, LaneParameters.from_dict(data["parameters"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: {error}") from error


def figure_line(parameters, code):
    return " ".join(f"{rail * 1e3:.2f}" for rail in parameters.thresholds(code))


def run_characterise(args):
    if not args.cells.is_file():
        raise RecordError(f"{args.cells} is missing; run `signoff sim signoff/skimrail.toml model --corner tt` "
                          "first or give another cell netlist")
    corner = condition_corner(args.condition)
    folder = args.output.parent / args.condition
    header = write_header(folder, corner)
    parameters, runs = characterise(header, args.cells.resolve(), folder, corner["vdd"], rails=RECORD_RAILS)
    record = {"condition": args.condition, "vdd": corner["vdd"], "temp": corner["temp"], "runs": runs,
              "cells": str(args.cells), "parameters": parameters.to_dict()}
    args.output.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{args.condition}: code {parameters.calibrate()}, lanes {figure_line(parameters, parameters.calibrate())} mV")


def run_transfer(args):
    data, parameters = load(args.parameters)
    code = parameters.calibrate()
    thresholds = parameters.thresholds(code)
    lines = [f"# lanes read against the die-side rail, from the model (scripts/model_records.py transfer), "
             f"{data['condition']}, calibrated code {code}",
             "rail_mv lanes"]
    for millivolts in TRANSFER_MV:
        lines.append(f"{millivolts} {sum(1 for rail in thresholds if millivolts / 1e3 > rail)}")
    args.output.write_text("\n".join(lines) + "\n")
    steps = [f"{rail * 1e3:.1f}" for rail in thresholds]
    print(f"transfer: code {code}, read count steps at {', '.join(steps)} mV, table {args.output}")


def run_codes(args):
    data, parameters = load(args.parameters)
    lines = [f"# lane thresholds against the delay code, from the model (scripts/model_records.py codes), "
             f"{data['condition']}; '-' lies outside the characterised rails",
             "code delay_ns " + " ".join(f"lane{lane}_mv" for lane in range(LANES))]
    spans = []
    for code in range(128):
        cells = []
        for lane in range(LANES):
            try:
                cells.append(f"{parameters.threshold(lane, code) * 1e3:.2f}")
            except ModelError:
                cells.append("-")
        lines.append(f"{code} {parameters.table.delay(code) * 1e9:.4f} " + " ".join(cells))
        if cells[MIDDLE] != "-":
            spans.append((code, float(cells[MIDDLE])))
    args.output.write_text("\n".join(lines) + "\n")
    (first, first_mv), (last, last_mv) = spans[0], spans[-1]
    per_code = (last_mv - first_mv) / (last - first)
    print(f"codes: lane 3 at {first_mv:.1f} mV (code {first}) to {last_mv:.1f} mV (code {last}), "
          f"{per_code:.3f} mV a code, table {args.output}")


def transistor_check(cells, corner, folder, code, lane, guess):
    """One lane threshold on transistors with the code held, bracketed from the model."""
    header = write_header(folder, corner)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells.resolve()),
                      SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_VREF="1.74")
    bench = LaneBench(folder)
    return bench.threshold_near(lane, code, guess, CHECK_BRACKET_V, CHECK_RESOLUTION_V)


def run_drift(args):
    _, nominal = load(args.nominal)
    code = nominal.calibrate()
    rows = [("tt", 1.80, 27, nominal)]
    for path in args.vdd + args.temp:
        data, parameters = load(path)
        rows.append((data["condition"], data["vdd"], data["temp"], parameters))
    by_name = {name: (vdd, temp, parameters.thresholds(code)) for name, vdd, temp, parameters in rows}

    lines = [f"# lane thresholds with the tt code {code} held, from the model (scripts/model_records.py drift)",
             "condition vdd_v temp_c " + " ".join(f"lane{lane}_mv" for lane in range(LANES))]
    for name, vdd, temp, _ in rows:
        lines.append(f"{name} {vdd} {temp} " + " ".join(f"{rail * 1e3:.2f}" for rail in by_name[name][2]))
    drifts = []
    for low, high, unit, scale in (("vdd_low", "vdd_high", "mV/mV", 1e3), ("cold", "hot", "mV/C", 1.0)):
        if low in by_name and high in by_name:
            span = (by_name[high][0] - by_name[low][0]) * scale if unit == "mV/mV" else by_name[high][1] - by_name[low][1]
            per = [(upper - lower) * 1e3 / span for lower, upper in zip(by_name[low][2], by_name[high][2])]
            drifts.append(f"# drift {low} to {high}: " + " ".join(f"{value:.4f}" for value in per) + f" {unit}")
    lines += drifts

    checks = []
    for name in args.check:
        if name not in by_name:
            raise RecordError(f"no characterisation of {name} to check")
        predicted = by_name[name][2][MIDDLE]
        found = transistor_check(args.cells, condition_corner(name), args.output.parent / f"check_{name}", code,
                                 MIDDLE, predicted)
        checks.append(f"# transistor check {name}, lane 3 at code {code}: model {predicted * 1e3:.2f} mV, "
                      f"lane bench {found * 1e3:.2f} mV, difference {(predicted - found) * 1e3:.2f} mV")
    lines += checks
    args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines[2:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("characterise", help="the three block characterisations at one condition")
    step.add_argument("condition", choices=sorted(CONDITIONS))
    step.add_argument("--cells", type=pathlib.Path, required=True)
    step.add_argument("-o", "--output", type=pathlib.Path, required=True)
    for name in ("transfer", "codes"):
        step = commands.add_parser(name)
        step.add_argument("parameters", type=pathlib.Path)
        step.add_argument("-o", "--output", type=pathlib.Path, required=True)
    step = commands.add_parser("drift", help="thresholds with the tt code held at other conditions")
    step.add_argument("nominal", type=pathlib.Path)
    step.add_argument("--vdd", type=pathlib.Path, nargs="*", default=[])
    step.add_argument("--temp", type=pathlib.Path, nargs="*", default=[])
    step.add_argument("--check", nargs="*", default=[], choices=sorted(CONDITIONS))
    step.add_argument("--cells", type=pathlib.Path)
    step.add_argument("-o", "--output", type=pathlib.Path, required=True)
    args = parser.parse_args()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    try:
        {"characterise": run_characterise, "transfer": run_transfer, "codes": run_codes,
         "drift": run_drift}[args.command](args)
    except (RecordError, CharacterisationError, ModelError, SimulationError, measure.MeasureError) as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()
