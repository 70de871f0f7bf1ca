#!/usr/bin/env python3
"""Plots of the datasheet, each from the files that its runs wrote."""
import argparse
import math
import pathlib
import re
import sys

LANES = 7
NOMINAL_MV = [1620 + 40 * lane for lane in range(LANES)]
REFERENCE_MV = 1740
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# bars of the power plot: label, source, figure, run that prints it, what it simulates
POWER_BARS = [
    ("clock receiver", "delay_line", "power_clock_receiver_uw", "make delay-line-typ", "schematic"),
    ("P and CP drivers", "delay_line", "power_launch_drivers_uw", "make delay-line-typ", "schematic"),
    ("delay line", "delay_line", "power_line_uw", "make delay-line-typ", "schematic"),
    ("flip-flop inputs x7", "lane_dff", "data_seven_uw", "make lane-dff-typ", "schematic"),
    ("flip-flop clocks x7", "lane_dff", "clock_seven_uw", "make lane-dff-typ", "schematic"),
    ("vdd pin", "system", "power_vdd_uw", "make demo (system bench)", "extracted array"),
    ("vmon pin", "system", "power_vmon_uw", "make demo (system bench)", "extracted array"),
    ("vref pin", "system", "power_vref_uw", "make demo (system bench)", "extracted array"),
]
SOURCE_RUNS = {"delay_line": "make delay-line-typ", "lane_dff": "make lane-dff-typ", "system": "make demo"}
COLOURS = {"schematic": "#4c72b0", "extracted array": "#dd8452"}


class PlotError(RuntimeError):
    pass


def read_text(path, run):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path} ({error.strerror}); run `{run}` first") from None
    if not text.strip():
        raise PlotError(f"{path} is empty; run `{run}` again")
    return text


def run_figures(path, run, names):
    """The named "name = value" lines of a run's log, each once and a finite number."""
    found = {}
    for line in read_text(path, run).splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise PlotError(f"{path}: {name} reads {field!r}, not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} reads {field}")
        if name in found and found[name] != value:
            raise PlotError(f"{path}: {name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}; run `{run}` again")
    return found


def run_corner(path, run):
    """The corner of a block run, from the first line of the model header beside its log."""
    header = pathlib.Path(path).parent / "corner.spice"
    first = read_text(header, run).splitlines()[0]
    if not first.startswith("* "):
        raise PlotError(f"{header} does not name its corner on its first line")
    return first[2:].strip()


def power_bars(delay_line, lane_dff, system, corner="tt"):
    """Bars of the power plot as (label, microwatts, run, what it simulates)."""
    paths = {"delay_line": delay_line, "lane_dff": lane_dff, "system": system}
    for source in ("delay_line", "lane_dff"):
        found = run_corner(paths[source], SOURCE_RUNS[source])
        if found != corner:
            raise PlotError(f"{paths[source]} was run at {found}, not {corner}")
    if pathlib.Path(system).parent.name != corner:
        raise PlotError(f"{system} is not a system run at {corner}")

    figures = {}
    for source, path in paths.items():
        names = [figure for _, bar_source, figure, _, _ in POWER_BARS if bar_source == source]
        figures[source] = run_figures(path, SOURCE_RUNS[source], names)
    bars = []
    for label, source, figure, run, kind in POWER_BARS:
        value = figures[source][figure]
        # a pin can return a little charge, but no block gives power back
        if value < -0.05:
            raise PlotError(f"{paths[source]}: {figure} = {value}, a negative power")
        bars.append((label, value, run, kind))
    return bars


def read_table(path, run, columns, blank=()):
    """A whitespace table with '#' comments, a header line naming the columns, then rows of numbers.

    Columns listed in blank may hold '-' (no value), read as None.
    """
    rows, header = [], None
    for number, line in enumerate(read_text(path, run).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if header is None:
            header = fields
            missing = [column for column in columns if column not in header]
            if missing:
                raise PlotError(f"{path}:{number}: header has no {', '.join(missing)}")
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        row = {}
        for name, field in zip(header, fields):
            if name not in columns:
                continue
            if field == "-" and name in blank:
                row[name] = None
                continue
            try:
                row[name] = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} reads {field!r}, not a number") from None
            if not math.isfinite(row[name]):
                raise PlotError(f"{path}:{number}: {name} reads {field}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows; run `{run}` again")
    return rows


def code_table(path):
    """Lane thresholds (mV) against the delay code, from the model's codes record."""
    lanes = [f"lane{lane}_mv" for lane in range(LANES)]
    rows = read_table(path, "make model-codes", ["code"] + lanes, blank=lanes)
    codes = [int(row["code"]) for row in rows]
    if any(code != row["code"] for code, row in zip(codes, rows)) or codes != sorted(set(codes)):
        raise PlotError(f"{path}: codes are not whole, rising and distinct")
    if not 0 <= codes[0] <= codes[-1] <= 127:
        raise PlotError(f"{path}: codes outside 0 to 127")
    thresholds = [[row[name] for row in rows] for name in lanes]
    if all(value is None for lane in thresholds for value in lane):
        raise PlotError(f"{path}: no lane has a threshold at any code")
    return codes, thresholds


