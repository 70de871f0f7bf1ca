import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches" / "blocks"))

from delay_line_codes import CodesError, linearity, parse_delays  # noqa: E402


def ramp(start=3.0, lsb=0.02):
    return [start + lsb * code for code in range(128)]


def test_straight_line():
    result = linearity(ramp())
    assert result["t0_ns"] == 3.0
    assert result["t64_ns"] == pytest.approx(4.28)
    assert result["t127_ns"] == pytest.approx(5.54)
    assert result["lsb_ps"] == pytest.approx(20.0)
    assert result["lsb_percent"] == pytest.approx(100 * 0.02 / 4.28)
    assert result["min_step_lsb"] == pytest.approx(1.0)
    assert result["monotonic"]
    assert result["increasing"]


def test_backward_step_is_found_in_either_order():
    low_first = ramp()
    low_first[10] -= 0.03
    low_first[100] -= 0.05
    result = linearity(low_first)
    assert result["min_step_code"] == 100
    assert result["min_step_lsb"] == pytest.approx(-1.5)
    assert not result["monotonic"]
    assert not result["increasing"]

    high_first = ramp()
    high_first[10] -= 0.05
    high_first[100] -= 0.03
    result = linearity(high_first)
    assert result["min_step_code"] == 10
    assert result["min_step_lsb"] == pytest.approx(-1.5)
    assert result["max_step_code"] == 11
    assert result["max_step_lsb"] == pytest.approx(3.5)


def test_small_backward_step_is_still_monotonic():
    delays = ramp()
    delays[40] -= 0.035
    result = linearity(delays)
    assert result["min_step_lsb"] == pytest.approx(-0.75)
    assert result["monotonic"]
    assert not result["increasing"]


def test_swapped_sign_is_refused():
    with pytest.raises(CodesError):
        linearity(list(reversed(ramp())))


def test_bad_delays_are_refused():
    with pytest.raises(CodesError):
        linearity(ramp()[:127])
    broken = ramp()
    broken[5] = math.nan
    with pytest.raises(CodesError):
        linearity(broken)
    broken[5] = -1.0
    with pytest.raises(CodesError):
        linearity(broken)


def test_parse_reads_every_code():
    text = "bench noise\n" + "\n".join(f"code {code} {3 + 0.02 * code}" for code in reversed(range(128)))
    delays = parse_delays(text)
    assert delays[0] == 3.0
    assert delays[127] == pytest.approx(5.54)


def test_parse_refuses_garbled_output():
    lines = [f"code {code} {3 + 0.02 * code}" for code in range(128)]
    with pytest.raises(CodesError):
        parse_delays("\n".join(lines[:-1]))
    with pytest.raises(CodesError):
        parse_delays("\n".join(lines + ["code 7 3.1"]))
    with pytest.raises(CodesError):
        parse_delays("\n".join(lines[:7] + ["code 7 x3.1"] + lines[8:]))
    with pytest.raises(CodesError):
        parse_delays("")
