"""tools/results_table.py on a small spec folder written here (tmp_path)."""

import subprocess
import sys

import pytest

from conftest import ROOT

TOOL = ROOT / "tools" / "results_table.py"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Margin row | at least 45 | 40 | deg | ss_cold | 40 | 60 | missed on the schematic |
| Error row | at most 2 | 1.5 | % | ff_hot | 0.2 | 1.5 | met on the schematic |
| Slow row | at most 250 | 130 | mV | ss_cold | 130 | 130 | met on the schematic |
"""

VALUES = """row,where,value,unit,netlist
margin,tt iload=1m,50,deg,schematic
margin,tt iload=10m,60,deg,schematic
margin,ss_cold,40,deg,schematic
error,tt,0.2,%,schematic
error,tt vdd=3.3,0.9,%,schematic
error,ff_hot,1.5,%,schematic
slow,ss_cold,130,mV,schematic
"""

CONFIG = """[[spec]]
name = "margin"
about = "Margin row"
[[spec]]
name = "error"
about = "Error row"
[[spec]]
name = "slow"
about = "Slow row"
"""


def run(folder, config):
    return subprocess.run([sys.executable, str(TOOL), str(folder), str(config)],
                          capture_output=True, text=True)


def write(tmp_path, table=TABLE, values=VALUES, config=CONFIG):
    (tmp_path / "table.md").write_text(table)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "rows.toml").write_text(config)
    return tmp_path, tmp_path / "rows.toml"


def tt_column(output):
    lines = [line for line in output.splitlines() if line.startswith("| ")][1:]
    return {line.split("|")[1].strip(): line.split("|")[3].strip() for line in lines}


def test_tt_worst_follows_the_limit(tmp_path):
    result = run(*write(tmp_path))
    assert result.returncode == 0, result.stderr
    tt = tt_column(result.stdout)
    assert tt["Margin row"] == "50"        # at least: the smallest tt value
    assert tt["Error row"] == "0.9"        # at most: the largest tt value
    assert tt["Slow row"] == "stated at ss_cold"


def test_row_without_config_entry_fails(tmp_path):
    result = run(*write(tmp_path, config=CONFIG.replace('about = "Slow row"',
                                                         'about = "Other row"')))
    assert result.returncode != 0
    assert "Slow row" in result.stderr


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(tmp_path, name):
    folder, config = write(tmp_path)
    (folder / name).unlink()
    assert run(folder, config).returncode != 0


def test_ragged_table_row_fails(tmp_path):
    result = run(*write(tmp_path, table=TABLE.replace("| 130 | mV |", "| 130 |")))
    assert result.returncode != 0
