import pytest

from harvest.area import AreaError, device_area, read_subcircuits, subcircuit_area

CASE = "tests/cases/area_blocks.spice"

# leaf_a: 2 x (0.5 + 1.0) + 10 x 10 + 0.35 x 100 = 3 + 100 + 35 = 138 um2
# leaf_b: 3.4 x 3.4 = 11.56 um2
LEAF_A = 138.0
LEAF_B = 11.56


def test_leaf_sums_its_devices():
    blocks = read_subcircuits([CASE])
    assert subcircuit_area("leaf_a", blocks) == pytest.approx(LEAF_A)
    assert subcircuit_area("leaf_b", blocks) == pytest.approx(LEAF_B)


def test_group_counts_every_instance():
    blocks = read_subcircuits([CASE])
    assert subcircuit_area("group", blocks) == pytest.approx(2 * LEAF_A + LEAF_B)


def test_skipped_cell_is_left_out():
    blocks = read_subcircuits([CASE])
    assert subcircuit_area("group", blocks, skip={"leaf_b"}) == pytest.approx(2 * LEAF_A)


def test_missing_size_fails():
    with pytest.raises(AreaError):
        device_area("sky130_fd_pr__nfet_01v8", {"w": 1.0})


def test_unknown_device_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(".subckt top A VSS\nx1 A VSS mystery\n.ends top\n")
    with pytest.raises(AreaError):
        subcircuit_area("top", read_subcircuits([netlist]))
