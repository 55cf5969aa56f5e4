"""Draws ddcc_core from its netlist, with kit devices from Magic's own generators."""

import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "ddcc_core"

# placement table
# Each row is drawn left to right. A name that appears k times is split into k equal
# parallel units, so "xmy1 xmy2 xmy2 xmy1" is a common-centroid quad. "dummy" copies
# the size of its neighbour and ties every terminal to the row's bulk.


def centred(pattern, *references):
    return ("centred", pattern, references)


ROWS = [
    ("res", ["xrref", "xrls", "xrb", "xrgm"]),
    ("nmos", ["dummy", "xmy1", "xmy2", "xmy2", "xmy1", "dummy",
              "dummy", "xmy3", "xmx", "xmx", "xmy3", "dummy", "xmta", "xmtb"]),
    ("nmos", ["dummy", "xmmdc", "xmmoc", "xmmoc", "xmmdc", "dummy",
              "dummy", "xmmd", "xmmo", "xmmo", "xmmd", "dummy", "xswd", "xswo"]),
    ("nmos", ["dummy", "xmnz1", "xmpd", "xmnz2", "dummy", "xmpdc", "xmnzc", "xmln", "xmlnz"]),
    ("nmos", [centred("xmsx*", "xmnrua", "xmnrub"), "xmnrc"]),
    ("pmos", ["dummy", "xmf1a", "xmf2a", "xmf2b", "xmf1b", "dummy", "xmc1", "xmc2"]),
    ("pmos", [centred("xmsz*", "xmsra", "xmsrb"), "xmsrcc"]),
    ("pmos", ["dummy", "xmpz1", "xmpu", "xmpz2", "dummy", "xmpuc", "xmpzc", "xmlp", "xmlpz"]),
    ("pmos", ["xmpr", "xmpi"]),
]

ROW_WIDTH = 260.0
FINGER_MAX = 10.0
BAR_MAX = 50.0
RING_GAP = {"pmos": 0.65, "nmos": 0.65, "res": 0.7}

