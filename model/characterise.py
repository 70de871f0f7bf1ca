"""Block characterisations of the lane race, simulated through the corner's model header and cell netlist."""
import pathlib
import sys

from model.thresholds import BITS, LANES, MIDDLE, DelayTable, FlipFlop, LaneParameters, ModelError, SenseCurve

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from lanes import CALIBRATION_RAIL, LAUNCH_NS  # noqa: E402
from ngshared import NgSpice, SimulationError  # noqa: E402

# the lane bench's integration settings, so that both count time alike
STEP = "20p"
MAX_STEP = "250p"
OPTIONS = ".options method=gear trtol=1"

LINE_WINDOW_NS = 16.0
SENSE_WINDOW_NS = 30.0
# the CP driver's input edge waits here while the lanes are timed, so cp stays low
PARKED_LINE_NS = 80.0

SENSE_RAILS = (1.50, 1.58, 1.66, 1.74, 1.82, 1.90, 1.98)

# lane supplies of the flip-flop deck, for ramps as slow and as fast as the lanes' at codes 0 to 127
RAMP_SUPPLIES = (1.62, 1.74, 1.86)
RAMP_UNITS = 27
BOUNDARY_HALF_NS = 0.4
BOUNDARY_STEPS = 8
BOUNDARY_SHIFTS = 4
SETTLE_NS = 2.0


class CharacterisationError(RuntimeError):
    pass


def environment(drop=()):
    """The lane benches' board, package and boundary cells, without the core instance.

    The sequencer's clock pins and the q receivers are always left out, because neither loads the launch
    path or a lane and together they double the time of a run.
    """
    drop = ("xdut", "xclock_load", "xreceiver_q") + tuple(drop)
    kept = []
    skipping = False
    for line in (ROOT / "benches" / "environment.sp").read_text().splitlines():
        if line.lower().startswith(drop):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    return "\n".join(kept)


