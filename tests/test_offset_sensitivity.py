import math

import pytest

from tools.offset_sensitivity import groups, instrument, paths, read_rows, shares

from conftest import ROOT

CELLS = ROOT / "tests" / "cases" / "offset_cells.spice"
NFET = "sky130_fd_pr__nfet_05v0_nvt"
HV = "sky130_fd_pr__nfet_g5v0d10v5"


def test_every_gate_gets_its_own_source():
    lines, devices = instrument(CELLS)
    assert devices == [("pair", "xma", NFET, 4.0, 1.0), ("pair", "xmb", NFET, 4.0, 1.0),
                       ("core", "xtail", HV, 2.0, 0.5)]
    assert "xma da A_xma T GND " + NFET in " ".join(lines)
    assert "vsxma A_xma A 0" in lines
    assert "vsxtail BIAS_xtail BIAS 0" in lines


def test_instance_paths_from_the_bench():
    found = paths(CELLS, ["xdut in inb bias 0 core"])
    assert found == {"core": ["xdut"], "pair": ["xdut.xleft", "xdut.xright"]}


def test_rows_need_every_run():
    assert read_rows("row 0 1e-3 2e-3\nrow 1 1.5e-3 2.5e-3\n", 2) == {
        0: (1e-3, 2e-3), 1: (1.5e-3, 2.5e-3)}
    with pytest.raises(SystemExit, match="1 of 3 runs"):
        read_rows("row 0 1e-3 2e-3\nrow 2 1e-3 2e-3\n", 3)
    with pytest.raises(SystemExit, match="unreadable"):
        read_rows("row 0 1e-3 2e-3\nrow 1 1.5e-3 2.5e-3x\n", 2)


# A 4/1 device with a 5 mV um coefficient has a 2.5 mV threshold sigma.
PELGROM = {NFET: 5e-3, HV: 8e-3}
ROWS = [("nominal", None, 0, 0), ("xdut.xleft.xma", NFET, 4.0, 1.0),
        ("xdut.xleft.xmb", NFET, 4.0, 1.0), ("xdut.xtail", HV, 2.0, 0.5)]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_shares_of_the_offset_sigma(order):
    step = 5e-3
    errors = {0: (1e-3, 2e-3), 3: (1e-3, 2e-3 + 0.1 * step)}
    errors[order[0]] = (1e-3 + 0.5 * step, 2e-3 - 0.2 * step)
    errors[order[1]] = (1e-3 - 0.3 * step, 2e-3 + 0.6 * step)
    table = shares(ROWS, errors, step, PELGROM)
    devices = {row[1]: row for row in table}
    first, second = (ROWS[index][0] for index in order)
    assert devices[first][5] == pytest.approx([0.5, -0.2])
    assert devices[first][6] == pytest.approx([1.25e-3, 0.5e-3])
    assert devices[second][6] == pytest.approx([0.75e-3, 1.5e-3])
    assert devices["xdut.xtail"][6] == pytest.approx([0, 0.1 * 8e-3])
    assert [row[1] for row in table] == [second, first, "xdut.xtail"]


def test_arrays_and_pairs_are_grouped():
    table = [(0, "xdut.xmsz1", None, 0, 0, [0, 0], [3e-3, 0], 0),
             (0, "xdut.xmsz2", None, 0, 0, [0, 0], [4e-3, 1e-3], 0),
             (0, "xdut.xmf1a", None, 0, 0, [0, 0], [1e-3, 2e-3], 0),
             (0, "xdut.xmf1b", None, 0, 0, [0, 0], [1e-3, 2e-3], 0)]
    found = groups(table)
    assert found["xdut.xmsz"] == pytest.approx([5e-3, 1e-3])
    assert found["xdut.xmf1"] == pytest.approx([math.sqrt(2) * 1e-3, math.sqrt(8) * 1e-3])
