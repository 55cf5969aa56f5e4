#!/usr/bin/env python3
"""Tap offset of the core_offset bench against the threshold of every MOS, one device at a time.

We take the deck that `signoff sim ... --samples 0 --schematic` wrote, put a zero source in series
with every gate, and step each source in turn in one ngspice run. A gate step of -d is the same
shift as the kit's delvto of +d, so the slope times the kit's Pelgrom sigma is that device's share
of the offset sigma.
"""

import argparse
import math
import os
import re
import subprocess
from pathlib import Path

# kit mismatch coefficient for each model, in V um (models_global.spice)
PELGROM = {
    "sky130_fd_pr__nfet_05v0_nvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
    "sky130_fd_pr__nfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
}


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_deck(run):
    """Header, bench netlist and the bench's analysis lines, without the inlined cells."""
    header, bench, analysis = [], [], []
    part, inside = header, False
    for line in joined(run.read_text()):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include" and line.split()[1] == "cells.spice":
            part = bench
            continue
        if word == ".subckt":
            inside = True
        if inside:
            inside = word != ".ends"
            continue
        if word == ".control":
            part = analysis
            continue
        if word in (".endc", ".end"):
            part = []
            continue
        part.append(line)
    keep = re.compile(r"^(save|tran|let error|let iz|meas)\b")
    return header, bench, [line for line in analysis if keep.match(line)]


def coefficients(header):
    path = next(line.split()[1] for line in header if line.endswith("models_global.spice"))
    text = Path(path).read_text()
    values = {name: float(value) for name, value in re.findall(r"(sw_mm_vth0_\w+)\s*=\s*([-\d.eE+]+)", text)}
    return {model: values[name] for model, name in PELGROM.items()}


