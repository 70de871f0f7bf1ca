import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import measure  # noqa: E402
import tracking  # noqa: E402

REFERENCE = 1.74
LSB = 0.002


class Lane:
    """Lane 3's threshold falls by one LSB a code: offset is its distance from the reference at code 64."""

    def __init__(self, offset, lsb=LSB):
        self.offset = offset
        self.lsb = lsb
        self.reference_samples = []

    def threshold(self, code):
        return REFERENCE + self.offset - (code - 64) * self.lsb

    def reference_reads_one(self, code):
        self.reference_samples.append(code)
        return REFERENCE > self.threshold(code)

    def sample(self, rail, code):
        return int(rail > self.threshold(code)), rail


def recover(offset, references=64, interval=4):
    lane = Lane(offset)
    window = tracking.Window(lane.sample, REFERENCE)
    return tracking.recovery_samples(lane.reference_reads_one, window, 64, interval, references), lane, window


def test_thresholds_fallen_are_raised_on_every_second_reference_sample():
    # 50.5 mV low needs 18 steps down, taken by the tests of the working code, reference samples 1, 3 ... 35
    (samples, code, codes), lane, _ = recover(-0.0505)
    assert samples == 35 * 4
    assert code == 46 and codes == list(range(64, 45, -1))
    assert lane.reference_samples[:4] == [64, 64, 63, 63]


def test_thresholds_risen_are_lowered_by_the_tests_of_the_code_above():
    # 20.5 mV high needs 3 steps up, taken on reference samples 2, 4 and 6
    (samples, code, codes), lane, _ = recover(0.0205)
    assert samples == 6 * 4
    assert codes == [64, 65, 66, 67]
    assert lane.reference_samples[:3] == [64, 65, 65]


def test_interval_scales_the_count():
    (samples_4, _, _), _, _ = recover(-0.021, interval=4)
    (samples_16, _, _), _, _ = recover(-0.021, interval=16)
    assert samples_4 == 5 * 4
    assert samples_16 == 5 * 16


def test_a_lane_already_inside_takes_no_sample():
    (samples, code, codes), lane, window = recover(0.0149)
    assert (samples, code, codes) == (0, 64, [64])
    assert lane.reference_samples == [] and window.samples == 2


def test_a_lane_that_does_not_recover_reports_none():
    (samples, code, codes), lane, _ = recover(-0.0505, references=16)
    assert samples is None
    assert code == 56 and len(lane.reference_samples) == 16


def test_code_held_at_the_ends_of_its_range():
    lane = Lane(-0.5)
    result = tracking.recovery_samples(lane.reference_reads_one, lambda code: False, 1, 4, 6)
    assert result == (None, 0, [1, 0])
    lane = Lane(0.5)
    result = tracking.recovery_samples(lane.reference_reads_one, lambda code: False, 126, 4, 6)
    assert result == (None, 127, [126, 127])
    assert lane.reference_samples[-2:] == [127, 127]


def test_window_tries_the_side_that_failed_last_first():
    lane = Lane(-0.030)
    window = tracking.Window(lane.sample, REFERENCE)
    assert not window(64)
    assert window.samples == 1 and window.first == 0
    assert not window(64)
    assert window.samples == 2
    high = Lane(0.030)
    window = tracking.Window(high.sample, REFERENCE)
    assert not window(64)
    assert window.samples == 2 and window.first == 1


@pytest.mark.parametrize("offset, inside", [(-0.0151, False), (-0.0149, True), (0.0149, True), (0.0151, False)])
def test_window_edges(offset, inside):
    window = tracking.Window(Lane(offset).sample, REFERENCE)
    assert window(64) is inside


def test_a_die_rail_away_from_the_stimulus_fails():
    window = tracking.Window(lambda rail, code: (0, rail - 0.002), REFERENCE)
    with pytest.raises(measure.MeasureError):
        window(64)


@pytest.mark.parametrize("read", [(None, REFERENCE), (1, math.nan), (2, REFERENCE)])
def test_a_garbled_read_fails(read):
    bit, rail = read
    window = tracking.Window(lambda level, code: (bit, level if rail == REFERENCE else rail), REFERENCE)
    with pytest.raises(measure.MeasureError):
        window(64)


@pytest.mark.parametrize("code, interval, references", [(-1, 4, 16), (128, 4, 16), (64, 0, 16), (64, 4, 0)])
def test_settings_out_of_range_fail(code, interval, references):
    lane = Lane(-0.05)
    with pytest.raises(measure.MeasureError):
        tracking.recovery_samples(lane.reference_reads_one, lambda code: False, code, interval, references)


def test_missing_bench_inputs_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tracking.main([]) == 1


class FakeBench:
    """Lane 3 as above, with the supply step moving its threshold by 0.8 mV per mV."""

    def __init__(self):
        self.vdd = 1.8
        self.vref = REFERENCE
        self.samples = 0
        self.commands = []
        self.spice = self

    def command(self, text):
        self.commands.append(text)

    def lane(self):
        return Lane(-0.8 * (1.8 - self.vdd) + 0.002)

    def calibrate(self):
        return 64

    def sample(self, rail, code, cal=False):
        self.samples += 1
        lane = self.lane()
        if cal:
            return [0, 0, 0, int(lane.reference_reads_one(code)), 0, 0, 0], rail
        return [0, 0, 0, lane.sample(rail, code)[0], 0, 0, 0], rail


def test_run_steps_the_clean_supply_alone_and_prints_a_failing_count():
    bench = FakeBench()
    figures = tracking.run(bench, 16)
    assert bench.commands == ["alter vsupply dc=1.8000", "alter vsupply dc=1.7400"]
    assert bench.vdd == pytest.approx(1.74)
    # 46 mV low needs 16 steps down, beyond 16 reference samples
    assert figures["recovered"] == 0
    assert figures["recovery_samples"] == 68 and figures["samples_tracked"] == 64
    assert figures["final_code"] == 56
    figures = tracking.run(FakeBench(), 64)
    assert figures["recovered"] == 1 and figures["recovery_samples"] == 31 * 4
