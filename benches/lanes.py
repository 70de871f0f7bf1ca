"""Lane threshold benches on transistors: the sequencer's search, a rail sweep and bisection of each lane.

Run by signoff as a command bench, from the project root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. Every sample is a short transient from a fresh operating point in one ngspice process,
so mismatch drawn at load time holds for the whole search.
"""
import argparse
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from ngshared import NgSpice, SimulationError, bench_inputs  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LANES = 7
MIDDLE = 3

LAUNCH_NS = 3.0
STOP_NS = 25.0
# a sample ends this long after cp rises, where every flip-flop output has long settled (clock to q is
# below 0.4 ns at every corner); the quiet tail up to STOP_NS cost about a tenth of a sample at typical
SETTLE_NS = 2.0
SWEEP = [round(1.60 + 0.01 * step, 3) for step in range(31)]
BISECTIONS = 5
# the rail is held well below the reference while lane 3 calibrates, so a reference path that is open or on
# the wrong lane moves the middle lane
CALIBRATION_RAIL = 1.60
# the thresholds bench also calibrates with the rail off and above the reference, and judges the worst
CALIBRATION_RAILS = (0.0, 1.60, 1.90)
# lanes at a code other than the swept one are bracketed from the swept thresholds, moved by the shift of the
# lanes already found there, and bisected to 0.5 mV
NEAR_STEP = 0.004
NEAR_STEP_AFTER_FIRST = 0.002
RESOLUTION = 0.0005
# fixed delay code of the mismatch bench: the code that the thresholds bench calibrates to at typical with
# the rail at 1.60 V, and the lane thresholds that it finds there
TYPICAL_CODE = 59
TYPICAL_THRESHOLDS = [1.6252, 1.6655, 1.7011, 1.7395, 1.7717, 1.8142, 1.8617]
# mismatch: each lane bracketed about 4 sigma (3 mV at typical) either side of its typical threshold, then
# bisected to 0.75 mV
MISMATCH_BRACKET = 0.012
MISMATCH_BISECTIONS = 5


def deck_text(header, netlist):
    kit_cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    bench = (ROOT / "benches" / "environment.sp").read_text()
    code_sources = "\n".join(f"vcode{bit} code{bit}_src 0 dc 0" for bit in range(LANES))
    return f"""* skimrail lane bench
.include {header}
.include {kit_cells}
.include {netlist}
.include {ROOT / 'cells' / 'skimrail.spice'}
{bench}
vrail rail_source 0 dc 1.74
vclock clock_source 0 pulse(0 {{vdd}} 2n 1n 1n 49n 100n)

* sequencer outputs held by dc sources, changed between samples
vlaunch launch_src 0 pulse(0 {{vdd}} {LAUNCH_NS}n 100p 100p 100n 1u)
vcal cal_src 0 dc 0
{code_sources}
* a tight truncation error keeps the slow delay-line ramps from scattering cp by tens of ps
.options method=gear trtol=1
.end
"""


class LaneBench:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        header, netlist = bench_inputs()
        deck = self.folder / "lanes.sp"
        deck.write_text(deck_text(header, netlist))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.vref = float(os.environ.get("SIGNOFF_VREF", "1.74"))
        self.spice = NgSpice(self.folder / "ngspice.log")
        self.spice.load(deck)
        self.samples = 0

    def sample(self, rail, code, cal=False):
        """One launch: returns the seven lane bits and the die-side rail at the launch instant."""
        self.spice.command(f"alter vrail dc={rail:.6f}")
        self.spice.command(f"alter vcal dc={self.vdd if cal else 0.0}")
        for bit in range(LANES):
            level = self.vdd if (code >> bit) & 1 else 0.0
            self.spice.command(f"alter vcode{bit} dc={level}")

        # the run halts where cp rises and resumes to a fixed time after it, which changes no time step, and the
        # halts are deleted afterwards because every circuit loaded in this process shares them
        self.spice.command("delete all")
        self.spice.command(f"stop when v(xdut.cp) > {0.5 * self.vdd:.4f}")
        self.spice.command(f"tran 20p {STOP_NS}n 0 250p")
        end = self.spice.vector("time")[-1]
        if end < STOP_NS * 1e-9 - 1e-12:
            self.spice.command("delete all")
            if end > LAUNCH_NS * 1e-9:
                self.spice.command(f"stop when time > {end + SETTLE_NS * 1e-9:.6e}")
            self.spice.command("resume")
            end = self.spice.vector("time")[-1]
        self.spice.command("delete all")
        self.samples += 1
        # a lane that the bisection put at its threshold can still be resolving, most of all at ss_cold, so
        # the run then goes on to the end of the sample as before and is read there
        try:
            bits = self.read_lanes(end)
        except measure.MeasureError:
            if end >= STOP_NS * 1e-9 - 1e-12:
                raise
            self.spice.command("resume")
            bits = self.read_lanes(self.spice.vector("time")[-1])
        die_rail = self.spice.value_at("v(vmon)", LAUNCH_NS * 1e-9)
        return bits, die_rail

    def read_lanes(self, time):
        return [measure.logic_level(self.spice.value_at(f"v(q{lane})", time), self.vdd) for lane in range(LANES)]

    def calibrate(self, rail=CALIBRATION_RAIL):
        def lane3_reads_one(code):
            bits, _ = self.sample(rail, code, cal=True)
            return bits[MIDDLE] == 1
        return measure.search_code(lane3_reads_one)

    def threshold_near(self, lane, code, guess, step, resolution):
        """Bracket one lane from a guess in doubling steps, then bisect the bracket to the resolution."""
        low, high = measure.bracket_from(lambda rail: self.sample(rail, code)[0][lane] == 1, guess, step)
        return self.threshold(lane, low, high, code, measure.bisections(low, high, resolution))

    def threshold(self, lane, low, high, code, steps=BISECTIONS):
        """Bisect one lane between a rail that reads 0 and one that reads 1."""
        def reads_one(rail):
            bits, die_rail = self.sample(rail, code)
            return bits[lane] == 1, die_rail
        return measure.bisect_threshold(reads_one, low, high, steps)


