#!/usr/bin/env python3
"""Decision offset of the lane flip-flop over fixed mismatch seeds at typical."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "lane_dff.sp"
CELLS = ["lane_dff", "sense_inverter", "header_pair"]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.MULTILINE)


def run(folder, seed):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "scripts" / "corner_header.py"), "tt", "-o", str(folder / "corner.spice")]
    if seed is not None:
        command += ["--seed", str(seed)]
    subprocess.run(command, check=True)
    includes = [ROOT / "cells" / f"{cell}.spice" for cell in CELLS] + [KIT_CELLS]
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in includes))
    result = subprocess.run(
        ["ngspice", "-b", "-D", "decision_only", str(DECK)],
        cwd=folder, capture_output=True, text=True, timeout=900,
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    needed = {"decision_ns", "d_at_decision_v", "d_slope_v_per_ns", "lane_ps_per_mv"}
    if result.returncode != 0 or not needed <= figures.keys():
        raise RuntimeError(f"seed {seed}: ngspice failed or printed no decision, see {folder / 'run.log'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "lane_dff" / "offset")
    args = parser.parse_args()
    if args.seeds < 2:
        parser.error("a sigma needs at least two seeds")

    seeds = [None] + list(range(1, args.seeds + 1))
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        folders = {seed: args.work / ("nominal" if seed is None else f"seed{seed}") for seed in seeds}
        futures = {seed: pool.submit(run, folders[seed], seed) for seed in seeds}
        try:
            results = {seed: future.result() for seed, future in futures.items()}
        except RuntimeError as error:
            sys.exit(f"lane_dff_offset: {error}")

    # the offset is the decision level on d against the nominal one, turned into time by the
    # slope of d, so that mismatch of the sense device driving d stays out of it
    nominal = results[None]
    offsets = []
    decisions = []
    print(f"{'seed':>4}  {'decision_ns':>11}  {'d_level_v':>9}  {'offset_ps':>9}")
    for seed in seeds[1:]:
        figures = results[seed]
        offset = (figures["d_at_decision_v"] - nominal["d_at_decision_v"]) / figures["d_slope_v_per_ns"] * 1e3
        offsets.append(offset)
        decisions.append(figures["decision_ns"])
        print(f"{seed:>4}  {figures['decision_ns']:>11.5f}  {figures['d_at_decision_v']:>9.5f}  {offset:>9.2f}")

    sigma_ps = statistics.stdev(offsets)
    print(f"nominal_decision_ns = {nominal['decision_ns']:.5f}")
    print(f"lane_ps_per_mv = {nominal['lane_ps_per_mv']:.3f}")
    print(f"decision_sigma_ps = {statistics.stdev(decisions) * 1e3:.2f}")
    print(f"offset_sigma_ps = {sigma_ps:.2f}")
    print(f"offset_sigma_mv = {sigma_ps / nominal['lane_ps_per_mv']:.3f}")


if __name__ == "__main__":
    main()
