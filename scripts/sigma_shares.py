#!/usr/bin/env python3
"""Lane threshold sigma split by block: the mismatch bench over fixed seeds, with mismatch on in one block at a time.

The kit scales every mismatch draw by 1/sqrt(l*w*mult) and passes mult to no device, so a block is muted by a
huge mult on its kit instances. The number and order of draws stay those of the full netlist, and every seed
gives each block exactly the draws that it has in the signoff mismatch run.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner_header  # noqa: E402
import schematic_netlist  # noqa: E402

LANES = 7
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = KIT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MUTE = " mult=1e12"

# the kit instances that each block owns, as (subcircuit, pattern on the instance name)
BLOCKS = {
    "sense": [("header_pair", "x"), ("sense_inverter", "x")],
    "units": [("sense_array", "xunit|xtrim")],
    "flip_flops": [("lane_dff", "x")],
    "delay_line": [("delay_line", "x"), ("clock_buffers", "x")],
}
# parts of a block, run only when asked for, and left out of the quadrature sum
PARTS = {
    "bit6_leg": [("delay_line", "xbit6_leg0 ")],
    "line_receivers": [("delay_line", r"x\w+_receive_")],
    "line_legs": [("delay_line", r"x\w+_leg\d ")],
    "clock_buffers": [("clock_buffers", "x")],
    "flop_input": [("lane_dff", "xinput_")],
    "flop_master": [("lane_dff", "xmaster_|xhold_|xpass_m|xclose_m")],
    "flop_clock": [("lane_dff", "xclock_")],
}
GROUPS = ["all"] + list(BLOCKS)
FIGURE = re.compile(r"^(lane[0-6]_mv|min_spacing_mv) = (\S+)$", re.MULTILINE)
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ShareError(ValueError):
    pass


def netlist(group):
    """The cells as one netlist, every kit instance outside the group's block muted."""
    kept = (BLOCKS | PARTS).get(group)

    def mute(cell, line):
        if kept is None or not (line.startswith("x") and "sky130_fd_pr__" in line):
            return line
        owned = any(cell == owner and re.match(pattern, line) for owner, pattern in kept)
        return line if owned else line + MUTE
    return schematic_netlist.netlist(mute)


def muted_kit_cells():
    """The kit's standard cells with every device muted, for the bench's own buffers and loads."""
    out = []
    for line in KIT_CELLS.read_text().splitlines():
        if line.startswith("X") and "sky130_fd_pr__" in line:
            line += MUTE
        out.append(line)
    return "\n".join(out) + "\n"


def run(folder, group, seed, kit_cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    corner = corner_header.corners()["tt"]
    # the header is read before the bench's own include of the standard cells, so its copy is the one used
    header = corner_header.header(corner, seed) + f".include {kit_cells}\n"
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist(group))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_SEED=str(seed), SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_VREF="1.74",
                       SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lanes.py"), "mismatch"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    (folder / "figures.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ShareError(f"{group} seed {seed} failed, see {folder / 'figures.txt'}")
    return parse(result.stdout)


def parse(text):
    """Lane thresholds in mV from the bench's printout; every lane must be there."""
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    lanes = [figures.get(f"lane{lane}_mv") for lane in range(LANES)]
    if any(value is None or not math.isfinite(value) for value in lanes):
        raise ShareError(f"lane thresholds missing from the printout: {lanes}")
    return lanes


def lane_sigmas(samples):
    """Sample sigma of each lane over the seeds, from rows of seven thresholds."""
    if len(samples) < 2:
        raise ShareError("a sigma needs two samples")
    if any(len(row) != LANES for row in samples):
        raise ShareError("every sample needs seven lanes")
    return [statistics.stdev(column) for column in zip(*samples)]


def pooled(sigmas):
    """Sigma pooled over the lanes: the root mean square of the lane sigmas."""
    if not sigmas:
        raise ShareError("no lanes to pool")
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas) / len(sigmas))


