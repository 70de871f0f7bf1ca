import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))

import corner_header  # noqa: E402
import system_run  # noqa: E402


def printout(**changes):
    figures = {"cal_code": 67, "cal_fail": 0, "cal_cycles": 85, "read_error_lanes": 0, "lane3_at_1725mv": 0,
               "lane3_at_1755mv": 1, "power_uw": 12.8034, "read_1600mv": 0}
    figures.update(changes)
    return "note from the post-processing\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_figures_read_from_the_post_processing():
    figures = system_run.parse(printout())
    assert figures["cal_code"] == 67
    assert figures["power_uw"] == pytest.approx(12.8034)
    assert figures["lane3_at_1755mv"] == 1


def test_missing_or_garbled_figure_fails():
    with pytest.raises(system_run.RunError):
        system_run.parse(printout().replace("cal_cycles = 85\n", ""))
    with pytest.raises(ValueError):
        system_run.parse(printout(power_uw="12.8uW"))


def test_deck_includes_models_and_cells_after_its_title():
    text = system_run.deck(pathlib.Path("/run/header.spice"), pathlib.Path("/run/cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("skimrail system bench")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in text
    assert f".include {system_run.ROOT}/cells/skimrail.spice" in lines


def test_crossings_keep_their_corner_passives_or_swap_them():
    slow_hot = corner_header.lookup("slow_hot_high")
    assert (slow_hot["process"], slow_hot["temp"], slow_hot["vdd"], slow_hot["res"]) == ("ss", 100, 1.89, "high")
    fast_cold = corner_header.lookup("fast_cold_low")
    assert (fast_cold["process"], fast_cold["temp"], fast_cold["vdd"], fast_cold["cap"]) == ("ff", 0, 1.71, "low")
    assert corner_header.lookup("slow_low_rc")["cap"] == "low"
    assert corner_header.lookup("fast_high_rc")["res"] == "high"
    header = corner_header.header(corner_header.lookup("slow_low_rc"))
    assert "parameters_fet_ss.spice" in header and "res_low__cap_low.spice" in header
    assert ".temp 0\n" in header and ".param vdd=1.71\n" in header and ".param vref=1.74\n" in header


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corner_header.lookup("nokit")


def test_extracted_array_replaces_the_schematic_array(tmp_path):
    array = tmp_path / "sense_array.spice"
    array.write_text(".subckt sense_array vmon vref vss p ds0 ds1 ds2 ds3 ds4 ds5 ds6 mon_n ref_n\n"
                     "X0 ds0 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5\n.ends sense_array\n")
    text = system_run.cells_netlist(array)
    assert text.count(".subckt sense_array ") == 1
    assert ".subckt header_pair " not in text and ".subckt sense_inverter " not in text
    assert ".subckt lane_dff " in text and ".subckt delay_line " in text


def test_missing_or_wrong_extracted_array_fails(tmp_path):
    with pytest.raises(system_run.RunError):
        system_run.cells_netlist(tmp_path / "absent.spice")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt lane_dff d cp q vdd vss\n.ends lane_dff\n")
    with pytest.raises(system_run.RunError):
        system_run.cells_netlist(wrong)
