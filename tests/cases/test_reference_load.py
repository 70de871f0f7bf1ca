import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import reference_load_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 2e-9


def block(cal, rail_mv, current, spike=0.0, drift=0.0):
    """One run as the deck writes it: a start-up transient of `spike` amps up to 40 ns, then `current`."""
    lines = [" ".join(reference_load_post.COLUMNS)]
    for index in range(round(100e-9 / STEP) + 1):
        time = index * STEP
        amps = current + (spike if time < 40e-9 else 0.0) + drift * (time - 50e-9) / 50e-9
        lines.append(f"{time:.6e} {amps:.9e} {rail_mv * 1e-3:.6e} 1.74 {VDD * cal:.6e}")
    return lines


def deck_text(currents=None, skip=None, extra=None):
    """All fourteen runs; currents maps (cal, rail_mv) to amps, 1 nA elsewhere."""
    currents = currents or {}
    lines = []
    for cal in (0, 1):
        for rail in reference_load_post.RAILS_MV:
            if (cal, rail) == skip:
                continue
            lines += block(cal, rail, currents.get((cal, rail), 1e-9), spike=5e-3)
    if extra:
        lines += block(*extra)
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "reference_load.txt"
    path.write_text(text)
    return reference_load_post.figures(reference_load_post.read_blocks(path), VDD)


def test_idle_current_ignores_the_start(tmp_path):
    figures = run(tmp_path, deck_text({(1, 1750): 40e-9}))
    assert figures["reference_current_na"] == pytest.approx(40.0, rel=1e-6)
    assert figures["worst_cal"] == 1
    assert figures["worst_rail_mv"] == 1750
    assert figures["normal_current_na"] == pytest.approx(1.0, rel=1e-6)
    assert figures["calibration_current_na"] == pytest.approx(40.0, rel=1e-6)
    assert figures["current_cal1_1750mv_na"] == pytest.approx(40.0, rel=1e-6)


def test_worst_is_a_magnitude_in_either_order(tmp_path):
    first = run(tmp_path, deck_text({(0, 1600): 30e-9, (1, 1900): -70e-9}))
    assert first["reference_current_na"] == pytest.approx(70.0, rel=1e-6)
    assert first["reference_current_signed_na"] == pytest.approx(-70.0, rel=1e-6)
    assert (first["worst_cal"], first["worst_rail_mv"]) == (1, 1900)
    second = run(tmp_path, deck_text({(0, 1600): -70e-9, (1, 1900): 30e-9}))
    assert second["reference_current_signed_na"] == pytest.approx(-70.0, rel=1e-6)
    assert (second["worst_cal"], second["worst_rail_mv"]) == (0, 1600)
    assert second["normal_current_na"] == pytest.approx(70.0, rel=1e-6)
    assert second["calibration_current_na"] == pytest.approx(30.0, rel=1e-6)


def test_drift_across_the_window(tmp_path):
    lines = []
    for cal in (0, 1):
        for rail in reference_load_post.RAILS_MV:
            lines += block(cal, rail, 1e-9, drift=4e-9 if (cal, rail) == (0, 1700) else 0.0)
    figures = run(tmp_path, "\n".join(lines) + "\n")
    # a ramp of 4 nA over the window: the halves' means differ by 2 nA
    assert figures["settling_na"] == pytest.approx(2.0, rel=1e-3)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run with cal 1 at 1850 mV"):
        run(tmp_path, deck_text(skip=(1, 1850)))


def test_repeated_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        run(tmp_path, deck_text(extra=(0, 1600, 1e-9)))


def test_rail_off_the_levels_fails(tmp_path):
    with pytest.raises(MeasureError, match="no level"):
        run(tmp_path, deck_text(extra=(0, 1625, 1e-9)))


def test_undecided_cal_fails(tmp_path):
    lines = block(0, 1600, 1e-9)
    lines = [lines[0]] + [line.replace(" 0.000000e+00", " 9.000000e-01") for line in lines[1:]]
    with pytest.raises(MeasureError, match="undecided"):
        run(tmp_path, "\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        reference_load_post.read_blocks(tmp_path / "reference_load.txt")


def test_garbled_line_fails(tmp_path):
    text = deck_text().replace("1.74", "1.7x", 1)
    with pytest.raises(MeasureError):
        run(tmp_path, text)


def test_short_line_fails(tmp_path):
    lines = deck_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:3])
    with pytest.raises(MeasureError, match="fields"):
        run(tmp_path, "\n".join(lines) + "\n")


def test_missing_column_fails(tmp_path):
    text = deck_text().replace("i(vpin_vref)", "i(vpin_vdd)")
    with pytest.raises(MeasureError, match="no column"):
        run(tmp_path, text)


def test_empty_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run"):
        run(tmp_path, "\n")
