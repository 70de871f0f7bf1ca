#!/usr/bin/env python3
"""Write an ngspice model header for a locked corner or a crossing, for block runs outside signoff."""
import argparse
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "skimrail.limits.toml"
RESCAP = {"typ": "typical", "high": "high", "low": "low"}

# crossings that the locked corners leave out: process, temperature, clean supply, resistors and capacitors
CROSSINGS = {
    "slow_cold_high": ("ss", 0, 1.89, "high"),
    "slow_hot_high": ("ss", 100, 1.89, "high"),
    "fast_hot_low": ("ff", 100, 1.71, "low"),
    "fast_cold_low": ("ff", 0, 1.71, "low"),
    "slow_low_rc": ("ss", 0, 1.71, "low"),
    "fast_high_rc": ("ff", 100, 1.89, "high"),
    "fast_cold_high": ("ff", 0, 1.89, "low"),
}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def crossings():
    reference = corners()["tt"]["params"]
    return {name: {"name": name, "process": process, "temp": temp, "vdd": vdd, "res": passives, "cap": passives,
                   "params": dict(reference)}
            for name, (process, temp, vdd, passives) in CROSSINGS.items()}


def lookup(name):
    table = corners() | crossings()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return dict(table[name])


def header(corner, seed=None):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res = RESCAP[corner.get("res", "typ")]
    cap = RESCAP[corner.get("cap", "typ")]
    cap_params = {"typical": "nom"}.get(cap, cap)
    mismatch = 1 if seed is not None else 0
    lines = [
        f"* {corner['name']}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap_params}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{name}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--vdd", type=float, help="clean supply other than the corner's, for crossing runs")
    parser.add_argument("-o", "--output", type=pathlib.Path)
    args = parser.parse_args()
    try:
        corner = lookup(args.corner)
    except KeyError as error:
        sys.exit(error.args[0])
    if args.vdd is not None:
        corner.update(name=f"{args.corner} at {args.vdd} V", vdd=args.vdd)
    text = header(corner, args.seed)
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
