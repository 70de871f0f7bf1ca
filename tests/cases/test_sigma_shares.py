import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))

import sigma_shares  # noqa: E402
from sigma_shares import ShareError  # noqa: E402


def rows(columns):
    return [list(row) for row in zip(*columns)]


def test_lane_sigma_of_known_spread():
    # two samples k mV either side of the level give a sample sigma of k * sqrt(2)
    columns = [[1620.0 + 40 * lane - lane, 1620.0 + 40 * lane + lane] for lane in range(7)]
    sigmas = sigma_shares.lane_sigmas(rows(columns))
    assert sigmas == pytest.approx([lane * math.sqrt(2) for lane in range(7)])


def test_pooled_is_root_mean_square():
    assert sigma_shares.pooled([3.0, 4.0]) == pytest.approx(math.sqrt(12.5))
    assert sigma_shares.pooled([2.0] * 7) == pytest.approx(2.0)
    with pytest.raises(ShareError):
        sigma_shares.pooled([])


def test_worst_lane_in_both_orders():
    assert sigma_shares.worst([3.1, 4.6, 2.0]) == (1, 4.6)
    assert sigma_shares.worst([2.0, 4.6, 3.1][::-1]) == (1, 4.6)
    assert sigma_shares.worst([4.6, 3.1]) == (0, 4.6)
    assert sigma_shares.worst([3.1, 4.6]) == (1, 4.6)


def test_correlation_of_common_and_opposite_moves():
    common = [1.0, -1.0, 2.0, -2.0]
    columns = [[value * (lane + 1) for value in common] for lane in range(7)]
    columns[6] = [-value for value in common]
    matrix = sigma_shares.correlation(rows(columns))
    assert matrix[0][5] == pytest.approx(1.0)
    assert matrix[0][6] == pytest.approx(-1.0)
    assert matrix[3][3] == pytest.approx(1.0)


def test_common_sigma_holds_only_the_shared_move():
    shared = [0.0, 2.0, 0.0, 2.0]
    columns = [[value + (lane - 3) for value in shared] for lane in range(7)]
    assert sigma_shares.common_sigma(rows(columns)) == pytest.approx(math.sqrt(4 / 3))
    opposite = [[1.0, -1.0] if lane % 2 else [-1.0, 1.0] for lane in range(6)] + [[0.0, 0.0]]
    assert sigma_shares.common_sigma(rows(opposite)) == pytest.approx(0.0)


def test_lane_that_never_moves_has_no_correlation():
    columns = [[1.0, 2.0, 3.0]] * 6 + [[5.0, 5.0, 5.0]]
    with pytest.raises(ShareError):
        sigma_shares.correlation(rows(columns))


def test_short_or_ragged_samples_fail():
    with pytest.raises(ShareError):
        sigma_shares.lane_sigmas([[1.0] * 7])
    with pytest.raises(ShareError):
        sigma_shares.lane_sigmas([[1.0] * 7, [1.0] * 6])


def test_printout_parsed_and_missing_or_garbled_lane_fails():
    text = "".join(f"lane{lane}_mv = {1620 + 40 * lane}.5\n" for lane in range(7)) + "min_spacing_mv = 24\n"
    assert sigma_shares.parse(text) == [1620.5 + 40 * lane for lane in range(7)]
    with pytest.raises(ShareError):
        sigma_shares.parse(text.replace("lane4_mv = 1780.5\n", ""))
    with pytest.raises(ShareError):
        sigma_shares.parse(text.replace("lane4_mv = 1780.5", "lane4_mv = nan"))
    with pytest.raises(ValueError):
        sigma_shares.parse(text.replace("lane4_mv = 1780.5", "lane4_mv = 17x0"))


def test_muting_keeps_only_the_block_and_every_draw():
    full = sigma_shares.netlist("all")
    assert "mult=" not in full
    for group in sigma_shares.BLOCKS:
        muted = sigma_shares.netlist(group)
        assert len(muted.splitlines()) == len(full.splitlines())
        kit = [line for line in muted.splitlines() if "sky130_fd_pr__" in line]
        assert any(line.endswith(sigma_shares.MUTE) for line in kit)
        assert any(not line.endswith(sigma_shares.MUTE) for line in kit)
    units = sigma_shares.netlist("units").splitlines()
    assert all(line.endswith(sigma_shares.MUTE) == (not line.startswith(("xunit", "xtrim")))
               for line in units if "sky130_fd_pr__" in line)
