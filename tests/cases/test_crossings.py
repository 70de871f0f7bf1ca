import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import crossings  # noqa: E402


def test_figure_lines_are_read_and_other_lines_skipped():
    text = "simulation note\ncode = 91\nmid_error_mv = 0.4686\nbubbles = 0\n"
    assert crossings.parse(text) == {"code": 91.0, "mid_error_mv": 0.4686, "bubbles": 0.0}


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        crossings.parse("code = ninety\n")


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert crossings.main([]) == 1


def test_unknown_crossing_or_no_array_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--crossings", "nokit_corner", "--array", str(tmp_path / "array.spice")])
    with pytest.raises(SystemExit):
        crossings.main(["--crossings", "slow_hot_high"])


def test_missing_extracted_array_fails(tmp_path):
    assert crossings.main(["--crossings", "slow_hot_high", "--array", str(tmp_path / "absent.spice"),
                           "--work", str(tmp_path)]) == 1


def test_every_case_printed_and_a_short_one_fails(monkeypatch, tmp_path):
    printed = {"slow_hot_high": {"code": 71.0, "mid_error_mv": 1.4, "lane_error_mv": 27.97, "bubbles": 0.0},
               "fast_cold_low": {"code": 48.0, "mid_error_mv": 5.2, "lane_error_mv": 17.66}}
    monkeypatch.setattr(crossings, "run_case", lambda corner, vdd, netlist, work: (0, printed[corner]))
    cases = {name: (name, None) for name in printed}
    status, lines = crossings.run_all(cases, "cells.spice", tmp_path, 2)
    assert status == 1
    assert lines == ["slow_hot_high_code = 71", "slow_hot_high_mid_error_mv = 1.4",
                     "slow_hot_high_lane_error_mv = 27.97", "slow_hot_high_bubbles = 0"]
    monkeypatch.setattr(crossings, "run_case", lambda corner, vdd, netlist, work: (1, printed["slow_hot_high"]))
    assert crossings.run_all({"slow_hot_high": ("slow_hot_high", None)}, "cells.spice", tmp_path, 1)[0] == 1


def test_one_case_runs_alone(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ran = []

    def fake(corner, vdd, netlist, work):
        ran.append((corner, vdd))
        return 0, {"code": 80.0, "mid_error_mv": 1.0, "lane_error_mv": 9.0, "bubbles": 0.0}
    monkeypatch.setattr(crossings, "run_case", fake)
    assert crossings.main(["--case", "fast_low"]) == 0
    assert ran == [("ff_hot", 1.71)]


def test_calibration_runs_the_five_other_crossings_and_judges_the_nearest_end(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    codes = {"slow_hot_high": 71, "fast_cold_low": 48, "slow_low_rc": 28, "fast_high_rc": 120, "fast_cold_high": 110}
    ran = []

    def fake(corner, vdd, netlist, work):
        ran.append((corner, vdd))
        return 0, {"code": float(codes[corner]), "samples": 7.0}
    monkeypatch.setattr(crossings, "run_calibration", fake)
    assert crossings.main(["--calibration"]) == 0
    assert sorted(ran) == sorted((name, None) for name in codes)
    printed = crossings.parse(capsys.readouterr().out)
    assert printed["slow_low_rc_code"] == 28
    assert printed["fast_cold_high_code"] == 110
    assert printed["code_margin"] == 7
    codes["fast_high_rc"], codes["slow_low_rc"] = 28, 120
    assert crossings.main(["--calibration"]) == 0
    assert crossings.parse(capsys.readouterr().out)["code_margin"] == 7
    codes["fast_cold_low"] = 127
    assert crossings.main(["--calibration"]) == 0
    assert crossings.parse(capsys.readouterr().out)["code_margin"] == 0


def test_calibration_with_a_case_missing_its_code_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fake(corner, vdd, netlist, work):
        return (0, {"samples": 7.0}) if corner == "slow_low_rc" else (0, {"code": 60.0})
    monkeypatch.setattr(crossings, "run_calibration", fake)
    assert crossings.main(["--calibration"]) == 1
    assert "code_margin" not in capsys.readouterr().out


def test_calibration_alone_without_inputs_fails(monkeypatch, tmp_path):
    import lanes
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert lanes.main(["calibration"]) == 1
