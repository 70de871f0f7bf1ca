import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))

import area_estimate  # noqa: E402
from area_estimate import FACTORS, AreaError  # noqa: E402

CORE = """* core
.subckt top a b vdd vss
xfirst a b vdd vss block
xsecond a b vdd vss block
xother a vss other
.ends top
"""

BLOCK = """.subckt block a b vdd vss
* one transistor, one gate used as a capacitor, one mim plate and a wire load
xswitch b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xgate vss b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=1 as=1 pd=22 ps=22
xplate b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
cwire b vss 5f
.ends block
"""

OTHER = """.include leaf.spice
.subckt other a vss
xleaf a vss leaf
xleaf2 a vss leaf
.ends other
"""

LEAF = """.subckt leaf a vss
xp a vss a a sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0 as=0 pd=0 ps=0
.ends leaf
"""


def write_cells(folder, block=BLOCK, core=CORE):
    (folder / "top.spice").write_text(core)
    (folder / "block.spice").write_text(block)
    (folder / "other.spice").write_text(OTHER)
    (folder / "leaf.spice").write_text(LEAF)
    return folder / "top.spice"


def test_known_block_counted_by_kind_and_placement(tmp_path):
    [row] = area_estimate.estimate(write_cells(tmp_path), ["block"], core="top")
    assert row["count"] == 2
    assert row["transistor_um2"] == pytest.approx(2 * 3.0)
    assert row["mos_capacitor_um2"] == pytest.approx(2 * 102.0)
    assert row["mim_um2"] == pytest.approx(2 * 6.0)
    assert row["device_um2"] == pytest.approx(2 * 111.0)
    drawn = 2 * (3.0 * FACTORS["transistor"] + 102.0 * FACTORS["mos_capacitor"] + 6.0 * FACTORS["mim"])
    assert row["estimate_um2"] == pytest.approx(drawn)


def test_a_gate_between_two_nodes_is_a_transistor(tmp_path):
    block = BLOCK.replace("xgate vss b vss vss", "xgate vdd b vss vss")
    [row] = area_estimate.estimate(write_cells(tmp_path, block=block), ["block"], core="top")
    assert row["mos_capacitor_um2"] == 0
    assert row["transistor_um2"] == pytest.approx(2 * 105.0)


def test_included_subcircuits_are_expanded(tmp_path):
    [row] = area_estimate.estimate(write_cells(tmp_path), ["other"], core="top")
    assert row["count"] == 1
    assert row["mos_capacitor_um2"] == pytest.approx(2 * 4.0)


def test_project_blocks_are_all_placed_once_or_seven_times():
    rows = {row["block"]: row for row in area_estimate.estimate(area_estimate.CORE, area_estimate.BLOCKS)}
    assert rows["lane_dff"]["count"] == 7
    assert rows["delay_line"]["count"] == rows["clock_buffers"]["count"] == rows["vref_decap"]["count"] == 1
    # 68 cells of a 10 by 15 um gate under a 12 by 12 um plate
    assert rows["vref_decap"]["mos_capacitor_um2"] == pytest.approx(68 * (150 + 5.8))
    assert rows["vref_decap"]["mim_over_gate_um2"] == pytest.approx(68 * 144)
    assert rows["vref_decap"]["mim_um2"] == pytest.approx(0.0)
    assert rows["vref_decap"]["estimate_um2"] == pytest.approx(68 * (150 + 5.8) * FACTORS["mos_capacitor"])


DECAP = """.subckt block a b vdd vss
xgate vss b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=1 as=1 pd=22 ps=22
xplate b vss sky130_fd_pr__cap_mim_m3_1 w=PLATE l=10
.ends block
"""


def test_a_decoupling_plate_over_its_gate_adds_no_area(tmp_path):
    block = DECAP.replace("PLATE", "10")
    [row] = area_estimate.estimate(write_cells(tmp_path, block=block), ["block"], core="top")
    assert row["mim_over_gate_um2"] == pytest.approx(2 * 100.0)
    assert row["mim_um2"] == pytest.approx(0.0)
    assert row["estimate_um2"] == pytest.approx(2 * 102.0 * FACTORS["mos_capacitor"])


def test_a_plate_beyond_the_gate_footprint_counts_the_excess(tmp_path):
    block = DECAP.replace("PLATE", "20")
    [row] = area_estimate.estimate(write_cells(tmp_path, block=block), ["block"], core="top")
    stacked = 102.0 * FACTORS["mos_capacitor"]
    assert row["mim_over_gate_um2"] == pytest.approx(2 * stacked)
    assert row["mim_um2"] == pytest.approx(2 * (200.0 - stacked))


def test_a_plate_on_other_nets_is_not_over_the_gate(tmp_path):
    block = DECAP.replace("PLATE", "10").replace("xplate b vss", "xplate a vss")
    [row] = area_estimate.estimate(write_cells(tmp_path, block=block), ["block"], core="top")
    assert row["mim_over_gate_um2"] == 0
    assert row["mim_um2"] == pytest.approx(2 * 100.0)


def test_missing_block_file_fails(tmp_path):
    core = write_cells(tmp_path)
    (tmp_path / "block.spice").unlink()
    with pytest.raises(AreaError, match="cannot read"):
        area_estimate.estimate(core, ["block"], core="top")


@pytest.mark.parametrize("block, message", [
    (BLOCK.replace("w=2 l=1", "w=2u l=1"), "w=2u"),
    (BLOCK.replace(" ad=0.5 as=0.5", " as=0.5"), "no ad"),
    (BLOCK.replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap"), "does not know"),
    (BLOCK.replace("cwire b vss 5f", "rwire b vss 5"), "no device"),
    (BLOCK.replace(".ends block", ""), "no .ends"),
    (BLOCK.replace("xswitch b a vss vss", "xswitch b a vss"), "3 nodes"),
])
def test_garbled_block_fails(tmp_path, block, message):
    with pytest.raises(AreaError, match=message):
        area_estimate.estimate(write_cells(tmp_path, block=block), ["block"], core="top")


def test_block_not_placed_fails(tmp_path):
    core = CORE.replace("xother a vss other\n", "")
    with pytest.raises(AreaError, match="not placed"):
        area_estimate.estimate(write_cells(tmp_path, core=core), ["other"], core="top")


def test_m_counts_parallel_kit_devices(tmp_path):
    block = DECAP.replace("PLATE", "10").replace("ps=22\n", "ps=22 m=3\n").replace("l=10\n.ends", "l=10 m=3\n.ends")
    [row] = area_estimate.estimate(write_cells(tmp_path, block=block), ["block"], core="top")
    assert row["mos_capacitor_um2"] == pytest.approx(2 * 3 * 102.0)
    assert row["mim_over_gate_um2"] == pytest.approx(2 * 3 * 100.0)


def test_m_on_a_project_subcircuit_is_refused(tmp_path):
    path = write_cells(tmp_path)
    (tmp_path / "other.spice").write_text(OTHER.replace("xleaf2 a vss leaf", "xleaf2 a vss leaf m=2"))
    with pytest.raises(area_estimate.AreaError, match="m on a subcircuit"):
        area_estimate.estimate(path, ["other"], core="top")


@pytest.mark.parametrize("value", ["0", "two"])
def test_a_garbled_m_is_refused(tmp_path, value):
    block = DECAP.replace("PLATE", "10").replace("ps=22\n", f"ps=22 m={value}\n")
    with pytest.raises(area_estimate.AreaError, match="m="):
        area_estimate.estimate(write_cells(tmp_path, block=block), ["block"], core="top")