def run_thresholds(bench):
    """A calibration at each rail, the bubble sweep at the 1.60 V code, and the lanes at every code found.

    The lane thresholds depend on the code alone, so a code that two calibrations share is bisected once."""
    codes = {rail: bench.calibrate(rail) for rail in CALIBRATION_RAILS}
    code = codes[CALIBRATION_RAIL]
    rows = []
    for rail in SWEEP:
        bits, die_rail = bench.sample(rail, code)
        rows.append((die_rail, bits))
    bubbles = measure.bubble_count([bits for _, bits in rows])
    thresholds = []
    for lane in range(LANES):
        low, high = measure.bracket_from_sweep(SWEEP, [bits[lane] for _, bits in rows])
        low, high = widen(bench, lane, low, high, code)
        thresholds.append(bench.threshold(lane, low, high, code))
    by_code = {code: thresholds}
    for other in sorted(set(codes.values()) - {code}):
        found = {}
        for lane in [MIDDLE] + [lane for lane in range(LANES) if lane != MIDDLE]:
            shift = sum(found[done] - thresholds[done] for done in found) / len(found) if found else 0.0
            step = NEAR_STEP_AFTER_FIRST if found else NEAR_STEP
            found[lane] = bench.threshold_near(lane, other, thresholds[lane] + shift, step, RESOLUTION)
        by_code[other] = [found[lane] for lane in range(LANES)]
    return codes, bubbles, by_code


def widen(bench, lane, low, high, code, step=0.1):
    """A lane that does not flip inside its bracket is bracketed outside it, one step at a time."""
    for _ in range(3):
        if low is not None and high is not None:
            return low, high
        if low is None:
            probe = high - step
            if bench.sample(probe, code)[0][lane] == 0:
                low = probe
            else:
                high = probe
        else:
            probe = low + step
            if bench.sample(probe, code)[0][lane] == 1:
                high = probe
            else:
                low = probe
    if low is None or high is None:
        raise SimulationError(f"lane {lane} does not flip within {3 * step:.3f} V of its bracket")
    return low, high


def mismatch_threshold(bench, lane, code):
    """Bisect a lane about its typical threshold.

    The bracket's ends are sampled only when every bisection step read alike, because a step that read 0
    and one that read 1 already bracket the flip. The result is the one that checking the ends first gives,
    at two samples fewer a lane."""
    typical = TYPICAL_THRESHOLDS[lane]
    low, high = typical - MISMATCH_BRACKET, typical + MISMATCH_BRACKET
    seen = set()

    def reads_one(rail):
        bits, die_rail = bench.sample(rail, code)
        seen.add(bits[lane])
        return bits[lane] == 1, die_rail

    found = measure.bisect_threshold(reads_one, low, high, MISMATCH_BISECTIONS)
    if seen == {0, 1}:
        return found
    if seen == {1}:
        if bench.sample(low, code)[0][lane] == 0:
            return found
        low, high = None, low
    else:
        if bench.sample(high, code)[0][lane] == 1:
            return found
        low, high = high, None
    low, high = widen(bench, lane, low, high, code, step=2 * MISMATCH_BRACKET)
    return bench.threshold(lane, low, high, code, MISMATCH_BISECTIONS)


def run_mismatch(bench, code):
    return [mismatch_threshold(bench, lane, code) for lane in range(LANES)]


def cpu_seconds():
    """User and system time of this process and the children that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["thresholds", "mismatch", "calibration"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "lanes")
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        bench = LaneBench(folder)
        if args.mode == "thresholds":
            codes, bubbles, by_code = run_thresholds(bench)
            code = codes[CALIBRATION_RAIL]
            figures = measure.threshold_figures(by_code[code], bench.vref)
            figures.update(measure.calibration_figures(codes, by_code, bench.vref))
            figures["bubbles"] = bubbles
            figures["code"] = code
            figures["code_margin"] = measure.code_margin(codes.values())
        elif args.mode == "calibration":
            figures = {"code": bench.calibrate(CALIBRATION_RAIL)}
        else:
            thresholds = run_mismatch(bench, TYPICAL_CODE)
            figures = measure.threshold_figures(thresholds, bench.vref)
            figures = {key: value for key, value in figures.items() if key.startswith("lane") and key.endswith("_mv")}
            figures["min_spacing_mv"] = measure.min_spacing_mv(thresholds)
            figures["code"] = TYPICAL_CODE
    except (SimulationError, measure.MeasureError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    figures["samples"] = bench.samples
    figures["cpu_s"] = cpu_seconds()
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
