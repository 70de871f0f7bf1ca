import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
# loaded under another name, because benches/model.py would hide the model package
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
measure = model_bench.measure


def reads_one_above(threshold, calls):
    def reads_one(rail):
        calls.append(rail)
        return rail > threshold
    return reads_one


@pytest.mark.parametrize("threshold, samples", [(1.7402, 2), (1.7392, 2), (1.7422, 3), (1.7338, 4), (1.7601, 6)])
def test_bracket_holds_the_threshold(threshold, samples):
    calls = []
    low, high = measure.bracket_from(reads_one_above(threshold, calls), 1.740, 0.001)
    assert low < threshold <= high
    assert len(calls) == samples
    doublings = math.log2((high - low) / 0.001)
    assert doublings == pytest.approx(round(doublings))
    assert (high - low) / 2 ** measure.bisections(low, high, 0.0005) <= 0.0005 + 1e-12


def test_bracket_that_never_flips_fails():
    with pytest.raises(measure.MeasureError):
        measure.bracket_from(lambda rail: True, 1.74, 0.001)
    with pytest.raises(measure.MeasureError):
        measure.bracket_from(lambda rail: False, 1.74, 0.001)


def test_bisections_to_half_a_millivolt():
    assert measure.bisections(1.7395, 1.7405, 0.0005) == 1
    assert measure.bisections(1.7395, 1.7415, 0.0005) == 2
    assert measure.bisections(1.740, 1.748, 0.0005) == 4
    with pytest.raises(measure.MeasureError):
        measure.bisections(1.75, 1.74, 0.0005)


@pytest.mark.parametrize("model, transistors, worst", [
    ([1.62, 1.66, 1.70, 1.743, 1.78, 1.82, 1.86], [1.62, 1.66, 1.70, 1.74, 1.785, 1.82, 1.86], -0.005),
    ([1.62, 1.66, 1.70, 1.745, 1.78, 1.82, 1.86], [1.62, 1.66, 1.70, 1.74, 1.783, 1.82, 1.86], 0.005),
])
def test_worst_error_keeps_its_sign_in_both_orders(model, transistors, worst):
    assert model_bench.worst_error(model, transistors) == pytest.approx(worst)


def test_worst_error_needs_seven_lanes():
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.worst_error([1.7] * 6, [1.7] * 7)


def test_missing_noise_estimate_fails(monkeypatch, tmp_path):
    import model
    monkeypatch.setitem(sys.modules, "model.noise", None)
    monkeypatch.delattr(model, "noise", raising=False)
    with pytest.raises(model_bench.ModelError):
        model_bench.timing_noise("header", "netlist", tmp_path, 64, 1.8)


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_bench.main() == 1
    printed = capsys.readouterr()
    assert "threshold_error_mv" not in printed.out
    assert "absent.spice" in printed.err


def test_failed_noise_estimate_fails(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.timing_noise(str(tmp_path / "absent_header"), str(tmp_path / "absent_netlist"), tmp_path, 64, 1.8)


class FakeLanes(model_bench.LaneBench):
    """Lane 2 flips at a known rail; the die-side rail sits 3 mV below the stimulus."""

    def __init__(self, flip):
        self.flip = flip
        self.samples = 0

    def sample(self, rail, code, cal=False):
        self.samples += 1
        die_rail = rail - 0.003
        return [int(die_rail > self.flip)] * 7, die_rail


@pytest.mark.parametrize("guess", [1.690, 1.722])
def test_threshold_near_finds_a_known_flip_from_either_side(guess):
    bench = FakeLanes(1.7043)
    found = bench.threshold_near(2, 64, guess, 0.001, 0.0005)
    assert abs(found - 1.7043) <= 0.0005


def test_threshold_near_fails_without_a_flip():
    with pytest.raises(measure.MeasureError):
        FakeLanes(2.5).threshold_near(2, 64, 1.70, 0.001, 0.0005)
