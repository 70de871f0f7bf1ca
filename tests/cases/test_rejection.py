import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import lanes  # noqa: E402
import measure  # noqa: E402
import rejection  # noqa: E402


class FakeSpice:
    """Keeps the supply and temperature that the bench sets; the delay line's edge slows with temperature."""

    def __init__(self, bench, temperature_reaches=True, pin_drop=0.0):
        self.bench = bench
        self.temperature_reaches = temperature_reaches
        self.pin_drop = pin_drop

    def command(self, text):
        if text.startswith("alter vsupply dc="):
            self.bench.supply = float(text.split("=")[1])
        elif text.startswith("option temp="):
            if self.temperature_reaches:
                self.bench.temperature = float(text.split("=")[1])
        else:
            raise AssertionError(f"unexpected command {text!r}")
        return []

    def vector(self, name):
        if name == "time":
            return [0.0, 3e-9, 20e-9]
        assert name == "v(xdut.cp)"
        # a ramp from the launch at 3 ns that crosses half the supply this many ns later
        edge = 6.0 * (1 + 0.002 * (self.bench.temperature - 27))
        return [0.0, 0.0, 0.9 * 17.0 / edge]

    def value_at(self, name, time):
        assert name == "v(vdd)"
        return self.bench.supply - self.pin_drop


class FakeLanes(lanes.LaneBench):
    """Lanes at the typical thresholds, moved in proportion to the supply and the temperature."""

    def __init__(self, supply_slopes, drifts_mv_per_c, calibrated_code=66, **spice):
        self.vdd = 1.8
        self.vref = 1.74
        self.supply = self.vdd
        self.temperature = 27.0
        self.supply_slopes = supply_slopes
        self.drifts = drifts_mv_per_c
        self.calibrated_code = calibrated_code
        self.samples = 0
        self.spice = FakeSpice(self, **spice)

    def flip(self, lane):
        return (lanes.TYPICAL_THRESHOLDS[lane] + self.supply_slopes[lane] * (self.supply - self.vdd)
                + self.drifts[lane] * 1e-3 * (self.temperature - 27.0))

    def sample(self, rail, code, cal=False):
        self.samples += 1
        if cal:
            return [0, 0, 0, int(code > self.calibrated_code), 0, 0, 0], rail
        assert code == self.calibrated_code
        return [int(rail > self.flip(lane)) for lane in range(lanes.LANES)], rail


SLOPES = [0.76, 0.82, 0.86, 0.9, 0.95, 0.97, 1.04]
DRIFTS = [-0.19, -0.1, 0.0, 0.08, 0.15, 0.25, 0.33]


def test_supply_rejection_of_known_lanes():
    bench = FakeLanes(SLOPES, DRIFTS)
    figures = rejection.run_supply(bench, 66)
    assert figures["supply_rejection_mv_per_mv"] == pytest.approx(1.04, abs=0.03)
    assert figures["supply_rejection_signed_mv_per_mv"] == pytest.approx(1.04, abs=0.03)
    assert figures["supply_rejection_lane"] == 6
    for lane, slope in enumerate(SLOPES):
        assert figures[f"lane{lane}_supply_rejection_mv_per_mv"] == pytest.approx(slope, abs=0.03)
        assert figures[f"lane{lane}_high_supply_mv"] == pytest.approx(
            (lanes.TYPICAL_THRESHOLDS[lane] + 0.02 * slope) * 1e3, abs=0.6)
    assert bench.supply == pytest.approx(1.8)
    assert bench.samples < 70


def test_supply_rejection_worst_lane_in_either_order_and_sign():
    slopes = [-value for value in reversed(SLOPES)]
    figures = rejection.run_supply(FakeLanes(slopes, DRIFTS), 66)
    assert figures["supply_rejection_mv_per_mv"] == pytest.approx(1.04, abs=0.03)
    assert figures["supply_rejection_signed_mv_per_mv"] == pytest.approx(-1.04, abs=0.03)
    assert figures["supply_rejection_lane"] == 0
    small = [0.05, 0.02, -0.21, 0.01, 0.12, 0.0, 0.1]
    figures = rejection.run_supply(FakeLanes(small, DRIFTS), 66)
    assert figures["supply_rejection_mv_per_mv"] == pytest.approx(0.21, abs=0.03)
    assert figures["supply_rejection_lane"] == 2


