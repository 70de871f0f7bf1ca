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


def nominal_plus(offsets):
    return [measure.NOMINAL_V[lane] + offset for lane, offset in enumerate(offsets)]


def test_flips_inside_the_bracket_take_only_the_bisections():
    offsets = [0.003, -0.007, 0.0, 0.012, -0.014, 0.005, -0.001]
    bench = FakeLanes(nominal_plus(offsets))
    found = lanes.run_mismatch(bench, 65)
    for lane, flip in enumerate(bench.flips):
        assert abs(found[lane] - flip) <= 0.0005
    assert bench.samples == lanes.LANES * lanes.MISMATCH_BISECTIONS


@pytest.mark.parametrize("offset", [-0.021, -0.0155, 0.0152, 0.023])
def test_a_flip_outside_the_bracket_is_found_either_side(offset):
    offsets = [0.0] * lanes.LANES
    offsets[4] = offset
    bench = FakeLanes(nominal_plus(offsets))
    found = lanes.mismatch_threshold(bench, 4, 65)
    assert abs(found - bench.flips[4]) <= 0.0005


def test_a_lane_that_never_flips_fails():
    offsets = [0.0] * lanes.LANES
    offsets[2] = 1.0
    with pytest.raises(lanes.SimulationError):
        lanes.mismatch_threshold(FakeLanes(nominal_plus(offsets)), 2, 65)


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
    assert bench.samples == calibrations + swept + (2 + 4) + (lanes.LANES - 1) * (2 + 3)


def test_lanes_far_from_the_swept_code_are_still_found():
    bench = CodedLanes({0.0: 69, 1.60: 65, 1.90: 64})
    codes, _, by_code = lanes.run_thresholds(bench)
    assert sorted(by_code) == [64, 65, 69]
    for code, thresholds in by_code.items():
        for lane, found in enumerate(thresholds):
            flip = measure.NOMINAL_V[lane] + 0.0021 - 0.003 * (code - 65)
            assert abs(found - flip) <= lanes.RESOLUTION
