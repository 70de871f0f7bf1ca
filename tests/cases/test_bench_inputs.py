import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

from ngshared import SimulationError, bench_inputs  # noqa: E402


def test_header_and_netlist_returned_when_both_exist(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench_inputs() == (str(header), str(netlist))


def test_unset_or_missing_input_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        bench_inputs()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(SimulationError):
        bench_inputs()
