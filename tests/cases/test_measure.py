import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_logic_level():
    assert measure.logic_level(1.75, 1.8) == 1
    assert measure.logic_level(0.02, 1.8) == 0
    with pytest.raises(MeasureError):
        measure.logic_level(0.9, 1.8)
    with pytest.raises(MeasureError):
        measure.logic_level(float("nan"), 1.8)


@pytest.mark.parametrize("target", [0, 1, 37, 64, 100, 126, 127])
def test_search_finds_largest_code_reading_zero(target):
    calls = []

    def reads_one(code):
        calls.append(code)
        return code > target

    assert measure.search_code(reads_one) == target
    assert len(calls) == 7
    assert calls[0] == 64


def test_bubbles():
    good = [[1] * ones + [0] * (7 - ones) for ones in range(8)]
    assert measure.bubble_count(good) == 0
    assert measure.bubble_count(good + [[1, 0, 1, 0, 0, 0, 0], [0, 1, 1, 1, 1, 1, 1]]) == 2
    with pytest.raises(MeasureError):
        measure.bubble_count([])


def test_bracket_from_sweep():
    levels = [1.60, 1.61, 1.62, 1.63]
    assert measure.bracket_from_sweep(levels, [0, 0, 1, 1]) == (1.61, 1.62)
    # a lone early 1 below a 0 does not count as the rise
    assert measure.bracket_from_sweep(levels, [1, 0, 1, 1]) == (1.61, 1.62)
    assert measure.bracket_from_sweep(levels, [1, 1, 1, 1]) == (None, 1.60)
    assert measure.bracket_from_sweep(levels, [0, 0, 1, 0]) == (1.63, None)
    with pytest.raises(MeasureError):
        measure.bracket_from_sweep(levels, [0, 1])
    with pytest.raises(MeasureError):
        measure.bracket_from_sweep(list(reversed(levels)), [0, 0, 1, 1])


def test_bisection_lands_on_threshold_with_die_offset():
    threshold = 1.7412

    def reads_one(rail):
        die = rail - 0.0004
        return die > threshold, die

    found = measure.bisect_threshold(reads_one, 1.73, 1.75, 8)
    assert found == pytest.approx(threshold, abs=0.0001)
    with pytest.raises(MeasureError):
        measure.bisect_threshold(reads_one, 1.75, 1.73, 5)


def test_threshold_figures_are_magnitudes_in_both_signs():
    nominal = list(measure.NOMINAL_V)
    low = list(nominal)
    low[3] = 1.74 - 0.0062
    low[6] = nominal[6] - 0.021
    figures = measure.threshold_figures(low, 1.74)
    assert figures["mid_error_mv"] == pytest.approx(6.2)
    assert figures["mid_error_signed_mv"] == pytest.approx(-6.2)
    assert figures["lane_error_mv"] == pytest.approx(21.0)
    assert figures["lane_error_signed_mv"] == pytest.approx(-21.0)
    high = list(nominal)
    high[0] = nominal[0] + 0.013
    high[5] = nominal[5] - 0.009
    assert measure.threshold_figures(high, 1.74)["lane_error_mv"] == pytest.approx(13.0)
    high[0], high[5] = nominal[0] - 0.009, nominal[5] + 0.013
    assert measure.threshold_figures(high, 1.74)["lane_error_mv"] == pytest.approx(13.0)
    assert figures["lane6_mv"] == pytest.approx(1839.0)
    with pytest.raises(MeasureError):
        measure.threshold_figures(nominal[:6], 1.74)



def test_calibrations_judged_by_the_worst_in_either_order():
    nominal = list(measure.NOMINAL_V)
    low = list(nominal)
    low[3] = 1.74 - 0.0177
    low[0] = nominal[0] - 0.004
    high = list(nominal)
    high[3] = 1.74 + 0.0058
    high[6] = nominal[6] + 0.031
    for first, second in ((70, 65), (65, 70)):
        thresholds = {first: low, second: high}
        codes = {0.0: first, 1.60: second, 1.90: second}
        figures = measure.calibration_figures(codes, thresholds, 1.74)
        assert figures["mid_error_mv"] == pytest.approx(17.7)
        assert figures["mid_error_signed_mv"] == pytest.approx(-17.7)
        assert figures["lane_error_mv"] == pytest.approx(31.0)
        assert figures["lane_error_signed_mv"] == pytest.approx(31.0)
        assert figures["cal_0mv_code"] == first
        assert figures["cal_1900mv_code"] == second
        assert figures["cal_0mv_mid_error_signed_mv"] == pytest.approx(-17.7)
        assert figures["cal_1600mv_mid_error_signed_mv"] == pytest.approx(5.8)
        assert figures["code_spread"] == 5


