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
    assert crossings.main() == 1
