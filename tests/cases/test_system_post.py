import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import system_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 10e-9
RELEASE = 1.0e-6
FIRST_LAUNCH = 1.22e-6
DONE = 9.43e-6
RAIL = {12: 1.60, 14: 1.68, 16: 1.76, 18: 1.84, 20: 1.90, 22: 1.725, 24: 1.755}


def synthetic(reads=None, code=77, cal_fail=0, lane3=(0, 1), vdd_current=5e-6, rail_offsets=None):
    """A waveform file like the deck's: 10 MHz clock, a launch each microsecond, known reads."""
    reads = reads or {12: 0, 14: 2, 16: 4, 18: 6, 20: 7}
    count = int(26e-6 / STEP)
    rows = []
    for index in range(count):
        time = index * STEP
        sample = int((time - FIRST_LAUNCH) // 1e-6) if time >= FIRST_LAUNCH else -1
        phase = (time - FIRST_LAUNCH) - sample * 1e-6
        rail = 1.8
        for start, level in RAIL.items():
            if sample >= start - 1:
                rail = level
        rail += (rail_offsets or {}).get(sample, 0.0)
        ones = reads.get(sample, 0)
        if sample in (22, 24):
            ones = 3 + lane3[0 if sample == 22 else 1]
        bits = [1 if lane < ones else 0 for lane in range(7)]
        captured = sample >= 0 and phase >= 0.2e-6
        dout = [bit if captured else 0 for bit in bits]
        row = {
            "v(clk)": VDD if (time % 100e-9) >= 50e-9 else 0.0,
            "v(rst_n_a)": VDD if time > RELEASE else 0.0,
            "v(launch)": VDD if sample >= 0 and phase < 100e-9 else 0.0,
            "v(cal_done_a)": VDD if time > DONE else 0.0,
            "v(cal_fail_a)": VDD if cal_fail and time > DONE else 0.0,
            "v(valid_a)": VDD if sample >= 8 and 0.2e-6 <= phase < 0.3e-6 else 0.0,
            "v(vmon)": rail, "v(vdd)": VDD, "v(vref)": 1.74,
            "i(vpin_vdd)": vdd_current, "i(vpin_vmon)": 1e-6, "i(vpin_vref)": 0.0,
        }
        for bit in range(7):
            row[f"v(dout{bit}_a)"] = VDD * dout[bit]
            row[f"v(code{bit})"] = VDD * ((code >> bit) & 1) if time > 1.1e-6 else 0.0
        rows.append((time, row))
    names = ["time"] + system_post.COLUMNS
    lines = [" ".join(names)]
    for time, row in rows:
        lines.append(" ".join([f"{time:.9e}"] + [f"{row[name]:.6e}" for name in system_post.COLUMNS]))
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "system.txt"
    path.write_text(text)
    return system_post.figures(system_post.read_waveforms(path), VDD)


def test_known_reads_code_and_cycles(tmp_path):
    figures = run(tmp_path, synthetic())
    assert figures["read_error_lanes"] == 0
    assert figures["cal_code"] == 77
    assert figures["cal_fail"] == 0
    # edges at 50 ns past each 100 ns from 1.05 us to 9.35 us
    assert figures["cal_cycles"] == 84
    assert figures["power_vdd_uw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["power_vmon_uw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(10.8, rel=1e-3)


def test_die_rail_of_the_judged_sample(tmp_path):
    figures = run(tmp_path, synthetic(rail_offsets={13: 0.003, 14: 0.003, 15: -0.004}))
    assert figures["die_rail_1600mv_mv"] == pytest.approx(1600.0, abs=1e-6)
    assert figures["die_rail_1680mv_mv"] == pytest.approx(1683.0, abs=1e-6)
    assert figures["die_rail_1900mv_mv"] == pytest.approx(1900.0, abs=1e-6)


def test_read_errors_of_both_signs(tmp_path):
    low = run(tmp_path, synthetic(reads={12: 0, 14: 1, 16: 4, 18: 6, 20: 7}))
    assert low["read_error_lanes"] == 1
    high = run(tmp_path, synthetic(reads={12: 2, 14: 2, 16: 4, 18: 6, 20: 7}))
    assert high["read_error_lanes"] == 2


def test_failed_calibration_fails_the_cycle_count(tmp_path):
    failed = run(tmp_path, synthetic(cal_fail=1))
    assert failed["cal_cycles"] > 128
    wrong_code = run(tmp_path, synthetic(lane3=(1, 1)))
    assert wrong_code["cal_cycles"] > 128
    assert run(tmp_path, synthetic(lane3=(0, 0)))["cal_cycles"] > 128


def test_power_counts_current_direction(tmp_path):
    figures = run(tmp_path, synthetic(vdd_current=-5e-6))
    assert figures["power_vdd_uw"] == pytest.approx(-9.0, rel=1e-3)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError):
        system_post.read_waveforms(tmp_path / "absent.txt")
    text = synthetic()
    lines = text.splitlines()
    header = lines[0].replace("v(valid_a)", "v(other)")
    (tmp_path / "system.txt").write_text("\n".join([header] + lines[1:]))
    with pytest.raises(MeasureError):
        system_post.read_waveforms(tmp_path / "system.txt")
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "system.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        system_post.read_waveforms(tmp_path / "system.txt")
    short = "\n".join(lines[:2500])
    (tmp_path / "system.txt").write_text(short)
    with pytest.raises(MeasureError):
        system_post.figures(system_post.read_waveforms(tmp_path / "system.txt"), VDD)


def test_late_cal_done_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "DONE", 10.43e-6)
    with pytest.raises(MeasureError):
        run(tmp_path, synthetic())
