"""Timing noise of the sense edges, the delay line and the lane flip-flops, estimated from ngspice .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so these figures are estimates.
A transient of the real cells gives every edge's crossing and slew. The noise deck then freezes the circuit at
each crossing, with the listed nodes held at their levels of that instant by bench sources through inductors.
Only the probed node's inductor is large, a short at DC and open in the band, so .noise referred to a current
probe there gives the node's own Norton noise current, and upstream noise is not counted twice. That current,
integrated over the time the edge takes to build up, is a noise charge, and the charge over the current that
the node's devices deliver at the crossing is the timing noise.
"""
import math
import os
import pathlib
import re
import subprocess

from model.characterise import line_instances
from model.thresholds import ModelError, interpolate

LANES = 7
STAGES = ("base", "bit0", "bit1", "bit2", "bit3", "bit4", "bit5", "bit6")

# flicker below the sample rate is kept down to 1 Hz, because no step of a sample removes it; what lies below
# 1 Hz moves a threshold over seconds like a drift, and each decade of it adds as much as the decade above
BAND_HZ = (1.0, 1e11)
SAMPLE_HZ = 1e6
POINTS_PER_DECADE = 10
# node capacitance from the probe's admittance at two frequencies where the node is capacitive
CAPACITANCE_HZ = (1e9, 1e10)
# 10 % to 90 % of a Gaussian edge is 2 x 1.2816 sigma
WIDTH_FACTOR = 2.563

LAUNCH_NS = 0.5
RESET_NS = 0.3
STOP_NS = 60.0
REFERENCE_V = 1.74
HOLD_HENRY = 1e3
SHORT_HENRY = 1e-15
# half the span over which a ramp's slope is taken, and the band around mid-supply for an edge's slew
RAMP_SPAN_S = 20e-12
EDGE_SPAN = 0.05
# a lane whose input inverter passes mid-supply later than this before cp is no decision: the master is
# already closing, and the clock's kick bends the edge
DECISION_MARGIN_S = 100e-12
NGSPICE_SECONDS = 300

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NoiseError(RuntimeError):
    pass


# conversions

def check_density(freqs, psd):
    if len(freqs) < 2 or len(freqs) != len(psd):
        raise NoiseError("a noise sweep needs at least two points and one density a point")
    if any(not math.isfinite(value) or value <= 0 for value in list(freqs) + list(psd)):
        raise NoiseError("a noise density or frequency is negative, zero or not finite")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise NoiseError("noise frequencies must rise")


def log_interpolate(freqs, values, frequency):
    """A density at one frequency, straight between the sweep's points on log-log axes."""
    if not freqs[0] * (1 - 1e-9) <= frequency <= freqs[-1] * (1 + 1e-9):
        raise NoiseError(f"{frequency:g} Hz lies outside the sweep ({freqs[0]:g} to {freqs[-1]:g} Hz)")
    for index in range(1, len(freqs)):
        if freqs[index] >= frequency or index == len(freqs) - 1:
            low, high = freqs[index - 1], freqs[index]
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(values[index - 1]) + share * math.log(values[index] / values[index - 1]))


def band_grid(low, high, per_decade):
    count = max(2, int(math.ceil(math.log10(high / low) * per_decade)) + 1)
    ratio = (high / low) ** (1 / (count - 1))
    return [low] + [low * ratio ** index for index in range(1, count - 1)] + [high]


def trapezoid(xs, ys):
    return sum((xs[index] - xs[index - 1]) * (ys[index] + ys[index - 1]) / 2 for index in range(1, len(xs)))


def band_power(freqs, psd, low=BAND_HZ[0], high=BAND_HZ[1]):
    """A one-sided density (per Hz) integrated over the band, which is the variance that it adds."""
    check_density(freqs, psd)
    grid = band_grid(low, high, 400)
    return trapezoid(grid, [log_interpolate(freqs, psd, frequency) for frequency in grid])


def window(frequency, length):
    """|H(f)|^2 of a current integrated for `length` seconds: sin^2(pi f T) / (pi f)^2."""
    angle = math.pi * frequency * length
    if angle < 1e-6:
        return length * length
    return (math.sin(angle) / (math.pi * frequency)) ** 2


