#!/usr/bin/env python3
"""First-cut W and L for the shale-rail devices from the gm/ID tables of tools/tables.py."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_MATCHED_AREA = 50.0
MIN_WIDTH = {"pfet_g5v0d10v5": 0.42, "nfet_g5v0d10v5": 0.42, "nfet_05v0_nvt": 1.0}


@dataclass
class Role:
    name: str
    device: str
    current: float
    length: float
    gm_id: float = None
    vgs: float = None
    vds: float = 0.6
    table: str = "tt_27"
    matched: bool = False
    reason: str = ""


# currents follow the typical current budget: 1.5 uA tails, 3 uA folding sources, 1.5 uA
# folded branches, 2 uA in X, k = 2 copies, 10 uA in the XC cascode, 1 uA bias branches
ROLES = [
    Role("input pair", "nfet_05v0_nvt", 0.75e-6, 8, gm_id=26, matched=True,
         reason="weak inversion for gm, area for offset"),
    Role("tail sink", "nfet_g5v0d10v5", 1.5e-6, 4, gm_id=8,
         reason="strong inversion, low Vdsat at the 0.9 V tail"),
    Role("folding source", "pfet_g5v0d10v5", 3e-6, 8, gm_id=8, matched=True,
         reason="strong inversion keeps its offset share small"),
    Role("folding cascode", "pfet_g5v0d10v5", 1.5e-6, 1, gm_id=14,
         reason="moderate inversion, small Vdsat"),
    Role("low-side mirror", "nfet_05v0_nvt", 1.5e-6, 16, gm_id=8, matched=True,
         reason="strong inversion, native Vgs fits 0.44 V"),
    Role("X push", "pfet_g5v0d10v5", 2e-6, 4, gm_id=12, matched=True,
         reason="matches its Z copy, moderate inversion for speed"),
    Role("X pull", "nfet_05v0_nvt", 2e-6, 16, gm_id=8, matched=True,
         reason="matches its Z copy, strong inversion"),
    Role("X push cascode", "pfet_g5v0d10v5", 2e-6, 1, gm_id=14,
         reason="line rejection for X"),
    Role("Z push copy", "pfet_g5v0d10v5", 4e-6, 4, gm_id=12, matched=True,
         reason="k = 2 copy of X push"),
    Role("Z pull copy", "nfet_05v0_nvt", 4e-6, 16, gm_id=8, matched=True,
         reason="k = 2 copy of X pull"),
    Role("Z push cascode", "pfet_g5v0d10v5", 4e-6, 1, gm_id=14,
         reason="output resistance for 60 dB at VG"),
    Role("XC cascode", "nfet_g5v0d10v5", 10e-6, 0.5, gm_id=15,
         reason="short, so the XC pole stays far above 350 MHz"),
    Role("translinear feed", "pfet_g5v0d10v5", 2e-6, 4, gm_id=8,
         reason="sets X quiescent current"),
    Role("bias mirror", "pfet_g5v0d10v5", 1e-6, 8, gm_id=8, matched=True,
         reason="beta multiplier top, strong inversion"),
    Role("bias native unit", "nfet_05v0_nvt", 1e-6, 4, gm_id=15,
         reason="beta multiplier lower pair, unit side"),
    Role("pass device", "pfet_g5v0d10v5", 10e-3, 0.5, vgs=1.6, vds=0.25, table="ss_-40",
         reason="10 mA at 250 mV dropout, VG at 0.45 V, VIN 2.05 V"),
    Role("replica", "pfet_g5v0d10v5", 10e-6, 0.5, vgs=1.6, vds=0.25, table="ss_-40",
         reason="1/1000 of the pass device, same bias"),
]


class SizingError(Exception):
    pass


def load_table(folder, device, table):
    path = Path(folder) / f"{device}_{table}.csv"
    if not path.is_file():
        raise SizingError(f"table {path} is missing, run tools/tables.py first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        try:
            rows = [{key: float(value) for key, value in row.items()} for row in reader]
        except (TypeError, ValueError):
            raise SizingError(f"table {path} has an unreadable row") from None
    if not rows:
        raise SizingError(f"table {path} is empty")
    return rows


def operating_point(rows, role):
    """ID/W, gm/ID, VGS and fT of the role's device, interpolated at its gm/ID or VGS."""
    curve = [row for row in rows
             if abs(row["l_um"] - role.length) < 1e-9 and abs(abs(row["vds_v"]) - role.vds) < 1e-9]
    if not curve:
        raise SizingError(f"{role.name}: no table rows at L = {role.length:g} um, "
                          f"VDS = {role.vds:g} V")
    curve.sort(key=lambda row: abs(row["vgs_v"]))
    columns = {key: np.array([row[key] for row in curve])
               for key in ("vgs_v", "gm_id", "id_w", "ft_hz")}

    if role.vgs is not None:
        magnitude = np.abs(columns["vgs_v"])
        if not magnitude[0] <= abs(role.vgs) <= magnitude[-1]:
            raise SizingError(f"{role.name}: VGS {role.vgs:g} V is outside the table")
        return {key: float(np.interp(abs(role.vgs), magnitude, values))
                for key, values in columns.items()}

    # Walk down from the strongest inversion while gm/ID keeps rising. Some model bins have a
    # second gm/ID hump in weak inversion, so the global peak is not where the branch starts.
    gm_id = columns["gm_id"]
    start = gm_id.size - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    strong = {key: values[start:][::-1] for key, values in columns.items()}
    if not strong["gm_id"][0] <= role.gm_id <= strong["gm_id"][-1]:
        raise SizingError(f"{role.name}: gm/ID {role.gm_id:g} is outside the strong-inversion "
                          f"branch, {strong['gm_id'][0]:.1f} to {strong['gm_id'][-1]:.1f}")
    return {key: float(np.interp(role.gm_id, strong["gm_id"], values))
            for key, values in strong.items()}


def size(role, folder):
    point = operating_point(load_table(folder, role.device, role.table), role)
    width = role.current / point["id_w"]
    return {"width": width, "gm": point["gm_id"] * role.current, "gm_id": point["gm_id"],
            "vgs": point["vgs_v"], "ft": point["ft_hz"], "area": width * role.length}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables", help="folder of tools/tables.py")
    args = parser.parse_args(argv)

    try:
        results = [(role, size(role, args.tables)) for role in ROLES]
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    heading = (f"{'role':<18} {'device':<15} {'table':<7} {'ID uA':>8} {'gm/ID':>6} "
               f"{'W um':>9} {'L um':>5} {'gm uS':>8} {'VGS V':>6} {'fT MHz':>8} "
               f"{'area um2':>9}  reason")
    print(heading)
    print("-" * len(heading))
    warnings = []
    for role, result in results:
        print(f"{role.name:<18} {role.device:<15} {role.table:<7} {role.current * 1e6:8.2f} "
              f"{result['gm_id']:6.1f} {result['width']:9.2f} {role.length:5.2f} "
              f"{result['gm'] * 1e6:8.1f} {result['vgs']:6.2f} {result['ft'] / 1e6:8.0f} "
              f"{result['area']:9.1f}  {role.reason}")
        if role.matched and result["area"] < MIN_MATCHED_AREA:
            warnings.append(f"warning: {role.name} gate area {result['area']:.1f} um2 is below "
                            f"{MIN_MATCHED_AREA:g} um2 for a matched device")
        if result["width"] < MIN_WIDTH[role.device]:
            warnings.append(f"warning: {role.name} W {result['width']:.2f} um is below the "
                            f"minimum {MIN_WIDTH[role.device]:g} um")
    for line in warnings:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