def worst(sigmas):
    """(lane, sigma) of the largest lane sigma."""
    if not sigmas:
        raise ShareError("no lanes")
    lane = max(range(len(sigmas)), key=lambda index: sigmas[index])
    return lane, sigmas[lane]


def correlation(samples):
    """Correlation matrix of the lane thresholds over the seeds."""
    sigmas = lane_sigmas(samples)
    if any(sigma == 0 for sigma in sigmas):
        raise ShareError("a lane that never moves has no correlation")
    columns = list(zip(*samples))
    means = [statistics.fmean(column) for column in columns]
    count = len(samples)
    matrix = []
    for first in range(LANES):
        row = []
        for second in range(LANES):
            covariance = sum((columns[first][k] - means[first]) * (columns[second][k] - means[second])
                             for k in range(count)) / (count - 1)
            row.append(covariance / (sigmas[first] * sigmas[second]))
        matrix.append(row)
    return matrix


def mean_off_diagonal(matrix):
    size = len(matrix)
    if size < 2:
        raise ShareError("correlation needs two lanes")
    values = [matrix[i][j] for i in range(size) for j in range(size) if i != j]
    return statistics.fmean(values)


def common_sigma(samples):
    """Sigma of the mean threshold over the lanes, which holds what moves every lane together."""
    return statistics.stdev([statistics.fmean(row) for row in samples])


def report(results):
    lines = [f"{'group':<11}" + "".join(f"{'lane' + str(lane):>8}" for lane in range(LANES)) +
             f"{'pooled':>8}{'worst':>8}{'common':>8}"]
    for group, samples in results.items():
        sigmas = lane_sigmas(samples)
        lane, largest = worst(sigmas)
        lines.append(f"{group:<11}" + "".join(f"{sigma:8.2f}" for sigma in sigmas) +
                     f"{pooled(sigmas):8.2f}{largest:6.2f}/{lane}{common_sigma(samples):8.2f}")
    blocks = [group for group in BLOCKS if group in results]
    if blocks:
        summed = [math.sqrt(sum(lane_sigmas(results[group])[lane] ** 2 for group in blocks)) for lane in range(LANES)]
        lines.append(f"{'quadrature':<11}" + "".join(f"{sigma:8.2f}" for sigma in summed) + f"{pooled(summed):8.2f}")
    if "all" in results:
        matrix = correlation(results["all"])
        lines.append("")
        lines.append("lane correlation, all on")
        for lane, row in enumerate(matrix):
            lines.append(f"lane{lane}" + "".join(f"{value:7.2f}" for value in row))
        lines.append(f"mean correlation between lanes = {mean_off_diagonal(matrix):.3f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "sigma_shares")
    args = parser.parse_args()
    groups = args.groups.split(",")
    unknown = [group for group in groups if group not in GROUPS and group not in PARTS]
    if unknown:
        parser.error(f"unknown groups {unknown}; known: {', '.join(GROUPS + list(PARTS))}")
    if args.seeds < 2:
        parser.error("a sigma needs at least two seeds")

    args.work.mkdir(parents=True, exist_ok=True)
    muted = args.work / "kit_cells_muted.spice"
    muted.write_text(muted_kit_cells())
    seeds = range(1, args.seeds + 1)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {}
        for group in groups:
            kit_cells = KIT_CELLS if group == "all" else muted
            for seed in seeds:
                futures[group, seed] = pool.submit(run, args.work / group / f"seed{seed}", group, seed, kit_cells)
        try:
            results = {group: [futures[group, seed].result() for seed in seeds] for group in groups}
        except ShareError as error:
            sys.exit(f"sigma_shares: {error}")

    with open(args.work / "thresholds.csv", "w") as table:
        table.write("group,seed," + ",".join(f"lane{lane}_mv" for lane in range(LANES)) + "\n")
        for group, samples in results.items():
            for seed, row in zip(seeds, samples):
                table.write(f"{group},{seed}," + ",".join(f"{value:.4f}" for value in row) + "\n")
    text = report(results)
    (args.work / "shares.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
