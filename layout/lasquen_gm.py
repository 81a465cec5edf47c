#!/usr/bin/env python3
# ============================================================================
# lasquen_gm.py   Magic layout of the folded transconductor
# ============================================================================
"""Draws lasquen_gm from the sizes in spice/lasquen_gm.spice and writes its GDS.

Usage: python3 layout/lasquen_gm.py [--out build]
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
CELL = "lasquen_gm"
SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / f"{CELL}.spice"
UNIT = 200                                  # Magic internal units to the micron

# ----------------------------------------------------------------------------
# Floorplan, bottom row first
# ----------------------------------------------------------------------------
# settle switches and bias resistors, each over the spines of its own nets
SWITCH_X = [-15.0, -12.6, 12.6, 15.0]

# A name with /0 or /1 is one half of a device split for common centroid, and
# D is a dummy shorted to its row's rail. The p and n halves swap between the
# outer and inner places from row to row, so that each tank and fold net has
# its outer devices in one row only and the two sides carry equal wiring.
# A local row joins each terminal to its nearest spine only, because its
# 1.67 um fingers leave room for two tracks. Track levels are fixed, from the
# bottom of the fingers, where the p and n nets must see the same neighbours.
ROWS = [
    ("drsw",  "mos", ["xsd0p", "xsd0n", "xsd1p", "xsd1n", "xsd2p", "xsd2n", "xsd3p", "xsd3n"], {}),
    ("rdres", "res", ["xrd0p", "xrd0n", "xrd1p", "xrd1n", "xrd2p", "xrd2n", "xrd3p", "xrd3n"],
     {"top": ("fn",)}),
    ("legs",  "res", ["D", "xr1tp", "xr2tp", "xr1lp", "xr2lp", "xr2ln", "xr1ln", "xr2tn", "xr1tn", "D"],
     {"top": ("fn", "fp")}),
    ("ntail", "mos", ["xmtnt/0", "xmtnl/0", "xmtnl/1", "xmtnt/1"], {}),
    ("npair", "mos", ["D", "xmntp/0", "xmntn/0", "xmnlp/0", "xmnln/0",
                      "xmnln/1", "xmnlp/1", "xmntn/1", "xmntp/1", "D"],
     {"levels": {"fntp": 1, "fnlp": 2, "tnl": 3, "fnln": 4, "fntn": 5, "tnt": 7}}),
    ("ncasl", "mos", ["D", "xmcnlp/0", "xmcnln/0", "xmcnln/1", "xmcnlp/1", "D"],
     {"levels": {"fplp": 1, "tankn": 2, "tankp": 4, "fpln": 5}}),
    ("ncast", "mos", ["D", "xmcntp/0", "xmcntn/0", "xmcntn/1", "xmcntp/1", "D"], {"local": True}),
    ("nvar",  "mos", ["D", "xvarp/0", "xvarn/0", "D"], {}),
    ("nvar2", "mos", ["D", "xvarn/1", "xvarp/1", "D"], {}),
    ("pvar",  "mos", ["D", "xvpp/0", "xvpn/0", "xvpn/1", "xvpp/1", "D"], {}),
    ("pcast", "mos", ["D", "xmcptn/0", "xmcptp/0", "xmcptp/1", "xmcptn/1", "D"],
     {"levels": {"fntp": 1, "tankn": 2, "tankp": 4, "fntn": 5}}),
    ("pcasl", "mos", ["D", "xmcpln/0", "xmcplp/0", "xmcplp/1", "xmcpln/1", "D"],
     {"levels": {"fnlp": 1, "tankn": 2, "tankp": 4, "fnln": 5}}),
    ("ppair", "mos", ["D", "xmpttn/0", "xmpttp/0", "xmpln/0", "xmplp/0",
                      "xmplp/1", "xmpln/1", "xmpttp/1", "xmpttn/1", "D"],
     {"levels": {"fptp": 1, "fplp": 2, "tpl": 3, "fpln": 4, "fptn": 5, "tpt": 7}}),
    ("ptail", "mos", ["xmtpt/0", "xmtpl/0", "xmtpl/1", "xmtpt/1"], {}),
    ("setp",  "mos", ["xsbppp", "xsbnpp", "xsbnnp", "xsbpnp"], {"at": SWITCH_X, "local": True}),
    ("invp",  "mos", ["xsinvp"], {}),
    ("invn",  "mos", ["xsinv"], {}),
    ("setn",  "mos", ["xsbppn", "xsbnpn", "xsbnnn", "xsbpnn"], {"at": SWITCH_X, "local": True}),
    ("rbres", "res", ["xrbpp", "xrbnp", "xrbnn", "xrbpn"], {"top": ("vg",), "at": SWITCH_X}),
]
ROW_GAP = 1.2
WELL_GAP = 2.4                              # between nmos and pmos rows

# metal3 spines, x in um; the rails and trim nodes are added from the placement
SPINES = {
    "tankn":    [-9.6, 9.6],
    "tankp":    [-4.2, 4.2],
    "fptp":     [-7.9, 7.9],
    "fptn":     [-2.1, 2.1],
    "fnlp":     [-1.0],
    "fnln":     [1.0],
    "fntp":     [-3.1],
    "fntn":     [3.1],
    "fplp":     [-11.4],
    "fpln":     [11.4],
    "tnl":      [-5.4, 5.4],
    "tnt":      [-6.6, 6.6],
    "tpl":      [-8.8, 8.8],
    "tpt":      [-10.2, 10.2],
    "gnp":      [-13.0],
    "gnn":      [13.0],
    "gpp":      [-15.4],
    "gpn":      [15.4],
    "vgn":      [-12.2, 12.2],
    "vgp":      [-14.6, 14.6],
    "settle":   [-0.4],
    "settleb":  [0.4],
}
SPINE_MIN_PITCH = 0.7
RAILS = ("vss", "vdd")                      # each tap joins its nearer rail spine only

# coupling caps: which gate track each bottom plate joins, left and right of the stack
COUPLING = [("xccnp", "gnp", "npair", -1), ("xccnn", "gnn", "npair", 1),
            ("xccpp", "gpp", "ppair", -1), ("xccpn", "gpn", "ppair", 1)]
CAP_CLEAR = 6.0                             # stack edge to the cap's m3 plate
CAP_OVERLAP = 3.0                           # cap reach past its row's gate track

# routing grid (internal units)
TRACK = 80
LEVEL_PITCH = 120
SPINE_WIDTH = 80
TAP_WIDTH = 120
BAND_GAP = 100
RAIL_MARGIN = 2.0                           # stack edge to the vss spine, um


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def read_schematic(path):
    lines, body = [], False
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.lower().startswith(".subckt"):
            body = True
            lines.append(text)
        elif text.lower().startswith(".ends"):
            break
        elif body and text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif body and text and not text.startswith("*"):
            lines.append(text)
    ports = lines[0].split()[2:]
    devices = {}
    for line in lines[1:]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        pins = [w for w in words[1:] if "=" not in w]
        model = pins.pop()
        devices[words[0]] = {"model": model, "pins": pins,
                             "params": {k: float(v) for k, v in params.items()}}
    return ports, devices


def mos_kind(model):
    return "p" if "pfet" in model else "n"


# ----------------------------------------------------------------------------
# Device variants
# ----------------------------------------------------------------------------
def fmt(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def mos_variant(model, width, length, fingers):
    return (model, f"w {fmt(width)} l {fmt(length)} nf {fingers} guard 1")


def res_variant(model, width, length):
    if "high_po" in model:
        # the 0p35 generator draws any width once its maximum is lifted
        return ("sky130_fd_pr__res_high_po_0p35",
                f"w {fmt(width)} l {fmt(length)} wmax {fmt(width)} nx 1 guard 0")
    return (model, f"w {fmt(width)} l {fmt(length)} nx 1 guard 0")


def mim_variant(width, length):
    size = fmt(max(width, length) + 1)
    return ("sky130_fd_pr__cap_mim_m3_1", f"w {fmt(width)} l {fmt(length)} wmax {size} lmax {size}")


def split_fingers(fingers, part):
    return (fingers + 1) // 2 if part == 0 else fingers // 2


# ----------------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------------
def run_magic(script, workdir):
    rcfile = os.path.join(os.environ["PDK_ROOT"], MAGICRC)
    path = workdir / "run.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(path)],
                            cwd=workdir, capture_output=True, text=True, timeout=900)
    (workdir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "LAYOUT_DONE" not in result.stdout:
        sys.exit(f"magic failed, see {workdir / 'run.log'}")
    return result.stdout


def generate(variants, workdir):
    lines = ["snap internal"]
    for index, (device, params) in enumerate(variants):
        lines.append(f"set c [magic::gencell_makecell sky130::{device} {params}]")
        lines.append(f'load $c\nsave $c\nputs "DEVICE {index} $c"')
    lines.append('puts "LAYOUT_DONE"')
    output = run_magic("\n".join(lines), workdir)
    names = {int(k): v for k, v in re.findall(r"^DEVICE (\d+) (\S+)$", output, re.M)}
    if len(names) != len(variants):
        sys.exit("device generation incomplete")
    return {variants[k]: v for k, v in names.items()}


def read_rects(path):
    rects, layer = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            rects.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    return rects


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


# ----------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------
class Mos:
    def __init__(self, rects, kind):
        diffc = rects["ndiffc" if kind == "n" else "pdiffc"]
        self.strips = sorted((r[0] + r[2]) // 2 for r in diffc)
        tapc = rects["psubdiffcont" if kind == "n" else "nsubdiffcont"]
        self.ring = bbox(tapc)
        self.band = min(r[2] - r[0] for r in tapc if r[3] - r[1] > r[2] - r[0])
        pads = rects["polycont"]
        pad_m1 = [m for m in rects["metal1"] if any(touches(m, p) for p in pads)] + pads
        top = [m for m in pad_m1 if m[1] > 0]
        bottom = [m for m in pad_m1 if m[3] < 0]
        strip_m1 = [m for m in rects["metal1"] if not any(touches(m, p) for p in pads)]
        self.strip_m1 = bbox(strip_m1)
        # clear of the via pads, which are 3 units wider than a strip
        self.jumper = (self.strip_m1[0] - 34 - 58, self.strip_m1[0] - 34)
        right = max(m[2] for m in pad_m1)
        self.bars = {}
        if top:
            y = min(m[1] for m in top)
            self.bars["top"] = (self.jumper[0], y, right, y + TRACK)
        if bottom:
            y = max(m[3] for m in bottom)
            self.bars["bottom"] = (self.jumper[0], y - TRACK, right, y)

    def sd_range(self):
        low = self.strip_m1[1] + 36
        high = self.strip_m1[3] - 36
        if "top" in self.bars:
            high = min(high, self.bars["top"][1] - 28 - TRACK // 2)
        if "bottom" in self.bars:
            low = max(low, self.bars["bottom"][3] + 28 + TRACK // 2)
        return low, high


class Res:
    def __init__(self, rects):
        pads = rects["metal1"]
        self.top = bbox([r for r in pads if r[1] > 0])
        self.bottom = bbox([r for r in pads if r[3] < 0])
        self.outline = bbox(rects.get("xpolycontact", []) + pads)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.lines = []

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        self.lines.append(f"box values {x1} {y1} {x2} {y2}\npaint {layer}")

    def place(self, cell, x, y, orient="0"):
        self.lines.append(f"box values {int(x)} {int(y)} {int(x)} {int(y)}\n"
                          f"getcell {cell} {orient} child 0 0")

    def contact(self, layer, x, y, half):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def label(self, name, layer, x1, y1, x2, y2):
        self.paint(layer, x1, y1, x2, y2)
        self.lines.append(f"box values {int(x1)} {int(y1)} {int(x2)} {int(y2)}\n"
                          f"label {name} c {layer}\nport make")

    def tap_column(self, kind, x1, y1, x2, y2):
        diff, cont = ("psubdiff", "psubdiffcont") if kind == "n" else ("nsubdiff", "nsubdiffcont")
        xm = (x1 + x2) // 2
        self.paint(diff, x1, y1, x2, y2)
        self.paint(cont, xm - 17, y1 + 30, xm + 17, y2 - 30)
        self.paint("locali", x1, y1, x2, y2)
        self.paint("mcon", xm - 17, y1 + 60, xm + 17, y2 - 60)
        self.paint("metal1", xm - 40, y1, xm + 40, y2)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
class Row:
    def __init__(self, name, kind, entries, options):
        self.name, self.kind, self.entries, self.options = name, kind, entries, options
        self.cells = []                     # name, variant, nets, x, dy
        self.points = []                    # net, x, kind, cell index
        self.levels = {}                    # level key to y


def device_nets(device):
    pins = device["pins"]
    if len(pins) >= 4:
        return {"d": pins[0], "g": pins[1], "s": pins[2], "b": pins[3]}
    return {"a": pins[0], "b": pins[1]}


def plan_rows(devices):
    rows, variants = [], []
    for name, kind, entries, options in ROWS:
        row = Row(name, kind, entries, options)
        for index, entry in enumerate(entries):
            if entry == "D":
                template = entries[index + 1] if index == 0 else entries[index - 1]
                base = devices[template.split("/")[0]]
                nets = None
            else:
                base = devices[entry.split("/")[0]]
                nets = device_nets(base)
            p = base["params"]
            if kind == "mos":
                fingers = int(p.get("nf", 1))
                if entry == "D":
                    fingers = 2
                elif "/" in entry:
                    fingers = split_fingers(fingers, int(entry.split("/")[1]))
                variant = mos_variant(base["model"], p["w"] / p.get("nf", 1), p["l"], fingers)
                rail = "vss" if mos_kind(base["model"]) == "n" else "vdd"
            else:
                variant = res_variant(base["model"], p["w"], p["l"])
                rail = "vss"
            if nets is None:
                nets = {key: rail for key in ("d", "g", "s", "b", "a")}
            row.cells.append({"name": entry, "variant": variant, "nets": nets,
                              "type": mos_kind(base["model"]) if kind == "mos" else "r"})
            variants.append(variant)
        rows.append(row)
    return rows, variants


def place_x(rows, geo):
    for row in rows:
        xs = []
        extent = (lambda g: g.ring) if row.kind == "mos" else (lambda g: g.outline)
        joints = []
        if "at" in row.options:
            xs = [round(x * UNIT) for x in row.options["at"]]
            shift = 0
        else:
            for index, cell in enumerate(row.cells):
                g = geo[cell["variant"]]
                if index == 0:
                    xs.append(-extent(g)[0])
                    continue
                pg = geo[row.cells[index - 1]["variant"]]
                if row.kind == "mos" and (pg.ring[1], pg.ring[3]) == (g.ring[1], g.ring[3]):
                    xs.append(xs[-1] + pg.ring[2] - pg.band - g.ring[0])
                elif row.kind == "mos":
                    # rings of two heights would overlap their contact arrays out of step
                    joints.append(xs[-1] + pg.ring[2])
                    xs.append(xs[-1] + pg.ring[2] + TAP_WIDTH - g.ring[0])
                else:
                    xs.append(xs[-1] + pg.outline[2] - g.outline[0] + 300)
            left = xs[0] + extent(geo[row.cells[0]["variant"]])[0]
            right = xs[-1] + extent(geo[row.cells[-1]["variant"]])[2]
            shift = (left + right) // 2
            shift -= shift % 2
        for cell, x in zip(row.cells, xs):
            cell["x"] = x - shift
        row.left = min(c["x"] + extent(geo[c["variant"]])[0] for c in row.cells)
        row.right = max(c["x"] + extent(geo[c["variant"]])[2] for c in row.cells)

        # taps touch the rings at the row ends, or at every cell that stands alone
        if row.kind == "mos":
            if "at" in row.options:
                row.taps = []
                for cell in row.cells:
                    ring = geo[cell["variant"]].ring
                    row.taps.append((cell["x"] + ring[0] - TAP_WIDTH, cell["x"] + ring[0]))
                    row.taps.append((cell["x"] + ring[2], cell["x"] + ring[2] + TAP_WIDTH))
            else:
                row.taps = [(row.left - TAP_WIDTH, row.left), (row.right, row.right + TAP_WIDTH)]
                row.taps += [(x - shift, x - shift + TAP_WIDTH) for x in joints]
            row.left -= TAP_WIDTH
            row.right += TAP_WIDTH


def align_rows(rows, geo):
    # top gate bars line up, so one gate level serves cells of two heights
    for row in rows:
        if row.kind != "mos":
            for cell in row.cells:
                cell["dy"] = 0
            continue
        tops = [geo[c["variant"]].bars["top"][1] for c in row.cells]
        for cell, top in zip(row.cells, tops):
            cell["dy"] = max(tops) - top


# ----------------------------------------------------------------------------
# Connection points
# ----------------------------------------------------------------------------
def collect_points(rows, geo):
    for row in rows:
        if row.kind == "mos":
            for index, cell in enumerate(row.cells):
                if cell["name"] == "D":
                    continue
                g = geo[cell["variant"]]
                for number, strip in enumerate(g.strips):
                    net = cell["nets"]["s" if number % 2 == 0 else "d"]
                    row.points.append((net, cell["x"] + strip, "sd", index))
                bar = next(iter(g.bars.values()))
                row.points.append((cell["nets"]["g"], cell["x"] + (bar[0] + bar[2]) // 2, "gate", index))
            rail = "vss" if row.cells[0]["type"] == "n" else "vdd"
            for x1, x2 in row.taps:
                row.points.append((rail, (x1 + x2) // 2, "tap", -1))
        else:
            prefixes = row.options["top"]
            for index, cell in enumerate(row.cells):
                a, b = cell["nets"]["a"], cell["nets"]["b"]
                top = a if a.startswith(prefixes) or a == "vss" and b == "vss" else b
                bottom = b if top == a else a
                cell["ends"] = {"top": top, "bottom": bottom}
                row.points.append((top, cell["x"], "top", index))
                row.points.append((bottom, cell["x"], "bottom", index))


# ----------------------------------------------------------------------------
# Track assignment
# ----------------------------------------------------------------------------
def spine_xs(net):
    return [round(x * UNIT) for x in SPINES.get(net, [])]


def intervals(row, extra):
    """Groups a row's points by net and spine, with the span each track needs."""
    groups = {}
    points = row.points + extra
    for net, x, kind, index in points:
        spines = spine_xs(net)
        if (row.options.get("local") or net in RAILS) and spines:
            spines = [min(spines, key=lambda s: abs(s - x))]
        side = kind if row.kind == "res" else "row"
        key = (net, side, tuple(spines))
        groups.setdefault(key, {"points": [], "spines": spines})["points"].append((x, kind, index))
    result = []
    for (net, side, _), group in groups.items():
        xs = [p[0] for p in group["points"]] + group["spines"]
        result.append({"net": net, "side": side, "points": group["points"], "spines": group["spines"],
                       "span": (min(xs) - 60, max(xs) + 60)})
    return result


