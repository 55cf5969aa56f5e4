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
# Bands are stacked bottom to top, each with a met3 track channel above it. A band holds
# segments side by side, each of one kind with its own bulk rail. A name that appears k
# times in a segment is split into k equal parallel units, so "xmy1 xmy2 xmy2 xmy1" is a
# common-centroid quad. "dummy" copies the size of the matched unit beside it and ties every
# terminal to the bulk. aligned() centres a device over or under another one in another band.


def centred(pattern, *references):
    return ("centred", pattern, references)


def aligned(name, reference):
    return ("aligned", name, reference)


BANDS = [
    # bias: ready detector on the left, beta multiplier and kick on the right
    [("cap", [aligned("xrdncap", "xrdnrst"), aligned("xrdpcap", "xrdprst"), aligned("xcs", "xms3")]),
     ("res", [aligned("xrk", "xms1"), aligned("xrb", "xmn1")])],
    [("nmos", ["xfwn1", "xfwn2", "xfwin", "xrdin", "xrdn", "xrdnc",
               "xrdnrst", "xrdbn", "xrdan", "xrdprst"]),
     ("nmos", ["xsc2", "xsc1", "xms4", "xms3", "xms1", "xmn1", "xmn2", "xsw2", "xsw1", "xpdng"])],
    [("pmos", ["xfwp1", "xfwp2", "xfwip", "xrdip", "xpdrdm", "xrdmd",
               aligned("xrdmc", "xrdnrst"), "xrdbp", "xrdap", aligned("xrdpc", "xrdprst")]),
     ("pmos", ["xpdpm", aligned("xmp1", "xms1"), "xmp2", "xmpb", "xrdp", "xfsnbp"])],

    # bias: line distribution and fast-start boosts
    [("nmos", ["xinvn", "xpdnb", "xmnb", "xmnpb", "xmnpc", "xpdnc", "xmnc", "xpdnl", "xmnl", "xmib"]),
     ("nmos", ["xfsnbd", "xfsnbw", "xfspbn", "xfspbs", "xfspcn", "xfspcs",
               "xfsncd", "xfsncw", "xfsnld", "xfsnlw"])],
    [("pmos", ["xinvp", "xpdpb", "xmpbd", "xmpl", "xmpnc", "xpdpc", "xmpc"]),
     ("pmos", ["xfsnbs", "xfspbd", "xfspbw", "xfspcd", "xfspcw",
               "xfsncp", "xfsncs", "xfsnlp", "xfsnls"])],

    # DDCC: XC sink, input pairs, Z pull and level shift, low-side mirror
    [("nmos", [centred("xmsx*", "xmnrua", "xmnrub"), "xmnrc", "xpdgr"])],
    [("nmos", ["dummy", "xmy1", "xmy2", "xmy2", "xmy1", "dummy",
               "dummy", "xmy3", "xmx", "xmx", "xmy3", "dummy", "xmta", "xmtb", "xmfn", "xtrack"])],
    [("nmos", ["xpdb", "xswb", "xswr", "xmnr", "xmns", "xsws", "xswg", "xpdgn", "xnsk", "xbsk",
               "dummy", "xmnz1", "xmpd", "xmnz2", "dummy", "xmpdc", "xclgn", "xmnzc", "xmln", "xmlnz", "xlnk"])],
    [("nmos", ["dummy", "xmmdc", "xmmoc", "xmmoc", "xmmdc", "dummy",
               "dummy", "xmmd", "xmmo", "xmmo", "xmmd", "dummy", "xswd", "xswo", "xpddt", "xpdd"])],

    # DDCC: resistors and capacitors, then the PMOS side
    [("cap", ["xcb"]),
     ("res", ["xrls", "xrref", "xrgm", "xrf1a", "xrf2a", "xrfr", "xrf2b", "xrf1b"]),
     ("cap", ["xcss"]),
     ("res", ["xrss", "xrtrack"]),
     ("cap", ["xcnc"])],
    [("pmos", ["xmpi", "xpdo", "xlsk", "xpsk", "dummy", "xmpz1", "xmpu", "xmpz2", "dummy",
               "xmpuc", "xmpzc", "xmlp", "xmlpz", "xmpr", "xpda"])],
    [("pmos", ["xmc2", aligned("xmc1", "xmmoc")]),
     ("pmos", ["dummy", "xmf1a", "xmf2a", "xmfr", "xmf2b", "xmf1b", "dummy", "xpdpf"])],
    [("pmos", [centred("xmsz*", "xmsra", "xmsrb"), "xmsrcc"])],
]

