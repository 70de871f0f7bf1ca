import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import lanes  # noqa: E402
import measure  # noqa: E402


class FakeLanes(lanes.LaneBench):
    """Each lane flips at its own known rail; the die-side rail sits 2 mV below the stimulus."""

    def __init__(self, flips):
        self.flips = flips
        self.samples = 0

    def sample(self, rail, code, cal=False):
        self.samples += 1
        die_rail = rail - 0.002
        return [int(die_rail > flip) for flip in self.flips], die_rail


def typical_plus(offsets):
    return [lanes.TYPICAL_THRESHOLDS[lane] + offset for lane, offset in enumerate(offsets)]


def test_flips_inside_the_bracket_take_only_the_bisections():
    offsets = [0.003, -0.007, 0.0, 0.0085, -0.0125, 0.005, -0.001]
    bench = FakeLanes(typical_plus(offsets))
    found = lanes.run_mismatch(bench, 65)
    for lane, flip in enumerate(bench.flips):
        assert abs(found[lane] - flip) <= 0.0005
    assert bench.samples == lanes.LANES * lanes.MISMATCH_BISECTIONS


@pytest.mark.parametrize("offset", [-0.041, -0.0135, 0.0095, 0.019])
def test_a_flip_outside_the_bracket_is_found_either_side(offset):
    offsets = [0.0] * lanes.LANES
    offsets[4] = offset
    bench = FakeLanes(typical_plus(offsets))
    found = lanes.mismatch_threshold(bench, 4, 65)
    assert abs(found - bench.flips[4]) <= 0.0005


def test_a_lane_that_never_flips_fails():
    offsets = [0.0] * lanes.LANES
    offsets[2] = 1.0
    with pytest.raises(lanes.SimulationError):
        lanes.mismatch_threshold(FakeLanes(typical_plus(offsets)), 2, 65)


class FakeSpice:
    """Halts the transient where cp would rise, and resumes to where the last stop condition asks."""

    def __init__(self, cp_ns, vdd=1.8):
        self.cp_ns = cp_ns
        self.vdd = vdd
        self.commands = []
        self.end = None
        self.read_at = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            self.end = self.cp_ns if self.cp_ns is not None else lanes.STOP_NS
        elif text == "resume":
            stops = [line for line in self.commands if line.startswith("stop when time")]
            last_delete = max(index for index, line in enumerate(self.commands) if line == "delete all")
            wanted = [line for line in stops if self.commands.index(line) > last_delete]
            self.end = float(wanted[-1].split(">")[1]) * 1e9 if wanted else lanes.STOP_NS
        return []

    def vector(self, name):
        assert name == "time"
        return [0.0, self.end * 1e-9]

    def value_at(self, name, time):
        self.read_at.append((name, time))
        return self.vdd if name in ("v(q0)", "v(q1)") else (1.74 if name == "v(vmon)" else 0.0)


def spice_bench(cp_ns):
    bench = lanes.LaneBench.__new__(lanes.LaneBench)
    bench.spice = FakeSpice(cp_ns)
    bench.vdd = 1.8
    bench.samples = 0
    return bench


def test_a_sample_ends_a_settling_time_after_cp():
    bench = spice_bench(8.7)
    bits, die_rail = bench.sample(1.74, 65)
    assert bits == [1, 1, 0, 0, 0, 0, 0]
    assert die_rail == 1.74
    assert "stop when v(xdut.cp) > 0.9000" in bench.spice.commands
    assert bench.spice.commands[-2:] == ["resume", "delete all"]
    reads = [time for name, time in bench.spice.read_at if name.startswith("v(q")]
    assert reads == [pytest.approx((8.7 + lanes.SETTLE_NS) * 1e-9)] * lanes.LANES
    assert ("v(vmon)", pytest.approx(lanes.LAUNCH_NS * 1e-9)) in bench.spice.read_at


def test_a_run_that_never_halts_is_read_at_its_end():
    bench = spice_bench(None)
    bench.sample(1.74, 127)
    assert "resume" not in bench.spice.commands
    assert bench.spice.commands[-1] == "delete all"
    reads = [time for name, time in bench.spice.read_at if name.startswith("v(q")]
    assert reads == [pytest.approx(lanes.STOP_NS * 1e-9)] * lanes.LANES