def assign_mos_levels(row, geo, spans):
    # levels: gate bars, then tracks over the diffusion
    tops = {geo[c["variant"]].bars["top"][1] + c["dy"] for c in row.cells}
    bottoms = {geo[c["variant"]].bars.get("bottom", (0, 0, 0, 0))[1] + c["dy"] for c in row.cells}
    levels = {}
    if len(tops) == 1:
        y = tops.pop()
        levels["top"] = y + TRACK // 2
    if len(bottoms) == 1:
        y = bottoms.pop()
        levels["bottom"] = y + TRACK // 2
    lows, highs = zip(*((lambda r: (r[0] + c["dy"], r[1] + c["dy"]))(geo[c["variant"]].sd_range())
                        for c in row.cells))
    low, high = min(lows), max(highs)
    count = (high - low) // LEVEL_PITCH + 1
    start = (low + high) // 2 - (count - 1) * LEVEL_PITCH // 2
    for k in range(count):
        levels[k] = start + k * LEVEL_PITCH
    row.levels = levels

    used = {key: [] for key in levels}
    fixed = row.options.get("levels", {})
    order = sorted(spans, key=lambda s: (s["net"] not in fixed, s["span"][0] - s["span"][1]))
    for span in order:
        kinds = {p[1] for p in span["points"]}
        keys = [fixed[span["net"]]] if span["net"] in fixed else list(levels)
        for key in keys:
            if kinds == {"gate"} or kinds == {"gate", "any"}:
                if key not in ("top", "bottom"):
                    continue
            elif "gate" in kinds:
                sys.exit(f"{row.name}: {span['net']} is both a gate and a diffusion")
            elif key in ("top", "bottom"):
                continue
            if not fits(row, geo, span, key):
                continue
            if any(a < span["span"][1] + 40 and span["span"][0] < b + 40 for a, b in used[key]):
                continue
            used[key].append(span["span"])
            span["level"] = key
            break
        else:
            sys.exit(f"{row.name}: no level left for {span['net']}")