def test_calibrations_reject_missing_input():
    nominal = list(measure.NOMINAL_V)
    with pytest.raises(MeasureError):
        measure.calibration_figures({}, {65: nominal}, 1.74)
    with pytest.raises(MeasureError):
        measure.calibration_figures({0.0: 64, 1.60: 65}, {65: nominal}, 1.74)
    with pytest.raises(MeasureError):
        measure.calibration_figures({1.60: 65}, {65: nominal[:6]}, 1.74)

def test_min_spacing():
    thresholds = [1.62, 1.66, 1.70, 1.74, 1.78, 1.82, 1.86]
    assert measure.min_spacing_mv(thresholds) == pytest.approx(40.0)
    squeezed = list(thresholds)
    squeezed[2] = 1.731
    assert measure.min_spacing_mv(squeezed) == pytest.approx(9.0)
    crossed = list(thresholds)
    crossed[4], crossed[5] = 1.82, 1.78
    assert measure.min_spacing_mv(crossed) == pytest.approx(-40.0)


def test_expected_counts_of_the_five_levels():
    assert [measure.expected_count(rail) for rail in (1.60, 1.68, 1.76, 1.84, 1.90)] == [0, 2, 4, 6, 7]


def test_read_error_both_signs():
    assert measure.read_error_lanes([0, 2, 4, 6, 7], [0, 2, 4, 6, 7]) == 0
    assert measure.read_error_lanes([0, 1, 4, 6, 7], [0, 2, 4, 6, 7]) == 1
    assert measure.read_error_lanes([0, 2, 4, 6, 5], [0, 2, 4, 6, 7]) == 2
    assert measure.read_error_lanes([2, 2, 4, 6, 7], [0, 2, 4, 6, 7]) == 2
    with pytest.raises(MeasureError):
        measure.read_error_lanes([0, 2], [0, 2, 4])


def test_crossings_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0]
    assert measure.crossings(times, values, 0.9) == pytest.approx([0.5])
    assert measure.crossings(times, values, 0.9, rising=False) == pytest.approx([2.5])


def test_power_of_a_known_load_in_both_directions():
    times = [index * 1e-7 for index in range(11)]
    one_volt = [1.0] * 11
    load = [2e-6] * 11
    assert measure.power_uw(times, {"vdd": (one_volt, load)}, 0.0, 1e-6) == pytest.approx(2.0)
    back = [-2e-6] * 11
    assert measure.power_uw(times, {"vdd": (one_volt, back)}, 0.0, 1e-6) == pytest.approx(-2.0)
    pins = {"vdd": ([1.8] * 11, [5e-6] * 11), "vmon": ([1.7] * 11, [1e-6] * 11)}
    assert measure.power_uw(times, pins, 0.0, 1e-6) == pytest.approx(10.7)


def test_power_window_average_of_a_pulse():
    times = [0.0, 1e-7, 1e-7, 2e-7, 1e-6]
    current = [10e-6, 10e-6, 0.0, 0.0, 0.0]
    volts = [1.8] * 5
    assert measure.power_uw(times, {"vdd": (volts, current)}, 0.0, 1e-6) == pytest.approx(1.8)


