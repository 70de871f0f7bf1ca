#!/usr/bin/env python3
"""CPU time by bench from the run folders that signoff leaves, for the README's table of sign-off cost.

A run's CPU time is its own cpu_s figure where the bench prints one (command benches), or the analysis
time that ngspice's "rusage time" prints into a deck's run log, which leaves out the few seconds of reading
the models. A run with neither is counted by its wall time, from the command file that signoff writes when
it queues the run to the last file written in its folder, which overstates a run that waited for a core.
"""
import argparse
import collections
import pathlib
import re
import sys

CPU_LINE = re.compile(r"^(?:cpu_s|Total analysis time \(seconds\)) = (.*)$", re.MULTILINE)


class CostError(RuntimeError):
    pass


def run_cost(folder):
    """(seconds, how) for one run folder: how is "cpu" or "wall"."""
    commands = sorted(folder.glob("*.log.cmd"))
    if not commands:
        raise CostError(f"{folder} holds no command file")
    for log in (folder / "command.log", folder / "run.log"):
        if log.is_file():
            found = CPU_LINE.findall(log.read_text(errors="replace"))
            if found:
                try:
                    return float(found[-1]), "cpu"
                except ValueError:
                    raise CostError(f"{log}: CPU time {found[-1]!r}") from None
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return end - start, "wall"


def collect(root):
    """Costs by (group, bench): group is the path above spec/, empty for the configuration's own rows."""
    if not root.is_dir():
        raise CostError(f"{root} is not a folder")
    table = collections.defaultdict(lambda: {"runs": 0, "cpu": 0.0, "wall": 0.0})
    for spec in sorted(root.rglob("spec")):
        if not spec.is_dir():
            continue
        above = spec.parent.relative_to(root)
        group = "" if above == pathlib.Path(".") else str(above)
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                if not any(run.glob("*.log.cmd")):
                    continue
                seconds, how = run_cost(run)
                entry = table[(group, bench.name)]
                entry["runs"] += 1
                entry[how] += seconds
    if not table:
        raise CostError(f"no bench runs under {root}")
    return table


def render(table):
    lines = ["| Part | Bench | Runs | CPU-minutes | of which wall time |", "|---|---|---|---|---|"]
    total = 0.0
    for (group, bench), entry in sorted(table.items()):
        minutes = (entry["cpu"] + entry["wall"]) / 60
        total += minutes
        lines.append(f"| {group or 'rows'} | {bench} | {entry['runs']} | {minutes:.1f} | {entry['wall'] / 60:.1f} |")
    lines.append(f"| all | | {sum(entry['runs'] for entry in table.values())} | {total:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, nargs="?", default=pathlib.Path("build/signoff/skimrail"))
    args = parser.parse_args(argv)
    try:
        print(render(collect(args.folder)))
    except (CostError, OSError) as error:
        print(f"signoff_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
