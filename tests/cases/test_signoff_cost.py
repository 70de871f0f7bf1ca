import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))

import signoff_cost  # noqa: E402


def make_run(folder, log=None, text="", start=1000.0, end=None):
    folder.mkdir(parents=True)
    command = folder / f"{log or 'command'}.log.cmd"
    command.write_text("cd /project && python3 benches/lanes.py thresholds\n")
    os.utime(command, (start, start))
    if log:
        output = folder / f"{log}.log"
        output.write_text(text)
        os.utime(output, (end or start, end or start))


def test_own_figure_then_ngspice_line_then_wall_time(tmp_path):
    root = tmp_path / "skimrail"
    make_run(root / "spec" / "thresholds" / "tt", "command", "code = 65\ncpu_s = 240.5\n", end=1300.0)
    make_run(root / "spec" / "thresholds" / "ss_cold", "command", "code = 17\ncpu_s = 120.0\n", end=1100.0)
    make_run(root / "spec" / "system" / "tt", "run", "No. of Data Rows : 46551\nTotal analysis time (seconds) = 600.000\n",
             end=1900.0)
    make_run(root / "spec" / "reference_load" / "tt", "run", "No. of Data Rows : 400\n", start=1000.0, end=1030.0)
    table = signoff_cost.collect(root)
    assert table[("", "thresholds")]["runs"] == 2
    assert table[("", "thresholds")]["cpu"] == pytest.approx(360.5)
    assert table[("", "system")]["cpu"] == pytest.approx(600.0)
    assert table[("", "reference_load")]["wall"] == pytest.approx(30.0)
    assert table[("", "reference_load")]["cpu"] == 0.0


def test_runs_of_a_fault_are_their_own_part(tmp_path):
    root = tmp_path / "skimrail"
    make_run(root / "spec" / "thresholds" / "tt", "command", "cpu_s = 60\n")
    make_run(root / "faults" / "swapped" / "spec" / "crossings" / "tt", "command", "cpu_s = 120\n")
    table = signoff_cost.collect(root)
    assert table[("faults/swapped", "crossings")]["cpu"] == pytest.approx(120.0)
    text = signoff_cost.render(table)
    assert "| faults/swapped | crossings | 1 | 2.0 | 0.0 |" in text
    assert "| all | | 2 | 3.0 | |" in text


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(signoff_cost.CostError):
        signoff_cost.collect(tmp_path / "absent")
    (tmp_path / "spec" / "thresholds" / "tt").mkdir(parents=True)
    with pytest.raises(signoff_cost.CostError):
        signoff_cost.collect(tmp_path)
    assert signoff_cost.main([str(tmp_path / "absent")]) == 1


def test_garbled_cpu_time_fails(tmp_path):
    root = tmp_path / "skimrail"
    make_run(root / "spec" / "model" / "tt", "command", "cpu_s = lots\n", start=1000.0, end=1240.0)
    with pytest.raises(signoff_cost.CostError):
        signoff_cost.collect(root)