def charge_variance(freqs, current_psd, length, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Variance of the charge (C^2) that a noise current (A^2/Hz, one-sided) puts on a node in `length` seconds.

    Above 40 / T the window's ripple is averaged to 1 / (2 pi^2 f^2), because the log grid cannot follow it
    there; below, a linear grid of 1 / (50 T) steps follows it.
    """
    check_density(freqs, current_psd)
    if not length > 0 or not math.isfinite(length):
        raise NoiseError(f"integration window of {length} s")
    corner = min(high, 40.0 / length)
    linear = [index * 0.02 / length for index in range(1, 2001)]
    grid = sorted({low, corner} | {f for f in band_grid(low, high, 100) if f < corner} |
                  {f for f in linear if low < f < corner})
    total = trapezoid(grid, [log_interpolate(freqs, current_psd, f) * window(f, length) for f in grid])
    if corner < high:
        tail = band_grid(corner, high, 100)
        total += trapezoid(tail, [log_interpolate(freqs, current_psd, f) / (2 * (math.pi * f) ** 2) for f in tail])
    return total


def timing_sigma(sigma_v, slew):
    """Timing noise (s) of an edge from its voltage noise at the crossing (V) and its slew there (V/s)."""
    if not math.isfinite(sigma_v) or sigma_v < 0:
        raise NoiseError(f"voltage noise {sigma_v}")
    if not math.isfinite(slew) or slew == 0:
        raise NoiseError(f"slew {slew}")
    return sigma_v / abs(slew)


def quadrature(values):
    values = list(values)
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise NoiseError("a noise term is missing, negative or not finite")
    return math.sqrt(sum(value * value for value in values))


def transition_width(sigma_t, slope):
    """10 % to 90 % width (V) of a lane's transition from its timing noise (s) and threshold slope (s/V)."""
    if not math.isfinite(sigma_t) or sigma_t < 0:
        raise NoiseError(f"timing noise {sigma_t}")
    if not math.isfinite(slope) or slope == 0:
        raise NoiseError(f"threshold slope {slope}")
    return WIDTH_FACTOR * sigma_t / abs(slope)


def capacitance(freqs, inputs, outputs, low=CAPACITANCE_HZ[0], high=CAPACITANCE_HZ[1]):
    """Node capacitance from |Y|^2 = G^2 + (2 pi f C)^2 at two frequencies; Y is the probe's inverse transimpedance."""
    def admittance(frequency):
        return log_interpolate(freqs, inputs, frequency) / log_interpolate(freqs, outputs, frequency)
    spread = admittance(high) ** 2 - admittance(low) ** 2
    if not spread > 0:
        raise NoiseError(f"the probed node is not capacitive between {low:g} and {high:g} Hz")
    return math.sqrt(spread) / (2 * math.pi * math.sqrt(high ** 2 - low ** 2))


# waveforms

def read_columns(path):
    """A wrdata file written with wr_vecnames and wr_singlescale: a row of names, then one number a column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise NoiseError(f"{path} holds no data")
    names = rows[0]
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if len(row) != len(names):
            raise NoiseError(f"{path}: a row of {len(row)} values under {len(names)} names")
        try:
            numbers = [float(value) for value in row]
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable row {' '.join(row)!r}") from error
        if any(not math.isfinite(number) for number in numbers):
            raise NoiseError(f"{path}: a value is not finite in {' '.join(row)!r}")
        for name, number in zip(names, numbers):
            columns[name].append(number)
    return columns


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which the waveform passes `level` in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - now)
    raise NoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f} V after {after:.4e} s")


def edge_crossing(times, values, vdd, rising, after=0.0):
    """Mid-supply crossing of an edge and its slew between 45 % and 55 % of the supply (V/s, signed)."""
    middle = crossing(times, values, vdd / 2, rising, after)
    low, high = vdd * (0.5 - EDGE_SPAN), vdd * (0.5 + EDGE_SPAN)
    first = crossing(times, values, low if rising else high, rising, after)
    second = crossing(times, values, high if rising else low, rising, first)
    if not second > first:
        raise NoiseError(f"edge at {middle:.4e} s has no measurable slew")
    return middle, (high - low) / (second - first) * (1 if rising else -1)


def value_at(times, values, time):
    try:
        return interpolate(times, values, time)
    except ModelError as error:
        raise NoiseError(str(error)) from error


def slope_at(times, values, time, half=RAMP_SPAN_S):
    return (value_at(times, values, time + half) - value_at(times, values, time - half)) / (2 * half)


# circuit

def code_bits(code):
    if not 0 <= code < 2 ** (len(STAGES) - 1):
        raise NoiseError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(len(STAGES) - 1)]


def stage_nodes(stage):
    """A line stage's ramp node, the falling edge that starts it, and its receiver's output."""
    index = STAGES.index(stage)
    start = "xline.edge_base" if stage == "base" else f"xline.edge_{stage}"
    end = "line" if stage == STAGES[-1] else f"xline.edge_{STAGES[index + 1]}"
    return f"xline.ramp_{stage}", start, end


# (node, rising) of the driven edges
P_DRIVER = [("xbuffers.launch_b", False), ("xbuffers.launch_d", True), ("p", False)]
CP_DRIVER = [("xbuffers.line_b", True), ("xbuffers.line_d", False), ("cp", True)]
LINE_EDGES = [("xline.edge_base", False)] + [(stage_nodes(stage)[2], False) for stage in STAGES] + CP_DRIVER
# the flip-flops are identical and share cp, so the middle lane's local clock stands for every lane
CLOCK_LANE = 3
LANE_CLOCK = [(f"xlane{CLOCK_LANE}.cpn", False), (f"xlane{CLOCK_LANE}.cpp", True)]
HELD = (["launch"] + [node for node, _ in P_DRIVER] + [f"ds{lane}" for lane in range(LANES)] +
        [f"xlane{lane}.din" for lane in range(LANES)] + [node for node, _ in LANE_CLOCK] +
        [stage_nodes(stage)[0] for stage in STAGES] + [node for node, _ in LINE_EDGES])


def label(node):
    return node.replace(".", "_")


def circuit(header, netlist, code, rail, vdd, launch):
    codes = "\n".join(f"vcode{bit} code{bit} 0 dc {vdd * level}" for bit, level in enumerate(code_bits(code)))
    lanes = "\n".join(f"xlane{lane} ds{lane} cp q{lane} vdd 0 lane_dff\n"
                      f"xreader{lane} q{lane} 0 0 vio vio q{lane}_seq sky130_fd_sc_hd__buf_1" for lane in range(LANES))
    ds = " ".join(f"ds{lane}" for lane in range(LANES))
    return f""".include {header}
.include {KIT_CELLS}
.include {netlist}

* supplies and rail from plain sources, since the rail is the measurand
vsupply vdd 0 dc {vdd}
vboundary vio 0 dc {vdd}
vrail vmon 0 dc {rail}
vreference vref 0 dc {REFERENCE_V}

* sequencer outputs
vlaunch launch_source 0 {launch}
xbuffer_launch launch_source 0 0 vio vio launch sky130_fd_sc_hd__buf_2
vcal cal 0 dc 0
vclock clk_pad 0 dc 0
{codes}

* launch path, sense lanes and their flip-flops
xbuffers clk_pad clk launch p line cp cal mon_n ref_n vmon vref vdd 0 clock_buffers
{line_instances()}
xarray vmon vref 0 p {ds} mon_n ref_n sense_array
{lanes}

.options reltol=1e-4 method=gear
"""


def transient_deck(header, netlist, code, rail, vdd):
    nodes = " ".join(f"v({node})" for node in HELD)
    dins = [f"v(xlane{lane}.din)" for lane in range(LANES)]
    latest = dins[0]
    for din in dins[1:]:
        latest = f"max({latest}, {din})"
    return f"""* skimrail timing noise, transient
{circuit(header, netlist, code, rail, vdd, f"pulse(0 {vdd} {LAUNCH_NS}n 100p 100p 1u 2u)")}
* monitor that stops the run once every lane has decided and the middle lane's clock has risen
bdone done 0 v = u({0.3 * vdd} - {latest}) * u(v(xlane{CLOCK_LANE}.cpp) - {0.7 * vdd})
rdone done 0 1meg

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
save {nodes} v(done)
stop when v(done) > 0.5
tran 2p {STOP_NS}n 0 10p
wrdata tran.txt {nodes}
.endc
.end
"""


def noise_deck(header, netlist, code, rail, vdd, states):
    """states: (name, launch level, {held node: level}, [probed nodes]) for each frozen instant."""
    holds = "\n".join(f"lhold_{label(node)} {node} hold_{label(node)} {SHORT_HENRY}\n"
                      f"vhold_{label(node)} hold_{label(node)} 0 dc 0\n"
                      f"iprobe_{label(node)} 0 {node} dc 0 ac 1" for node in HELD)
    steps = []
    for name, launch, levels, probes in states:
        steps.append(f"alter vlaunch dc={launch:.6f}")
        steps += [f"alter vhold_{label(node)} dc={levels[node]:.6f}" for node in HELD]
        currents = " ".join(f"i(lhold_{label(node)})" for node in probes)
        steps += ["op", f"print {currents} > currents_{name}.txt", "destroy all"]
        for node in probes:
            tag = f"{name}__{label(node)}"
            steps += [
                f"alter lhold_{label(node)} = {HOLD_HENRY}",
                f"noise v({node}) iprobe_{label(node)} dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1",
                f"print all > terms_{tag}.txt",
                "setplot noise1",
                f"wrdata spectrum_{tag}.txt inoise_spectrum onoise_spectrum",
                "destroy all",
                f"alter lhold_{label(node)} = {SHORT_HENRY}",
            ]
    body = "\n".join(steps)
    return f"""* skimrail timing noise, frozen edges
{circuit(header, netlist, code, rail, vdd, 'dc 0')}
* every listed node held by a bench source through an inductor, with a probe for its noise current
{holds}

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


# runs

FATAL = re.compile(r"error|singular matrix|timestep too small|could not find|unknown subckt|no such vector|"
                   r"fatal|aborted|not available|interrupted", re.IGNORECASE)


def check_log(text, deck_name, allowed=()):
    """An ngspice log must hold no error and must name the sparse solver, since KLU gives wrong .noise results."""
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and "warning" not in line.lower() and not any(word in line for word in allowed)]
    if bad:
        raise NoiseError(f"{deck_name}: {bad[0].strip()}")
    if "Using SPARSE" not in text or "Using KLU" in text:
        raise NoiseError(f"{deck_name} did not run on the sparse solver")


