"""Figures of the sequencer logic's flow, from the router's log and the timing and design reports of each corner."""
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
DESIGN = re.compile(r"^(cells|core_area_um2) (\S+)\s*$", re.MULTILINE)


class ReportError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} reads {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} reads {text!r}, so nothing was timed")
    return value


def slacks(text, corner):
    """Worst setup (max) and hold (min) slack of one corner's report, in ns."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"{corner}: two worst {kind} slack lines")
        found[kind] = number(value, f"{corner} worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{corner}: no worst {kind} slack line")
    return found["max"], found["min"]


def router_violations(text):
    """Violations left after the detailed router's last pass."""
    if ROUTED not in text:
        raise ReportError("the detailed router did not complete")
    counts = []
    for line in text.splitlines():
        if "DRT-0199" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise ReportError(f"unread router line {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the router log has no violation count")
    return counts[-1]


def design(text):
    found = dict(DESIGN.findall(text))
    if set(found) != {"cells", "core_area_um2"}:
        raise ReportError(f"design report holds {sorted(found)}")
    cells = number(found["cells"], "cell count")
    area = number(found["core_area_um2"], "core area")
    if cells <= 0 or area <= 0 or cells != int(cells):
        raise ReportError(f"design report reads {cells} cells and {area} um2")
    return int(cells), area


def figures(timing, route_log, design_report):
    """timing maps each corner to its report text; worst slacks are over both corners."""
    missing = [corner for corner in CORNERS if corner not in timing]
    if missing:
        raise ReportError(f"no timing report for {missing}")
    result = {"router_violations": router_violations(route_log)}
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = slacks(timing[corner], corner)
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    result["setup_slack_ns"] = min(setup.values())
    result["hold_slack_ns"] = min(hold.values())
    result["cell_count"], result["core_area_um2"] = design(design_report)
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: flow_report.py REPORT_FOLDER LOG_FOLDER", file=sys.stderr)
        return 2
    reports, logs = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    try:
        timing = {corner: read(reports / f"timing_{corner}.rpt") for corner in CORNERS}
        designs = {read(reports / f"design_{corner}.rpt") for corner in CORNERS}
        if len(designs) != 1:
            raise ReportError("the corners' design reports differ")
        result = figures(timing, read(logs / "5_2_route.log"), designs.pop())
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
