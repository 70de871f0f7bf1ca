import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.characterise import boundary, delay_table, environment, sense_deck, table_codes  # noqa: E402
from model.thresholds import (DelayTable, FlipFlop, LaneParameters, ModelError, SenseCurve,  # noqa: E402
                              search_code, transition_widths, widest)

RAILS = [1.50, 1.58, 1.66, 1.74, 1.82, 1.90, 1.98]


def linear_table(base=3e-9, lsb=30e-12, pairs=None):
    return DelayTable(base, [lsb * (1 << bit) for bit in range(7)], pairs)


def exponential_curve(lane):
    # ln t is straight in the rail, so the interpolation is exact: t = 5 ns at 1.62 + 0.04 lane, 20 ns/V of
    # ln slope
    centre = 1.62 + 0.04 * lane
    return SenseCurve(RAILS, [5e-9 * math.exp(-(rail - centre) / 0.05) for rail in RAILS])


def parameters(calibration=4.4e-9, setup=0.5e-9):
    curves = [exponential_curve(lane) for lane in range(7)]
    return LaneParameters(linear_table(), curves, calibration, FlipFlop(0.8, setup))


def test_linear_table_by_hand():
    table = linear_table()
    assert table.delay(0) == pytest.approx(3e-9)
    assert table.delay(100) == pytest.approx(6e-9)
    assert table.lsb == pytest.approx(30e-12)
    steps = table.steps_lsb()
    assert len(steps) == 127
    assert all(step == pytest.approx(1.0) for step in steps.values())


def test_adjacent_pair_term_lands_on_its_codes():
    table = linear_table(pairs=[0, 0, 0, 0, 0, -45e-12])
    assert table.delay(96) == pytest.approx(3e-9 + 96 * 30e-12 - 45e-12)
    assert table.delay(80) == pytest.approx(3e-9 + 80 * 30e-12)
    assert table.delay(127) - table.delay(0) == pytest.approx(127 * 30e-12 - 45e-12)


def test_table_rebuilt_from_its_own_codes():
    reference = DelayTable(3.5e-9, [25e-12, 60e-12, 130e-12, 255e-12, 520e-12, 1030e-12, 2040e-12],
                           [-0.3e-12, -1.1e-12, -1.2e-12, -2.9e-12, -8.9e-12, -35.7e-12])
    rebuilt = delay_table([reference.delay(code) for code in table_codes()])
    for code in range(128):
        assert rebuilt.delay(code) == pytest.approx(reference.delay(code), abs=1e-16)


@pytest.mark.parametrize("bit4, bit6, depth, code", [(13, 57, -3, 64), (12, 57, -3, 16)])
def test_smallest_step_in_both_orders(bit4, bit6, depth, code):
    # in LSB of 30 ps: bit 4 alone dips by 16 - 1 - bit4 against bits 0 to 3, bit 6 by its shortfall
    # against bits 0 to 5; the deeper dip is found whether it comes first or last
    steps = [1, 2, 4, 8, bit4, 32, bit6]
    table = DelayTable(3e-9, [30e-12 * step for step in steps])
    smallest, found = table.smallest_step()
    assert found == code
    assert smallest == pytest.approx(depth * 127 / sum(steps))


@pytest.mark.parametrize("bit1, bit5, codes", [(5e-12, 14e-12, {32, 96}), (9e-12, 14e-12, set(range(2, 128, 4)))])
def test_largest_step_in_both_orders(bit1, bit5, codes):
    # a longer bit 1 lifts the steps into codes 2, 6, 10 and so on by its excess, and a longer bit 5 the
    # steps into 32 and 96 by its excess less bit 1's; 39 ps comes last in the first case and first in the
    # second
    steps = [30e-12 * (1 << bit) for bit in range(7)]
    steps[1] += bit1
    steps[5] += bit5
    table = DelayTable(3e-9, steps)
    largest, found = table.largest_step()
    assert found in codes
    assert largest == pytest.approx(39e-12 / ((127 * 30e-12 + bit1 + bit5) / 127))


def test_pair_term_moves_the_step_into_its_first_code():
    table = linear_table(pairs=[0, 0, 0, 0, 0, -45e-12])
    lsb = (127 * 30e-12 - 45e-12) / 127
    assert table.smallest_step() == (pytest.approx((30e-12 - 45e-12) / lsb), 96)


