"""Lane offsets of the sense array alone, loaded by its seven flip-flops."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure  # noqa: E402
from ngshared import NgSpice, SimulationError, bench_inputs  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LANES = 7
MIDDLE = 3

LAUNCH_NS = 1.0
SETTLE_NS = 4.0
# clock edge after the launch, bracketed wide enough for ff_hot and ss_cold
CLOCK_RANGE_NS = (1.0, 21.0)
CLOCK_STEPS = 9
# a coarse sweep brackets every lane at once, then each lane is bisected to 0.4 mV
SWEEP = [round(1.55 + 0.025 * step, 3) for step in range(17)]
RAIL_STEPS = 6


def deck_text(header, netlist):
    kit_cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    flops = "\n".join(f"xflop{lane} ds{lane} cp q{lane} vdd 0 lane_dff" for lane in range(LANES))
    receivers = "\n".join(f"xreceiver{lane} q{lane} 0 0 vdd vdd q{lane}_seq sky130_fd_sc_hd__buf_1"
                          for lane in range(LANES))
    return f"""* sense array offsets
.include {header}
.include {kit_cells}
.include {netlist}
.include {ROOT / 'cells' / 'lane_dff.spice'}

* clean supply
vsupply vdd_pad 0 dc {{vdd}}
rsupply vdd_pad vdd 0.5

* rail behind its package and decoupling
vrail rail_source 0 dc 1.74
rpackage rail_source rail_wire 0.1
lpackage rail_wire vmon 1n
rdecoupling vmon rail_cap 0.5
cdecoupling rail_cap 0 2n

* reference through its source and pad, unused with lane 3 on the rail
vreference vref_source 0 dc {{vref}}
rreference vref_source vref_wire 10
lreference vref_wire vref 2n
cpad_vref vref 0 1p

* launch: kit inverters pull p low
vlaunch launch 0 pulse(0 {{vdd}} {LAUNCH_NS}n 100p 100p 100n 1u)
xlaunch0 launch 0 0 vdd vdd launch_b sky130_fd_sc_hd__inv_2
xlaunch1 launch_b 0 0 vdd vdd launch_d sky130_fd_sc_hd__inv_4
xdriver launch_d 0 0 vdd vdd p sky130_fd_sc_hd__inv_16

* flip-flop clock through a kit buffer, its edge moved between samples
vclock clock_source 0 pulse(0 {{vdd}} 8n 100p 100p 100n 1u)
xclock clock_source 0 0 vdd vdd cp sky130_fd_sc_hd__buf_4

* header gates: lane 3 on the rail
vgate_low gate_low 0 dc 0
xgate_monitor gate_low 0 0 vdd vdd mon_n sky130_fd_sc_hd__buf_2
xgate_reference gate_low 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2

xarray vmon vref 0 p ds0 ds1 ds2 ds3 ds4 ds5 ds6 mon_n ref_n sense_array
{flops}
{receivers}

.options method=gear
.end
"""


class ArrayBench:
    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        header, netlist = bench_inputs()
        deck = self.folder / "array_offsets.sp"
        deck.write_text(deck_text(header, netlist))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.spice = NgSpice(self.folder / "ngspice.log")
        self.spice.load(deck)
        self.clock_ns = None
        self.samples = 0

    def sample(self, rail, clock_ns):
        """One launch with the clock edge clock_ns after it: the seven bits and the die-side rail."""
        start = LAUNCH_NS + clock_ns
        self.spice.command(f"alter vrail dc={rail:.6f}")
        self.spice.command(f"alter @vclock[pulse] = [ 0 {self.vdd} {start:.4f}n 100p 100p 100n 1u ]")
        stop = start + SETTLE_NS
        self.spice.command(f"tran 20p {stop:.4f}n 0 250p")
        self.samples += 1
        bits = [measure.logic_level(self.spice.value_at(f"v(q{lane})", (stop - 0.1) * 1e-9), self.vdd)
                for lane in range(LANES)]
        return bits, self.spice.value_at("v(vmon)", LAUNCH_NS * 1e-9)

    def place_clock(self, rail):
        """The latest clock edge at which lane 3 still reads 0 with the rail at the reference."""
        early, late = CLOCK_RANGE_NS
        if self.sample(rail, early)[0][MIDDLE] or not self.sample(rail, late)[0][MIDDLE]:
            raise SimulationError(f"lane 3 does not flip between {early} ns and {late} ns at {rail} V")
        for _ in range(CLOCK_STEPS):
            middle = 0.5 * (early + late)
            if self.sample(rail, middle)[0][MIDDLE]:
                late = middle
            else:
                early = middle
        self.clock_ns = early
        return early

    def thresholds(self):
        rows = [self.sample(rail, self.clock_ns)[0] for rail in SWEEP]
        found = []
        for lane in range(LANES):
            low, high = measure.bracket_from_sweep(SWEEP, [bits[lane] for bits in rows])
            if low is None or high is None:
                raise SimulationError(f"lane {lane} does not flip between {SWEEP[0]} V and {SWEEP[-1]} V")

            def reads_one(rail, lane=lane):
                bits, die_rail = self.sample(rail, self.clock_ns)
                return bits[lane] == 1, die_rail
            found.append(measure.bisect_threshold(reads_one, low, high, RAIL_STEPS))
        return found


def main():
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "array_offsets")
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        bench = ArrayBench(folder)
        vref = float(os.environ.get("SIGNOFF_VREF", "1.74"))
        clock_ns = bench.place_clock(vref)
        thresholds = bench.thresholds()
        figures = measure.offset_figures(thresholds)
    except (SimulationError, measure.MeasureError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    figures["clock_ns"] = clock_ns
    figures["samples"] = bench.samples
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
