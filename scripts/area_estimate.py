#!/usr/bin/env python3
"""Area of the schematic blocks, estimated from the device and capacitor areas of their netlists."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "cells/skimrail.spice"
BLOCKS = ["delay_line", "lane_dff", "clock_buffers", "vref_decap"]
DRAWN = {"sense_array": 11989.0}

# drawn footprint over device area, by kind of device
FACTORS = {
    # wells, taps, contacts and local wiring around devices of a few um^2
    "transistor": 4.0,
    # a gate of 150 um^2 needs only its contact ring and a tap
    "mos_capacitor": 1.25,
    # the drawn array's site (5.3 by 2.4 um) over a 1.5 um unit's plate
    "mim": 5.3 * 2.4 / (1.5 * 1.5),
    # a decoupling cell's plate drawn over its own gate, up to the gate's footprint
    "mim_over_gate": 0.0,
}
MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
MIM_MODELS = ("sky130_fd_pr__cap_mim_",)


class AreaError(RuntimeError):
    pass


def logical_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined, each with its line number."""
    try:
        text = path.read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_subcircuits(path, seen=None):
    """Every subcircuit in a file and the files it includes, as name -> (file, [(line, tokens)])."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return {}
    seen.add(path)
    subcircuits, current = {}, None
    for number, line in logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".include":
            if len(tokens) != 2:
                raise AreaError(f"{path}:{number}: unreadable include")
            subcircuits.update(read_subcircuits(path.parent / tokens[1].strip("'\""), seen))
        elif keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise AreaError(f"{path}:{number}: unexpected .subckt")
            current = tokens[1]
            subcircuits[current] = (path, [])
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            subcircuits[current][1].append((number, tokens))
    if current is not None:
        raise AreaError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def parameters(path, number, tokens, names):
    values = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            values[key.lower()] = value
    found = {}
    for name in names:
        if name not in values:
            raise AreaError(f"{path}:{number}: {tokens[0]} has no {name}")
        try:
            found[name] = float(values[name])
        except ValueError:
            raise AreaError(f"{path}:{number}: {tokens[0]} has {name}={values[name]}") from None
        if found[name] < 0:
            raise AreaError(f"{path}:{number}: {tokens[0]} has a negative {name}")
    return found


def multiplier(path, number, tokens):
    """A kit device's m (1 when absent), a whole number of parallel copies."""
    values = [token.partition("=")[2] for token in tokens if token.lower().startswith("m=")]
    if not values:
        return 1
    try:
        copies = int(values[-1])
    except ValueError:
        raise AreaError(f"{path}:{number}: {tokens[0]} has m={values[-1]}") from None
    if copies < 1:
        raise AreaError(f"{path}:{number}: {tokens[0]} has m={copies}")
    return copies