def test_search_by_hand():
    # lane 3 reads 1 when 4.4 ns < T(code) - 0.5 ns, that is from code 64 up, so the search keeps 63
    assert parameters().calibrate() == 63
    assert parameters(calibration=4.425e-9).calibrate() == 64
    assert search_code(lambda code: code > 90) == 90
    assert search_code(lambda code: True) == 0
    assert search_code(lambda code: False) == 127


def test_thresholds_by_hand():
    model = parameters()
    # deadline T(63) - 0.5 ns = 4.39 ns; t = 5 ns exp(-(V - centre) / 50 mV)
    for lane, rail in enumerate(model.thresholds(63)):
        expected = 1.62 + 0.04 * lane - 0.05 * math.log(4.39 / 5)
        assert rail == pytest.approx(expected, abs=1e-7)
    # a longer delay lowers every threshold
    assert all(later < earlier for earlier, later in zip(model.thresholds(63), model.thresholds(64)))
    slopes = model.threshold_slopes(63)
    assert slopes[3] == pytest.approx(-4.39e-9 / 0.05, rel=1e-6)


def test_power_law_curve_is_interpolated_within_a_tenth_of_a_millivolt():
    curve = SenseCurve(RAILS, [2e-9 * (0.74 / (rail - 1.0)) ** 1.85 for rail in RAILS])
    for millivolts in range(1500, 1981, 7):
        rail = millivolts / 1000
        time = 2e-9 * (0.74 / (rail - 1.0)) ** 1.85
        assert curve.rail_at(time) == pytest.approx(rail, abs=1e-4)
        assert curve.slope_at(rail) == pytest.approx(-1.85 * time / (rail - 1.0), rel=0.01)


def test_threshold_outside_the_curve_fails():
    # a deadline of 0.1 ns is earlier than lane 6 crosses even at 1.98 V
    with pytest.raises(ModelError):
        parameters(setup=2.9e-9).threshold(6, 0)


def test_flip_flop_fit_recovers_level_and_setup():
    level, setup = 0.8, 0.5e-9
    ramps = []
    for slope in (0.15e9, 0.22e9, 0.30e9):
        start = 3e-9
        times = [start + index * 20e-12 for index in range(500)]
        values = [slope * (time - start) for time in times]
        ramps.append((start + level / slope + setup, times, values))
    fitted = FlipFlop.fit(ramps)
    assert fitted.level == pytest.approx(level, abs=1e-4)
    assert fitted.setup == pytest.approx(setup, abs=1e-12)
    assert fitted.spread < 1e-4
    with pytest.raises(ModelError):
        FlipFlop.fit(ramps[:1])


def test_boundary_brackets_from_either_side():
    for truth in (4.9, 6.3, 5.0):
        early, late = boundary(lambda at: at >= truth, 5.6, half_width=0.4, steps=8)
        assert early < truth <= late
        assert late - early == pytest.approx(0.8 / 256)


def test_transition_width_with_a_fake_noise_estimate():
    noise = {"sense_s": [1e-12] * 7, "line_s": 2e-12, "flip_flop_s": 2e-12}
    # 3 ps RMS over 10 ps/mV is 0.3 mV RMS, 0.769 mV from 10 % to 90 %
    widths = transition_widths(noise, [-1e-8] * 7)
    assert widths[0] == pytest.approx(2.563 * 0.3e-3)
    noise["sense_s"][5] = 7e-12
    widths = transition_widths(noise, [-1e-8] * 7)
    assert widths[5] == pytest.approx(2.563 * math.sqrt(49 + 4 + 4) * 1e-4)
    assert widths[4] == pytest.approx(widths[0])