def instrument(cells):
    """Cells with a gate source on every MOS, and each MOS's subcircuit, name, model, W and L."""
    out, devices, current = [], [], None
    for line in joined(cells.read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        if words and words[0].lower().startswith("x") and len(words) > 5 and words[5] in PELGROM:
            name, gate = words[0], words[2]
            inner = f"{gate}_{name}"
            words[2] = inner
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            devices.append((current, name, words[5], float(size["w"]), float(size["l"])))
            out.append(" ".join(words))
            out.append(f"vs{name} {inner} {gate} 0")
            continue
        out.append(line)
    return out, devices


def paths(cells, bench):
    """Instance paths of every subcircuit instance, from the bench's top down."""
    bodies, current = {}, None
    for line in joined(cells.read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and words and words[0].lower().startswith("x"):
            bodies[current].append(words)
    found = {}

    def walk(words, prefix):
        for word in words[1:]:
            if word in bodies:
                path = f"{prefix}{words[0]}"
                found.setdefault(word, []).append(path)
                for child in bodies[word]:
                    walk(child, path + ".")

    for line in bench:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            walk(words, "")
    return found


def start_up_file(run):
    """The .spiceinit that signoff wrote for the run: ngspice must read it, for its hsa mode."""
    for folder in run.resolve().parents:
        if (folder / "spice" / ".spiceinit").is_file():
            return folder / "spice"
    raise SystemExit(f"no spice/.spiceinit above {run}")


LEVELS = ("null_none", "null_full")


def read_rows(text, count):
    """The null of each level from the tool's log, for rows 0 to count - 1."""
    errors = {}
    for line in text.splitlines():
        found = re.match(r"^row (\d+) (\S+) (\S+)$", line.strip())
        if found:
            try:
                errors[int(found[1])] = (float(found[2]), float(found[3]))
            except ValueError:
                raise SystemExit(f"unreadable row: {line.strip()}")
    missing = [index for index in range(count) if index not in errors]
    if missing:
        raise SystemExit(f"{len(missing)} of {count} runs gave no null, first row {missing[0]}")
    return errors


def shares(rows, errors, step, pelgrom):
    """Each device's slope and share of the offset sigma at both Z levels, largest first.

    rows[0] is the nominal run; every other row is (device, model, W, L) with its gate
    stepped by -step. The share is |slope| times the kit's threshold sigma for that size.
    """
    nominal = errors[0]
    table = []
    for index, (device, model, width, length) in enumerate(rows[1:], start=1):
        sigma_vth = pelgrom[model] / math.sqrt(width * length)
        slopes = [(errors[index][level] - nominal[level]) / step for level in range(len(LEVELS))]
        table.append((max(abs(slope) for slope in slopes) * sigma_vth, device, model, width,
                      length, slopes, [abs(slope) * sigma_vth for slope in slopes], sigma_vth))
    table.sort(key=lambda row: -row[0])
    return table


def groups(table):
    """Root sum of squares of the shares by array (xmsz1 to xmsz11, xmf1a and xmf1b), per level."""
    names = {row[1] for row in table}
    sums = {}
    for row in table:
        device = row[1]
        group = re.sub(r"\d+$", "", device)
        if device[-1] in "ab" and device[:-1] + "ba"[device[-1] == "b"] in names:
            group = device[:-1]
        squares = sums.setdefault(group, [0.0] * len(LEVELS))
        for level, share in enumerate(row[6]):
            squares[level] += share ** 2
    return {group: [math.sqrt(square) for square in squares] for group, squares in sums.items()}


def report(table, nominal, step):
    lines = [f"nominal null {nominal[0] * 1e3:.4f} mV with Z at the no-load gate level, "
             f"{nominal[1] * 1e3:.4f} mV at the full-load level, step {step * 1e3:g} mV",
             f"{'device':34} {'model':16} {'W':>6} {'L':>5} {'sigVth_mV':>9} "
             f"{'slope_none':>10} {'slope_full':>10} {'none_mV':>8} {'full_mV':>8}"]
    for _, device, model, width, length, slopes, device_shares, sigma_vth in table:
        lines.append(f"{device:34} {model.split('__')[1]:16} {width:6g} {length:5g} "
                     f"{sigma_vth * 1e3:9.3f} {slopes[0]:10.4f} {slopes[1]:10.4f} "
                     f"{device_shares[0] * 1e3:8.3f} {device_shares[1] * 1e3:8.3f}")
    totals = [math.sqrt(sum(row[6][level] ** 2 for row in table)) for level in range(len(LEVELS))]
    lines.append(f"root sum of squares {totals[0] * 1e3:.3f} mV (no load), "
                 f"{totals[1] * 1e3:.3f} mV (full load)")
    lines.append("groups, root sum of squares in mV (no load, full load):")
    for group, values in sorted(groups(table).items(), key=lambda item: -max(item[1])):
        if max(values) > 0.05e-3:
            lines.append(f"  {group:32} {values[0] * 1e3:.3f} {values[1] * 1e3:.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="run.sp of a nominal schematic run of core_offset")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--step", type=float, default=5e-3, help="threshold step in V")
    args = parser.parse_args()

    header, bench, analysis = split_deck(args.run)
    cells, devices = instrument(args.run.with_name("cells.spice"))
    where = paths(args.run.with_name("cells.spice"), bench)
    pelgrom = coefficients(header)

    # one alter, run and measure per device
    control = ["set num_threads=1"]
    rows = []
    for subckt, name, model, width, length in [(None, None, None, 0, 0)] + devices:
        for path in where.get(subckt, []) if subckt else [None]:
            source = f"v.{path}.vs{name}" if path else None
            if source:
                control.append(f"alter {source} dc={-args.step}")
            control += analysis
            control.append(f'echo "row {len(rows)} $&{LEVELS[0]} $&{LEVELS[1]}"')
            if source:
                control.append(f"alter {source} dc=0")
            control.append("destroy all")
            rows.append((f"{path}.{name}" if path else "nominal", model, width, length))

    args.out.mkdir(parents=True, exist_ok=True)
    deck = args.out / "sensitivity.sp"
    deck.write_text("\n".join([f"* offset sensitivity from {args.run}"] + header + cells + bench
                              + [".control"] + control + [".endc", ".end", ""]))
    log = args.out / "sensitivity.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(start_up_file(args.run))}
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", deck.name], cwd=args.out, env=environment, stdout=stream,
                       stderr=subprocess.STDOUT, check=True)

    errors = read_rows(log.read_text(), len(rows))
    lines = report(shares(rows, errors, args.step, pelgrom), errors[0], args.step)
    (args.out / "sensitivity.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