def transfer_table(path):
    """Lanes read against the rail (mV), from the model's transfer record."""
    rows = read_table(path, "make model-transfer", ["rail_mv", "lanes"])
    rails = [row["rail_mv"] for row in rows]
    counts = [row["lanes"] for row in rows]
    if any(later <= earlier for earlier, later in zip(rails, rails[1:])):
        raise PlotError(f"{path}: rails do not rise")
    if any(count != int(count) or not 0 <= count <= LANES for count in counts):
        raise PlotError(f"{path}: a lane count is not a whole number from 0 to {LANES}")
    return rails, [int(count) for count in counts]


def nominal_count(rail_mv):
    return sum(1 for threshold in NOMINAL_MV if rail_mv > threshold)


def figure(width=6.4, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8})
    return pyplot, pyplot.subplots(figsize=(width, height), dpi=100)


def save(pyplot, fig, output, target):
    fig.tight_layout()
    # no software or date in the file, so a rerun on the same figures gives the same bytes
    fig.savefig(output, format="png", metadata={"Software": None, "Comment": f"generated by make {target}"})
    pyplot.close(fig)


def plot_power(bars, output):
    pyplot, (fig, axes) = figure(6.4, 4.0)
    positions = list(range(len(bars)))[::-1]
    values = [value for _, value, _, _ in bars]
    axes.barh(positions, values, color=[COLOURS[kind] for _, _, _, kind in bars], height=0.6)
    for position, value in zip(positions, values):
        shown = 0.0 if abs(value) < 0.005 else value
        axes.annotate(f"{shown:.2f}", (max(value, 0), position), xytext=(3, 0), textcoords="offset points",
                      va="center", fontsize=7)
    axes.set_yticks(positions)
    axes.set_yticklabels([f"{label}\n{run}, {kind}" for label, _, run, kind in bars], fontsize=7)
    axes.set_xlabel("power at tt, 1 MS/s (uW)")
    axes.set_xlim(0, max(values) * 1.12)
    handles = [pyplot.Rectangle((0, 0), 1, 1, color=colour) for colour in COLOURS.values()]
    axes.legend(handles, list(COLOURS), fontsize=7, frameon=False, loc="lower right")
    axes.set_title("Power at tt, by block and by pin", fontsize=9)
    save(pyplot, fig, output, "datasheet-power-plot")


def plot_codes(codes, thresholds, output):
    pyplot, (fig, axes) = figure()
    for lane, values in enumerate(thresholds):
        points = [(code, value) for code, value in zip(codes, values) if value is not None]
        if points:
            axes.plot([code for code, _ in points], [value for _, value in points], label=f"lane {lane}",
                      linewidth=1)
    axes.axhline(REFERENCE_MV, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate("reference 1.74 V", (codes[0], REFERENCE_MV), va="bottom", fontsize=7, color="grey")
    axes.set_xlabel("delay code")
    axes.set_ylabel("lane threshold (mV)")
    axes.set_xlim(0, 127)
    axes.legend(fontsize=7, ncol=2, frameon=False, loc="lower left")
    axes.set_title("Lane thresholds against the delay code at tt, model (make model-codes)", fontsize=9)
    save(pyplot, fig, output, "datasheet-codes-plot")


def plot_transfer(rails, counts, output):
    pyplot, (fig, axes) = figure()
    axes.step(rails, counts, where="post", linewidth=1.2, label="model, calibrated code")
    axes.step(rails, [nominal_count(rail) for rail in rails], where="post", linewidth=0.8, linestyle="--",
              color="grey", label="nominal thresholds")
    axes.set_xlabel("die-side rail (mV)")
    axes.set_ylabel("lanes read")
    axes.set_yticks(range(LANES + 1))
    axes.legend(fontsize=7, frameon=False, loc="upper left")
    axes.set_title("Transfer curve at tt in 1 mV steps, model (make model-transfer)", fontsize=9)
    save(pyplot, fig, output, "datasheet-transfer-plot")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    power = commands.add_parser("power", help="power by block and by pin at tt")
    power.add_argument("--delay-line", type=pathlib.Path, required=True, help="log of make delay-line-typ")
    power.add_argument("--lane-dff", type=pathlib.Path, required=True, help="log of make lane-dff-typ")
    power.add_argument("--system", type=pathlib.Path, required=True, help="post.log of the system bench at tt")
    codes = commands.add_parser("codes", help="lane thresholds against the delay code")
    codes.add_argument("table", type=pathlib.Path)
    transfer = commands.add_parser("transfer", help="lanes read against the rail")
    transfer.add_argument("table", type=pathlib.Path)
    for command in (power, codes, transfer):
        command.add_argument("-o", "--output", type=pathlib.Path, required=True)
    args = parser.parse_args()

    try:
        if args.command == "power":
            plot_power(power_bars(args.delay_line, args.lane_dff, args.system), args.output)
        elif args.command == "codes":
            plot_codes(*code_table(args.table), args.output)
        else:
            plot_transfer(*transfer_table(args.table), args.output)
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
