"""Results table for the README from the spec folder of a sign-off run.

Usage: python tools/results_table.py RUN_FOLDER CONFIG..., where RUN_FOLDER is the spec
folder of a run, for example build/signoff/shale_rail/spec, and each CONFIG a TOML file
whose [[spec]] rows the run judged. It reads table.md and values.csv in the folder and
prints table.md's rows with a column of the typical-corner figure added: the worst tt
value of the row by its own limit, or a note where the row is not stated at tt. Rows are
matched to their names through the 'about' text of each [[spec]] entry.
"""

import csv
import sys
import tomllib
from pathlib import Path


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{path}: no table rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"{path}: row with {len(cells)} cells: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return values


def typical(row, records):
    """Worst tt figure of a row by its limit, or why there is none."""
    at_tt = [float(r["value"]) for r in records
             if r["where"] == "tt" or r["where"].startswith("tt ")]
    if not records:
        return "not measured"
    if not at_tt:
        corners = sorted({r["where"].split()[0] for r in records})
        return "stated at " + ", ".join(corners)
    if row["Limit"].startswith("at least"):
        return f"{min(at_tt):.4g}"
    return f"{max(at_tt):.4g}"


def read_names(configs):
    names = {}
    for config in configs:
        with open(config, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                names[spec["about"]] = spec["name"]
    return names


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    folder = Path(argv[1])
    rows = read_table(folder / "table.md")
    values = read_values(folder / "values.csv")
    names = read_names(argv[2:])
    print("| Row | Limit | tt | Worst | Unit | Where | Status |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        if row["Row"] not in names:
            raise SystemExit(f"{folder}: no [[spec]] row is about '{row['Row']}'")
        key = names[row["Row"]]
        tt = typical(row, values.get(key, []))
        print(f"| {row['Row']} | {row['Limit']} | {tt} | {row['Worst']} | {row['Unit']} "
              f"| {row['Where']} | {row['Status']} |")


if __name__ == "__main__":
    main(sys.argv)
