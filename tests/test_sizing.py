import importlib.util
import shutil

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("sizing", ROOT / "tools" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "sizing_cells.spice", folder)
    return folder


def role(units, device="nfet_05v0_nvt", length=5.0, cell="pair", name="pair"):
    return sizing.Role(name, device, 1e-6, length, gm_id=10, matched=True, cell=cell,
                       units=units)


def test_read_cells(cells):
    devices = sizing.read_cells(cells)
    assert devices[("pair", "xin1")] == ("sky130_fd_pr__nfet_05v0_nvt", 10.0, 5.0, 1.0)
    assert devices[("pair", "xin2")] == ("sky130_fd_pr__nfet_05v0_nvt", 10.0, 5.0, 1.0)
    assert devices[("pair", "xtail")][1:] == (40.0, 2.0, 2.0)
    assert devices[("load", "xsource")][1:] == (2.5, 5.0, 1.0)
    assert ("pair", "xghost") not in devices
    assert ("pair", "xload") not in devices


def test_drawn_sums_units_and_copies(cells):
    devices = sizing.read_cells(cells)
    assert sizing.drawn(role(("xin1", "xin2")), devices) == {"width": 20.0, "length": 5.0,
                                                            "units": 2}
    tail = role(("xtail",), device="nfet_g5v0d10v5", length=2.0)
    assert sizing.drawn(tail, devices)["width"] == 80.0


@pytest.mark.parametrize("bad, message", [
    (role(("xin1", "xghost")), "has no transistor xghost"),
    (role(("xin1",), device="pfet_g5v0d10v5"), "not pfet_g5v0d10v5"),
    (role(("xin1", "xshort")), "different L"),
    (role(("xsource",)), "has no transistor xsource"),
])
def test_drawn_refuses_a_wrong_mapping(cells, bad, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.drawn(bad, sizing.read_cells(cells))


@pytest.mark.parametrize("first_width, length, moved", [
    (19.0, 5.0, False), (17.0, 5.0, True), (20.0, 4.0, True), (20.0, 5.4, False),
])
def test_move_tolerance(first_width, length, moved):
    now = {"width": 20.0, "length": 5.0, "units": 2}
    assert sizing.move(role(("xin1",), length=length), first_width, now)[2] is moved


def test_every_role_is_drawn_in_the_cells():
    devices = sizing.read_cells(ROOT / "cells")
    for each in sizing.ROLES:
        assert sizing.drawn(each, devices)["units"] == len(each.units)
    assert set(sizing.MOVES) <= {each.name for each in sizing.ROLES}


def test_report_reads_the_cells_when_run(cells, monkeypatch, capsys):
    first = {"width": 20.0, "gm": 1e-5, "gm_id": 10.0, "vgs": 0.3, "ft": 1e7, "area": 100.0}
    monkeypatch.setattr(sizing, "size", lambda each, folder: first)
    monkeypatch.setattr(sizing, "ROLES", [role(("xin1", "xin2"))])
    monkeypatch.setattr(sizing, "MOVES", {})

    assert sizing.main(["--cells", str(cells)]) == 0
    assert "as first cut" in capsys.readouterr().out

    netlist = cells / "sizing_cells.spice"
    netlist.write_text(netlist.read_text().replace("w=10 l=5", "w=15 l=5"))
    assert sizing.main(["--cells", str(cells)]) == 0
    out = capsys.readouterr().out
    assert "moved, no reason recorded" in out
    assert "warning: pair moved from its first cut" in out

    monkeypatch.setattr(sizing, "MOVES", {"pair": "wider for the test"})
    assert sizing.main(["--cells", str(cells)]) == 0
    out = capsys.readouterr().out
    assert "wider for the test" in out and "warning: pair" not in out


def test_report_fails_on_a_missing_instance(cells, monkeypatch, capsys):
    first = {"width": 20.0, "gm": 1e-5, "gm_id": 10.0, "vgs": 0.3, "ft": 1e7, "area": 100.0}
    monkeypatch.setattr(sizing, "size", lambda each, folder: first)
    monkeypatch.setattr(sizing, "ROLES", [role(("xin1", "xin3"))])
    assert sizing.main(["--cells", str(cells)]) == 1
    assert "has no transistor xin3" in capsys.readouterr().err