def run_ngspice(folder, deck_name, allowed=()):
    log_path = folder / f"{pathlib.Path(deck_name).stem}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        with open(log_path, "w") as log:
            run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, stdout=log,
                                 stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS)
    except FileNotFoundError as error:
        raise NoiseError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise NoiseError(f"{deck_name} ran past {NGSPICE_SECONDS} s") from error
    if run.returncode != 0:
        raise NoiseError(f"{deck_name}: ngspice exit {run.returncode}, see {log_path}")
    check_log(log_path.read_text(errors="replace"), f"{deck_name} (log {log_path})", allowed)


def read_spectrum(path):
    """Frequencies, input-referred density (A/rtHz at a current probe) and output density (V/rtHz)."""
    columns = read_columns(path)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise NoiseError(f"{path} has no {name} column")
    freqs, inputs, outputs = columns["frequency"], columns["inoise_spectrum"], columns["onoise_spectrum"]
    check_density(freqs, inputs)
    check_density(freqs, outputs)
    return freqs, inputs, outputs


TERM = re.compile(r"^(\S+)\s*=\s*(\S+)$")


def check_terms(path):
    """Every integrated noise term of a run must be a finite number of at least zero; a term that the kit
    makes negative shows as nan here, where the sum over the terms would only read low."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    count = 0
    for line in path.read_text().splitlines():
        match = TERM.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable term {line.strip()!r}") from error
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: noise term {match.group(1)} is {match.group(2)}")
        count += 1
    if count < 2:
        raise NoiseError(f"{path} holds no noise terms")
    return count


# edges

def inputs(header, netlist, folder):
    """Absolute paths, since the decks run in the folder; the model files and cells must exist."""
    for path in (header, netlist, KIT_CELLS):
        if not os.path.isfile(path):
            raise NoiseError(f"missing {path}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), folder


def clear(folder):
    """Removes the files of an earlier run, so that a run which fails to write one cannot pass on a stale one."""
    for pattern in ("tran.txt", "spectrum_*.txt", "terms_*.txt", "currents_*.txt", "noise_terms.txt"):
        for path in folder.glob(pattern):
            path.unlink()


def run_transient(header, netlist, folder, code, rail, vdd):
    clear(folder)
    (folder / "noise_tran.sp").write_text(transient_deck(header, netlist, code, rail, vdd))
    run_ngspice(folder, "noise_tran.sp", allowed=("simulation interrupted",))
    waveforms = read_columns(folder / "tran.txt")
    missing = [node for node in HELD if f"v({node})" not in waveforms]
    if "time" not in waveforms or missing:
        raise NoiseError(f"tran.txt lacks {missing or ['time']}")
    return waveforms


def lane_crossings(waveforms, vdd):
    """The launch instant and each lane's decision instant, when its flip-flop's input inverter passes mid-supply."""
    times = waveforms["time"]
    launched = crossing(times, waveforms["v(launch)"], vdd / 2, True)
    return launched, [crossing(times, waveforms[f"v(xlane{lane}.din)"], vdd / 2, False, launched)
                      for lane in range(LANES)]


def plan(waveforms, vdd):
    """The frozen instants, each with its probes (kind, node, crossing, slew, window).

    A starved ramp integrates its noise from the moment the edge before it passes mid-supply. An inverter's
    output, whose current builds up with its input, gets the time it would take to reach mid-supply at its
    crossing slew.
    """
    times = waveforms["time"]

    def wave(node):
        return waveforms[f"v({node})"]

    def frozen(time):
        return {node: value_at(times, wave(node), time) for node in HELD}

    launched, decisions = lane_crossings(waveforms, vdd)
    edges = {}
    after = launched
    for node, rising in P_DRIVER:
        edges[node] = edge_crossing(times, wave(node), vdd, rising, after)
        after = edges[node][0]
    for node, rising in LINE_EDGES:
        edges[node] = edge_crossing(times, wave(node), vdd, rising, launched)
    for lane in range(LANES):
        edges[f"xlane{lane}.din"] = edge_crossing(times, wave(f"xlane{lane}.din"), vdd, False, launched)
    after = edges["cp"][0]
    for node, rising in LANE_CLOCK:
        edges[node] = edge_crossing(times, wave(node), vdd, rising, after)
        after = edges[node][0]

    def edge(node):
        time, slew = edges[node]
        return ("edge", node, time, slew, vdd / 2 / abs(slew))

    def ramp(node, time, start):
        return ("ramp", node, time, slope_at(times, wave(node), time), time - start)

    states = []
    for node, _ in P_DRIVER + [("xline.edge_base", False)] + CP_DRIVER + LANE_CLOCK:
        states.append((label(node), vdd, frozen(edges[node][0]), [edge(node)]))
    for lane, time in enumerate(decisions):
        probes = [ramp(f"ds{lane}", time, edges["p"][0]), edge(f"xlane{lane}.din")]
        states.append((f"lane{lane}", vdd, frozen(time), probes))
    for stage in STAGES:
        ramp_node, start, end = stage_nodes(stage)
        time = edges[end][0]
        states.append((stage, vdd, frozen(time), [ramp(ramp_node, time, edges[start][0]), edge(end)]))

    # each ramp starts from the level its reset device leaves as it turns off; sharing with a stage's source
    # node divides this and the source node's own sampled noise alike, so the ramp's figure bounds their sum
    sampled = [("sampled",) + probe[1:4] + (0.0,)
               for _, _, _, probes in states for probe in probes if probe[0] == "ramp"]
    states.append(("reset", 0.0, frozen(RESET_NS * 1e-9), sampled))
    return states


def read_currents(path, nodes):
    """Each probed node's current from its hold at the frozen operating point (A, positive into the hold)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = TERM.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise NoiseError(f"{path}: unreadable current {line.strip()!r}") from error
    currents = {}
    for node in nodes:
        name = f"i(lhold_{label(node)})"
        if name not in values or not math.isfinite(values[name]):
            raise NoiseError(f"{path} gives no current for {node}")
        currents[node] = values[name]
    return currents


