import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402

CODES = """# lane thresholds against the delay code, from the model, tt; '-' lies outside the characterised rails
code delay_ns lane0_mv lane1_mv lane2_mv lane3_mv lane4_mv lane5_mv lane6_mv
0 3.6000 - 1750.00 1790.00 1830.00 1870.00 1910.00 -
1 3.6200 1708.00 1748.00 1788.00 1828.00 1868.00 1908.00 -
2 3.6400 1706.00 1746.00 1786.00 1826.00 1866.00 1906.00 1946.00
"""

TRANSFER = """# lanes read against the die-side rail, from the model, tt, calibrated code 65
rail_mv lanes
1619 0
1620 0
1621 1
1622 1
1623 3
"""

DELAY_LINE_LOG = """Circuit: delay line
supply_v = 1.8
power_line_uw = 0.75
power_buffers_uw = 7.10
power_clock_receiver_uw = 3.12
power_launch_drivers_uw = 3.98
"""

LANE_DFF_LOG = """data_seven_uw = 1.00
clock_seven_uw = 0.40
"""

SYSTEM_LOG = """cal_code = 62
power_vdd_uw = 8.0997
power_vmon_uw = 5.4735
power_vref_uw = -0.0001
power_uw = 13.5731
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def power_runs(folder, corner="tt", delay_line=DELAY_LINE_LOG, lane_dff=LANE_DFF_LOG, system=SYSTEM_LOG):
    write(folder / "delay_line/corner.spice", f"* {corner}\n.param vdd=1.8\n")
    write(folder / "lane_dff/corner.spice", "* tt\n")
    return (write(folder / "delay_line/typ.log", delay_line), write(folder / "lane_dff/run.log", lane_dff),
            write(folder / "system/tt/post.log", system))


def test_code_table_reads_lanes_and_blank_cells(tmp_path):
    codes, thresholds = datasheet_plots.code_table(write(tmp_path / "codes_tt.txt", CODES))
    assert codes == [0, 1, 2]
    assert thresholds[0] == [None, 1708.0, 1706.0]
    assert thresholds[3] == [1830.0, 1828.0, 1826.0]
    assert thresholds[6] == [None, None, 1946.0]


def test_transfer_table_reads_counts(tmp_path):
    rails, counts = datasheet_plots.transfer_table(write(tmp_path / "transfer_tt.txt", TRANSFER))
    assert rails == [1619.0, 1620.0, 1621.0, 1622.0, 1623.0]
    assert counts == [0, 0, 1, 1, 3]


def test_nominal_count_steps_above_each_threshold():
    assert datasheet_plots.nominal_count(1619.9) == 0
    assert datasheet_plots.nominal_count(1620.0) == 0
    assert datasheet_plots.nominal_count(1620.1) == 1
    assert datasheet_plots.nominal_count(1740.5) == 4
    assert datasheet_plots.nominal_count(1900.0) == 7


def test_power_bars_take_each_run_figure(tmp_path):
    bars = {label: (value, run, kind) for label, value, run, kind in
            datasheet_plots.power_bars(*power_runs(tmp_path))}
    assert bars["P and CP drivers"] == (3.98, "make delay-line-typ", "schematic")
    assert bars["clock receiver"][0] == 3.12
    assert bars["delay line"][0] == 0.75
    assert bars["flip-flop inputs x7"] == (1.00, "make lane-dff-typ", "schematic")
    assert bars["flip-flop clocks x7"][0] == 0.40
    assert bars["vdd pin"] == (8.0997, "make demo (system bench)", "extracted array")
    assert bars["vmon pin"][0] == 5.4735
    assert bars["vref pin"][0] == -0.0001


@pytest.mark.parametrize("name", ["codes", "transfer"])
def test_missing_model_record_fails_naming_its_run(tmp_path, name):
    reader = {"codes": datasheet_plots.code_table, "transfer": datasheet_plots.transfer_table}[name]
    with pytest.raises(PlotError, match=f"make model-{name}"):
        reader(tmp_path / f"{name}_tt.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("# comment only\ncode delay_ns lane0_mv lane1_mv lane2_mv lane3_mv lane4_mv lane5_mv lane6_mv\n", "no rows"),
    (CODES.replace("lane6_mv", "lane_six"), "header has no lane6_mv"),
    (CODES.replace("1828.00", "18x8.00"), "not a number"),
    (CODES.replace("1828.00 ", ""), "8 fields"),
    (CODES.replace("\n1 3.6200", "\n0 3.6200"), "rising"),
    (CODES.replace("\n2 3.6400", "\n1.5 3.6400"), "whole"),
])
def test_garbled_codes_fail(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        datasheet_plots.code_table(write(tmp_path / "codes_tt.txt", text))


def test_column_that_the_plot_does_not_read_is_not_checked(tmp_path):
    path = write(tmp_path / "codes_tt.txt", CODES.replace("2 3.6400 1706.00", "2 - 1706.00"))
    assert datasheet_plots.code_table(path)[0] == [0, 1, 2]


def test_blank_code_fails(tmp_path):
    with pytest.raises(PlotError, match="not a number"):
        datasheet_plots.code_table(write(tmp_path / "codes_tt.txt", CODES.replace("\n2 3.6400", "\n- 3.6400")))


@pytest.mark.parametrize("text, message", [
    (TRANSFER.replace("1622 1", "1622 8"), "whole number"),
    (TRANSFER.replace("1622 1", "1622 1.5"), "whole number"),
    (TRANSFER.replace("1622 1", "1622 -"), "not a number"),
    (TRANSFER.replace("1622 1", "1620 1"), "do not rise"),
    (TRANSFER.replace("1622 1", "1622"), "1 fields"),
    (TRANSFER.replace("rail_mv lanes", "rail lanes"), "no rail_mv"),
])
def test_garbled_transfer_fails(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        datasheet_plots.transfer_table(write(tmp_path / "transfer_tt.txt", text))


def test_missing_power_run_fails_naming_its_run(tmp_path):
    delay_line, lane_dff, system = power_runs(tmp_path)
    lane_dff.unlink()
    with pytest.raises(PlotError, match="make lane-dff-typ"):
        datasheet_plots.power_bars(delay_line, lane_dff, system)
    with pytest.raises(PlotError, match="make demo"):
        datasheet_plots.power_bars(delay_line, write(lane_dff, LANE_DFF_LOG), tmp_path / "other/tt/post.log")


@pytest.mark.parametrize("logs, message", [
    ({"delay_line": DELAY_LINE_LOG.replace("power_line_uw = 0.75\n", "")}, "no power_line_uw"),
    ({"lane_dff": LANE_DFF_LOG.replace("1.00", "nan")}, "data_seven_uw reads nan"),
    ({"lane_dff": LANE_DFF_LOG.replace("1.00", "1.0O")}, "not a number"),
    ({"system": SYSTEM_LOG + "power_vdd_uw = 8.2\n"}, "twice"),
    ({"system": SYSTEM_LOG.replace("-0.0001", "-2.0")}, "negative"),
    ({"corner": "ss_cold"}, "run at ss_cold"),
])
def test_garbled_power_run_fails(tmp_path, logs, message):
    with pytest.raises(PlotError, match=message):
        datasheet_plots.power_bars(*power_runs(tmp_path, **logs))


def test_system_run_at_another_corner_fails(tmp_path):
    delay_line, lane_dff, _ = power_runs(tmp_path)
    system = write(tmp_path / "system/ff_hot/post.log", SYSTEM_LOG)
    with pytest.raises(PlotError, match="not a system run at tt"):
        datasheet_plots.power_bars(delay_line, lane_dff, system)