@pytest.mark.parametrize("order", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_widest_lane_in_both_orders(order):
    widths = [1e-3] * 7
    widths[1], widths[5] = order
    width, lane = widest(widths)
    assert width == 3e-3
    assert lane == (5 if order[1] > order[0] else 1)


@pytest.mark.parametrize("noise", [
    {"sense_s": [1e-12] * 7, "line_s": 2e-12},
    {"sense_s": [1e-12] * 6, "line_s": 2e-12, "flip_flop_s": 1e-12},
    {"sense_s": [1e-12] * 7, "line_s": float("nan"), "flip_flop_s": 1e-12},
    {"sense_s": [1e-12] * 7, "line_s": -2e-12, "flip_flop_s": 1e-12},
    {"sense_s": "1e-12", "line_s": 2e-12, "flip_flop_s": 1e-12},
])
def test_garbled_noise_estimate_fails(noise):
    with pytest.raises(ModelError):
        transition_widths(noise, [-1e-8] * 7)


def test_characterisation_round_trip():
    original = parameters()
    again = LaneParameters.from_dict(json.loads(json.dumps(original.to_dict())))
    assert again.thresholds(63) == pytest.approx(original.thresholds(63))


@pytest.mark.parametrize("garble", [
    lambda data: data.pop("setup_s"),
    lambda data: data.update(delay_base_s="3.5 ns"),
    lambda data: data.update(calibration_s=float("nan")),
    lambda data: data["delay_steps_s"].pop(),
    lambda data: data["sense"].pop(),
    lambda data: data["sense"][2]["times_s"].reverse(),
    lambda data: data["sense"][4].update(rails_v=data["sense"][4]["rails_v"][:3]),
])
def test_garbled_characterisation_fails(garble):
    data = parameters().to_dict()
    garble(data)
    with pytest.raises(ModelError):
        LaneParameters.from_dict(data)


def test_environment_keeps_the_board_and_drops_the_core():
    text = environment()
    assert "rsupply vdd_pad vdd_pin 0.5" in text
    assert "lpackage rail_wire rail_die 1n" in text
    assert "skimrail" not in text.split("\n", 1)[1]
    assert not any(line.startswith(("xdut", "+ code0", "xclock_load", "xreceiver_q")) for line in text.splitlines())
    assert "xbuffer_code0" in text
    assert "xbuffer_code0" not in environment(drop=("xbuffer_code",))


def test_sense_deck_holds_cp_low_and_loads_every_lane():
    deck = sense_deck("header.spice", "cells.spice")
    assert "delay_line" not in deck
    assert "vline line_src 0 dc 0" in deck
    for lane in range(7):
        assert f"xlane{lane} ds{lane} cp q{lane} vdd 0 lane_dff" in deck


class HaltingSpice:
    """Stops a transient where the halt node would rise, at 6 ns, and records the commands."""

    def __init__(self):
        self.commands = []
        self.end = None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran"):
            halted = any(line.startswith("stop when v(cp)") for line in self.commands[-3:])
            self.end = 6e-9 if halted else float(text.split()[2].rstrip("n")) * 1e-9
        return []

    def vector(self, name):
        count = int(self.end / 1e-10) + 1
        times = [index * 1e-10 for index in range(count)]
        if name == "time":
            return times
        edge = 3.1e-9 if name == "v(launch)" else 5.95e-9
        return [1.8 if time >= edge else 0.0 for time in times]


def halting_run():
    from model.characterise import Run
    run = Run.__new__(Run)
    run.spice, run.vdd, run.half, run.runs = HaltingSpice(), 1.8, 0.9, 0
    return run


def test_a_halted_run_still_times_its_node_and_leaves_no_halt():
    run = halting_run()
    run.transient(19.0, halt="cp")
    assert "stop when v(cp) > 0.9000" in run.spice.commands
    assert run.spice.commands[-1] == "delete all"
    assert run.times[-1] == pytest.approx(6e-9)
    assert run.crossing("cp", run.half) == pytest.approx(5.95e-9, abs=1e-10)


def test_a_run_without_halt_sets_none_and_clears_old_ones():
    run = halting_run()
    run.transient(19.0)
    assert run.spice.commands[0] == "delete all"
    assert not any(line.startswith("stop") for line in run.spice.commands)
    assert run.times[-1] == pytest.approx(19e-9)


def test_line_instances_follow_the_core(tmp_path, monkeypatch):
    import model.characterise as characterise
    (tmp_path / "cells").mkdir()
    core = tmp_path / "cells" / "skimrail.spice"
    core.write_text(".subckt skimrail vdd vss\nxline launch line code0 legs vdd vss delay_line\n"
                    "xregulator vdd vss vref legs legs leg_regulator\nxarray vmon vss sense_array\n.ends\n")
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    assert characterise.line_instances().splitlines() == [
        "xline launch line code0 legs vdd 0 delay_line", "xregulator vdd 0 vref legs legs leg_regulator"]
    core.write_text(".subckt skimrail vdd vss\nxarray vmon vss sense_array\n.ends\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.line_instances()
