"""Calibration at the supply crossings that the locked corners leave out, on the lane bench.

Slow silicon at 0 C meets the high clean supply, and fast silicon at 100 C the low one. The delay line runs
from vdd while lane 3 is calibrated at 1.74 V, so these two cases ask for the most and the least delay code.
"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = {"slow_high": ("ss_cold", 1.89), "fast_low": ("ff_hot", 1.71)}
FIGURES = ("code", "mid_error_mv", "lane_error_mv", "bubbles")


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "crossings")
    if not netlist or not pathlib.Path(netlist).is_file():
        print("crossings: SIGNOFF_NETLIST is not set or missing", file=sys.stderr)
        return 1

    runs = {}
    for case, (corner, vdd) in CASES.items():
        work = folder / case
        work.mkdir(parents=True, exist_ok=True)
        header = work / "header.spice"
        subprocess.run([sys.executable, str(ROOT / "scripts" / "corner_header.py"), corner, "--vdd", str(vdd),
                        "-o", str(header)], check=True)
        environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(work),
                           SIGNOFF_VDD=str(vdd), SIGNOFF_VREF="1.74")
        runs[case] = subprocess.Popen([sys.executable, str(ROOT / "benches" / "lanes.py"), "thresholds"],
                                      env=environment, stdout=subprocess.PIPE, text=True)

    status = 0
    for case, process in runs.items():
        output, _ = process.communicate()
        (folder / case / "figures.txt").write_text(output)
        figures = parse(output)
        missing = [name for name in FIGURES if name not in figures]
        if process.returncode or missing:
            print(f"crossings: {case} failed (exit {process.returncode}, missing {missing})", file=sys.stderr)
            status = 1
            continue
        for name in FIGURES:
            value = figures[name]
            print(f"{case}_{name} = {int(value) if name in ('code', 'bubbles') else round(value, 4)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
