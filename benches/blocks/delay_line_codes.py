#!/usr/bin/env python3
"""Delay of the line at all 128 codes at one corner, and its linearity."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CODES = 128
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LINE = re.compile(r"^code\s+(\S+)\s+(\S+)\s*$")


class CodesError(ValueError):
    pass


def parse_delays(text):
    """Delays in ns by code from the deck's `code N T` lines; every code exactly once."""
    delays = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            code = int(match.group(1))
            value = float(match.group(2))
        except ValueError as error:
            raise CodesError(f"unreadable line {line!r}") from error
        if not 0 <= code < CODES:
            raise CodesError(f"code {code} out of range")
        if code in delays:
            raise CodesError(f"code {code} reported twice")
        delays[code] = value
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise CodesError(f"{len(missing)} codes missing, first {missing[0]}")
    return [delays[code] for code in range(CODES)]


def linearity(delays):
    """T(0), T(64), T(127), the mean LSB, and the smallest and largest steps in LSB.

    The line counts as monotonic while no step falls below -1 LSB, because the search then still stops
    within one LSB of the flip; a strictly increasing line is reported apart.
    """
    if len(delays) != CODES:
        raise CodesError(f"{len(delays)} delays, expected {CODES}")
    if not all(math.isfinite(value) and value > 0 for value in delays):
        raise CodesError("a delay is missing, negative or not finite")
    lsb = (delays[-1] - delays[0]) / (CODES - 1)
    if lsb <= 0:
        raise CodesError("T(127) is not above T(0)")
    steps = [(later - earlier) / lsb for earlier, later in zip(delays, delays[1:])]
    smallest = min(range(len(steps)), key=lambda index: steps[index])
    largest = max(range(len(steps)), key=lambda index: steps[index])
    return {
        "t0_ns": delays[0],
        "t64_ns": delays[64],
        "t127_ns": delays[127],
        "lsb_ps": lsb * 1e3,
        "lsb_percent": 100 * lsb / delays[64],
        "min_step_lsb": steps[smallest],
        "min_step_code": smallest + 1,
        "max_step_lsb": steps[largest],
        "max_step_code": largest + 1,
        "monotonic": steps[smallest] >= -1,
        "increasing": steps[smallest] > 0,
    }


def write_netlist(folder, corner):
    subprocess.run([sys.executable, str(ROOT / "scripts/corner_header.py"), corner,
                    "-o", str(folder / "corner.spice")], check=True)
    includes = [ROOT / "cells/delay_line.spice", ROOT / "cells/clock_buffers.spice", KIT_CELLS,
                ROOT / "benches/blocks/delay_line_circuit.sp"]
    (folder / "netlist.spice").write_text("".join(f".include {path}\n" for path in includes))


def report(corner, result):
    return "\n".join([
        f"corner {corner}",
        f"  t0_ns = {result['t0_ns']:.4f}",
        f"  t64_ns = {result['t64_ns']:.4f}",
        f"  t127_ns = {result['t127_ns']:.4f}",
        f"  lsb_ps = {result['lsb_ps']:.2f}",
        f"  lsb_percent_of_t64 = {result['lsb_percent']:.3f}",
        f"  min_step_lsb = {result['min_step_lsb']:.2f} (code {result['min_step_code']})",
        f"  max_step_lsb = {result['max_step_lsb']:.2f} (code {result['max_step_code']})",
        f"  monotonic (no step below -1 LSB) = {'yes' if result['monotonic'] else 'no'}",
        f"  strictly_increasing = {'yes' if result['increasing'] else 'no'}",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build/delay_line")
    args = parser.parse_args()
    folder = args.folder / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    write_netlist(folder, args.corner)
    deck = ROOT / "benches/blocks/delay_line_codes.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "codes.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed at {args.corner}, see {folder / 'codes.log'}")
    delays = parse_delays(run.stdout)
    result = linearity(delays)
    lsb = result["lsb_ps"] * 1e-3
    rows = ["code delay_ns step_lsb"] + [
        f"{code} {delay:.5f} {'' if code == 0 else f'{(delay - delays[code - 1]) / lsb:.3f}'}".rstrip()
        for code, delay in enumerate(delays)]
    (folder / "codes.txt").write_text("\n".join(rows) + "\n")
    print(report(args.corner, result))
    print(f"  table = {folder / 'codes.txt'}")


if __name__ == "__main__":
    main()