def fits(row, geo, span, key):
    y = row.levels[key]
    for x, kind, index in span["points"]:
        if kind != "sd":
            continue
        low, high = geo[row.cells[index]["variant"]].sd_range()
        if not low <= y - row.cells[index].get("dy", 0) <= high:
            return False
    return True


def assign_res_levels(row, spans):
    used = {"top": [], "bottom": []}
    for span in sorted(spans, key=lambda s: (s["span"][1] - s["span"][0]), reverse=True):
        side = span["side"] if span["side"] in used else "top"
        taken = used[side]
        level = 0
        while any(lv == level and a < span["span"][1] + 40 and span["span"][0] < b + 40
                  for lv, a, b in taken):
            level += 1
        taken.append((level, *span["span"]))
        span["level"] = (side, level)
    row.band_levels = {side: 1 + max([t[0] for t in taken], default=-1) for side, taken in used.items()}


# ----------------------------------------------------------------------------
# Vertical stack
# ----------------------------------------------------------------------------
def stack_rows(rows, geo):
    y = 0
    previous = None
    for row in rows:
        if row.kind == "mos":
            low = min(geo[c["variant"]].ring[1] + c["dy"] for c in row.cells)
            high = max(geo[c["variant"]].ring[3] + c["dy"] for c in row.cells)
            kind = row.cells[0]["type"]
        else:
            pad_low = min(geo[c["variant"]].bottom[1] for c in row.cells)
            pad_high = max(geo[c["variant"]].top[3] for c in row.cells)
            low = pad_low - BAND_GAP - row.band_levels["bottom"] * LEVEL_PITCH
            high = pad_high + BAND_GAP + row.band_levels["top"] * LEVEL_PITCH
            row.band_base = {"top": pad_high + BAND_GAP + TRACK // 2,
                             "bottom": pad_low - BAND_GAP - TRACK // 2}
            kind = "r"
        gap = ROW_GAP
        if previous and {previous, kind} == {"n", "p"} or previous == "p" and kind == "r" \
                or previous == "r" and kind == "p":
            gap = WELL_GAP
        if previous is not None:
            y += int(gap * UNIT) - low
        else:
            y = -low
        y -= y % 2
        row.y = y
        row.extent = (y + low, y + high)
        y += high
        previous = kind


def level_y(row, span):
    if row.kind == "mos":
        return row.y + row.levels[span["level"]]
    side, level = span["level"]
    step = LEVEL_PITCH if side == "top" else -LEVEL_PITCH
    return row.y + row.band_base[side] + level * step


# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------
def draw_mos_row(d, row, geo, names):
    for cell in row.cells:
        g = geo[cell["variant"]]
        x, y = cell["x"], row.y + cell["dy"]
        d.place(names[cell["variant"]], x, y)

        # gate bars and the jumper between them
        for bar in g.bars.values():
            d.paint("metal1", x + bar[0], y + bar[1], x + bar[2], y + bar[3])
        if len(g.bars) == 2:
            d.paint("metal1", x + g.jumper[0], y + g.bars["bottom"][1],
                    x + g.jumper[1], y + g.bars["top"][3])
        if cell["name"] == "D":
            d.paint("metal1", x + g.jumper[0], y + g.bars["bottom"][1],
                    x + g.strip_m1[2], y + g.bars["top"][3])

    # taps, with the dummies tied across to them
    kind = row.cells[0]["type"]
    low, high = row.extent
    for x1, x2 in row.taps:
        d.tap_column(kind, x1, low, x2, high)
    left, right = row.left, row.right
    for cell, edge in ((row.cells[0], left + TAP_WIDTH // 2), (row.cells[-1], right - TAP_WIDTH // 2)):
        if cell["name"] != "D":
            continue
        g = geo[cell["variant"]]
        y = row.y + cell["dy"]
        for bar in g.bars.values():
            x1 = cell["x"] + bar[0]
            d.paint("metal1", min(edge, x1), y + bar[1], max(edge, cell["x"] + bar[2]), y + bar[3])
    if kind == "p":
        # reach half the row gap, so neighbouring pmos rows share one well
        reach = int(ROW_GAP * UNIT) // 2 + 20
        d.paint("nwell", left - 60, low - reach, right + 60, high + reach)


def draw_res_row(d, row, names):
    for cell in row.cells:
        d.place(names[cell["variant"]], cell["x"], row.y)


def draw_tracks(d, rows, geo, spans_by_row):
    spine_hits = {}
    for row in rows:
        for span in spans_by_row[row.name]:
            y = level_y(row, span)
            x1, x2 = span["span"]
            d.paint("metal2", x1, y - TRACK // 2, x2, y + TRACK // 2)
            for x, kind, index in span["points"]:
                if kind == "sd":
                    # Magic wants the pad itself past the via in one direction
                    d.paint("metal1", x - 26, y - 40, x + 26, y + 40)
                    d.contact("via1", x, y, 26)
                elif kind == "gate":
                    cell = row.cells[index]
                    g = geo[cell["variant"]]
                    bar = g.bars[span["level"]]
                    bx = min(max(x, cell["x"] + bar[0] + 30), cell["x"] + bar[2] - 30)
                    d.contact("via1", bx, y, 26)
                elif kind == "tap":
                    d.contact("via1", x, y, 26)
                elif kind in ("top", "bottom"):
                    cell = row.cells[index]
                    g = geo[cell["variant"]]
                    pad = g.top if kind == "top" else g.bottom
                    half = max(36, min(50, (pad[2] - pad[0]) // 2))
                    edge = row.y + (pad[3] if kind == "top" else pad[1])
                    d.paint("metal1", x - half, edge, x + half, y + (40 if kind == "top" else -40))
                    d.contact("via1", x, y, 26)
                elif kind == "any":
                    pass
            for sx in span["spines"]:
                d.contact("via2", sx, y, 28)
                spine_hits.setdefault((span["net"], sx), []).append(y)
    return spine_hits


def draw_spines(d, spine_hits):
    drawn = []
    for (net, x), ys in spine_hits.items():
        if len(ys) < 2:
            continue
        y1, y2 = min(ys) - 40, max(ys) + 40
        for other, ox, oy1, oy2 in drawn:
            if abs(ox - x) < SPINE_MIN_PITCH * UNIT and oy1 < y2 + 60 and y1 < oy2 + 60:
                sys.exit(f"spines {net} and {other} collide at x = {x / UNIT} um")
        drawn.append((net, x, y1, y2))
        d.paint("metal3", x - SPINE_WIDTH // 2, y1, x + SPINE_WIDTH // 2, y2)
    return drawn


# ----------------------------------------------------------------------------
# Coupling caps
# ----------------------------------------------------------------------------
def cap_points(stack):
    extra = {}
    for name, net, row_name, side in COUPLING:
        edge = stack[1] if side > 0 else stack[0]
        x = edge + side * int((CAP_CLEAR - 3) * UNIT)
        extra.setdefault(row_name, []).append((net, x, "any", -1))
    return extra


def draw_caps(d, rows, devices, cap_geo, names, spans_by_row, stack):
    by_name = {row.name: row for row in rows}
    plates = {}
    for name, net, row_name, side in COUPLING:
        device = devices[name]
        variant = mim_variant(device["params"]["w"], device["params"]["l"])
        rects = cap_geo[variant]
        m3 = bbox(rects["metal3"])
        strip = bbox([r for r in rects["metal4"] if r[0] > 0 and r[2] - r[0] > 60])
        row = by_name[row_name]
        span = next(s for s in spans_by_row[row_name] if s["net"] == net
                    and any(p[1] == "any" for p in s["points"]))
        y = level_y(row, span)
        edge = stack[1] if side > 0 else stack[0]
        # the bottom plate's strip faces the stack
        orient = "0" if side < 0 else "h"
        cx = edge + side * int(CAP_CLEAR * UNIT) + (-m3[2] if side < 0 else m3[2])
        # both caps of a pair sit at the same height, whichever gate level their net took
        reach = int(CAP_OVERLAP * UNIT)
        if row_name == "npair":
            cy = row.y + row.levels["top"] + reach - m3[3]
        else:
            cy = row.y + row.levels["bottom"] - reach - m3[1]
        d.place(names[variant], cx, cy, orient)

        # via stack from the gate track up to the plate's metal4 strip
        sx = edge + side * int((CAP_CLEAR - 3) * UNIT)
        d.paint("metal3", sx - 80, y - 80, sx + 80, y + 80)
        d.contact("via2", sx, y, 28)
        d.contact("via3", sx, y, 32)
        strip_x = cx + strip[0] if side < 0 else cx - strip[0]
        d.paint("metal4", sx - side * 80, y - 80, strip_x, y + 80)
        top = bbox(rects["mimcapcontact"])
        if side < 0:
            plate = (cx + top[0], cy + top[1], cx + top[2], cy + top[3])
        else:
            plate = (cx - top[2], cy + top[1], cx - top[0], cy + top[3])
        plates[name] = plate
    return plates


def draw_sense(d, plates):
    for port, lower, upper, side in (("sensep", "xccnp", "xccpp", -1), ("sensen", "xccnn", "xccpn", 1)):
        a, b = plates[lower], plates[upper]
        if side < 0:
            x1 = max(a[0], b[0])
            x2 = x1 + 400
        else:
            x2 = min(a[2], b[2])
            x1 = x2 - 400
        d.paint("metal4", x1, a[1], x2, b[3])
        d.label(port, "metal4", x1, a[3] + 200, x2, a[3] + 600)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
def draw_ports(d, ports, rows, spans_by_row, drawn, sense):
    placed = set(sense)
    for net, x, y1, y2 in sorted(drawn, key=lambda s: s[1]):
        if net in ports and net not in placed:
            d.label(net, "metal3", x - SPINE_WIDTH // 2, y2 - 300, x + SPINE_WIDTH // 2, y2)
            placed.add(net)
    for row in rows:
        for span in spans_by_row[row.name]:
            net = span["net"]
            if net in ports and net not in placed:
                y = level_y(row, span)
                x1 = span["span"][0]
                d.label(net, "metal2", x1, y - TRACK // 2, x1 + 200, y + TRACK // 2)
                placed.add(net)
    missing = set(ports) - placed
    if missing:
        sys.exit(f"ports without a label: {sorted(missing)}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    workdir = out / "layout" / CELL
    workdir.mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob("*.mag"):
        stale.unlink()

    ports, devices = read_schematic(SCHEMATIC)
    rows, variants = plan_rows(devices)
    placed = {e.split("/")[0] for row in rows for e in row.entries if e != "D"}
    caps = {name for name, *_ in COUPLING}
    missing = set(devices) - placed - caps
    if missing:
        sys.exit(f"devices not in the floorplan: {sorted(missing)}")
    cap_variants = [mim_variant(devices[n]["params"]["w"], devices[n]["params"]["l"]) for n in caps]
    unique = list(dict.fromkeys(variants + cap_variants))
    names = generate(unique, workdir)

    geo, cap_geo = {}, {}
    for variant, name in names.items():
        rects = read_rects(workdir / f"{name}.mag")
        if "cap_mim" in variant[0]:
            cap_geo[variant] = rects
        elif "res" in variant[0]:
            geo[variant] = Res(rects)
        else:
            geo[variant] = Mos(rects, "p" if "pfet" in variant[0] else "n")

    place_x(rows, geo)
    align_rows(rows, geo)
    collect_points(rows, geo)
    half = max(max(-r.left, r.right) for r in rows) + int(RAIL_MARGIN * UNIT) + 600
    stack = (-half, half)
    rail_x = {"vss": stack[1] - 600, "vdd": stack[1] - 300}
    SPINES["vss"] = [-rail_x["vss"] / UNIT, rail_x["vss"] / UNIT]
    SPINES["vdd"] = [-rail_x["vdd"] / UNIT, rail_x["vdd"] / UNIT]

    # each trim node on a spine over its switch
    for row in rows:
        if row.name == "drsw":
            for cell in row.cells:
                node = next(cell["nets"][k] for k in ("d", "s") if cell["nets"][k] != "vdd")
                SPINES[node] = [cell["x"] / UNIT]

    extra = cap_points(stack)
    spans_by_row = {}
    for row in rows:
        spans = intervals(row, extra.get(row.name, []))
        if row.kind == "mos":
            assign_mos_levels(row, geo, spans)
        else:
            assign_res_levels(row, spans)
        spans_by_row[row.name] = spans
    stack_rows(rows, geo)

    d = Drawing()
    d.lines += ["snap internal", f"load {CELL}", "drc off"]
    for row in rows:
        if row.kind == "mos":
            draw_mos_row(d, row, geo, names)
        else:
            draw_res_row(d, row, names)
    hits = draw_tracks(d, rows, geo, spans_by_row)
    drawn = draw_spines(d, hits)
    plates = draw_caps(d, rows, devices, cap_geo, names, spans_by_row, stack)
    draw_sense(d, plates)
    draw_ports(d, ports, rows, spans_by_row, drawn, ("sensep", "sensen"))

    gds = out / "gds" / f"{CELL}.gds"
    d.lines += [f"save {CELL}", "select top cell", 'puts "BBOX [box values]"',
                f"gds write {gds}", 'puts "LAYOUT_DONE"']
    output = run_magic("\n".join(d.lines), workdir)
    box = [int(v) for v in re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", output).groups()]
    width, height = (box[2] - box[0]) / UNIT, (box[3] - box[1]) / UNIT
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, {gds}")


if __name__ == "__main__":
    main()
