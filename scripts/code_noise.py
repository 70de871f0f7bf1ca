#!/usr/bin/env python3
"""Code noise estimate at one corner outside signoff, with a transition width for every lane."""
import argparse
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches")]

import corner_header  # noqa: E402
import lanes  # noqa: E402
import system_run  # noqa: E402
from model import noise  # noqa: E402

# the two rails of the slope runs lie this far apart, centred on the rail of the noise run
SLOPE_STEP_V = 0.010


def calibrate(header, cells, folder, vdd, vref):
    """The thresholds bench's search for the middle lane on the reference, on these cells."""
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_VDD=str(vdd),
                      SIGNOFF_VREF=str(vref))
    folder.mkdir(parents=True, exist_ok=True)
    return lanes.LaneBench(folder).calibrate()


def threshold_slopes(header, cells, folder, code, rail, vdd):
    """d t / d V of each lane's ds crossing of its decision level (s/V, negative: a higher rail crosses earlier)."""
    low, levels = noise.sense_crossings(header, cells, folder / "slope_low", code, rail - SLOPE_STEP_V / 2, vdd)
    high, _ = noise.sense_crossings(header, cells, folder / "slope_high", code, rail + SLOPE_STEP_V / 2, vdd,
                                    levels)
    return [(at_high - at_low) / SLOPE_STEP_V for at_low, at_high in zip(low, high)]


def lane_widths(figures, slopes):
    """(total timing noise, sigma in volts, 10 % to 90 % width) of every lane."""
    rows = []
    for sense, slope in zip(figures["sense_s"], slopes):
        total = noise.quadrature([sense, figures["line_s"], figures["flip_flop_s"]])
        rows.append((total, total / abs(slope), noise.transition_width(total, slope)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="a locked corner or a crossing of scripts/corner_header.py")
    parser.add_argument("--code", type=int, help="delay code; by default the corner's calibrated code")
    parser.add_argument("--rail", type=float, default=1.74)
    parser.add_argument("--array", type=pathlib.Path, help="extracted sense array netlist (signoff extract)")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "noise")
    args = parser.parse_args()
    try:
        corner = corner_header.lookup(args.corner)
    except KeyError as error:
        parser.error(error.args[0])
    folder = (args.work / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(corner["vdd"])
    vref = float(corner.get("params", {}).get("vref", noise.REFERENCE_V))
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(corner_header.header(corner))

    try:
        cells.write_text(system_run.cells_netlist(args.array))
        code = args.code
        if code is None:
            code = calibrate(header, cells, folder / "calibration", vdd, vref)
        started, cpu = time.monotonic(), os.times()
        figures = noise.timing_noise(header, cells, folder / "timing", code, args.rail, vdd)
        wall = time.monotonic() - started
        cpu = sum(os.times()[2:4]) - sum(cpu[2:4])
        slopes = threshold_slopes(header, cells, folder, code, args.rail, vdd)
        widths = lane_widths(figures, slopes)
    except (noise.NoiseError, lanes.SimulationError, system_run.RunError) as error:
        print(f"code_noise: {error}", file=sys.stderr)
        return 1

    array = f"extracted sense array {args.array}" if args.array else "schematic sense array"
    print(f"code noise estimate from .noise at {args.corner}, {array}, code {code}"
          f"{'' if args.code is not None else ' (calibrated)'}, rail {args.rail:.3f} V")
    print(f"sense_ps = {' '.join(f'{value * 1e12:.3f}' for value in figures['sense_s'])}")
    print(f"line_ps = {figures['line_s'] * 1e12:.3f}")
    print(f"flip_flop_ps = {figures['flip_flop_s'] * 1e12:.3f}")
    print(f"timing_noise_wall_s = {wall:.1f}")
    print(f"timing_noise_cpu_s = {cpu:.1f}")
    print("lane slope_ps_per_mv total_ps sigma_mv width_mv")
    for lane, (slope, (total, sigma, width)) in enumerate(zip(slopes, widths)):
        print(f"{lane} {abs(slope) * 1e9:.3f} {total * 1e12:.3f} {sigma * 1e3:.4f} {width * 1e3:.4f}")
    print(f"transition_width_mv = {max(width for _, _, width in widths) * 1e3:.4f}")
    print(f"per-edge table: {folder / 'timing' / 'noise_terms.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