def noise_charge(folder, state, probe):
    """RMS noise charge (C) of one probe, the share of its variance from below the sample rate, and the node's
    capacitance (F) at its probe, from its noise files."""
    kind, node, _, _, length = probe
    tag = f"{state}__{label(node)}"
    # the terms list every generator of every device, some 12000 lines a probe, so they go once checked
    check_terms(folder / f"terms_{tag}.txt")
    (folder / f"terms_{tag}.txt").unlink()
    freqs, inputs_, outputs = read_spectrum(folder / f"spectrum_{tag}.txt")
    farad = capacitance(freqs, inputs_, outputs)
    if kind == "sampled":
        psd = [value * value for value in outputs]
        variance = band_power(freqs, psd)
        return farad * math.sqrt(variance), band_power(freqs, psd, high=SAMPLE_HZ) / variance, farad
    psd = [value * value for value in inputs_]
    variance = charge_variance(freqs, psd, length)
    return math.sqrt(variance), charge_variance(freqs, psd, length, high=SAMPLE_HZ) / variance, farad


def edge_timing(charge, current, slew):
    """Timing noise (s) and voltage noise at the crossing (V) of a noise charge on a node that its devices
    charge with `current` while the transient moves it at `slew`.

    The capacitance is the current over the slew, which is what the edge charges in the transient; a node's
    small-signal capacitance can miss most of it (a flip-flop input sees its master only through the pass gate).
    """
    if not math.isfinite(current) or current == 0 or (current > 0) != (slew > 0):
        raise NoiseError(f"a node charged by {current:.4g} A does not move at {slew:.4g} V/s")
    sigma_v = charge * slew / current
    return timing_sigma(sigma_v, slew), sigma_v