def test_power_rejects_missing_or_garbled_input():
    times = [0.0, 1e-6]
    with pytest.raises(MeasureError):
        measure.power_uw(times, {}, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        measure.power_uw(times, {"vdd": ([1.8], [1e-6, 1e-6])}, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        measure.power_uw(times, {"vdd": ([1.8, 1.8], [1e-6, 1e-6])}, 0.0, 2e-6)


def test_cal_cycles_counts_edges_after_release():
    clock = [index * 1e-7 + 5e-8 for index in range(200)]
    assert measure.cal_cycles(clock, 1e-6, 1e-6 + 81e-7 + 6e-8) == 82
    assert measure.cal_cycles(clock, 1e-6, 1e-6 + 81e-7 + 4e-8) == 81
    with pytest.raises(MeasureError):
        measure.cal_cycles(clock, 1e-6, None)
    with pytest.raises(MeasureError):
        measure.cal_cycles(clock, 1e-6, 5e-7)


def test_average_is_exact_for_a_ramp():
    times = [0.0, 1.0]
    assert measure.average(times, [0.0, 2.0], 0.0, 1.0) == pytest.approx(1.0)
    assert measure.average(times, [0.0, 2.0], 0.5, 1.0) == pytest.approx(1.5)
    assert not math.isnan(measure.average(times, [3.0, 3.0], 0.2, 0.4))


def test_offsets_against_lane_three_in_both_signs():
    graded = [1.600 + 0.04 * lane for lane in range(7)]
    assert measure.offset_figures(graded)["offset_error_mv"] == pytest.approx(0.0, abs=1e-9)
    # a common shift of every lane is no offset
    assert measure.offset_figures([v + 0.013 for v in graded])["offset_error_mv"] == pytest.approx(0.0, abs=1e-9)
    wide = list(graded)
    wide[0] -= 0.011
    wide[6] += 0.007
    figures = measure.offset_figures(wide)
    assert figures["offset_error_mv"] == pytest.approx(11.0)
    assert figures["offset_error_signed_mv"] == pytest.approx(-11.0)
    assert figures["lane0_offset_mv"] == pytest.approx(-11.0)
    assert figures["lane6_offset_mv"] == pytest.approx(7.0)
    wide[0], wide[6] = graded[0] - 0.007, graded[6] + 0.011
    assert measure.offset_figures(wide)["offset_error_signed_mv"] == pytest.approx(11.0)
    # lane 3 moved alone moves every offset the other way
    middle = list(graded)
    middle[3] += 0.020
    figures = measure.offset_figures(middle)
    assert figures["offset_error_mv"] == pytest.approx(20.0)
    assert figures["lane3_offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lane4_offset_mv"] == pytest.approx(-20.0)
    # spacing of twice the step is 40 mV a lane off
    double = [1.50 + 0.08 * lane for lane in range(7)]
    assert measure.offset_figures(double)["offset_error_mv"] == pytest.approx(120.0)


def test_offsets_reject_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        measure.offset_figures([1.62, 1.66, 1.70])
    with pytest.raises(MeasureError):
        measure.offset_figures([1.62, 1.66, 1.70, float("nan"), 1.78, 1.82, 1.86])


def test_figures_printed_one_line_each(capsys):
    measure.print_figures({"mid_error_mv": 1.23456, "bubbles": 0, "code": 65})
    assert capsys.readouterr().out == "mid_error_mv = 1.2346\nbubbles = 0\ncode = 65\n"


def test_slopes_per_unit_of_span_in_both_signs():
    lower = [1.62 + 0.04 * lane for lane in range(7)]
    upper = [volts + 0.036 for volts in lower]
    upper[5] = lower[5] - 0.012
    found = measure.slopes(lower, upper, 0.04)
    assert found[0] == pytest.approx(0.9)
    assert found[5] == pytest.approx(-0.3)
    # the ends swapped give the same slopes
    assert measure.slopes(upper, lower, -0.04) == pytest.approx(found)
    assert measure.slopes(lower, upper, 100.0)[0] * 1e3 == pytest.approx(0.36)


def test_slopes_reject_missing_or_garbled_input():
    lower = [1.62 + 0.04 * lane for lane in range(7)]
    with pytest.raises(MeasureError):
        measure.slopes(lower[:6], lower, 0.04)
    with pytest.raises(MeasureError):
        measure.slopes(lower, lower[:3] + [float("nan")] + lower[4:], 0.04)
    with pytest.raises(MeasureError):
        measure.slopes(lower, lower, 0.0)


def test_worst_lane_by_magnitude_in_either_order():
    values = [0.1, -0.2, 0.05, 0.0, 0.15, -0.41, 0.4]
    assert measure.worst_lane(values) == 5
    assert measure.worst_lane([-value for value in values]) == 5
    assert measure.worst_lane(list(reversed(values))) == 1
    values[6] = 0.42
    assert measure.worst_lane(values) == 6
    with pytest.raises(MeasureError):
        measure.worst_lane(values[:6])
    with pytest.raises(MeasureError):
        measure.worst_lane(values[:6] + [float("nan")])


def test_code_margin_from_either_end():
    assert measure.code_margin([66, 65, 67]) == 60
    assert measure.code_margin([17, 16, 114]) == 13
    assert measure.code_margin([114, 16]) == 13
    assert measure.code_margin([1, 126]) == 1
    assert measure.code_margin([126, 40]) == 1
    assert measure.code_margin([0, 60]) == 0
    assert measure.code_margin([60, 127]) == 0


def test_code_margin_rejects_missing_or_garbled_codes():
    for codes in ([], [65, 128], [-1], [65.0], ["65"], [True]):
        with pytest.raises(MeasureError):
            measure.code_margin(codes)