def test_temperature_drift_of_known_lanes():
    bench = FakeLanes(SLOPES, DRIFTS)
    figures = rejection.run_temperature(bench, 66, 27.0)
    assert figures["temperature_drift_mv_per_c"] == pytest.approx(0.33, abs=0.012)
    assert figures["temperature_drift_lane"] == 6
    assert figures["lane0_temperature_drift_mv_per_c"] == pytest.approx(-0.19, abs=0.012)
    assert figures["lane0_cold_mv"] == pytest.approx((lanes.TYPICAL_THRESHOLDS[0] + 27 * 0.19e-3) * 1e3, abs=0.6)
    assert figures["cp_delay_hot_ns"] > figures["cp_delay_cold_ns"]
    assert bench.temperature == 27.0
    drifts = list(DRIFTS)
    drifts[0] = -0.4
    figures = rejection.run_temperature(FakeLanes(SLOPES, drifts), 66, 27.0)
    assert figures["temperature_drift_mv_per_c"] == pytest.approx(0.4, abs=0.012)
    assert figures["temperature_drift_signed_mv_per_c"] == pytest.approx(-0.4, abs=0.012)


def test_a_temperature_that_never_reaches_the_devices_fails():
    with pytest.raises(rejection.SimulationError, match="temperature"):
        rejection.run_temperature(FakeLanes(SLOPES, DRIFTS, temperature_reaches=False), 66, 27.0)
    with pytest.raises(measure.MeasureError):
        rejection.check_temperature(float("nan"), 6.0)


def test_a_supply_that_never_reaches_the_pin_fails():
    with pytest.raises(rejection.SimulationError, match="vdd at the pin"):
        rejection.run_supply(FakeLanes(SLOPES, DRIFTS, pin_drop=0.02), 66)
    with pytest.raises(rejection.SimulationError):
        rejection.check_supply([float("nan")], [1.82])


def test_shift_on_the_line_through_the_nearest_lanes():
    assert rejection.predicted_shift(2, {3: 0.018}) == pytest.approx(0.018)
    assert rejection.predicted_shift(4, {3: 0.018, 2: 0.016}) == pytest.approx(0.020)
    assert rejection.predicted_shift(1, {3: 0.018, 2: 0.016, 4: 0.020}) == pytest.approx(0.014)
    assert rejection.predicted_shift(6, {3: 0.0, 2: 0.0, 4: -0.003, 5: -0.005}) == pytest.approx(-0.007)
    with pytest.raises(measure.MeasureError):
        rejection.predicted_shift(2, {})


def test_missing_corner_or_inputs_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert rejection.main() == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert rejection.main() == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert rejection.main() == 1


class OneLane:
    """Lane 0 flips at a known rail; the die-side rail sits 2 mV below the stimulus."""

    def __init__(self, flip):
        self.flip = flip
        self.samples = 0

    def sample(self, rail, code):
        self.samples += 1
        return [int(rail - 0.002 > self.flip)] + [0] * 6, rail - 0.002


@pytest.mark.parametrize("miss", [0.0003, -0.0004, 0.0012, -0.0013, 0.0071, -0.0254])
def test_a_lane_is_found_to_the_resolution_from_either_side(miss):
    bench = OneLane(1.7013)
    found = rejection.threshold_near(bench, 0, 66, 1.7013 + 0.002 + miss, 0.001)
    assert found == pytest.approx(1.7013, abs=0.5 * rejection.RESOLUTION + 1e-9)
    if abs(miss) < 0.0005:
        assert bench.samples == 2


def test_a_lane_that_never_flips_fails():
    with pytest.raises(measure.MeasureError, match="still reads 0"):
        rejection.threshold_near(OneLane(2.5), 0, 66, 1.70, 0.001)
    with pytest.raises(measure.MeasureError, match="still reads 1"):
        rejection.threshold_near(OneLane(0.5), 0, 66, 1.70, 0.001)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_temperature_drift_only_at_typical(monkeypatch, tmp_path, capsys, corner):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(rejection.lanes, "LaneBench", lambda folder: FakeLanes(SLOPES, DRIFTS, calibrated_code=66))
    assert rejection.main() == 0
    printed = capsys.readouterr().out
    assert "code = 66\n" in printed
    assert "supply_rejection_mv_per_mv = " in printed
    assert ("temperature_drift_mv_per_c = " in printed) == (corner == "tt")
