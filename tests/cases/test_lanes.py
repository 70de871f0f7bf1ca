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
