#!/usr/bin/env python3
"""The system bench outside signoff, at locked corners or crossings, with the deck, header and cells built as signoff builds them."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner_header  # noqa: E402
import schematic_netlist  # noqa: E402

DECK = ROOT / "benches" / "system.sp"
POST = ROOT / "benches" / "system_post.py"
COSIM = ROOT / "build" / "rtl" / "skimrail_logic_cosim.so"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURES = ("cal_code", "cal_fail", "cal_cycles", "read_error_lanes", "lane3_at_1725mv", "lane3_at_1755mv",
           "power_uw")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.MULTILINE)
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class RunError(RuntimeError):
    pass


def deck(header, cells):
    """The bench deck with $ROOT filled in and the models and cells included after its title line."""
    title, _, body = DECK.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {cells}\n{body}"


def parse(text):
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError(f"figures missing from the post-processing: {missing}")
    return figures


def cells_netlist(array=None):
    """The schematic cells, or with array given, that extracted sense array in place of the schematic one."""
    if array is None:
        return schematic_netlist.netlist()
    if not array.is_file():
        raise RunError(f"extracted sense array {array} is missing")
    text = array.read_text()
    if ".subckt sense_array " not in text:
        raise RunError(f"{array} holds no sense_array subcircuit")
    array_cells = ("header_pair", "sense_inverter", "sense_array")
    others = [line for cell in schematic_netlist.CELLS if cell not in array_cells
              for line in schematic_netlist.cell_lines(cell)]
    return text + "\n".join(others) + "\n"


def run(name, folder, array=None):
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_header.lookup(name)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "header.spice").write_text(corner_header.header(corner) + f".include {KIT_CELLS}\n")
    (folder / "cells.spice").write_text(cells_netlist(array))
    (folder / "run.sp").write_text(deck(folder / "header.spice", folder / "cells.spice"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT)
    if simulation.returncode != 0:
        raise RunError(f"{name}: ngspice exit {simulation.returncode}, see {folder / 'ngspice.log'}")
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corner["vdd"]))
    post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise RunError(f"{name}: post-processing failed, see {folder / 'post.log'}")
    return parse(post.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", help="locked corners or crossings of scripts/corner_header.py")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "system_runs")
    parser.add_argument("--array", type=pathlib.Path, help="extracted sense array netlist (signoff extract)")
    args = parser.parse_args()
    args.work = args.work.resolve()
    for name in args.corners:
        try:
            corner_header.lookup(name)
        except KeyError as error:
            parser.error(error.args[0])
    if not COSIM.is_file():
        sys.exit(f"system_run: {COSIM} is missing, run make build first")

    status = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(run, name, args.work / name, args.array) for name in args.corners}
        for name, future in futures.items():
            try:
                figures = future.result()
            except RunError as error:
                print(f"system_run: {error}", file=sys.stderr)
                status = 1
                continue
            for figure in FIGURES:
                value = figures[figure]
                shown = f"{value:.2f}" if figure == "power_uw" else f"{int(value)}"
                print(f"{name} {figure} = {shown}")
    return status


if __name__ == "__main__":
    sys.exit(main())