def line_instances():
    """The core's delay line and whatever feeds its legs, as cells/skimrail.spice places them, on ground 0."""
    kept = []
    for line in (ROOT / "cells" / "skimrail.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() in ("xline", "xregulator"):
            kept.append(" ".join("0" if token == "vss" else token for token in tokens))
    if not kept or not kept[0].lower().startswith("xline"):
        raise CharacterisationError("cells/skimrail.spice places no delay line xline")
    return "\n".join(kept)


def stimulus(codes=True):
    lines = ["vrail rail_source 0 dc 1.74",
             "vclock clock_source 0 pulse(0 {vdd} 2n 1n 1n 49n 100n)",
             f"vlaunch launch_src 0 pulse(0 {{vdd}} {LAUNCH_NS}n 100p 100p 100n 1u)",
             "vcal cal_src 0 dc 0"]
    if codes:
        lines += [f"vcode{bit} code{bit}_src 0 dc 0" for bit in range(BITS)]
    return "\n".join(lines)


def lane_nodes():
    return " ".join(f"ds{lane}" for lane in range(LANES))


def launch_path_deck(header, netlist):
    flops = "\n".join(f"xlane{lane} 0 cp q{lane} vdd 0 lane_dff" for lane in range(LANES))
    return f"""* skimrail launch path: delay line, clock buffers and their loads
.include {header}
.include {netlist}
{environment()}
{stimulus()}

* launch path
xbuffers clk_pad clk launch p line cp cal mon_n ref_n vmon vref vdd 0 clock_buffers
{line_instances()}

* the sense array's gates on p, and seven flip-flop clocks on cp with their inputs held low
xarray vmon vref 0 p {lane_nodes()} mon_n ref_n sense_array
xdecap vref 0 vref_decap
{flops}

.save v(launch) v(cp)
{OPTIONS}
.end
"""


def sense_deck(header, netlist):
    flops = "\n".join(f"xlane{lane} ds{lane} cp q{lane} vdd 0 lane_dff" for lane in range(LANES))
    saved = " ".join(f"v(ds{lane})" for lane in range(LANES))
    return f"""* skimrail sense lanes into their flip-flop inputs
.include {header}
.include {netlist}
{environment(drop=("xbuffer_code",))}
{stimulus(codes=False)}

* P driver and header gate drivers; the CP driver's input is held high by a kit inverter, so cp stays low
xbuffers clk_pad clk launch p line cp cal mon_n ref_n vmon vref vdd 0 clock_buffers
vline line_src 0 dc 0
xline_driver line_src 0 0 vdd vdd line sky130_fd_sc_hd__inv_1

xarray vmon vref 0 p {lane_nodes()} mon_n ref_n sense_array
xdecap vref 0 vref_decap
{flops}

.save v(launch) v(vmon) {saved}
{OPTIONS}
.end
"""


def flip_flop_deck(header, netlist):
    units = "\n".join(f"xunit{unit} d 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5" for unit in range(RAMP_UNITS))
    others = "\n".join(f"xother{lane} 0 cp q_other{lane} vdd 0 lane_dff" for lane in range(1, LANES))
    return f"""* skimrail lane flip-flop decision against a sense lane ramp
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'sense_inverter.spice'}
.include {ROOT / 'cells' / 'header_pair.spice'}

* clean supply and the boundary cells' own
vsupply vdd_pad 0 dc {{vdd}}
rsupply vdd_pad vdd 0.5
vboundary vio 0 dc {{vdd}}

* launch through a kit buffer, and the CP driver's input edge from a kit inverter in place of the line
vlaunch launch_src 0 pulse(0 {{vdd}} {LAUNCH_NS}n 100p 100p 100n 1u)
xbuffer_launch launch_src 0 0 vio vio launch sky130_fd_sc_hd__buf_2
vline line_src 0 pulse(0 {{vdd}} {PARKED_LINE_NS}n 100p 100p 100n 1u)
xline_driver line_src 0 0 vdd vdd line sky130_fd_sc_hd__inv_1
xbuffers 0 clk launch p line cp 0 mon_n ref_n 0 0 vdd 0 clock_buffers

* ramp: a sense inverter from its header pair into lane 3's units, its slope set by the lane supply
vlane lane_source 0 dc 1.74
xheader lane_source lane_source vs 0 lane_source header_pair
xsense vs p d 0 sense_inverter
{units}
xtrim d 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* flip-flop under test, and the six other lanes' clocks on cp
xflop d cp q vdd 0 lane_dff
{others}

.save v(launch) v(cp) v(d) v(q)
{OPTIONS}
.end
"""


def first_crossing(times, values, level, rising=True, after=0.0):
    found = [time for time in measure.crossings(times, values, level, rising) if time >= after]
    return found[0] if found else None


class Run:
    """One deck loaded in ngspice and rerun with alter, as the lane benches do."""

    def __init__(self, folder, name, text, vdd):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.half = vdd / 2
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        self.spice = NgSpice(folder / f"{name}.log")
        self.spice.load(deck)
        self.runs = 0

    def alter(self, source, level):
        self.spice.command(f"alter {source} dc={level:.6f}")

    def edge(self, source, at_ns):
        self.spice.command(f"alter @{source}[pulse] = [ 0 {self.vdd} {at_ns:.5f}n 100p 100p 100n 1u ]")

    def transient(self, stop_ns, halt=None):
        """A run to stop_ns, or with halt given, only until that node rises through half the supply."""
        self.spice.command("delete all")
        if halt:
            self.spice.command(f"stop when v({halt}) > {self.half:.4f}")
        self.spice.command(f"tran {STEP} {stop_ns:.4f}n 0 {MAX_STEP}")
        self.spice.command("delete all")
        self.runs += 1
        self.times = self.spice.vector("time")
        self.launched = first_crossing(self.times, self.spice.vector("v(launch)"), self.half)
        if self.launched is None:
            raise CharacterisationError("launch never rose")

    def crossing(self, node, level):
        """First rising crossing of a node after the launch."""
        return first_crossing(self.times, self.spice.vector(f"v({node})"), level, True, self.launched)


def table_codes():
    """Code 0, each bit alone, and each pair of adjacent bits."""
    return [0] + [1 << bit for bit in range(BITS)] + [3 << bit for bit in range(BITS - 1)]


def delay_table(delays):
    """The DelayTable from delays at the codes of table_codes, in that order."""
    if len(delays) != len(table_codes()):
        raise CharacterisationError(f"{len(delays)} delays, {len(table_codes())} expected")
    base = delays[0]
    steps = [delay - base for delay in delays[1:BITS + 1]]
    pairs = [delays[BITS + 1 + bit] - base - steps[bit] - steps[bit + 1] for bit in range(BITS - 1)]
    return DelayTable(base, steps, pairs)


def launch_path(header, netlist, folder, vdd):
    """Launch to cp at the flip-flops at the codes of table_codes: a DelayTable."""
    run = Run(folder, "launch_path", launch_path_deck(header, netlist), vdd)
    delays = []
    for code in table_codes():
        for bit in range(BITS):
            run.alter(f"vcode{bit}", vdd if (code >> bit) & 1 else 0.0)
        run.transient(LAUNCH_NS + LINE_WINDOW_NS, halt="cp")
        clocked = run.crossing("cp", run.half)
        if clocked is None:
            raise CharacterisationError(f"cp did not rise within {LINE_WINDOW_NS} ns at code {code}")
        delays.append(clocked - run.launched)
    return delay_table(delays), run.runs


def boundary(reads_one, guess, half_width=BOUNDARY_HALF_NS, steps=BOUNDARY_STEPS, shifts=BOUNDARY_SHIFTS):
    """The edge time at which reads_one turns true, from a bracket about a guess, shifted until it holds.

    Returns the last times that read false and true."""
    early, late = guess - half_width, guess + half_width
    for _ in range(shifts):
        if reads_one(early):
            early, late = early - 2 * half_width, early
        elif not reads_one(late):
            early, late = late, late + 2 * half_width
        else:
            break
    else:
        raise CharacterisationError(f"no flip within {shifts} brackets of {guess:.3f} ns")
    for _ in range(steps):
        middle = 0.5 * (early + late)
        if reads_one(middle):
            late = middle
        else:
            early = middle
    return early, late


def flip_flop(header, netlist, folder, vdd, supplies=RAMP_SUPPLIES):
    """Decision level and setup of the lane flip-flop from ramps of several slopes."""
    run = Run(folder, "flip_flop", flip_flop_deck(header, netlist), vdd)
    ramps = []
    for supply in supplies:
        run.alter("vlane", supply)
        run.edge("vline", PARKED_LINE_NS)
        run.transient(LAUNCH_NS + SENSE_WINDOW_NS)
        rough = run.crossing("d", run.half)
        if rough is None:
            raise CharacterisationError(f"the ramp at {supply} V never reached half the supply")
        # the CP driver adds about 0.2 ns to the line edge
        guess = rough * 1e9 - 0.2

        clocks = {}

        def reads_one(line_ns):
            run.edge("vline", line_ns)
            run.transient(line_ns + SETTLE_NS)
            clocked = run.crossing("cp", run.half)
            if clocked is None:
                raise CharacterisationError(f"cp did not rise with the line edge at {line_ns:.3f} ns")
            bit = run.spice.vector("v(q)")[-1] > run.half
            clocks[line_ns] = (clocked, list(run.times), run.spice.vector("v(d)"))
            return bit

        early, late = boundary(reads_one, guess)
        (clock_early, _, _), (clock_late, times, ramp) = clocks[early], clocks[late]
        ramps.append((0.5 * (clock_early + clock_late), times, ramp))
    return FlipFlop.fit(ramps), run.runs


def sense_lanes(header, netlist, folder, vdd, level, rails=SENSE_RAILS, calibration_rail=CALIBRATION_RAIL):
    """Each lane's time from launch to its ds crossing the decision level, against the die-side rail."""
    run = Run(folder, "sense", sense_deck(header, netlist), vdd)
    points = [[] for _ in range(LANES)]
    for rail in rails:
        run.alter("vrail", rail)
        run.transient(LAUNCH_NS + SENSE_WINDOW_NS)
        die_rail = run.spice.value_at("v(vmon)", run.launched)
        for lane in range(LANES):
            crossed = run.crossing(f"ds{lane}", level)
            if crossed is not None:
                points[lane].append((die_rail, crossed - run.launched))
    curves = [SenseCurve([rail for rail, _ in lane], [time for _, time in lane]) for lane in points]

    run.alter("vrail", calibration_rail)
    run.alter("vcal", vdd)
    run.transient(LAUNCH_NS + SENSE_WINDOW_NS)
    crossed = run.crossing(f"ds{MIDDLE}", level)
    if crossed is None:
        raise CharacterisationError("lane 3 on the reference never crossed the decision level")
    run.alter("vcal", 0.0)
    return curves, crossed - run.launched, run.runs


def characterise(header, netlist, folder, vdd, rails=SENSE_RAILS):
    """The three block characterisations at one corner, and the count of transient runs they took."""
    folder = pathlib.Path(folder)
    try:
        table, line_runs = launch_path(header, netlist, folder, vdd)
        decision, flop_runs = flip_flop(header, netlist, folder, vdd)
        curves, calibration, sense_runs = sense_lanes(header, netlist, folder, vdd, decision.level, rails)
    except (SimulationError, measure.MeasureError, ModelError) as error:
        raise CharacterisationError(str(error)) from error
    runs = {"launch_path": line_runs, "flip_flop": flop_runs, "sense": sense_runs}
    return LaneParameters(table, curves, calibration, decision), runs
