import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import reference_load_post as post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
VREF = 1.74
HEADER = "vpin_vref#branch " + " ".join(post.COLUMNS)


def point(supply, rail_mv, present, cal, vref=0.0, vmon=0.0, vdd=0.0):
    """One operating point as the deck writes it; currents in amps."""
    boundary = supply if supply > 0 else VDD
    values = [vref, vref, vmon, vdd, supply, rail_mv * 1e-3, VREF if present else 0.0, cal * boundary, boundary]
    return [HEADER, " ".join(f"{value:.10e}" for value in values)]


def deck_text(currents=None, skip=None, extra=None, vdd=VDD):
    """Every case of the deck; currents maps a case to (vref, vmon, vdd) amps, 1 pA elsewhere."""
    currents = currents or {}
    lines = []
    for supply in post.supplies(vdd):
        for rail in post.RAILS_MV:
            for present in (True, False):
                for cal in post.CAL_STATES:
                    case = (supply, rail, present, cal)
                    if case == skip:
                        continue
                    vref, vmon, vdd_pin = currents.get(case, (1e-12, 1e-12, 1e-12))
                    lines += point(*case, vref=vref, vmon=vmon, vdd=vdd_pin)
    if extra:
        lines += point(*extra)
    return "\n".join(lines) + "\n"


def run(tmp_path, text, vdd=VDD):
    path = tmp_path / "reference_load.txt"
    path.write_text(text)
    return post.figures(post.read_points(path), vdd, VREF)


def test_supply_levels_of_each_corner():
    assert post.supplies(1.8) == [0.0, 1.71, 1.8, 1.89]
    assert post.supplies(1.71) == [0.0, 1.71, 1.89]
    assert post.supplies(1.89) == [0.0, 1.71, 1.89]


def test_known_currents(tmp_path):
    figures = run(tmp_path, deck_text({
        (1.71, 1900, True, 1): (-40e-9, 40e-9, 0.0),
        (1.8, 1900, False, 0): (-300e-9, 300e-9, 0.0),
        (0.0, 1600, True, 0): (2e-9, -250e-9, -30e-9),
    }))
    assert figures["reference_current_na"] == pytest.approx(40.0, rel=1e-6)
    assert figures["reference_current_signed_na"] == pytest.approx(-40.0, rel=1e-6)
    assert (figures["reference_worst_supply_v"], figures["reference_worst_rail_mv"]) == (1.71, 1900)
    assert figures["reference_worst_cal"] == 1
    assert figures["calibration_current_na"] == pytest.approx(40.0, rel=1e-6)
    assert figures["normal_current_na"] == pytest.approx(0.001, rel=1e-6)
    assert figures["missing_reference_current_na"] == pytest.approx(300.0, rel=1e-6)
    assert (figures["missing_worst_supply_v"], figures["missing_worst_rail_mv"]) == (1.8, 1900)
    assert figures["missing_worst_cal"] == 0
    assert figures["supply_off_current_na"] == pytest.approx(250.0, rel=1e-6)
    assert figures["supply_off_vmon_na"] == pytest.approx(250.0, rel=1e-6)
    assert figures["supply_off_vdd_na"] == pytest.approx(30.0, rel=1e-6)
    assert figures["supply_off_vref_na"] == pytest.approx(2.0, rel=1e-6)
    assert figures["cases"] == 4 * 9 * 2 * 2


def test_reference_worst_in_both_orders(tmp_path):
    first = run(tmp_path, deck_text({(1.8, 0, True, 0): (70e-9, 0, 0), (1.89, 1850, True, 1): (-30e-9, 0, 0)}))
    assert first["reference_current_signed_na"] == pytest.approx(70.0, rel=1e-6)
    assert (first["reference_worst_rail_mv"], first["reference_worst_cal"]) == (0, 0)
    assert first["normal_current_na"] == pytest.approx(70.0, rel=1e-6)
    assert first["calibration_current_na"] == pytest.approx(30.0, rel=1e-6)
    second = run(tmp_path, deck_text({(1.8, 0, True, 0): (30e-9, 0, 0), (1.89, 1850, True, 1): (-70e-9, 0, 0)}))
    assert second["reference_current_signed_na"] == pytest.approx(-70.0, rel=1e-6)
    assert (second["reference_worst_supply_v"], second["reference_worst_rail_mv"]) == (1.89, 1850)
    assert second["reference_worst_cal"] == 1


