import os
import subprocess
import sys

import pytest
from conftest import ROOT

from shale_meas.cli import main


def figures(capsys, arguments):
    code = main(arguments)
    out, err = capsys.readouterr()
    assert code == 0, err
    values = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def test_tian(capsys, cases):
    values = figures(capsys, ["tian", "--raw", str(cases / "loop_three_pole.raw"),
                              "--prefix", "tt_"])
    assert set(values) == {"tt_phase_margin_deg", "tt_crossing_mhz", "tt_gain_margin_db"}
    assert values["tt_phase_margin_deg"] == pytest.approx(27.15, abs=0.1)
    assert values["tt_crossing_mhz"] == pytest.approx(1.233, rel=0.01)
    assert values["tt_gain_margin_db"] == pytest.approx(6.02, abs=0.05)


def test_tian_without_phase_crossover(capsys, cases):
    values = figures(capsys, ["tian", "--raw", str(cases / "two_plots.raw")])
    assert set(values) == {"phase_margin_deg", "crossing_mhz"}


def test_settle(capsys, cases):
    values = figures(capsys, ["settle", "--raw", str(cases / "startup.raw"), "--node", "v(out)",
                              "--start", "0.5u", "--tol-pct", "2"])
    assert values["settling_us"] == pytest.approx(3.582, rel=1e-4)
    assert values["overshoot_pct"] == pytest.approx(100 * 0.1 / 1.8, rel=1e-3)


def test_undershoot(capsys, cases):
    arguments = ["undershoot", "--raw", str(cases / "load_step_ascii.raw"), "--node", "out",
                 "--before", "5u"]
    assert figures(capsys, arguments + ["--step", "10u", "--end", "30u"]) == {
        "undershoot_mv": pytest.approx(120, abs=1e-6)}
    assert figures(capsys, arguments + ["--step", "30u"]) == {"undershoot_mv": 0}


def test_windows(capsys, cases):
    values = figures(capsys, ["windows", "--raw", str(cases / "windows_ascii.raw"), "--node",
                              "swap", "--target", "1.8", "--window", "2u:4u",
                              "--window", "6u:8u"])
    assert values == {"worst_error_pct": pytest.approx(1.5), "worst_window": 1}


def test_dropout(capsys, cases):
    values = figures(capsys, ["dropout", "--raw", str(cases / "dropout.raw"), "--node", "out"])
    assert values["dropout_mv"] == pytest.approx(250, abs=1e-6)
    assert values["vin_at_dropout_v"] == pytest.approx(2.014, abs=1e-9)


@pytest.mark.parametrize("arguments, message", [
    (["tian", "--raw", "truncated.raw"], "truncated"),
    (["tian", "--raw", "load_step.raw"], "no 'AC' plot"),
    (["settle", "--raw", "garbled_value.raw", "--node", "out", "--start", "0",
      "--tol-pct", "2"], "not a number"),
    (["undershoot", "--raw", "load_step.raw", "--node", "vout", "--step", "10u",
      "--before", "5u"], "no vector 'vout'"),
    (["undershoot", "--raw", "missing.raw", "--node", "out", "--step", "10u",
      "--before", "5u"], "no such file"),
    (["dropout", "--raw", "dropout.raw", "--node", "flat"], "never falls"),
])
def test_errors_print_no_figure(capsys, cases, arguments, message):
    arguments = [str(cases / value) if value.endswith(".raw") else value for value in arguments]
    assert main(arguments) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err


def test_module_entry(cases):
    root = ROOT
    environment = dict(os.environ, PYTHONPATH=str(root))
    good = subprocess.run([sys.executable, "-m", "shale_meas", "tian", "--raw",
                           str(cases / "loop_two_pole.raw")],
                          capture_output=True, text=True, env=environment, cwd=root)
    assert good.returncode == 0
    assert good.stdout.splitlines()[0].startswith("phase_margin_deg = ")
    bad = subprocess.run([sys.executable, "-m", "shale_meas", "tian", "--raw",
                          str(cases / "garbled_header.raw")],
                         capture_output=True, text=True, env=environment, cwd=root)
    assert bad.returncode != 0 and bad.stdout == ""
    assert "garbled header line" in bad.stderr
