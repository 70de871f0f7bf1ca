"""Calibration at the supply crossings that the locked corners leave out, on the lane bench.

Slow silicon at 0 C meets the high clean supply, and fast silicon at 100 C the low one. The delay line runs
from vdd while lane 3 is calibrated at 1.74 V, so these two cases ask for the most and the least delay code.
With --crossings, the same bench runs at other crossings of scripts/corner_header.py outside signoff. With
--calibration, only the search runs, with the rail at 1.60 V, at five crossings that signoff's two cases
leave out.
"""
import argparse
import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import corner_header  # noqa: E402
import measure  # noqa: E402

CASES = {"slow_high": ("ss_cold", 1.89), "fast_low": ("ff_hot", 1.71)}
FIGURES = ("code", "mid_error_mv", "lane_error_mv", "bubbles")
CALIBRATION_CROSSINGS = ("slow_hot_high", "fast_cold_low", "slow_low_rc", "fast_high_rc", "fast_cold_high")


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def header_for(name, vdd):
    """A locked corner at another clean supply, or with vdd None, a crossing of scripts/corner_header.py."""
    corner = corner_header.lookup(name)
    if vdd is not None:
        corner.update(name=f"{name} at {vdd} V", vdd=vdd)
    return corner_header.header(corner), corner["vdd"]


def run_case(corner, vdd, netlist, work, command=("benches/lanes.py", "thresholds")):
    work.mkdir(parents=True, exist_ok=True)
    text, supply = header_for(corner, vdd)
    header = work / "header.spice"
    header.write_text(text)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(work),
                       SIGNOFF_VDD=str(supply), SIGNOFF_VREF="1.74")
    process = subprocess.run([sys.executable, str(ROOT / command[0]), *command[1:]],
                             env=environment, stdout=subprocess.PIPE, text=True)
    (work / "figures.txt").write_text(process.stdout)
    return process.returncode, parse(process.stdout)


def run_calibration(corner, vdd, netlist, work):
    return run_case(corner, vdd, netlist, work, ("benches/lanes.py", "calibration"))


def run_all(cases, netlist, folder, jobs, runner=None, names=FIGURES):
    """Every case's figures as printed lines, and 1 when any case failed."""
    runner = runner or run_case
    status = 0
    lines = []
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {case: pool.submit(runner, corner, vdd, netlist, folder / case)
                   for case, (corner, vdd) in cases.items()}
        for case, future in futures.items():
            returncode, figures = future.result()
            missing = [name for name in names if name not in figures]
            if returncode or missing:
                print(f"crossings: {case} failed (exit {returncode}, missing {missing})", file=sys.stderr)
                status = 1
                continue
            for name in names:
                value = figures[name]
                lines.append(f"{case}_{name} = {int(value) if name in ('code', 'bubbles') else round(value, 4)}")
    return status, lines


def calibration_margin(lines):
    """Least distance of the printed codes from the search's ends."""
    codes = [int(value) for name, value in parse("\n".join(lines)).items() if name.endswith("_code")]
    return measure.code_margin(codes)


def extracted_netlist(array, folder):
    """The cells as signoff gives them, with this extracted sense array in place of the schematic one."""
    import system_run
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(system_run.cells_netlist(array))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", nargs="+", help="crossings of scripts/corner_header.py, in place of signoff's two")
    parser.add_argument("--array", type=pathlib.Path, help="extracted sense array (signoff extract), with --crossings")
    parser.add_argument("--case", choices=sorted(CASES), help="one of signoff's two crossings, run alone")
    parser.add_argument("--calibration", action="store_true",
                        help="the search alone at the crossings that signoff's two cases leave out")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=pathlib.Path)
    args = parser.parse_args(argv)
    folder = (args.work or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "crossings")).resolve()

    if args.crossings:
        try:
            cases = {name: (name, None) for name in args.crossings if corner_header.CROSSINGS[name]}
        except KeyError as error:
            parser.error(f"unknown crossing {error.args[0]!r}; known: {', '.join(corner_header.CROSSINGS)}")
        if args.array is None:
            parser.error("--crossings needs --array")
        try:
            netlist = extracted_netlist(args.array.resolve(), folder)
        except RuntimeError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
    else:
        cases = {args.case: CASES[args.case]} if args.case else CASES
        if args.calibration:
            cases = {name: (name, None) for name in CALIBRATION_CROSSINGS}
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not pathlib.Path(netlist).is_file():
            print("crossings: SIGNOFF_NETLIST is not set or missing", file=sys.stderr)
            return 1

    if args.calibration:
        status, lines = run_all(cases, netlist, folder, args.jobs, run_calibration, ("code",))
        if not status:
            lines.append(f"code_margin = {calibration_margin(lines)}")
    else:
        status, lines = run_all(cases, netlist, folder, args.jobs)
    for line in lines:
        print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