def test_missing_reference_worst_in_both_orders(tmp_path):
    first = run(tmp_path, deck_text({(1.71, 1200, False, 1): (-500e-9, 0, 0), (0.0, 1900, False, 0): (200e-9, 0, 0)}))
    assert first["missing_reference_current_na"] == pytest.approx(500.0, rel=1e-6)
    assert first["missing_worst_supply_v"] == 1.71
    second = run(tmp_path, deck_text({(1.71, 1200, False, 1): (-200e-9, 0, 0), (0.0, 1900, False, 0): (500e-9, 0, 0)}))
    assert second["missing_reference_signed_na"] == pytest.approx(500.0, rel=1e-6)
    assert (second["missing_worst_supply_v"], second["missing_worst_rail_mv"]) == (0.0, 1900)


def test_supply_off_takes_every_pin_in_both_orders(tmp_path):
    first = run(tmp_path, deck_text({(0.0, 1200, True, 1): (0, 0, -600e-9), (0.0, 0, True, 0): (90e-9, 0, 0)}))
    assert first["supply_off_current_na"] == pytest.approx(600.0, rel=1e-6)
    second = run(tmp_path, deck_text({(0.0, 1200, True, 1): (0, 0, -90e-9), (0.0, 0, True, 0): (600e-9, 0, 0)}))
    assert second["supply_off_current_na"] == pytest.approx(600.0, rel=1e-6)
    assert second["supply_off_vref_na"] == pytest.approx(600.0, rel=1e-6)


def test_supply_on_currents_stay_out_of_the_supply_off_figure(tmp_path):
    figures = run(tmp_path, deck_text({(1.8, 1900, True, 0): (0, 5e-6, 0)}))
    assert figures["supply_off_current_na"] == pytest.approx(0.001, rel=1e-6)


def test_corner_at_a_range_end_runs_three_supplies(tmp_path):
    figures = run(tmp_path, deck_text(vdd=1.71), vdd=1.71)
    assert figures["cases"] == 3 * 9 * 2 * 2


def test_missing_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run at supply 0.0 V, rail 1850 mV, reference missing, cal 1"):
        run(tmp_path, deck_text(skip=(0.0, 1850, False, 1)))


def test_repeated_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        run(tmp_path, deck_text(extra=(1.8, 1600, True, 0)))


def test_rail_off_the_levels_fails(tmp_path):
    with pytest.raises(MeasureError, match="rail at 1.6250 V"):
        run(tmp_path, deck_text(extra=(1.8, 1625, True, 0)))


def test_supply_off_the_levels_fails(tmp_path):
    with pytest.raises(MeasureError, match="clean supply"):
        run(tmp_path, deck_text(extra=(1.75, 1600, True, 0)))


def test_undecided_cal_fails(tmp_path):
    lines = point(1.8, 1600, True, 0)
    fields = lines[1].split()
    fields[post.COLUMNS.index("v(cal)") + 1] = "0.9"
    with pytest.raises(MeasureError, match="undecided"):
        run(tmp_path, "\n".join([lines[0], " ".join(fields)]) + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        post.read_points(tmp_path / "reference_load.txt")


def test_garbled_value_fails(tmp_path):
    lines = deck_text().splitlines()
    lines[1] = lines[1].replace("e", "x", 1)
    with pytest.raises(MeasureError):
        run(tmp_path, "\n".join(lines) + "\n")


def test_nan_fails(tmp_path):
    lines = deck_text().splitlines()
    fields = lines[1].split()
    fields[1] = "nan"
    lines[1] = " ".join(fields)
    with pytest.raises(MeasureError, match="finite"):
        run(tmp_path, "\n".join(lines) + "\n")


def test_short_line_fails(tmp_path):
    lines = deck_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:4])
    with pytest.raises(MeasureError, match="fields"):
        run(tmp_path, "\n".join(lines) + "\n")


def test_two_rows_under_one_header_fail(tmp_path):
    lines = deck_text().splitlines()
    del lines[2]
    with pytest.raises(MeasureError, match="before a header"):
        run(tmp_path, "\n".join(lines) + "\n")


def test_missing_column_fails(tmp_path):
    text = deck_text().replace("i(vpin_vdd)", "i(vpin_other)")
    with pytest.raises(MeasureError, match="no column i\\(vpin_vdd\\)"):
        run(tmp_path, text)


def test_empty_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no operating point"):
        run(tmp_path, "\n")


def test_main_fails_without_the_corner(tmp_path, monkeypatch, capsys):
    (tmp_path / "reference_load.txt").write_text(deck_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    assert post.main() == 1
    assert "SIGNOFF_VREF" in capsys.readouterr().err