def test_cp_high_before_the_launch_runs_the_whole_sample():
    bench = spice_bench(1.0)
    bench.sample(1.74, 65)
    assert bench.spice.commands[-2:] == ["resume", "delete all"]
    assert not any(line.startswith("stop when time") for line in bench.spice.commands)
    reads = [time for name, time in bench.spice.read_at if name.startswith("v(q")]
    assert reads == [pytest.approx(lanes.STOP_NS * 1e-9)] * lanes.LANES


class ResolvingSpice(FakeSpice):
    """Lane 3 sits between the logic levels until the end of the sample, where it has resolved high."""

    def value_at(self, name, time):
        if name == "v(q3)":
            self.read_at.append((name, time))
            return self.vdd if time >= lanes.STOP_NS * 1e-9 - 1e-12 else 0.5 * self.vdd
        return super().value_at(name, time)


def test_a_lane_still_resolving_is_read_at_the_end_of_the_sample():
    bench = spice_bench(8.7)
    bench.spice = ResolvingSpice(8.7)
    bits, _ = bench.sample(1.74, 65)
    assert bits == [1, 1, 0, 1, 0, 0, 0]
    assert bench.spice.commands.count("resume") == 2
    reads = [time for name, time in bench.spice.read_at if name == "v(q3)"]
    assert reads == [pytest.approx((8.7 + lanes.SETTLE_NS) * 1e-9), pytest.approx(lanes.STOP_NS * 1e-9)]
    assert bench.samples == 1


def test_a_lane_undecided_at_the_end_of_the_sample_fails():
    bench = spice_bench(None)
    bench.spice = ResolvingSpice(None)
    bench.spice.value_at = lambda name, time: 0.9 if name.startswith("v(q") else 1.74
    with pytest.raises(lanes.measure.MeasureError, match="undecided"):
        bench.sample(1.74, 65)


class CodedLanes(lanes.LaneBench):
    """Lanes that move 3 mV down a code, and a middle lane that calibrates to a given code at each rail."""

    def __init__(self, calibrated):
        self.calibrated = calibrated
        self.samples = 0

    def sample(self, rail, code, cal=False):
        self.samples += 1
        if cal:
            return [0, 0, 0, int(code > self.calibrated[rail]), 0, 0, 0], rail
        flips = [nominal + 0.0021 - 0.003 * (code - 65) for nominal in measure.NOMINAL_V]
        return [int(rail > flip) for flip in flips], rail


def test_each_distinct_code_is_bisected_once():
    bench = CodedLanes({0.0: 66, 1.60: 65, 1.90: 65})
    codes, bubbles, by_code = lanes.run_thresholds(bench)
    assert codes == {0.0: 66, 1.60: 65, 1.90: 65}
    assert bubbles == 0
    assert sorted(by_code) == [65, 66]
    for code, thresholds in by_code.items():
        for lane, found in enumerate(thresholds):
            flip = measure.NOMINAL_V[lane] + 0.0021 - 0.003 * (code - 65)
            assert abs(found - flip) <= lanes.RESOLUTION
    calibrations = 3 * 7
    swept = len(lanes.SWEEP) + lanes.LANES * lanes.BISECTIONS
    # lane 3 first from a 4 mV step, the others from the shift it showed and a 2 mV step
    assert bench.samples == calibrations + swept + (2 + 3) + (lanes.LANES - 1) * (2 + 2)


def test_lanes_far_from_the_swept_code_are_still_found():
    bench = CodedLanes({0.0: 69, 1.60: 65, 1.90: 64})
    codes, _, by_code = lanes.run_thresholds(bench)
    assert sorted(by_code) == [64, 65, 69]
    for code, thresholds in by_code.items():
        for lane, found in enumerate(thresholds):
            flip = measure.NOMINAL_V[lane] + 0.0021 - 0.003 * (code - 65)
            assert abs(found - flip) <= lanes.RESOLUTION
