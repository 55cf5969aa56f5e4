#!/usr/bin/env python3
"""First-cut W and L for the shale-rail devices from the gm/ID tables of tools/tables.py,
beside the sizes that cells/*.spice now draw."""

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_MATCHED_AREA = 50.0
MIN_WIDTH = {"pfet_g5v0d10v5": 0.42, "nfet_g5v0d10v5": 0.42, "nfet_05v0_nvt": 1.0}

# a drawn W or L more than this fraction away from the first cut is a move
MOVE_TOLERANCE = 0.1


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
    cell: str = ""
    units: tuple = ()


# currents follow the typical current budget: 1.5 uA tails, 3 uA folding sources, 1.5 uA
# folded branches, 2 uA in X, k = 2 copies, 10 uA in the XC cascode, 1 uA bias branches
ROLES = [
    Role("input pair", "nfet_05v0_nvt", 0.75e-6, 8, gm_id=26, matched=True,
         reason="weak inversion for gm, area for offset",
         cell="ddcc", units=("xmy1",)),
    Role("tail sink", "nfet_g5v0d10v5", 1.5e-6, 4, gm_id=8,
         reason="strong inversion, low Vdsat at the 0.9 V tail",
         cell="ddcc", units=("xmta",)),
    Role("folding source", "pfet_g5v0d10v5", 3e-6, 8, gm_id=8, matched=True,
         reason="strong inversion keeps its offset share small",
         cell="ddcc", units=("xmf1a", "xmf1b")),
    Role("folding cascode", "pfet_g5v0d10v5", 1.5e-6, 1, gm_id=14,
         reason="moderate inversion, small Vdsat",
         cell="ddcc", units=("xmc1",)),
    Role("low-side mirror", "nfet_05v0_nvt", 1.5e-6, 16, gm_id=8, matched=True,
         reason="strong inversion, native Vgs fits 0.44 V",
         cell="ddcc", units=("xmmd",)),
    Role("X push", "pfet_g5v0d10v5", 2e-6, 4, gm_id=12, matched=True,
         reason="matches its Z copy, moderate inversion for speed",
         cell="ddcc", units=("xmpu",)),
    Role("X pull", "nfet_05v0_nvt", 2e-6, 16, gm_id=8, matched=True,
         reason="matches its Z copy, strong inversion",
         cell="ddcc", units=("xmpd",)),
    Role("X push cascode", "pfet_g5v0d10v5", 2e-6, 1, gm_id=14,
         reason="line rejection for X",
         cell="ddcc", units=("xmpuc",)),
    Role("Z push copy", "pfet_g5v0d10v5", 4e-6, 4, gm_id=12, matched=True,
         reason="k = 2 copy of X push",
         cell="ddcc", units=("xmpz1", "xmpz2")),
    Role("Z pull copy", "nfet_05v0_nvt", 4e-6, 16, gm_id=8, matched=True,
         reason="k = 2 copy of X pull",
         cell="ddcc", units=("xmnz1", "xmnz2")),
    Role("Z push cascode", "pfet_g5v0d10v5", 4e-6, 1, gm_id=14,
         reason="output resistance for 60 dB at VG",
         cell="ddcc", units=("xmpzc",)),
    Role("XC cascode", "nfet_g5v0d10v5", 10e-6, 0.5, gm_id=15,
         reason="short, so the XC pole stays far above 350 MHz",
         cell="ddcc", units=("xmnzc",)),
    Role("translinear feed", "pfet_g5v0d10v5", 2e-6, 4, gm_id=8,
         reason="sets X quiescent current",
         cell="ddcc", units=("xmpr",)),
    Role("bias mirror", "pfet_g5v0d10v5", 1e-6, 8, gm_id=8, matched=True,
         reason="beta multiplier top, strong inversion",
         cell="bias", units=("xmp1",)),
    Role("bias native unit", "nfet_05v0_nvt", 1e-6, 4, gm_id=15,
         reason="beta multiplier lower pair, unit side",
         cell="bias", units=("xmn2",)),
    Role("pass device", "pfet_g5v0d10v5", 10e-3, 0.5, vgs=1.6, vds=0.25, table="ss_-40",
         reason="10 mA at 250 mV dropout, VG at 0.45 V, VIN 2.05 V",
         cell="pass_array", units=tuple(f"xpass{index}" for index in range(10))),
    Role("replica", "pfet_g5v0d10v5", 10e-6, 0.5, vgs=1.6, vds=0.25, table="ss_-40",
         reason="1/1000 of the pass device, same bias",
         cell="pass_array", units=("xreplica",)),
]

