#!/usr/bin/env python3
"""Builds gm/ID and fT tables for the shale-rail devices from the PDK models with ngspice."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shale_meas.raw import RawFileError, read_raw  # noqa: E402

DEVICES = {
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "sign": -1,
                       "lengths": (0.5, 1, 2, 4, 8)},
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "sign": 1,
                       "lengths": (0.5, 1, 2, 4, 8)},
    "nfet_05v0_nvt": {"model": "sky130_fd_pr__nfet_05v0_nvt", "sign": 1,
                      "lengths": (0.9, 2, 4, 8, 16)},
}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
WIDTH = 10.0
DRAIN_VOLTAGES = (0.6, 0.25)
SWEEP = (-0.6, 3.3, 0.01)
QUANTITIES = ("id", "gm", "gds", "cgg", "vth", "vdsat")
COLUMNS = ("l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "vth_v", "vdsat_v",
           "gm_id", "id_w", "ft_hz")

# rows below this drain current are junction leakage, not channel current
MIN_CURRENT = 1e-12

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

MODEL_FILES = ("continuous/parameters_fet_{corner}.spice",
               "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice",
               "continuous/models_global.spice",
               "continuous/models_fet.spice",
               "continuous/models_bjt.spice",
               "continuous/models_diodes.spice",
               "continuous/models_resistors.spice",
               "continuous/models_capacitors.spice",
               "corners/{corner}.spice",
               "corners/{corner}/specialized_cells.spice",
               "rescap/res_typical__cap_typical.spice",
               "rescap/res_typical__cap_typical__lin.spice")


class TableError(Exception):
    pass


def header(corner, pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* models: {corner}, res nom, cap nom",
             ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for pattern in MODEL_FILES:
        path = combined / pattern.format(corner=corner)
        if not path.is_file():
            raise TableError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(".option seed=1")
    return "\n".join(lines) + "\n"


def instances():
    """(instance, device, length, drain voltage) for every device in a deck."""
    result = []
    for device, info in DEVICES.items():
        for length in info["lengths"]:
            for vds in DRAIN_VOLTAGES:
                name = f"x{device.split('_')[0][0]}{len(result)}"
                result.append((name, device, length, vds))
    return result


def vector_name(instance, device, quantity):
    return f"@m.{instance}.m{DEVICES[device]['model']}[{quantity}]"


def deck(corner, temperature):
    lines = [f"gm/ID tables, {corner}, {temperature} C",
             f".include header_{corner}.spice",
             f".temp {temperature}",
             "vg gn 0 0",
             "eg gp 0 gn 0 -1"]
    for index, vds in enumerate(DRAIN_VOLTAGES):
        lines.append(f"vdn{index} dn{index} 0 {vds}")
        lines.append(f"vdp{index} dp{index} 0 {-vds}")

    saves = []
    for instance, device, length, vds in instances():
        polarity = "p" if DEVICES[device]["sign"] < 0 else "n"
        drain = f"d{polarity}{DRAIN_VOLTAGES.index(vds)}"
        lines.append(f"{instance} {drain} g{polarity} 0 0 {DEVICES[device]['model']} "
                     f"w={WIDTH:g} l={length:g}")
        saves.extend(vector_name(instance, device, quantity) for quantity in QUANTITIES)

    start, stop, step = SWEEP
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(saves),
              f"dc vg {start} {stop} {step}",
              "write sweep.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(ngspice, folder, corner, temperature):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "tables.sp").write_text(deck(corner, temperature))
    raw = folder / "sweep.raw"
    if raw.exists():
        raw.unlink()
    try:
        result = subprocess.run([ngspice, "-b", "tables.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice timed out in {folder}") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice failed for {corner} {temperature} C "
                         f"(exit {result.returncode}), see {folder / 'ngspice.log'}")
    if not raw.is_file():
        raise TableError(f"ngspice wrote no sweep.raw for {corner} {temperature} C, "
                         f"see {folder / 'ngspice.log'}")
    try:
        plots = read_raw(raw)
    except RawFileError as error:
        raise TableError(str(error)) from None
    return plots[-1]


def tabulate(plot, device):
    sign = DEVICES[device]["sign"]
    vgs = np.real(plot.scale) * sign
    rows = []
    for instance, name, length, vds in instances():
        if name != device:
            continue
        try:
            values = {q: np.real(plot.vector(vector_name(instance, device, q)))
                      for q in QUANTITIES}
        except RawFileError as error:
            raise TableError(str(error)) from None
        for quantity, vector in values.items():
            if vector.shape != vgs.shape or not np.all(np.isfinite(vector)):
                raise TableError(f"vector {quantity} of {instance} is incomplete or not finite")
        current = np.abs(values["id"])
        cgg = np.abs(values["cgg"])
        for k in np.nonzero((current > MIN_CURRENT) & (values["gm"] > 0) & (cgg > 0))[0]:
            gm = values["gm"][k]
            rows.append((length, sign * vds, vgs[k], current[k], gm, values["gds"][k], cgg[k],
                         values["vth"][k], values["vdsat"][k], gm / current[k],
                         current[k] / WIDTH, gm / (2 * math.pi * cgg[k])))
    if not rows:
        raise TableError(f"no conducting points for {device}")
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(f"{value:.6g}" for value in row)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables", help="output folder")
    args = parser.parse_args(argv)

    began = time.monotonic()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        print("tables: error: ngspice not found on PATH", file=sys.stderr)
        return 1
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("tables: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    out = Path(args.out)
    runs = out / "runs"

    jobs = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    try:
        for corner, temperature in jobs:
            folder = runs / f"{corner}_{temperature}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"header_{corner}.spice").write_text(header(corner, pdk_root))

        # two ngspice runs at a time, one thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {job: pool.submit(run, ngspice, runs / f"{job[0]}_{job[1]}", *job)
                       for job in jobs}
            plots = {job: future.result() for job, future in futures.items()}

        index = []
        for (corner, temperature), plot in plots.items():
            for device in DEVICES:
                rows = tabulate(plot, device)
                name = f"{device}_{corner}_{temperature}.csv"
                write_table(out / name, rows)
                index.append((device, corner, temperature, name, len(rows)))
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1

    with open(out / "index.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("device", "corner", "temp_c", "file", "w_um", "l_um", "vds_v", "rows"))
        for device, corner, temperature, name, count in index:
            lengths = " ".join(f"{length:g}" for length in DEVICES[device]["lengths"])
            drains = " ".join(f"{DEVICES[device]['sign'] * vds:g}" for vds in DRAIN_VOLTAGES)
            writer.writerow((device, corner, temperature, name, f"{WIDTH:g}", lengths, drains,
                             count))
    print(f"tables: {len(index)} tables in {out} ({time.monotonic() - began:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