KIND = {
    "sky130_fd_pr__pfet_g5v0d10v5": "pmos",
    "sky130_fd_pr__nfet_g5v0d10v5": "nmos",
    "sky130_fd_pr__nfet_05v0_nvt": "nmos",
    "sky130_fd_pr__res_high_po": "res",
    "sky130_fd_pr__cap_mim_m3_1": "cap",
}
BULK = {"pmos": "VIN", "nmos": "GND", "res": "GND", "cap": None}
RES_VARIANT = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# GDS layers
NWELL, TAP, POLYRES, HVI = (64, 20), (65, 44), (66, 13), (75, 20)
DIFF, MCON, MET1, VIA1 = (65, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
MET3_LABEL = (70, 5)

# wiring rules, with margin over the kit's minimums
VIA1_SIZE, VIA1_PAD = 0.15, 0.32
VIA2_SIZE, VIA3_SIZE = 0.2, 0.2
STUB = 0.32
TRACK = 0.4
TRACK_PITCH = 0.9
TRUNK_PITCH = 1.0


# netlist

def read_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(path, subckts):
    current = None
    for line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_subckts(path.parent / words[1].strip("\"'"), subckts)
        elif head == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subckts


def flatten(subckts, name, nets, prefix, devices):
    body = subckts[name]
    local = dict(zip(body["ports"], nets))
    for words in body["elements"]:
        element = words[0]
        if element[0].lower() != "x":
            print(f"skipped {prefix}{element}: not a kit device", file=sys.stderr)
            continue
        pins = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = pins.pop()
        mapped = [local.get(p, f"{prefix}{p}") for p in pins]
        if model in subckts:
            flatten(subckts, model, mapped, f"{prefix}{element}/", devices)
            continue
        if model not in KIND:
            raise SystemExit(f"{prefix}{element}: unknown model {model}")
        width = float(params.get("w", 0))
        if KIND[model] in ("pmos", "nmos"):
            width *= float(params.get("m", 1))
        elif params.get("m", "1") != "1":
            raise SystemExit(f"{prefix}{element}: m= on a passive is not drawn")
        devices.append({
            "name": element.lower(), "path": prefix + element, "model": model,
            "kind": KIND[model], "nets": mapped, "w": width, "l": float(params.get("l", 0)),
        })


def read_netlist(path):
    subckts = read_subckts(path, {})
    ports = subckts[TOP]["ports"]
    devices = []
    flatten(subckts, TOP, ports, "", devices)
    names = [d["name"] for d in devices]
    for d in devices:
        if names.count(d["name"]) > 1:
            d["name"] = d["path"].lower()
    return ports, devices


# units: the pieces that are placed

def grid(value):
    return round(value * 200) / 200


def finger_count(width):
    """Fewest fingers of at most FINGER_MAX whose width sits on the 5 nm grid."""
    first = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    counts = range(first, first + 20)
    return min(counts, key=lambda n: (abs(grid(width / n) * n - width) > 1e-6, n))


def unit_key(device, parts):
    if device["kind"] in ("pmos", "nmos"):
        width = device["w"] / parts
        nf = finger_count(width)
        return ("mos", device["model"], grid(width / nf), device["l"], nf)
    if device["kind"] == "res":
        bars = max(1, math.ceil(device["l"] / BAR_MAX - 1e-9))
        return ("res", RES_VARIANT[device["w"]], device["w"], grid(device["l"] / bars), bars)
    return ("cap", device["model"], device["w"], device["l"], 1)


def cell_name(key):
    text = "_".join(str(v).replace(".", "p") for v in key[1:])
    return "dev_" + text.replace("sky130_fd_pr__", "")


def expand(entry, by_name):
    if isinstance(entry, tuple):
        _, pattern, references = entry
        members = [n for n in by_name if fnmatch.fnmatch(n, pattern) and n not in references]
        members.sort(key=lambda n: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", n)])
        half = len(members) // 2
        return members[:half] + [r for r in references if r in by_name] + members[half:]
    return [entry]


def plan_rows(devices):
    by_name = {d["name"]: d for d in devices}
    rows, placed = [], set()
    for kind, entries in ROWS:
        names = [n for e in entries for n in expand(e, by_name)]
        names = [n for n in names if n == "dummy" or n in by_name]
        rows.append((kind, names))
        placed.update(names)

    # every device not in the table fills the rows of its kind, then new ones
    generic = {}
    for device in devices:
        if device["name"] in placed:
            continue
        kind = device["kind"]
        room = [r for r in rows if r[0] == kind and r[1]
                and row_estimate(r[1] + [device["name"]], by_name) <= ROW_WIDTH]
        if room:
            min(room, key=lambda r: row_estimate(r[1], by_name))[1].append(device["name"])
            continue
        kind_rows = generic.setdefault(kind, [[]])
        if kind_rows[-1] and row_estimate(kind_rows[-1] + [device["name"]], by_name) > ROW_WIDTH:
            kind_rows.append([])
        kind_rows[-1].append(device["name"])
    ordered = []
    # MIM caps go first, so that no met4 trunk crosses their plates
    for kind in ("cap", "res", "nmos", "pmos"):
        ordered += [r for r in rows if r[0] == kind and r[1]]
        ordered += [(kind, names) for names in generic.get(kind, []) if names]
    rows = ordered

    # split counts and units
    layout_rows = []
    for kind, names in rows:
        units = []
        for i, name in enumerate(names):
            if name == "dummy":
                units.append({"dummy": True})
                continue
            device = by_name[name]
            parts = names.count(name)
            units.append({"device": device, "parts": parts, "key": unit_key(device, parts)})
        for i, unit in enumerate(units):
            if unit.get("dummy"):
                neighbour = next(units[j] for j in sorted(range(len(units)), key=lambda j: abs(j - i))
                                 if not units[j].get("dummy"))
                unit.update({"device": neighbour["device"], "parts": neighbour["parts"],
                             "key": neighbour["key"]})
        if units:
            layout_rows.append((kind, units))
    return layout_rows


def row_estimate(names, by_name):
    total = 0.0
    for name in names:
        if name == "dummy":
            continue
        device = by_name[name]
        parts = names.count(name)
        key = unit_key(device, parts)
        if key[0] == "mos":
            total += (key[4] * (key[3] + 0.8) + 3.6) / parts
        elif key[0] == "res":
            total += key[4] * 0.83 + 3.0
        else:
            total += key[2] + 3.0
    return total


# kit devices from Magic's own generators

def magic_params(key):
    kind, model, a, b, n = key
    if kind == "mos":
        return model, f"w {a} l {b} nf {n} topc 1 botc 0 viagate 100 guard 1"
    if kind == "res":
        return f"sky130_fd_pr__res_high_po_{model}", f"w {a} l {b} nx {n} guard 1"
    return model, f"w {a} l {b}"


def generate(keys, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc gen {name dev params} {",
              "  load $name", "  box values 0 0 0 0",
              "  sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $params]",
              "  save $name", "  gds write $name.gds", "}"]
    for key in sorted(keys):
        model, params = magic_params(key)
        script.append(f"gen {cell_name(key)} {model} {{{params}}}")
    script.append("quit -noprompt")
    (folder / "generate.tcl").write_text("\n".join(script) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    for f in folder.glob("dev_*"):
        f.unlink()
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "generate.tcl"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    missing = [cell_name(k) for k in keys if not (folder / f"{cell_name(k)}.gds").exists()]
    if result.returncode or missing:
        raise SystemExit(f"Magic device generation failed ({missing}); see {folder}/magic.log")


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def load_device(key, folder, library):
    source = gdstk.read_gds(str(folder / f"{cell_name(key)}.gds"), unit=1e-6)
    cell = next(c for c in source.cells if c.name == cell_name(key))
    library.add(cell)
    info = {"cell": cell, "key": key}
    (x0, y0), (x1, y1) = cell.bounding_box()
    info["bbox"] = (x0, y0, x1, y1)
    taps = boxes(cell, TAP)
    if taps:
        sides = [b for b in taps if b[1][1] - b[0][1] > b[1][0] - b[0][0]]
        left = min(sides, key=lambda b: b[0][0])
        right = max(sides, key=lambda b: b[1][0])
        bottom = min(taps, key=lambda b: b[0][1])
        info["ring_left"] = (left[0][0] + left[1][0]) / 2
        info["ring_right"] = (right[0][0] + right[1][0]) / 2
        info["ring_width"] = left[1][0] - left[0][0]
        info["ring_bottom"] = (bottom[0][1] + bottom[1][1]) / 2
    if key[0] == "mos":
        metal = boxes(cell, MET1)
        diff_top = max(b[1][1] for b in boxes(cell, DIFF))
        tall = [b for b in metal if b[1][1] <= diff_top + 0.05]
        info["columns"] = sorted(((b[0][0] + b[1][0]) / 2, b[1][1]) for b in tall)
        info["gates"] = sorted(b for b in metal if b[0][1] > diff_top)
    elif key[0] == "res":
        info["bars"] = sorted((b[0][0] + b[1][0]) / 2 for b in boxes(cell, POLYRES))
        heads = boxes(cell, MET1)
        info["head_top"] = max((b[0][1], b[1][1]) for b in heads)
        info["head_bottom"] = min((b[0][1], b[1][1]) for b in heads)
    else:
        plates = sorted(boxes(cell, MET4), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        info["top_plate"], info["bottom_tap"] = plates[-1], plates[0]
    return info


# drawing

class Layout:
    def __init__(self, library):
        self.top = library.new_cell(TOP)
        self.stubs = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = grid(x0), grid(y0), grid(x1), grid(y1)
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(MET1, x, y, VIA1_PAD)
        self.square(VIA1, x, y, VIA1_SIZE)

    def stub(self, net, x, y, layer=MET2):
        """A vertical wire from (x, y) up to the net's track in the channel above."""
        self.stubs.append((net, x, y, layer))


def place_mos(layout, info, x, y, nets):
    layout.top.add(gdstk.Reference(info["cell"], (x, y)))
    drain, gate, source = nets[0], nets[1], nets[2]
    for i, (cx, top) in enumerate(info["columns"]):
        vy = y + top - 0.2
        layout.via1(x + cx, vy)
        layout.stub(drain if i % 2 == 0 else source, x + cx, vy - VIA1_SIZE / 2 - 0.085)

    # gate bar over every finger's contact, taken to a via over the left ring
    pads = info["gates"]
    gy0, gy1 = pads[0][0][1], pads[0][1][1]
    gx = x + info["ring_left"]
    layout.rect(MET1, gx, y + gy0, x + pads[-1][1][0], y + gy1)
    layout.via1(gx, y + (gy0 + gy1) / 2)
    layout.stub(gate, gx, y + (gy0 + gy1) / 2 - VIA1_SIZE / 2 - 0.085)


def place_res(layout, info, x, y, nets):
    layout.top.add(gdstk.Reference(info["cell"], (x, y)))
    bars = info["bars"]
    top, bottom = info["head_top"], info["head_bottom"]

    # bars in series, joined alternately at the top and the bottom
    for i in range(len(bars) - 1):
        ends = top if i % 2 == 0 else bottom
        mid = (ends[0] + ends[1]) / 2
        layout.rect(MET1, x + bars[i] - 0.125, y + mid - 0.2, x + bars[i + 1] + 0.125, y + mid + 0.2)

    # chain ends: the first bar's bottom, and the last bar's free end
    # On a single bar both stubs would share one column, so the bottom one steps aside.
    last = bottom if len(bars) % 2 == 0 else top
    step = -0.6 if len(bars) == 1 else 0.0
    for net, bx, ends, dx in ((nets[0], bars[0], bottom, step), (nets[1], bars[-1], last, 0.0)):
        vy = y + (ends[0] + ends[1]) / 2
        layout.rect(MET1, x + bx + dx - VIA1_PAD / 2, vy - VIA1_PAD / 2, x + bx, vy + VIA1_PAD / 2)
        layout.via1(x + bx + dx, vy)
        layout.stub(net, x + bx + dx, vy - VIA1_SIZE / 2 - 0.085)


def place_cap(layout, info, x, y, nets):
    layout.top.add(gdstk.Reference(info["cell"], (x, y)))
    plate, tap = info["top_plate"], info["bottom_tap"]
    layout.stub(nets[0], x + (plate[0][0] + plate[1][0]) / 2, y + plate[1][1] - 0.3, MET4)
    layout.stub(nets[1], x + (tap[0][0] + tap[1][0]) / 2, y + tap[1][1] - 0.3, MET4)


def cover_wells(layout, kind, references):
    """One NWELL and one HVI rectangle over the row, so the wells leave no notches."""
    for layer in ((NWELL, HVI) if kind == "pmos" else (HVI,)):
        shapes = [p.bounding_box() for r in references
                  for p in r.get_polygons(layer=layer[0], datatype=layer[1])]
        if shapes:
            layout.rect(layer, min(b[0][0] for b in shapes), min(b[0][1] for b in shapes),
                        max(b[1][0] for b in shapes), max(b[1][1] for b in shapes))


def unit_nets(unit, kind):
    if unit.get("dummy"):
        bulk = BULK[kind]
        return [bulk] * 4
    return unit["device"]["nets"]


def place_trunks(channels, rows_of):
    """A met4 column for each net that spans rows, as near the middle of its stubs as is free."""
    blocked = [(s[1], -1e9, 1e9) for c in channels for s in c["stubs"] if s[3] == MET4]
    spans = {}
    for net, rows in rows_of.items():
        if len(rows) < 2:
            continue
        ys = [channels[i]["tracks"][net] for i in rows]
        xs = sorted(s[1] for i in rows for s in channels[i]["stubs"] if s[0] == net)
        spans[net] = (min(ys) - 0.3, max(ys) + 0.3, xs[len(xs) // 2])
    trunk_x = {}
    for net in sorted(spans, key=lambda n: spans[n][0] - spans[n][1]):
        y0, y1, want = spans[net]
        candidates = sorted((want + k * TRUNK_PITCH for k in range(-400, 401)), key=lambda x: abs(x - want))
        free = (x for x in candidates
                if all(abs(x - bx) >= TRUNK_PITCH or by1 < y0 - 0.5 or by0 > y1 + 0.5
                       for bx, by0, by1 in blocked))
        x = next(free, None)
        if x is None:
            raise SystemExit(f"no free column for the {net} trunk")
        trunk_x[net] = x
        blocked.append((x, y0, y1))
    return trunk_x


def draw(ports, rows, infos, library):
    layout = Layout(library)
    channels = []
    covered = set()
    y = 0.0
    for kind, units in rows:
        layout.stubs = []
        row_top = y
        if kind == "cap":
            x = 0.0
            for unit in units:
                info = infos[unit["key"]]
                bx0, by0, bx1, by1 = info["bbox"]
                place_cap(layout, info, x - bx0, y - by0, unit_nets(unit, kind))
                x += bx1 - bx0 + 3.0
                row_top = max(row_top, y + by1 - by0)
        else:
            # Neighbouring rings stay apart by the tap spacing. A shared tap column would
            # put the two devices' ring contacts too close, and HVNTM would fall 20 nm short.
            base = y - min(infos[u["key"]]["bbox"][1] - infos[u["key"]]["ring_bottom"] for u in units)
            ring_x = 2.0
            rail_x0 = ring_x - 1.2
            spans = []
            for unit in units:
                info = infos[unit["key"]]
                ux = ring_x - info["ring_left"]
                uy = base - info["ring_bottom"]
                nets = unit_nets(unit, kind)
                if kind == "res":
                    place_res(layout, info, ux, uy, nets)
                else:
                    if nets[3] != BULK[kind]:
                        raise SystemExit(f"{unit['device']['path']}: bulk {nets[3]} is not {BULK[kind]}")
                    place_mos(layout, info, ux, uy, nets)
                row_top = max(row_top, uy + info["bbox"][3])
                spans.append((ux + info["ring_left"], ux + info["ring_right"]))
                ring_x = ux + info["ring_right"] + info["ring_width"] + RING_GAP[kind]
            ring_x -= info["ring_width"] + RING_GAP[kind]
            cover_wells(layout, kind, [ref for ref in layout.top.references if ref not in covered])
            covered.update(layout.top.references)

            # bulk rail along the bottom rings
            layout.rect(MET1, rail_x0 - 0.16, base - 0.145, ring_x, base + 0.145)
            for x0, x1 in spans:
                cx = x0 + 0.3
                while cx < x1 - 0.3:
                    layout.square(MCON, cx, base, 0.17)
                    cx += 0.5
            layout.via1(rail_x0, base)
            layout.stub(BULK[kind], rail_x0, base - 0.16)
        channels.append({"stubs": layout.stubs, "base": row_top + 1.5})
        count = len({s[0] for s in layout.stubs})
        y = row_top + 1.5 + count * TRACK_PITCH + 3.6

    # tracks
    for channel in channels:
        nets = sorted({s[0] for s in channel["stubs"]}, key=lambda n: (n not in ports, n))
        channel["tracks"] = {n: channel["base"] + 0.5 + i * TRACK_PITCH for i, n in enumerate(nets)}
    rows_of = {}
    for i, channel in enumerate(channels):
        for net in channel["tracks"]:
            rows_of.setdefault(net, []).append(i)
    trunk_x = place_trunks(channels, rows_of)

    for channel in channels:
        for net, ty in channel["tracks"].items():
            xs = [s[1] for s in channel["stubs"] if s[0] == net]
            x0, x1 = min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 1.0)
            if net in trunk_x:
                x0, x1 = min(x0, trunk_x[net] - 0.3), max(x1, trunk_x[net] + 0.3)
                layout.square(VIA3, trunk_x[net], ty, VIA3_SIZE)
            layout.rect(MET3, x0, ty - TRACK / 2, x1, ty + TRACK / 2)
        for net, sx, sy, layer in channel["stubs"]:
            ty = channel["tracks"][net]
            if layer == MET2:
                layout.rect(MET2, sx - STUB / 2, sy, sx + STUB / 2, ty + VIA2_SIZE / 2 + 0.085)
                layout.square(VIA2, sx, ty, VIA2_SIZE)
            else:
                layout.rect(MET4, sx - 0.2, sy, sx + 0.2, ty + VIA3_SIZE / 2 + 0.1)
                layout.square(VIA3, sx, ty, VIA3_SIZE)

    for net, tx in trunk_x.items():
        ys = [c["tracks"][net] for c in channels if net in c["tracks"]]
        layout.rect(MET4, tx - 0.2, min(ys) - 0.3, tx + 0.2, max(ys) + 0.3)

    # port labels on their first track
    for port in ports:
        channel = next((c for c in channels if port in c["tracks"]), None)
        if channel is None:
            raise SystemExit(f"port {port} has no wire")
        xs = [s[1] for s in channel["stubs"] if s[0] == port]
        layout.top.add(gdstk.Label(port, (min(xs), channel["tracks"][port]),
                                   layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    return layout.top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "cells" / f"{TOP}.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{TOP}.gds"))
    parser.add_argument("--devices", default=str(ROOT / "build" / "layout" / "devices"))
    args = parser.parse_args()

    ports, devices = read_netlist(Path(args.netlist))
    rows = plan_rows(devices)
    keys = {u["key"] for _, units in rows for u in units}
    folder = Path(args.devices)
    generate(keys, folder)

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    infos = {k: load_device(k, folder, library) for k in keys}
    top = draw(ports, rows, infos, library)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    count = sum(len(u) for _, u in rows)
    print(f"{TOP}: {len(devices)} devices in {count} units, {len(rows)} rows, "
          f"{x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