def device_areas(name, subcircuits, stack=()):
    """Device area of one subcircuit by kind (um^2), its own subcircuits expanded."""
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    if name in stack:
        raise AreaError(f"subcircuit {name} contains itself")
    path, lines = subcircuits[name]
    areas = dict.fromkeys(FACTORS, 0.0)
    own = {"gates": set(), "plates": set(), "gate_area": 0.0, "plate_area": 0.0, "other": False}
    for number, tokens in lines:
        element = tokens[0].lower()
        if element.startswith("c"):
            # estimated wire loads, not devices
            continue
        if not element.startswith("x"):
            raise AreaError(f"{path}:{number}: {tokens[0]} is no device that the estimate knows")
        positional = [token for token in tokens if "=" not in token]
        model = positional[-1]
        nodes = positional[1:-1]
        copies = multiplier(path, number, tokens)
        if model.startswith(MOS_MODELS):
            if len(nodes) != 4:
                raise AreaError(f"{path}:{number}: {tokens[0]} has {len(nodes)} nodes, 4 expected")
            size = parameters(path, number, tokens, ["w", "l", "ad", "as"])
            kind = "mos_capacitor" if nodes[0] == nodes[2] == nodes[3] else "transistor"
            area = copies * (size["w"] * size["l"] + size["ad"] + size["as"])
            areas[kind] += area
            if kind == "mos_capacitor":
                own["gates"].add(frozenset(nodes[:2]))
                own["gate_area"] += area
            else:
                own["other"] = True
        elif model.startswith(MIM_MODELS):
            size = parameters(path, number, tokens, ["w", "l"])
            areas["mim"] += copies * size["w"] * size["l"]
            own["plates"].add(frozenset(nodes))
            own["plate_area"] += copies * size["w"] * size["l"]
        elif model in subcircuits:
            if copies != 1:
                raise AreaError(f"{path}:{number}: {tokens[0]} puts m on a subcircuit of the project")
            own["other"] = True
            for kind, area in device_areas(model, subcircuits, stack + (name,)).items():
                areas[kind] += area
        else:
            raise AreaError(f"{path}:{number}: {tokens[0]} is a {model}, which the estimate does not know")
    # a cell of nothing but gates and plates between the same two nets is a decoupling cell, whose plates
    # are drawn above its gates
    if not own["other"] and own["gates"] and own["gates"] == own["plates"] and len(own["gates"]) == 1:
        stacked = min(own["plate_area"], own["gate_area"] * FACTORS["mos_capacitor"])
        areas["mim"] -= stacked
        areas["mim_over_gate"] += stacked
    return areas


def instance_counts(core, subcircuits):
    """How many times each subcircuit is placed in the core."""
    counts = {}
    for _, tokens in subcircuits[core][1]:
        if tokens[0].lower().startswith("x"):
            model = [token for token in tokens if "=" not in token][-1]
            counts[model] = counts.get(model, 0) + 1
    return counts


def estimate(core_path, blocks, core="skimrail"):
    subcircuits = read_subcircuits(core_path)
    for block in blocks:
        subcircuits.update(read_subcircuits(core_path.parent / f"{block}.spice"))
    if core not in subcircuits:
        raise AreaError(f"{core_path} has no subcircuit {core}")
    counts = instance_counts(core, subcircuits)
    rows = []
    for block in blocks:
        if block not in counts:
            raise AreaError(f"{block} is not placed in {core}")
        areas = device_areas(block, subcircuits)
        device = sum(areas.values()) * counts[block]
        drawn = sum(area * FACTORS[kind] for kind, area in areas.items()) * counts[block]
        rows.append({"block": block, "count": counts[block], "device_um2": device, "estimate_um2": drawn,
                     **{f"{kind}_um2": area * counts[block] for kind, area in areas.items()}})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", type=pathlib.Path, default=CORE)
    parser.add_argument("--blocks", nargs="+", default=BLOCKS)
    parser.add_argument("--check", nargs="*", default=sorted(DRAWN),
                        help="drawn blocks whose estimate is printed beside their drawn area")
    args = parser.parse_args()
    try:
        rows = estimate(args.core, args.blocks)
        checks = estimate(args.core, args.check) if args.check else []
    except AreaError as error:
        sys.exit(f"area_estimate: {error}")

    factors = ", ".join(f"{kind} {factor:.2f}" for kind, factor in FACTORS.items())
    print(f"factors: {factors}")
    print("block count transistor_um2 mos_capacitor_um2 mim_um2 mim_over_gate_um2 device_um2 estimate_um2")
    for row in rows:
        print(f"{row['block']} {row['count']} {row['transistor_um2']:.1f} {row['mos_capacitor_um2']:.1f} "
              f"{row['mim_um2']:.1f} {row['mim_over_gate_um2']:.1f} {row['device_um2']:.1f} "
              f"{row['estimate_um2']:.0f}")
    print(f"schematic_blocks_estimate_um2 = {sum(row['estimate_um2'] for row in rows):.0f}")
    for row in checks:
        drawn = DRAWN[row["block"]]
        print(f"{row['block']}: estimate {row['estimate_um2']:.0f} um2, drawn {drawn:.0f} um2, "
              f"drawn over estimate {drawn / row['estimate_um2']:.2f}")


if __name__ == "__main__":
    main()
