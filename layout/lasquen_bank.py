#!/usr/bin/env python3
# ============================================================================
# lasquen_bank.py   Magic layout of the switched MIM tank bank
# ============================================================================
"""Draws lasquen_bank with the kit's device generators and writes its GDS.

Usage: python3 layout/lasquen_bank.py [--out build]
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
CELL = "lasquen_bank"

# ----------------------------------------------------------------------------
# Floorplan (Magic internal units, 200 to the micron)
# ----------------------------------------------------------------------------
ROW_PITCH = 1700
ROWS = 17                                   # rows 0 and 16 hold dummies only
ROW_BITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
ACTIVE_X = 2200                             # unit caps, either side of the axis
DUMMY_X = 4200                              # dummy column, capm.11 clear of the unit plates
GATE_X = {0: -210, 1: -70, 2: 70, 3: 210}   # gate buses on metal4 over the switches
BUS_X = {bit: 700 + 140 * bit for bit in range(4)}
JOG_Y = {bit: -1100 - 160 * bit for bit in range(4)}
OUTER_Y = {bit: -1800 - 160 * bit for bit in range(4)}
GATE_JOG_Y = {bit: -3200 + 160 * bit for bit in range(4)}
FIXED_Y = 30700
RING_X = 6000
RING_BOTTOM = -12300
RING_TOP = 33400
PORT_TOP = 34000

RES_TOP = -2500
RES_X0 = 2600
RES_PITCH = 200
# fingers per bit (inside out) and finger length in um; series sums equal the schematic's l
RES_GROUPS = [(3, 2, 15.5), (2, 2, 31.25), (1, 4, 31.5), (0, 8, 31.625)]

# code drivers: an nfet row over the ring and a pfet row in an nwell above it
DRIVER_X0 = -2400                           # left end of the bit 0 inverter slot
NFET_Y = -11600
PFET_Y = -10600
DRIVER_MID = -11100
VDD_Y = -10000
RISER_Y = -9700                             # gate outputs leave metal2 for metal3 here
FINGER_W = 2                                # every driver finger, um

DEVICES = {
    "unit": ("sky130_fd_pr__cap_mim_m3_1", "w 6.62 l 6.62"),
    "fixed": ("sky130_fd_pr__cap_mim_m3_1", "w 7.9 l 7.9"),
    "switch": ("sky130_fd_pr__nfet_01v8",
               "w 4.5 l 0.15 nf 8 guard 1 viagl 100 viagr 100 viagt 0 viagb 0"),
}
for _nf in (1, 2, 4, 8, 16):
    DEVICES[f"n{_nf}"] = ("sky130_fd_pr__nfet_01v8", f"w {FINGER_W} l 0.15 nf {_nf} guard 0")
    DEVICES[f"p{_nf}"] = ("sky130_fd_pr__pfet_01v8", f"w {FINGER_W} l 0.18 nf {_nf} guard 0")
for _bit, _count, _length in RES_GROUPS:
    DEVICES[f"res{_length}"] = ("sky130_fd_pr__res_high_po_0p35",
                                f"w 0.35 l {_length} nx 1 guard 0")


# ----------------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------------
def run_magic(script, workdir):
    rcfile = os.path.join(os.environ["PDK_ROOT"], MAGICRC)
    path = workdir / "run.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(path)],
                            cwd=workdir, capture_output=True, text=True, timeout=600)
    (workdir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "LAYOUT_DONE" not in result.stdout:
        sys.exit(f"magic failed, see {workdir / 'run.log'}")
    return result.stdout


def generate_devices(workdir):
    lines = ["snap internal"]
    for key, (device, params) in DEVICES.items():
        lines.append(f"set c [magic::gencell_makecell sky130::{device} {params}]")
        lines.append(f'load $c\nsave $c\nputs "DEVICE {key} $c"')
    lines.append('puts "LAYOUT_DONE"')
    output = run_magic("\n".join(lines), workdir)
    names = dict(re.findall(r"^DEVICE (\S+) (\S+)$", output, re.M))
    if set(names) != set(DEVICES):
        sys.exit("device generation incomplete")
    return names


def read_rects(path):
    rects = {}
    layer = None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            rects.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    return rects


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.lines = []

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"box values {x1} {y1} {x2} {y2}\npaint {layer}")

    def place(self, cell, x, y, orient="0"):
        self.lines.append(f"box values {x} {y} {x} {y}\ngetcell {cell} {orient} child 0 0")

    def contact(self, layer, x, y, half):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, top):
        # metal1 to metal4 stack with pads sized for the directional overlaps
        self.contact("via1", x, y, 26)
        self.paint("metal2", x - 40, y - 80, x + 40, y + 80)
        self.contact("via2", x, y, 28)
        if top >= 4:
            self.paint("metal3", x - 40, y - 80, x + 40, y + 80)
            self.contact("via3", x, y, 32)

    def label(self, name, layer, x1, y1, x2, y2):
        self.paint(layer, x1, y1, x2, y2)
        self.lines.append(f"box values {x1} {y1} {x2} {y2}\nlabel {name} c {layer}\nport make")

    def tap_band(self, kind, x1, y1, x2, y2):
        diff, cont = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
        horizontal = (x2 - x1) > (y2 - y1)
        self.paint(diff, x1, y1, x2, y2)
        if horizontal:
            ym = (y1 + y2) // 2
            self.paint(cont, x1 + 30, ym - 17, x2 - 30, ym + 17)
            self.paint("locali", x1, ym - 40, x2, ym + 40)
            self.paint("mcon", x1 + 30, ym - 17, x2 - 30, ym + 17)
            self.paint("metal1", x1, ym - 40, x2, ym + 40)
        else:
            xm = (x1 + x2) // 2
            self.paint(cont, xm - 17, y1 + 30, xm + 17, y2 - 30)
            self.paint("locali", xm - 40, y1, xm + 40, y2)
            self.paint("mcon", xm - 17, y1 + 30, xm + 17, y2 - 30)
            self.paint("metal1", xm - 40, y1, xm + 40, y2)


def row_y(row):
    return row * ROW_PITCH


# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
def draw_array(d, cells, geo):
    unit_m4 = bbox([r for r in geo["unit"]["metal4"] if r[2] - r[0] > 200])
    plate_left, plate_bottom, plate_right, plate_top = unit_m4
    contact_right = bbox(geo["unit"]["metal4"])[2]
    m3_left, m3_bottom, m3_right, m3_top = bbox(geo["unit"]["metal3"])

    for side in (-1, 1):
        orient = "0" if side < 0 else "h"

        def span(xc, left, right):
            return (xc + left, xc + right) if side < 0 else (xc - right, xc - left)

        # caps: active column, dummy column, dummy rows
        for row in range(ROWS):
            y = row_y(row)
            d.place(cells["unit"], side * DUMMY_X, y, orient)
            d.place(cells["unit"], side * ACTIVE_X, y, orient)
            dummy_x = [side * DUMMY_X] + ([side * ACTIVE_X] if row in (0, ROWS - 1) else [])
            for xc in dummy_x:
                x1, x2 = span(xc, plate_left, contact_right)
                d.paint("metal4", x1, y + plate_bottom, x2, y + plate_top)

        # dummies shorted and joined on metal4
        x1, x2 = span(side * DUMMY_X, plate_left, contact_right)
        d.paint("metal4", x1, plate_bottom, x2, row_y(ROWS - 1) + plate_top)
        for row in (0, ROWS - 1):
            a1, a2 = span(side * ACTIVE_X, plate_left, contact_right)
            d.paint("metal4", min(x1, a1), row_y(row) + plate_bottom, max(x2, a2), row_y(row) + plate_top)

        # dummies to the substrate ring
        for row in range(ROWS):
            y = row_y(row)
            edge = side * (DUMMY_X + m3_right)
            d.paint("metal3", edge, y - 200, edge + side * 252, y + 200)
            xs = edge + side * 132
            d.stack(xs, y, 3)
            d.paint("metal1", xs - side * 60, y - 40, side * RING_X, y + 40)

        # tank strips on metal4 and metal5
        t1, t2 = span(side * ACTIVE_X, plate_left, plate_right)
        d.paint("metal4", t1, row_y(1) + plate_bottom, t2, row_y(ROWS - 2) + plate_top)
        d.paint("metal5", t1, row_y(1) + plate_bottom, t2, PORT_TOP)
        # via4 between the caps, because Magic refuses it over a MIM contact
        for row in range(1, ROWS - 2):
            d.paint("via4", t1 + 69, row_y(row) + 730, t2 - 69, row_y(row) + 970)

    # switches
    switch = geo["switch"]
    strips = sorted({(r[0] + r[2]) // 2 for r in switch["ndiffc"]})
    ring_m1 = bbox([r for r in switch["metal1"] if r[2] < -450])
    for row, bit in enumerate(ROW_BITS, start=1):
        y = row_y(row)
        d.place(cells["switch"], 0, y)

        # gate bars and stacks to the bit's bus
        for sign in (1, -1):
            d.paint("metal1", -369, y + sign * 482, 369, y + sign * 640)
            d.stack(GATE_X[bit], y + sign * 561, 4)

        # drain to inp on the upper bar, source to inn on the lower bar
        for index, x in enumerate(strips):
            sign = 1 if index % 2 else -1
            d.paint("metal1", x - 26, y + sign * 130, x + 26, y + sign * 420)
            d.paint("via1", x - 26, y + sign * 150, x + 26, y + sign * 400)
        for sign in (1, -1):
            d.paint("metal2", -430, y + sign * 120, 430, y + sign * 430)
            # stub from the cap bottom plate over the buses to the bar
            d.paint("metal3", sign * -(ACTIVE_X - m3_right), y + sign * 120, sign * -180, y + sign * 400)
            d.paint("via2", sign * -380, y + sign * 165, sign * -220, y + sign * 355)
            bus = sign * -BUS_X[bit]
            d.paint("via2", bus - 28, y + sign * 165, bus + 28, y + sign * 355)

    # guard rails up to the ring
    for sign in (1, -1):
        x1, x2 = sorted((sign * ring_m1[0], sign * ring_m1[2]))
        d.paint("metal1", x1, row_y(1) + ring_m1[1], x2, RING_TOP)

    # gate buses
    for bit in range(4):
        top = max(row for row, b in enumerate(ROW_BITS, start=1) if b == bit)
        x = GATE_X[bit]
        d.paint("metal4", x - 40, GATE_JOG_Y[bit] - 40, x + 40, row_y(top) + 641)

    # bit buses on metal2 from the array down to the jogs
    for bit in range(4):
        top = max(row for row, b in enumerate(ROW_BITS, start=1) if b == bit)
        for sign in (1, -1):
            x = sign * BUS_X[bit]
            d.paint("metal2", x - 40, JOG_Y[bit] - 80, x + 40, row_y(top) + 430)


# ----------------------------------------------------------------------------
# Fixed capacitor
# ----------------------------------------------------------------------------
def draw_fixed(d, cells, geo):
    d.place(cells["fixed"], 0, FIXED_Y)
    m4 = geo["fixed"]["metal4"]
    plate = bbox([r for r in m4 if r[2] - r[0] > 1000])
    contact = bbox([r for r in m4 if r[0] > plate[2]])
    unit_plate = bbox([r for r in geo["unit"]["metal4"] if r[2] - r[0] > 200])
    strip_outer = ACTIVE_X - unit_plate[0]
    strip_inner = ACTIVE_X - unit_plate[2]

    # top plate to tankp, beside the MIM
    d.paint("metal4", -strip_outer, FIXED_Y + plate[1], plate[0] + 1, FIXED_Y + plate[3])
    d.paint("via4", -strip_outer + 69, FIXED_Y + plate[1] + 100, min(plate[0] - 80, -strip_inner - 69),
            FIXED_Y + plate[3] - 100)

    # bottom plate to tankn through the contact column
    d.paint("metal4", contact[0], FIXED_Y + contact[1], strip_outer, FIXED_Y + contact[3])
    d.paint("via4", max(contact[0] + 74, strip_inner + 69), FIXED_Y + contact[1] + 100, strip_outer - 69,
            FIXED_Y + contact[3] - 100)


# ----------------------------------------------------------------------------
# Bias resistors
# ----------------------------------------------------------------------------
def draw_resistors(d, cells, geo):
    terminals = {}
    index = 0
    for bit, count, length in RES_GROUPS:
        m1 = geo[f"res{length}"]["metal1"]
        top = bbox(m1)[3]
        yc = RES_TOP - top
        fingers = list(range(index, index + count))
        index += count
        for side in (-1, 1):
            xs = [side * (RES_X0 + RES_PITCH * i) for i in fingers]
            for x in xs:
                d.place(cells[f"res{length}"], x, yc)

            # serpentine, bottom jumpers on even pairs and top jumpers on odd pairs
            for k in range(count - 1):
                y = yc - top if k % 2 == 0 else yc + top
                inward = 150 if k % 2 == 0 else -150
                d.paint("metal1", min(xs[k], xs[k + 1]) - 25, y, max(xs[k], xs[k + 1]) + 25, y + inward)

            # inner finger to the unit nodes, outer finger to vss
            for name, x in (("in", xs[0]), ("outer", xs[-1])):
                d.paint("metal1", x - 30, RES_TOP - 421, x + 30, RES_TOP)
                d.paint("via1", x - 26, RES_TOP - 300, x + 26, RES_TOP - 120)
                terminals[(name, bit, side)] = x
    return terminals


# ----------------------------------------------------------------------------
# Channel under the array
# ----------------------------------------------------------------------------
def draw_channel(d, terminals):
    for bit in range(4):
        for side in (-1, 1):
            # unit nodes: bus, jog, riser to the resistor
            x_term = terminals[("in", bit, side)]
            x1, x2 = sorted((side * BUS_X[bit], x_term))
            d.paint("metal3", x1 - 40, JOG_Y[bit] - 40, x2 + 40, JOG_Y[bit] + 40)
            d.contact("via2", side * BUS_X[bit], JOG_Y[bit], 28)
            d.contact("via2", x_term, JOG_Y[bit], 28)
            d.paint("metal2", x_term - 40, RES_TOP - 340, x_term + 40, JOG_Y[bit] + 80)

            # outer end riser
            x_outer = terminals[("outer", bit, side)]
            d.paint("metal2", x_outer - 40, RES_TOP - 340, x_outer + 40, OUTER_Y[bit] + 80)
            d.contact("via2", x_outer, OUTER_Y[bit], 28)

        x_ring = RING_X - 250
        d.paint("metal3", -x_ring - 40, OUTER_Y[bit] - 40, x_ring + 40, OUTER_Y[bit] + 40)

    # outer resistor ends joined at both sides and taken to the ring
    for side in (-1, 1):
        x_ring = side * (RING_X - 250)
        d.paint("metal3", x_ring - 40, OUTER_Y[3] - 40, x_ring + 40, OUTER_Y[0] + 40)
        d.stack(x_ring, OUTER_Y[0], 3)
        d.paint("metal1", x_ring - side * 40, OUTER_Y[0] - 40, side * RING_X, OUTER_Y[0] + 40)


# ----------------------------------------------------------------------------
# Code drivers
# ----------------------------------------------------------------------------
def device_wiring(d, x, y, nf, kind):
    """Gate bars and left strap, via1 on every strip, drain and source bars on
    metal2. Drains face the other row. Returns the x of the left strap centre
    and of the output column."""
    half = nf * 48 + 29
    bar = (232, 278) if kind == "n" else (241, 287)
    strap = x - half - 100

    for sign in (1, -1):
        y1, y2 = sorted((y + sign * bar[0], y + sign * bar[1]))
        d.paint("metal1", strap - 30, y1, x + half - 29, y2)

    strips = [x - nf * 48 + 96 * i for i in range(nf + 1)]
    drain_sign = 1 if kind == "n" else -1
    for i, xs in enumerate(strips):
        sign = drain_sign if i % 2 else -drain_sign
        y1, y2 = sorted((y + sign * 80, y + sign * 170))
        d.paint("via1", xs - 26, y1, xs + 26, y2)
    out = x + half + 100
    drains = strips[1::2]
    sources = strips[0::2]
    y1, y2 = sorted((y + drain_sign * 60, y + drain_sign * 200))
    d.paint("metal2", drains[0] - 40, y1, out + 40, y2)
    y1, y2 = sorted((y - drain_sign * 60, y - drain_sign * 200))
    d.paint("metal2", sources[0] - 40, y1, sources[-1] + 40, y2)
    return strap, out, sources


def draw_drivers(d, cells):
    x = DRIVER_X0
    left = right = None
    for bit in range(4):
        units = 2 ** bit
        outs = []
        for stage, nf in (("inv", units), ("drv", 2 * units)):
            half = nf * 48 + 29
            xc = x + half + 170
            d.place(cells[f"n{nf}"], xc, NFET_Y)
            d.place(cells[f"p{nf}"], xc, PFET_Y)
            strap, out, n_sources = device_wiring(d, xc, NFET_Y, nf, "n")
            _, _, p_sources = device_wiring(d, xc, PFET_Y, nf, "p")
            left = strap - 100 if left is None else left

            # strap joins the four gate bars; input lands on it between the rows
            d.paint("metal1", strap - 30, NFET_Y - 278, strap + 30, PFET_Y + 287)
            d.contact("via1", strap, DRIVER_MID, 26)
            d.paint("metal2", strap - 40, DRIVER_MID - 80, strap + 40, DRIVER_MID + 80)

            # output column from the nfet drains to the pfet drains
            d.paint("metal2", out - 40, NFET_Y + 60, out + 40, PFET_Y - 60)

            # sources down to the ring and up to the vdd rail, one drop per strip
            for xs in n_sources:
                d.paint("metal2", xs - 40, RING_BOTTOM - 80, xs + 40, NFET_Y - 60)
                d.contact("via1", xs, RING_BOTTOM, 26)
            for xs in p_sources:
                d.paint("metal2", xs - 40, PFET_Y + 60, xs + 40, VDD_Y + 80)
                d.contact("via1", xs, VDD_Y, 26)
            outs.append((strap, out))
            x = out + 110
        (inv_strap, inv_out), (drv_strap, drv_out) = outs
        right = drv_out + 100

        # code in from the bottom edge
        d.paint("metal2", inv_strap - 40, RING_BOTTOM - 400, inv_strap + 40, DRIVER_MID + 80)
        d.label(f"code{bit}", "metal2", inv_strap - 40, RING_BOTTOM - 400, inv_strap + 40, RING_BOTTOM - 250)

        # inverted code to the driver strap
        d.paint("metal2", inv_out - 40, DRIVER_MID - 40, drv_strap + 40, DRIVER_MID + 40)

        # switch gate up on metal3 to the jog onto the gate bus
        d.paint("metal2", drv_out - 40, PFET_Y - 60, drv_out + 40, RISER_Y + 80)
        d.contact("via2", drv_out, RISER_Y, 28)
        d.paint("metal3", drv_out - 40, RISER_Y - 80, drv_out + 40, GATE_JOG_Y[bit] + 80)
        d.contact("via3", drv_out, GATE_JOG_Y[bit], 32)
        x1, x2 = sorted((drv_out, GATE_X[bit]))
        d.paint("metal4", x1 - 40, GATE_JOG_Y[bit] - 40, x2 + 40, GATE_JOG_Y[bit] + 40)

    d.paint("nwell", left - 100, PFET_Y - 420, right + 100, VDD_Y + 200)
    d.tap_band("n", left, VDD_Y - 50, right, VDD_Y + 50)
    d.label("vdd", "metal1", left, VDD_Y - 40, left + 150, VDD_Y + 40)
    return right


# ----------------------------------------------------------------------------
# Ring and ports
# ----------------------------------------------------------------------------
def draw_ring(d):
    d.tap_band("p", -RING_X - 50, RING_BOTTOM - 50, RING_X + 50, RING_BOTTOM + 50)
    d.tap_band("p", -RING_X - 50, RING_TOP - 50, RING_X + 50, RING_TOP + 50)
    d.tap_band("p", -RING_X - 50, RING_BOTTOM - 50, -RING_X + 50, RING_TOP + 50)
    d.tap_band("p", RING_X - 50, RING_BOTTOM - 50, RING_X + 50, RING_TOP + 50)
    d.label("vss", "metal1", -RING_X - 40, 0, -RING_X + 40, 400)


def draw_ports(d, geo):
    plate = bbox([r for r in geo["unit"]["metal4"] if r[2] - r[0] > 200])
    for name, side in (("tankp", -1), ("tankn", 1)):
        x1, x2 = sorted((side * (ACTIVE_X - plate[2]), side * (ACTIVE_X - plate[0])))
        d.label(name, "metal5", x1, PORT_TOP - 400, x2, PORT_TOP)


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

    cells = generate_devices(workdir)
    geo = {key: read_rects(workdir / f"{name}.mag") for key, name in cells.items()}

    d = Drawing()
    d.lines += ["snap internal", f"load {CELL}", "drc off"]
    draw_array(d, cells, geo)
    draw_fixed(d, cells, geo)
    terminals = draw_resistors(d, cells, geo)
    draw_channel(d, terminals)
    draw_drivers(d, cells)
    draw_ring(d)
    draw_ports(d, geo)

    gds = out / "gds" / f"{CELL}.gds"
    d.lines += [f"save {CELL}", "select top cell", 'puts "BBOX [box values]"',
                f"gds write {gds}", 'puts "LAYOUT_DONE"']
    output = run_magic("\n".join(d.lines), workdir)
    box = [int(v) for v in re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", output).groups()]
    width, height = (box[2] - box[0]) / 200, (box[3] - box[1]) / 200
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, {gds}")


if __name__ == "__main__":
    main()