# nets that take the lowest tracks of every channel, most critical first
CRITICAL = ["xbias/RSP", "xbias/RSN", "xbias/PM", "xbias/S", "xbias/KR", "xamp/O", "xamp/GN"]
LINES = ["PB", "PC", "NB", "NC", "NL", "XC", "xamp/Y2S", "X", "REF", "FB", "Z"]

ROW_WIDTH = 260.0
FINGER_MAX = 10.0
BAR_MAX = 50.0
RING_GAP = {"pmos": 0.65, "nmos": 0.65, "res": 0.7}
SEGMENT_GAP = 3.0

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
TRACK_SPACE = 0.8
TRUNK_PITCH = 1.0
CAP_CLEARANCE = 1.0

# stub layer of a resistor end that drops to the channel below its band
DOWN = "down"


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


def natural(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def expand(entry, by_name):
    """Names in placement order, each with the device that it is aligned to, if any."""
    if isinstance(entry, tuple) and entry[0] == "centred":
        _, pattern, references = entry
        members = sorted((n for n in by_name if fnmatch.fnmatch(n, pattern) and n not in references),
                         key=natural)
        half = len(members) // 2
        names = members[:half] + [r for r in references if r in by_name] + members[half:]
        return [(n, None) for n in names]
    if isinstance(entry, tuple):
        return [(entry[1], entry[2])]
    return [(entry, None)]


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


def band_estimate(band, by_name):
    return sum(row_estimate(s["names"], by_name) + SEGMENT_GAP for s in band)


def dummy_model(units, i):
    """The unit that a dummy copies: the nearest real one, and on a tie the one in a matched group."""
    def side(step):
        j = i + step
        while 0 <= j < len(units) and units[j].get("dummy"):
            j += step
        if not 0 <= j < len(units):
            return None
        beyond = j + step
        matched = 0 <= beyond < len(units) and units[beyond].get("key") == units[j]["key"]
        return abs(j - i), not matched, step > 0, units[j]

    return min((c for c in (side(-1), side(1)) if c), key=lambda c: c[:3])[3]


def signal_nets(device):
    return {n for n in device["nets"] if n not in ("VIN", "GND")}


def plan_bands(devices):
    by_name = {d["name"]: d for d in devices}
    bands, placed = [], set()
    for table_band in BANDS:
        band = []
        for kind, entries in table_band:
            # A device that is gone, or is no longer of the segment's kind, is left out here.
            pairs = [p for e in entries for p in expand(e, by_name)]
            pairs = [p for p in pairs if p[0] == "dummy" or p[0] in by_name and by_name[p[0]]["kind"] == kind]
            if not any(name != "dummy" for name, _ in pairs):
                continue
            band.append({"kind": kind, "names": [n for n, _ in pairs],
                         "align": {n: r for n, r in pairs if r}})
            placed.update(n for n, _ in pairs)
        if band:
            bands.append(band)

    # A device that the table does not name joins the segment of its kind that shares the
    # most nets with it and has room, else a new band at the top.
    extra = {}
    for device in sorted((d for d in devices if d["name"] not in placed), key=lambda d: natural(d["name"])):
        nets = signal_nets(device)
        best = None
        for band in bands:
            if band_estimate(band, by_name) + row_estimate([device["name"]], by_name) > ROW_WIDTH:
                continue
            for segment in band:
                if segment["kind"] != device["kind"]:
                    continue
                shared = sum(len(nets & signal_nets(by_name[n])) for n in segment["names"] if n != "dummy")
                score = (shared, -band_estimate(band, by_name))
                if best is None or score > best[0]:
                    best = (score, segment)
        if best is not None:
            best[1]["names"].append(device["name"])
            continue
        kind_bands = extra.setdefault(device["kind"], [])
        if not kind_bands or band_estimate(kind_bands[-1], by_name) \
                + row_estimate([device["name"]], by_name) > ROW_WIDTH:
            kind_bands.append([{"kind": device["kind"], "names": [], "align": {}}])
        kind_bands[-1][0]["names"].append(device["name"])
    for kind in ("nmos", "pmos", "res", "cap"):
        bands += extra.get(kind, [])

    # split counts and units
    for band in bands:
        for segment in band:
            names = segment["names"]
            units = []
            for name in names:
                if name == "dummy":
                    units.append({"dummy": True})
                    continue
                device = by_name[name]
                parts = names.count(name)
                units.append({"device": device, "parts": parts, "key": unit_key(device, parts),
                              "align": segment["align"].get(name)})
            for i, unit in enumerate(units):
                if unit.get("dummy"):
                    neighbour = dummy_model(units, i)
                    unit.update({"device": neighbour["device"], "parts": neighbour["parts"],
                                 "key": neighbour["key"], "align": None})
            segment["units"] = units
    return bands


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
        top = max(taps, key=lambda b: b[1][1])
        info["ring_left"] = (left[0][0] + left[1][0]) / 2
        info["ring_right"] = (right[0][0] + right[1][0]) / 2
        info["ring_width"] = left[1][0] - left[0][0]
        info["ring_bottom"] = (bottom[0][1] + bottom[1][1]) / 2
        info["ring_top"] = (top[0][1] + top[1][1]) / 2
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
    def __init__(self, cell):
        self.top = cell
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
        """A vertical wire from (x, y) to the net's track in the channel above, or below for DOWN."""
        self.stubs.append((net, x, y, layer))


def place_mos(layout, info, x, y, nets, joined=None):
    """Returns the gate bar, so that the next unit can join it."""
    layout.top.add(gdstk.Reference(info["cell"], (x, y)))
    drain, gate, source = nets[0], nets[1], nets[2]

    # With an even finger count the outer columns are one more than the inner ones, so the
    # more critical of drain and source takes the inner ones. LVS swaps them freely.
    if len(info["columns"]) % 2 == 1 and net_rank(drain) < net_rank(source):
        drain, source = source, drain
    for i, (cx, top) in enumerate(info["columns"]):
        vy = y + top - 0.2
        layout.via1(x + cx, vy)
        layout.stub(drain if i % 2 == 0 else source, x + cx, vy - VIA1_SIZE / 2 - 0.085)

    # gate bar over every finger's contact, taken to a via over the left ring
    # A neighbour with the same gate net and bar height is joined in met1 across the two
    # rings instead, which are li alone, so a row of matched units needs one stub.
    pads = info["gates"]
    gy0, gy1 = y + pads[0][0][1], y + pads[0][1][1]
    gx = x + info["ring_left"]
    bar = (gate, grid(gy0), grid(gy1), x + pads[-1][1][0])
    if joined and joined[:3] == bar[:3]:
        layout.rect(MET1, joined[3], gy0, x + pads[-1][1][0], gy1)
        return bar
    layout.rect(MET1, gx, gy0, x + pads[-1][1][0], gy1)
    layout.via1(gx, (gy0 + gy1) / 2)
    layout.stub(gate, gx, (gy0 + gy1) / 2 - VIA1_SIZE / 2 - 0.085)
    return bar


def net_rank(net):
    order = CRITICAL + LINES
    if net in order:
        return order.index(net)
    return len(order) + (net in ("VIN", "GND"))


def place_res(layout, info, x, y, nets, below):
    layout.top.add(gdstk.Reference(info["cell"], (x, y)))
    bars = info["bars"]
    top, bottom = info["head_top"], info["head_bottom"]

    # The chain starts at the top of the first bar, so that with an even count both ends
    # are next to the channel. With an odd count the more critical net takes the top end,
    # and the bottom end drops to the channel below if there is one.
    first, other = top, bottom
    if len(bars) % 2 == 1 and net_rank(nets[1]) < net_rank(nets[0]):
        first, other = bottom, top

    # bars in series, joined alternately at the far end and the near end
    for i in range(len(bars) - 1):
        ends = other if i % 2 == 0 else first
        mid = (ends[0] + ends[1]) / 2
        layout.rect(MET1, x + bars[i] - 0.125, y + mid - 0.2, x + bars[i + 1] + 0.125, y + mid + 0.2)

    # On a single bar both stubs would share one column, so the bottom one steps aside.
    last = first if len(bars) % 2 == 0 else other
    for net, bx, ends in ((nets[0], bars[0], first), (nets[1], bars[-1], last)):
        dx = -0.6 if len(bars) == 1 and ends is bottom and not below else 0.0
        vy = y + (ends[0] + ends[1]) / 2
        layout.rect(MET1, x + bx + dx - VIA1_PAD / 2, vy - VIA1_PAD / 2, x + bx, vy + VIA1_PAD / 2)
        layout.via1(x + bx + dx, vy)
        if ends is bottom and below:
            layout.stub(net, x + bx + dx, vy + VIA1_SIZE / 2 + 0.085, DOWN)
        else:
            layout.stub(net, x + bx + dx, vy - VIA1_SIZE / 2 - 0.085)


def place_cap(layout, info, x, y, nets):
    layout.top.add(gdstk.Reference(info["cell"], (x, y)))
    plate, tap = info["top_plate"], info["bottom_tap"]
    layout.stub(nets[0], x + (plate[0][0] + plate[1][0]) / 2, y + plate[1][1] - 0.3, MET4)
    layout.stub(nets[1], x + (tap[0][0] + tap[1][0]) / 2, y + tap[1][1] - 0.3, MET4)


def cover_wells(layout, kind, references):
    """One NWELL and one HVI rectangle over the segment, so the wells leave no notches."""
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


def segment_height(segment, infos):
    if segment["kind"] == "cap":
        return max(infos[u["key"]]["bbox"][3] - infos[u["key"]]["bbox"][1] for u in segment["units"])
    infos = [infos[u["key"]] for u in segment["units"]]
    return max(i["ring_top"] - i["bbox"][1] for i in infos) + max(i["bbox"][3] - i["ring_top"] for i in infos)


def draw_band(band, infos, anchors, below):
    """Draws one band with its lowest shape at y = 0, into a cell of its own."""
    layout = Layout(gdstk.Cell("band"))
    height = max(segment_height(s, infos) for s in band)
    centres = {}
    blocks = []
    x = 0.0
    for segment in band:
        kind, units = segment["kind"], segment["units"]
        if kind == "cap":
            # Capacitors hang from the band's top, next to their channel.
            for unit in units:
                info = infos[unit["key"]]
                bx0, by0, bx1, by1 = info["bbox"]
                if unit["align"] in anchors:
                    x = max(x, anchors[unit["align"]] - (bx1 - bx0) / 2)
                place_cap(layout, info, x - bx0, height - by1, unit_nets(unit, kind))
                centres.setdefault(unit["device"]["name"], []).append(x + (bx1 - bx0) / 2)
                blocks.append((x, x + bx1 - bx0))
                x += bx1 - bx0 + SEGMENT_GAP
            continue

        # Units hang from a bulk rail along their top rings, so that every contact is close
        # to the channel whatever the unit's height.
        # Neighbouring rings stay apart by the tap spacing. A shared tap column would
        # put the two devices' ring contacts too close, and HVNTM would fall 20 nm short.
        base = height - max(infos[u["key"]]["bbox"][3] - infos[u["key"]]["ring_top"] for u in units)
        ring_x = x + 2.0
        rail_x0 = ring_x - 1.2
        spans = []
        first_ref = len(layout.top.references)
        bar = None
        for unit in units:
            info = infos[unit["key"]]
            if unit["align"] in anchors:
                ring_x = max(ring_x, anchors[unit["align"]] - (info["ring_right"] - info["ring_left"]) / 2)
            ux = ring_x - info["ring_left"]
            uy = base - info["ring_top"]
            nets = unit_nets(unit, kind)
            if kind == "res":
                place_res(layout, info, ux, uy, nets, below)
            else:
                if nets[3] != BULK[kind]:
                    raise SystemExit(f"{unit['device']['path']}: bulk {nets[3]} is not {BULK[kind]}")
                bar = place_mos(layout, info, ux, uy, nets, bar)
            if not unit.get("dummy"):
                centres.setdefault(unit["device"]["name"], []).append(ux)
            spans.append((ux + info["ring_left"], ux + info["ring_right"]))
            ring_x = ux + info["ring_right"] + info["ring_width"] + RING_GAP[kind]
        ring_x -= info["ring_width"] + RING_GAP[kind]
        cover_wells(layout, kind, layout.top.references[first_ref:])

        # bulk rail along the top rings
        layout.rect(MET1, rail_x0 - 0.16, base - 0.145, ring_x, base + 0.145)
        for x0, x1 in spans:
            cx = x0 + 0.3
            while cx < x1 - 0.3:
                layout.square(MCON, cx, base, 0.17)
                cx += 0.5
        layout.via1(rail_x0, base)
        layout.stub(BULK[kind], rail_x0, base - 0.16)
        x = ring_x + SEGMENT_GAP
    for name, xs in centres.items():
        anchors[name] = sum(xs) / len(xs)
    return {"cell": layout.top, "stubs": layout.stubs, "height": height, "blocks": blocks}


def place_trunks(channels, bands, rows_of):
    """A met4 column for each net that spans channels, where its tracks come out shortest.

    Channel k lies above band k, so a trunk from channel i to channel j crosses bands i+1 to j.
    Critical nets choose their columns first.
    """
    blocked = []
    for k, band in enumerate(bands):
        for x0, x1 in band["blocks"]:
            blocked.append((x0 - CAP_CLEARANCE, x1 + CAP_CLEARANCE, k, k, "plate"))
        for net, sx, _, layer, _ in channels[k]["stubs"]:
            if layer == MET4:
                blocked.append((sx - 0.5, sx + 0.5, k, k, net))
    reach = {}
    for net, rows in rows_of.items():
        if len(rows) < 2:
            continue
        reach[net] = [(min(xs), max(xs)) for xs in
                      ([s[1] for s in channels[i]["stubs"] if s[0] == net] for i in rows)]
    trunk_x = {}
    for net in sorted(reach, key=lambda n: (net_rank(n), min(rows_of[n]) - max(rows_of[n]), n)):
        first, last = min(rows_of[net]), max(rows_of[net])
        xs = sorted(x for span in reach[net] for x in span)
        middle = xs[len(xs) // 2]

        def length(x):
            return sum(max(x1, x) - min(x0, x) for x0, x1 in reach[net])

        def free(x):
            for x0, x1, k0, k1, owner in blocked:
                if owner == "plate":
                    hit = first < k0 <= last
                else:
                    hit = first <= k1 and k0 <= last and owner != net
                if hit and x + TRUNK_PITCH / 2 > x0 and x - TRUNK_PITCH / 2 < x1:
                    return False
            return True

        candidates = (grid(middle + k * TRUNK_PITCH / 2) for k in range(-800, 801))
        x = min((c for c in candidates if free(c)), key=lambda c: (round(length(c), 3), abs(c - middle)),
                default=None)
        if x is None:
            raise SystemExit(f"no free column for the {net} trunk")
        trunk_x[net] = x
        blocked.append((x - TRUNK_PITCH / 2, x + TRUNK_PITCH / 2, first, last, "trunk"))
    return trunk_x


def pack_tracks(channel, trunk_x, ports):
    """Gives each net a track, lowest first in order of rank, shared by nets that do not overlap."""
    spans = {}
    for net, sx, *_ in channel["stubs"]:
        x0, x1 = spans.get(net, (sx, sx))
        spans[net] = (min(x0, sx), max(x1, sx))
    for net, (x0, x1) in spans.items():
        if net in trunk_x:
            x0, x1 = min(x0, trunk_x[net]), max(x1, trunk_x[net])
        x0, x1 = x0 - 0.3, x1 + 0.3
        spans[net] = (x0, max(x1, x0 + 1.0))

    stubs = {}
    for net, *_ in channel["stubs"]:
        stubs[net] = stubs.get(net, 0) + 1

    # A stub that drops from the band above must meet its track above the tracks of the
    # stubs that rise beside it, or the two met2 wires overlap. Those nets go last.
    rising = [(net, sx) for net, sx, _, layer, _ in channel["stubs"] if layer == MET2]
    falling = {}
    for net, sx, _, layer, _ in channel["stubs"]:
        if layer == DOWN:
            falling.setdefault(net, []).append(sx)

    def beside(net):
        return {n for n, sx in rising if n != net
                and any(abs(sx - fx) < STUB + 0.4 for fx in falling.get(net, []))}

    order = sorted(spans, key=lambda n: (n in falling, net_rank(n), n in ("VIN", "GND"),
                                         n not in ports, -stubs[n], n))
    tracks, used = {}, []
    for net in order:
        x0, x1 = spans[net]
        level = 1 + max((tracks[n] for n in beside(net)), default=-1)
        while level < len(used) and any(x0 < b + TRACK_SPACE and x1 > a - TRACK_SPACE for a, b in used[level]):
            level += 1
        while level + 1 >= len(used):
            used.append([])
        used[level].append((x0, x1))
        tracks[net] = level

        # The track above a critical net stays free over its length, which halves its
        # coupling to the other nets.
        if net in CRITICAL:
            used[level + 1].append((x0, x1))
    for net in falling:
        if any(tracks[n] >= tracks[net] for n in beside(net)):
            raise SystemExit(f"the stub that drops to {net} crosses a rising stub")
    while used and not used[-1]:
        used.pop()
    return tracks, spans, len(used)


def copy_into(target, source, dy):
    for polygon in source.polygons:
        target.add(polygon.copy().translate(0, dy))
    for reference in source.references:
        target.add(gdstk.Reference(reference.cell, (reference.origin[0], reference.origin[1] + dy)))


def draw(ports, bands, infos, library):
    top = library.new_cell(TOP)

    # Bands with aligned devices are drawn after the bands that they refer to.
    anchors = {}
    drawn = [None] * len(bands)
    placed = {u["device"]["name"] for band in bands for s in band for u in s["units"]}
    while None in drawn:
        ready = [i for i, band in enumerate(bands) if drawn[i] is None
                 and all(u["align"] in anchors or u["align"] not in placed
                         for s in band for u in s["units"] if u.get("align"))]
        if not ready:
            raise SystemExit("aligned devices refer to each other in a loop")
        for i in ready:
            drawn[i] = draw_band(bands[i], infos, anchors, below=i > 0)

    # Stubs that drop from band k belong to channel k - 1, but keep band k's origin.
    channels = [{"stubs": [(*s, k) for s in b["stubs"] if s[3] != DOWN]} for k, b in enumerate(drawn)]
    for k, band in enumerate(drawn[1:], 1):
        channels[k - 1]["stubs"] += [(*s, k) for s in band["stubs"] if s[3] == DOWN]
    rows_of = {}
    for i, channel in enumerate(channels):
        for net in dict.fromkeys(s[0] for s in channel["stubs"]):
            rows_of.setdefault(net, []).append(i)
    trunk_x = place_trunks(channels, drawn, rows_of)

    # stack the bands
    origin = []
    y = 0.0
    layout = Layout(top)
    for band, channel in zip(drawn, channels):
        copy_into(top, band["cell"], y)
        origin.append(y)
        levels, spans, count = pack_tracks(channel, trunk_x, ports)
        base = y + band["height"] + 1.5
        channel["tracks"] = {n: base + 0.5 + level * TRACK_PITCH for n, level in levels.items()}
        channel["spans"] = spans
        y = base + count * TRACK_PITCH + 3.6
    for channel in channels:
        channel["stubs"] = [(n, sx, sy + origin[k], layer) for n, sx, sy, layer, k in channel["stubs"]]

    for channel in channels:
        for net, ty in channel["tracks"].items():
            x0, x1 = channel["spans"][net]
            if net in trunk_x:
                layout.square(VIA3, trunk_x[net], ty, VIA3_SIZE)
            layout.rect(MET3, x0, ty - TRACK / 2, x1, ty + TRACK / 2)
        for net, sx, sy, layer in channel["stubs"]:
            ty = channel["tracks"][net]
            if layer == MET2:
                layout.rect(MET2, sx - STUB / 2, sy, sx + STUB / 2, ty + VIA2_SIZE / 2 + 0.085)
                layout.square(VIA2, sx, ty, VIA2_SIZE)
            elif layer == DOWN:
                layout.rect(MET2, sx - STUB / 2, ty - VIA2_SIZE / 2 - 0.085, sx + STUB / 2, sy)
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
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "cells" / f"{TOP}.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{TOP}.gds"))
    parser.add_argument("--devices", default=str(ROOT / "build" / "layout" / "devices"))
    args = parser.parse_args()

    ports, devices = read_netlist(Path(args.netlist))
    bands = plan_bands(devices)
    keys = {u["key"] for band in bands for s in band for u in s["units"]}
    folder = Path(args.devices)
    generate(keys, folder)

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    infos = {k: load_device(k, folder, library) for k in keys}
    top = draw(ports, bands, infos, library)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    count = sum(len(s["units"]) for band in bands for s in band)
    print(f"{TOP}: {len(devices)} devices in {count} units, {len(bands)} bands, "
          f"{x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