def sense_crossings(header, netlist, folder, code, rail, vdd, levels=None):
    """Each lane's ds crossing of its decision level after the launch (s), and those levels (V).

    Without levels, a lane's level is its ds at its decision instant in this run. Slope runs pass the levels of
    their first run to the second, so that both time the same crossing.
    """
    header, netlist, folder = inputs(header, netlist, folder)
    waveforms = run_transient(header, netlist, folder, code, rail, vdd)
    times = waveforms["time"]
    launched, decisions = lane_crossings(waveforms, vdd)
    if levels is None:
        levels = [value_at(times, waveforms[f"v(ds{lane})"], decisions[lane]) for lane in range(LANES)]
    if len(levels) != LANES:
        raise NoiseError(f"{len(levels)} decision levels for {LANES} lanes")
    return [crossing(times, waveforms[f"v(ds{lane})"], level, True, launched) - launched
            for lane, level in enumerate(levels)], levels


def timing_noise(header, netlist, folder, code, rail, vdd):
    """RMS timing noise (s) of each lane's sense edge, of cp from the delay line, and of the flip-flop decision."""
    header, netlist, folder = inputs(header, netlist, folder)
    states = plan(run_transient(header, netlist, folder, code, rail, vdd), vdd)
    (folder / "noise_frozen.sp").write_text(noise_deck(header, netlist, code, rail, vdd, [
        (name, launch, levels, [probe[1] for probe in probes]) for name, launch, levels, probes in states]))
    run_ngspice(folder, "noise_frozen.sp")

    sigmas = {}
    currents = {}
    rows = ["instant kind node window_ps current_ua capacitance_ff probe_ff slew_v_per_ns sigma_mv sigma_ps "
            "below_sample_rate"]
    for name, _, _, probes in states:
        if name != "reset":
            currents[name] = read_currents(folder / f"currents_{name}.txt", [probe[1] for probe in probes])
    crossed = {probe[1]: currents[name][probe[1]] for name, _, _, probes in states if name != "reset"
               for probe in probes}
    for name, _, _, probes in states:
        for probe in probes:
            charge, slow, farad = noise_charge(folder, name, probe)
            current = crossed[probe[1]]
            sigma_t, sigma_v = edge_timing(charge, current, probe[3])
            sigmas[probe[:2]] = sigma_t
            rows.append(f"{name} {probe[0]} {probe[1]} {probe[4] * 1e12:.2f} {current * 1e6:.3f} "
                        f"{current / probe[3] * 1e15:.2f} {farad * 1e15:.2f} {probe[3] * 1e-9:.4f} "
                        f"{sigma_v * 1e3:.5f} {sigma_t * 1e12:.4f} {slow:.4f}")
    (folder / "noise_terms.txt").write_text("\n".join(rows) + "\n")
    decisions = {int(name[len("lane"):]): probes[0][2] for name, _, _, probes in states if name.startswith("lane")}
    clocked = next(probes[0][2] for name, _, _, probes in states if name == "cp")
    return aggregate(sigmas, [lane for lane, time in decisions.items() if time < clocked - DECISION_MARGIN_S])


def aggregate(sigmas, deciding):
    """The three figures from the timing noise of every probe, keyed by (kind, node).

    A lane's sense edge takes the P driver's three edges, its ramp and the ramp's reset level. The line takes
    every stage in quadrature. The flip-flop figure is the worst of the deciding lanes' input inverters, each
    with the local clock.
    """
    if not deciding:
        raise NoiseError("no lane decides before cp arrives, so no flip-flop input is seen at its decision")
    p_driver = [sigmas[("edge", node)] for node, _ in P_DRIVER]
    sense = [quadrature(p_driver + [sigmas[(kind, f"ds{lane}")] for kind in ("ramp", "sampled")])
             for lane in range(LANES)]
    line = quadrature([sigmas[("edge", node)] for node, _ in LINE_EDGES] +
                      [sigmas[(kind, stage_nodes(stage)[0])] for stage in STAGES for kind in ("ramp", "sampled")])
    clock = [sigmas[("edge", node)] for node, _ in LANE_CLOCK]
    flip_flop = max(quadrature([sigmas[("edge", f"xlane{lane}.din")]] + clock) for lane in deciding)
    return {"sense_s": sense, "line_s": line, "flip_flop_s": flip_flop}