# why the cells moved away from the first cut, from the comments beside the devices in
# cells/*.spice and from doc/failures.md; one entry for every role that moved
MOVES = {
    "input pair": "98 um2 matched (cell comment) against the offset spread, 1 uA a side "
                  "from the 2 uA tails (doc/failures.md)",
    "tail sink": "2 uA tails, raised from 1 uA to speed up the X follower (doc/failures.md)",
    "folding source": "two identical 10/5 units, because mirrors of mixed widths gave the "
                      "24 mV offset, each with a 100 kOhm source resistor against the "
                      "offset spread (doc/failures.md)",
    "folding cascode": "drawn as the core's 10/5 PMOS unit; no note gives another reason",
    "low-side mirror": "strong inversion (cell comment) at 50 um2, with a native cascode "
                       "against the ff_hot offset (doc/failures.md)",
    "X push": "cut from 98 to 50 um2 to raise the X follower crossing (doc/failures.md)",
    "X pull": "cut from 98 to 50 um2 with the X push (doc/failures.md)",
    "X push cascode": "drawn as the core's 10/5 PMOS unit; no note gives another reason",
    "Z push copy": "two units of the X push, cut with it to 50 um2 (doc/failures.md)",
    "Z pull copy": "two units of the X pull, cut with it to 50 um2 (doc/failures.md)",
    "Z push cascode": "also carries the 16 uA XC source (cell comments), five times the "
                      "first-cut current",
    "XC cascode": "carries the 16 uA XC bias, raised for the local loop margin; wider gates "
                  "coupled XC onto NC and raised the undershoot (doc/failures.md)",
    "translinear feed": "three quarters of the push's W/L (cell comment), so the translinear "
                        "loop sets the X current",
    "bias mirror": "0.5 uA a branch at 1 uA per square (cell comments), half the first-cut "
                   "current",
    "bias native unit": "weak inversion, K = 4 against xmn1 (cell comments)",
}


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


# drawn sizes
def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_cells(folder):
    """Every kit transistor in folder/*.spice as {(subckt, instance): (model, w, l, m)}."""
    devices = {}
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise SizingError(f"no cells in {folder}")
    for path in paths:
        subckt = None
        for line in spice_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                subckt = words[1]
            elif keyword == ".ends":
                subckt = None
            elif keyword.startswith("x") and subckt is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                model = nodes[-1] if nodes else ""
                if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
                    continue
                values = dict(word.lower().split("=", 1) for word in words if "=" in word)
                try:
                    size = [float(values[key]) for key in ("w", "l")]
                    count = float(values.get("m", values.get("mult", 1)))
                except (KeyError, ValueError):
                    raise SizingError(f"{path.name}: {words[0]} has no readable w and l") from None
                devices[(subckt, words[0].lower())] = (model, *size, count)
    return devices


def drawn(role, devices):
    """Total W, common L and unit count of the role's instances in its cell."""
    widths, lengths = [], set()
    for unit in role.units:
        key = (role.cell, unit.lower())
        if key not in devices:
            raise SizingError(f"{role.name}: {role.cell} has no transistor {unit}")
        model, width, length, count = devices[key]
        if model != f"sky130_fd_pr__{role.device}":
            raise SizingError(f"{role.name}: {unit} is {model}, not {role.device}")
        widths.append(width * count)
        lengths.add(length)
    if not widths:
        raise SizingError(f"{role.name}: no instances named")
    if len(lengths) != 1:
        raise SizingError(f"{role.name}: units of different L in {role.cell}")
    return {"width": sum(widths), "length": lengths.pop(), "units": len(widths)}


def move(role, first_width, now):
    """Changes of W and L from the first cut, as fractions, and whether the role moved."""
    width_change = now["width"] / first_width - 1
    length_change = now["length"] / role.length - 1
    moved = abs(width_change) > MOVE_TOLERANCE or abs(length_change) > MOVE_TOLERANCE
    return width_change, length_change, moved


def describe(role, moved, area):
    """The change column for a role and any warnings about it."""
    warnings = []
    if not moved:
        change = "as first cut"
        if role.name in MOVES:
            warnings.append(f"warning: {role.name} is back at its first cut, but MOVES still "
                            f"gives a reason")
    elif role.name in MOVES:
        change = MOVES[role.name]
    else:
        change = "moved, no reason recorded"
        warnings.append(f"warning: {role.name} moved from its first cut and MOVES gives no "
                        f"reason")
    if role.matched and area < MIN_MATCHED_AREA:
        warnings.append(f"warning: {role.name} drawn gate area {area:.1f} um2 is below "
                        f"{MIN_MATCHED_AREA:g} um2 for a matched device")
    return change, warnings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables", help="folder of tools/tables.py")
    parser.add_argument("--cells", default="cells", help="folder of the cells' SPICE files")
    args = parser.parse_args(argv)

    try:
        results = [(role, size(role, args.tables)) for role in ROLES]
        devices = read_cells(args.cells)
        now = [drawn(role, devices) for role in ROLES]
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

    print()
    print(f"drawn sizes from {args.cells}/*.spice; W or L more than "
          f"{MOVE_TOLERANCE * 100:.0f}% from the first cut is a move")
    heading = (f"{'role':<18} {'cell':<10} {'units':>5} {'first W':>9} {'L':>5} "
               f"{'drawn W':>9} {'L':>5} {'W %':>6} {'L %':>5} {'area um2':>9}  change")
    print(heading)
    print("-" * len(heading))
    for (role, result), drawn_size in zip(results, now):
        width_change, length_change, moved = move(role, result["width"], drawn_size)
        area = drawn_size["width"] * drawn_size["length"]
        change, notes = describe(role, moved, area)
        warnings += notes
        print(f"{role.name:<18} {role.cell:<10} {drawn_size['units']:5d} "
              f"{result['width']:9.2f} {role.length:5.2f} {drawn_size['width']:9.2f} "
              f"{drawn_size['length']:5.2f} {width_change * 100:+6.0f} "
              f"{length_change * 100:+5.0f} {area:9.1f}  {change}")
    for line in warnings:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
