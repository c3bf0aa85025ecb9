#!/usr/bin/env python3
# Places the error amplifier ea in Magic from the kit's device generators and writes build/layout/ea.gds:
# the transistors in five rows below, Cm and Cr above them, joined by Metal3 tracks and Metal4 trunks.
# Magic writes the GDS itself; with no rppd left, KLayout has no layer to add.
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
MAGICRC = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
UNIT = 0.005  # um per internal unit at magscale 1 2

# RULES USED HERE (um)
STRIP = 0.3  # Metal2 strap and Metal3 track width, Metal4 trunk
VIA = 0.3  # painted via area, one cut with 0.055 of metal round it
TRACK_PITCH = 0.7
TRUNK_PITCH = 1.0
CHANNEL_MARGIN = 1.2
DEVICE_GAP = {"hvn": 3.0, "hvp": 3.5, "lvp": 4.0}
TAP_SPACE = 1.2  # tap diffusion to the devices below it
TAP_LEAD = 1.0  # tap end to its via


# DEVICES
# Each device is one generated cell: finger width w and length l in um, the net of each diffusion
# column from left to right, and the net of each gate from left to right. Column 0 is the generator's
# D0. Dummies are fingers whose gate and both columns sit on one net, which LVS drops.
# Sizes are those of cells/ea.sch, where the comments beside the devices give their reasons.
DEVICES = {}
KINDS = {"hvn": "sg13_hv_nmos", "hvp": "sg13_hv_pmos", "lvp": "sg13_lv_pmos"}


def device(name, kind, w, l, columns, gates, body):
    assert len(columns) == len(gates) + 1, name
    DEVICES[name] = dict(kind=kind, w=w, l=l, columns=columns, gates=gates, body=body)


def plain(name, kind, w_total, l, fingers, drain, gate, source, body):
    columns = [drain if i % 2 == 0 else source for i in range(fingers + 1)]
    device(name, kind, w_total / fingers, l, columns, [gate] * fingers, body)


def abba(a, b, common):
    """Columns of two 2-finger devices in A B B A finger order: A's drain in the two end columns, B's in
    the middle one, the sources between. No end dummies: a dummy shares A's drain column, so LVS
    drops it only with its gate and other column on A's drain too, and then its gate loads that drain
    (528 um2 of off gate on f1 for the sinks and the tracking copies, near 1 pF by hand); with its
    gate on the common net LVS
    counts it as a device."""
    return [a, common, b, common, a]


def paired(pattern, a, b, common):
    """Columns of an interdigitated pair whose fingers share the common column two by two."""
    columns = [common]
    for side in pattern:
        columns += [a if side == "A" else b, common]
    return columns


# Input pair, common-centroid and undegenerated: the a islands hold FB's device, the b islands VREF's
# and SS's, sources and wells on tail, each with a dummy finger at both ends. The four islands sit
# A B over B A.
for island in ("a1", "a2"):
    device(f"pair_{island}", "lvp", 5, 1, ["tail", "tail", "f1", "tail", "tail"],
           ["tail", "FB", "FB", "tail"], "tail")
for island in ("b1", "b2"):
    device(f"pair_{island}", "lvp", 5, 1, ["tail", "tail", "f2", "tail", "f2", "tail", "tail"],
           ["tail", "VREF", "SS", "SS", "VREF", "tail"], "tail")
device("booster_pair", "lvp", 5, 1, ["tb", "tb", "xb1", "tb", "xb2", "tb", "xb2", "tb", "tb"],
       ["tb", "FB", "FB", "VREF", "VREF", "SS", "SS", "tb"], "tb")

# Folding sinks M4 and M5, 2 + 2 fingers of 8/8 um in A B B A order, no end dummies (abba); both
# gates on ibp0
device("sinks", "hvn", 8, 8, abba("f1", "f2", "VSS"), ["ibp0"] * 4, "VSS")

# Tracking copies MTF1 and MTF2, 2 + 2 fingers of 10/20 um in A B B A order likewise, gates on trk;
# their diode MTD sits beside them, and the stage-2 copy MTS in the row below
device("copies", "hvn", 10, 20, abba("f1", "f2", "VSS"), ["trk"] * 4, "VSS")

# Load mirror, interdigitated likewise; dummies off at VIN
load_columns = ["VIN"] + paired("ABBAABBAABBAABBA", "p1", "p2", "VIN") + ["VIN"]
device("load", "hvp", 2, 2, load_columns, ["VIN"] + ["nd"] * 32 + ["VIN"], "VIN")

# hv PMOS, bulk VIN
plain("MPB0", "hvp", 2, 2, 1, "ibn0", "ibn0", "VIN", "VIN")
plain("MPB1", "hvp", 2, 2, 1, "ibn1", "ibn1", "VIN", "VIN")
plain("MT", "hvp", 12, 2, 6, "tail", "ibn0", "VIN", "VIN")
plain("MBT", "hvp", 4, 2, 2, "tb", "ibn0", "VIN", "VIN")
plain("MCP", "hvp", 1, 6, 1, "vcp", "vcp", "VIN", "VIN")
plain("M13", "hvp", 8, 2, 4, "GATE", "ibn0", "VIN", "VIN")
plain("MF2", "hvp", 4, 0.5, 2, "fd", "fd", "VIN", "VIN")
plain("MF3", "hvp", 4, 0.5, 2, "VOUT", "fd", "VIN", "VIN")
plain("MCNS", "hvp", 2, 2, 1, "vcn", "ibn1", "VIN", "VIN")
plain("M10", "hvp", 16, 1, 8, "n1", "vcp", "p1", "VIN")
plain("M11", "hvp", 16, 1, 8, "nd", "vcp", "p2", "VIN")
plain("MSG", "hvp", 4, 0.5, 1, "GATE", "pdb", "VIN", "VIN")
plain("MSP0", "hvp", 1, 0.5, 1, "ibn0", "pdb", "VIN", "VIN")
plain("MSP1", "hvp", 1, 0.5, 1, "ibn1", "pdb", "VIN", "VIN")
plain("MSF", "hvp", 1, 0.5, 1, "fd", "pdb", "VIN", "VIN")
plain("MBP1", "hvp", 2, 0.5, 1, "xp", "xp", "VIN", "VIN")
plain("MBP2", "hvp", 20, 0.5, 10, "GATE", "xp", "VIN", "VIN")
plain("MSC", "hvp", 12, 2, 6, "sen", "ibn0", "VIN", "VIN")
plain("MSEN", "hvp", 3, 0.5, 1, "trk", "GATE", "sen", "VIN")
plain("MTP1", "hvp", 2, 0.5, 1, "tp", "tp", "VIN", "VIN")
plain("MTP2", "hvp", 10, 0.5, 5, "GATE", "tp", "VIN", "VIN")
plain("MSTP", "hvp", 1, 0.5, 1, "tp", "pdb", "VIN", "VIN")

# hv NMOS, bulk VSS
plain("M6", "hvn", 16, 1, 8, "n1", "vcn", "f1", "VSS")
plain("M7", "hvn", 16, 1, 8, "nd", "vcn", "f2", "VSS")
plain("MNB0", "hvn", 2, 2, 1, "ibp0", "ibp0", "VSS", "VSS")
plain("MNB1", "hvn", 2, 2, 1, "ibp1", "ibp1", "VSS", "VSS")
plain("MCN", "hvn", 1, 8, 1, "vcn", "vcn", "VSS", "VSS")
plain("M12", "hvn", 8, 1, 4, "GATE", "n1", "VSS", "VSS")
plain("MF1", "hvn", 4, 1, 2, "fd", "n1", "VSS", "VSS")
plain("MF4", "hvn", 24, 2, 12, "VOUT", "ibp0", "VSS", "VSS")
plain("MCPS", "hvn", 2, 2, 1, "vcp", "ibp1", "VSS", "VSS")
for switch, drain in (("MSN0", "ibp0"), ("MSN1", "ibp1"), ("MSN", "n1"), ("MST", "tail"),
                      ("MSF1", "f1"), ("MSF2", "f2"), ("MSR1", "rr"), ("MSR2", "rr2"), ("MBST", "tb"),
                      ("MSTK", "trk")):
    plain(switch, "hvn", 1, 0.6, 1, drain, "pd", "VSS", "VSS")
plain("MBS1", "hvn", 3, 2, 3, "xb1", "ibp0", "VSS", "VSS")
plain("MBS2", "hvn", 3, 2, 3, "xb2", "ibp0", "VSS", "VSS")
plain("MBD1", "hvn", 1, 1, 1, "xb1", "xb1", "VSS", "VSS")
plain("MBD2", "hvn", 1, 1, 1, "xb2", "xb2", "VSS", "VSS")
plain("MBO1", "hvn", 30, 1, 30, "f2", "xb1", "VSS", "VSS")
plain("MBO2", "hvn", 20, 1, 20, "f1", "xb2", "VSS", "VSS")
plain("MBO3", "hvn", 2, 1, 2, "xp", "xb2", "VSS", "VSS")
plain("MCR1", "hvn", 4, 1, 2, "f2", "vcn", "rr", "VSS")
plain("MRS1", "hvn", 4, 2, 2, "rr", "ibp0", "VSS", "VSS")
plain("MCR2", "hvn", 4, 1, 2, "f1", "vcn", "rr2", "VSS")
plain("MRS2", "hvn", 4, 2, 2, "rr2", "ibp0", "VSS", "VSS")
plain("MCL1", "hvn", 1, 1, 1, "rr", "rr", "VSS", "VSS")
plain("MCL2", "hvn", 1, 1, 1, "rr2", "rr2", "VSS", "VSS")
plain("MTD", "hvn", 10, 20, 1, "trk", "trk", "VSS", "VSS")
plain("MTS", "hvn", 10, 20, 1, "tp", "trk", "VSS", "VSS")

# ROWS, top to bottom
ROWS = [
    ["M10", "M11", "load", "MPB0", "MPB1", "MCNS", "MCP", "MT", "MSC", "MBT", "M13", "MBP2", "MBP1",
     "MF2", "MF3", "MSG", "MSP0", "MSP1", "MSF", "MSEN", "MTP1", "MTP2", "MSTP"],
    ["pair_a1", "pair_b1", "booster_pair"],
    ["pair_b2", "pair_a2"],
    ["M6", "M7", "sinks", "copies", "MTD", "MCR1", "MCR2", "MRS1", "MRS2"],
    ["M12", "MF1", "MSN", "MSF1", "MSF2", "MBO2", "MBO1", "MNB0", "MNB1", "MCN", "MCPS", "MBS1", "MBS2",
     "MBD1", "MBD2", "MBO3", "MCL1", "MCL2", "MSN0", "MSN1", "MST", "MSR1", "MSR2", "MBST", "MSTK",
     "MTS", "MF4"],
]

# The booster's two sides swing rail to rail as it switches. Beside each other or beside a bias or
# input net they set the loop ringing at 0.1 mA (doc/failures.md): each of their tracks runs between
# two VSS tracks, at one end of its channel, and their trunks take the two ends of the trunk set.
SHIELDED = ("xb1", "xb2")

# The folding nodes and stage 2's input are the loop's high-impedance nodes. With their trunks at the
# right, their tracks crossed every channel's width, and the wiring's coupling (n1 about 180 fF, f1
# 470 fF) turned the 1 mA loop with no load capacitance unstable (doc/failures.md). Their devices sit
# at the left end of each row and their trunks at the left edge, so that their tracks stay short.
LEFT_TRUNKED = ("f1", "f2", "n1", "nd")


PORTS = ["VIN", "VSS", "VREF", "FB", "SS", "GATE", "VOUT", "pd", "pdb", "ibn0", "ibn1", "ibp0", "ibp1"]


# GENERATED CELLS
def magic(script, name):
    path = OUT / f"{name}.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    log = OUT / f"{name}.log"
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), path.name],
                       cwd=OUT, stdout=handle, stderr=subprocess.STDOUT, check=True)
    return log.read_text()


def generate():
    """One generated cell for each distinct device, named by instance gen0, gen1 and on."""
    keys = {}
    for name, spec in DEVICES.items():
        key = (KINDS[spec["kind"]], spec["w"], spec["l"], len(spec["gates"]))
        keys.setdefault(key, []).append(name)
    (OUT / "ea_devices.mag").unlink(missing_ok=True)  # load would add to an old drawing
    lines = ["load ea_devices -silent"]
    for index, (kind, w, l, fingers) in enumerate(keys):
        lines.append(f"box {index * 200}um 0 {index * 200}um 0")
        lines.append(f"magic::gencell sg13g2::{kind} gen{index} w {w:g} l {l:g} nf {fingers} "
                     "guard 0 topc 0")
    lines.append("writeall force")
    magic("\n".join(lines), "ea_devices")
    uses = dict((instance, cell) for cell, instance in
                re.findall(r"^use (\S+)\s+(\S+)", (OUT / "ea_devices.mag").read_text(), re.M))
    return {name: uses[f"gen{index}"] for index, names in enumerate(keys.values()) for name in names}


def regions(rects):
    """Bounding boxes of the groups of touching rectangles."""
    groups = []
    for r in rects:
        touching = [g for g in groups if r[0] <= g[2] + 1e-6 and g[0] <= r[2] + 1e-6
                    and r[1] <= g[3] + 1e-6 and g[1] <= r[3] + 1e-6]
        box = list(r)
        for g in touching:
            groups.remove(g)
            box = [min(box[0], g[0]), min(box[1], g[1]), max(box[2], g[2]), max(box[3], g[3])]
        groups.append(box)
    return groups


def read_cell(cell):
    """Extent, diffusion columns and gate pads of one generated cell, in um."""
    layers = {}
    layer = None
    for line in (OUT / f"{cell}.mag").read_text().splitlines():
        match = re.match(r"<< (\S+) >>", line)
        if match:
            layer = match.group(1)
        elif line.startswith("rect") and layer != "checkpaint":
            layers.setdefault(layer, []).append([int(v) * UNIT for v in line.split()[1:]])
    every = [r for rects in layers.values() for r in rects]
    extent = [min(r[0] for r in every), min(r[1] for r in every), max(r[2] for r in every),
              max(r[3] for r in every)]
    merged = regions(layers["via1"])
    columns = sorted((r for r in merged if r[3] - r[1] > r[2] - r[0]), key=lambda r: r[0])
    pads = sorted((r for r in merged if r[3] - r[1] <= r[2] - r[0]), key=lambda r: r[0])
    return dict(extent=extent, columns=columns, pads=pads)


# PASSIVES
# Cm and Cr as 6 x 6 arrays of 27.1 um cap_cmim: 36 units give 39.8 pF in the kit's model (1.5 fF/um2
# and 0.19 fF/um give 40.4 pF by hand), the 40 pF of the schematic. Bottom plates (Metal5) sit on the
# quiet side, GATE for Cm and VIN for Cr, so that the substrate's capacitance loads driven nets and not
# f1 or rr. Each net leaves on Metal3 at the bottom edge.
CAP_UNIT = 27.1
CAP_N = 6
CAP_PITCH = CAP_UNIT + 2 * 0.6 + 0.6
CAP_HALF_X, CAP_HALF_Y = CAP_N * CAP_PITCH / 2 - 0.3, CAP_N * CAP_PITCH / 2  # tabs reach 0.3 past the plates


def passives():
    """Writes ea_passives.mag; returns its pins {net: x centre} on the bottom edge (y 0 to 2) and its box."""
    tcl, pins = [], {}

    def paint(layer, x1, y1, x2, y2):
        tcl.append(f"box values {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um; paint {layer}")

    def pin(net, x1, x2, top):
        paint("m3", x1, 0, x2, top)
        tcl.append(f"box values {x1:.3f}um 0um {x2:.3f}um 2um; label {net} c m3")
        pins[net] = (x1 + x2) / 2

    def stack(x, yc, top):
        """Metal5 (TopMetal1 too when top) down to Metal3; cuts on one plane in Magic sit side by side."""
        for layer in ("m5", "m4", "m3") + (("m6",) if top else ()):
            paint(layer, x - 1.0, yc - 1.0, x + 2.5, yc + 1.0)
        if top:
            paint("via5", x - 0.5, yc - 0.5, x + 0.5, yc + 0.5)
        paint("via4", x + 1.0, yc - 0.5, x + 2.0, yc + 0.5)
        paint("via3", x - 0.5, yc - 0.5, x + 0.5, yc + 0.5)

    def place(name, gen, params, x, y):
        tcl.append(f"box 0 0 0 0; magic::gencell sg13g2::{gen} {name} {params}")
        tcl.append(f"select cell {name}; move to {x:.3f}um {y:.3f}um; select clear")

    def capacitor(name, x, y, bottom, top, bottom_at, top_at, bottom_from=None, top_from=None):
        """An array whose columns' bottom tabs (Metal5) and top strips (TopMetal1) meet on bars below it."""
        place(name, "cap_cmim", f"w {CAP_UNIT} l {CAP_UNIT} nx {CAP_N} ny {CAP_N}", x, y)
        centres = [x + CAP_HALF_X + (k - (CAP_N - 1) / 2) * CAP_PITCH for k in range(CAP_N)]
        for cx in centres:
            paint("m5", cx - 0.5, y - 2.5, cx + 0.5, y + 0.1)
            paint("m6", cx - 0.82, y - 6.5, cx + 0.82, y + 0.1)
        paint("m5", min(bottom_from or centres[0], centres[0]) - 0.5, y - 2.5, centres[-1] + 0.5, y - 1.5)
        paint("m6", min(top_from or centres[0], centres[0]) - 0.82, y - 6.5, centres[-1] + 0.82, y - 4.5)
        stack(bottom_at, y - 2.0, False)
        stack(top_at, y - 5.5, True)
        pin(bottom, bottom_at - 0.75, bottom_at + 0.75, y - 2.0)
        pin(top, top_at - 0.75, top_at + 0.75, y - 5.5)

    xc, yr = 9.0, 9.0  # Cr lower left
    ym = yr + 2 * CAP_HALF_Y + 9.0  # Cm lower left: its bars run down the left side past Cr
    capacitor("cr", xc, yr, "VIN", "rr", xc + 28.0, xc + 62.0)
    capacitor("cm", xc, ym, "GATE", "f1", 1.5, 5.5, bottom_from=1.5, top_from=5.5)

    (OUT / "ea_passives.mag").unlink(missing_ok=True)  # load would add to an old drawing
    log = magic("\n".join(["load ea_passives -silent", *tcl, "select top cell",
                           'puts "BBOX [box values]"', "writeall force"]), "ea_passives")
    box = [float(v) for v in re.search(r"^BBOX (.*)$", log, re.M).group(1).split()]  # um
    return pins, box


# TOP CELL
class Top:
    def __init__(self):
        self.paint = {}
        self.uses = []
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.paint.setdefault(layer, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def vertical(self, layer, x, y1, y2):
        self.box(layer, x - STRIP / 2, y1, x + STRIP / 2, y2)

    def horizontal(self, layer, y, x1, x2):
        self.box(layer, x1, y - STRIP / 2, x2, y + STRIP / 2)

    def write(self, path):
        units = lambda v: int(round(v / UNIT))
        out = ["magic", "tech ihp-sg13g2", "magscale 1 2", "timestamp 0"]
        for cell, instance, x, y, extent in self.uses:
            out += [f"use {cell}  {instance}", "timestamp 0", f"transform 1 0 {units(x)} 0 1 {units(y)}",
                    "box " + " ".join(str(units(v)) for v in extent)]
        for layer, rects in self.paint.items():
            out.append(f"<< {layer} >>")
            out += ["rect " + " ".join(str(units(v)) for v in r) for r in rects]
        out.append("<< labels >>")
        for index, (layer, rect, text) in enumerate(self.labels, 1):
            out += [f"rlabel {layer} " + " ".join(str(units(v)) for v in rect) + f" 0 {text}",
                    f"port {index} nsew"]
        out.append("<< end >>")
        path.write_text("\n".join(out) + "\n")


class Channel:
    """A band of Metal3 tracks, one for each net that reaches it, and VSS shields (None) round noisy ones."""

    def __init__(self, nets, y_edge, downward):
        self.nets = list(dict.fromkeys(nets))
        noisy = [net for net in SHIELDED if net in self.nets]
        quiet = [net for net in self.nets if net not in noisy]
        slots = [None, noisy[0], None] if noisy else []
        slots += quiet + ([None, noisy[1], None] if len(noisy) > 1 else [])
        self.height = CHANNEL_MARGIN * 2 + TRACK_PITCH * max(len(slots) - 1, 0)
        sign = -1 if downward else 1
        ys = [y_edge + sign * (CHANNEL_MARGIN + TRACK_PITCH * k) for k in range(len(slots))]
        self.y = {net: y for net, y in zip(slots, ys) if net}
        self.shields = [(y, slots[k - 1] if k and slots[k - 1] else slots[k + 1])
                        for k, (net, y) in enumerate(zip(slots, ys)) if net is None]  # (y, net shielded)
        self.reach = {net: [] for net in self.nets}  # x of every connection


def build():
    OUT.mkdir(parents=True, exist_ok=True)
    cells = generate()
    geometry = {name: read_cell(cells[name]) for name in DEVICES}
    placed = {name for row in ROWS for name in row}
    assert placed == set(DEVICES), set(DEVICES) ^ placed
    top = Top()
    channels = []

    # Passives above the rows, their pins dropping on Metal2 to a channel of their own
    pins, box = passives()
    below = Channel(list(pins), 0, downward=True)
    px, py = TAP_LEAD + 0.6 - box[0], below.height + 0.2
    top.uses.append(("ea_passives", "passives", px, py, box))
    passive_channel = Channel(list(pins), py, downward=True)
    for net, x in pins.items():
        cx = px + x
        top.via("via2", cx, py + 1.0)
        top.vertical("metal2", cx, passive_channel.y[net] - STRIP / 2, py + 1.0 + STRIP / 2)
        top.via("via2", cx, passive_channel.y[net])
        passive_channel.reach[net].append(cx)
    channels.append(passive_channel)

    y = 0.0
    right = px + box[2]
    for row in ROWS:
        specs = [(name, DEVICES[name], geometry[name]) for name in row]
        kinds = {spec["kind"] for _, spec, _ in specs}
        assert len(kinds) == 1, row
        kind = kinds.pop()
        upper = Channel([n for _, s, _ in specs for n in s["columns"] + [s["body"]]], y, downward=True)
        tap_y = y - upper.height - 0.25
        row_top = tap_y - 0.25 - TAP_SPACE
        x = TAP_LEAD + 0.6
        bottoms = []
        pads = []
        taps = []
        for name, spec, geo in specs:
            x1, y1, x2, y2 = geo["extent"]
            tx = x - x1
            ty = row_top - y2
            top.uses.append((cells[name], name, tx, ty, geo["extent"]))
            for net, column in zip(spec["columns"], geo["columns"]):
                cx = tx + (column[0] + column[2]) / 2
                top.vertical("metal2", cx, ty + column[3] - STRIP, upper.y[net] + STRIP / 2)
                top.via("via2", cx, upper.y[net])
                upper.reach[net].append(cx)
            for net, pad in zip(spec["gates"], geo["pads"]):
                pads.append((net, tx + (pad[0] + pad[2]) / 2, ty + pad[3]))
            bottoms.append(ty + y1)
            if kind == "lvp":
                taps.append((spec["body"], tx + x1 + 0.5, tx + x2 - 0.5))
                top.box("nwell", tx + x1, ty + y1, tx + x2, tap_y + 0.6)
            x = tx + x2 + DEVICE_GAP[kind] + (TAP_LEAD + 0.6 if kind == "lvp" else 0)
        right = max(right, x)
        if kind != "lvp":
            taps.append((specs[0][1]["body"], TAP_LEAD + 0.6, x - DEVICE_GAP[kind]))
        if kind == "hvp":
            top.box("nwell", 0, min(bottoms), x - DEVICE_GAP[kind] + 0.6, tap_y + 0.6)
        for net, tap_x1, tap_x2 in taps:
            diffusion, contact = ("psubdiff", "psubdiffcont") if kind == "hvn" else ("nsubdiff", "nsubdiffcont")
            top.box(diffusion, tap_x1, tap_y - 0.25, tap_x2, tap_y + 0.25)
            top.box(contact, tap_x1 + 0.2, tap_y - 0.08, tap_x2 - 0.2, tap_y + 0.08)
            via_x = tap_x1 - TAP_LEAD
            # Metal1 over the whole contact row, past its ends: Magic places the cuts by the row's length,
            # and a cut near the end needs the endcap enclosure (M1.c1)
            top.box("metal1", via_x, tap_y - 0.16, tap_x2 - 0.05, tap_y + 0.16)
            top.via("via1", via_x, tap_y)
            top.vertical("metal2", via_x, tap_y, upper.y[net] + STRIP / 2)
            top.via("via2", via_x, upper.y[net])
            upper.reach[net].append(via_x)
        lower = Channel([net for net, _, _ in pads], min(bottoms), downward=True)
        for net, cx, pad_top in pads:
            top.vertical("metal2", cx, lower.y[net] - STRIP / 2, pad_top - 0.05)
            top.via("via2", cx, lower.y[net])
            lower.reach[net].append(cx)
        channels += [upper, lower]
        y = min(bottoms) - lower.height

    # Trunks on Metal4 to the right join each net's tracks and carry the ports
    count = {}
    for channel in channels:
        for net in channel.nets:
            count[net] = count.get(net, 0) + 1
    trunked = [net for net in count if (count[net] > 1 or net in PORTS)
               and net not in SHIELDED and net not in LEFT_TRUNKED]
    trunked.remove("VSS")
    trunked.remove("VIN")
    trunked = [SHIELDED[0], "VSS"] + trunked + ["VIN", SHIELDED[1]]
    trunk_x = {net: right + 2 + TRUNK_PITCH * k for k, net in enumerate(trunked)}
    trunk_x.update({net: -1.0 - TRUNK_PITCH * k for k, net in enumerate(LEFT_TRUNKED)})
    spans = {}
    for channel in channels:
        for net in channel.nets:
            xs = channel.reach[net] + ([trunk_x[net]] if net in trunk_x else [])
            top.horizontal("metal3", channel.y[net], min(xs) - STRIP / 2, max(xs) + STRIP / 2)
            if net in trunk_x:
                top.via("via3", trunk_x[net], channel.y[net])
                spans.setdefault(net, []).append(channel.y[net])
        for y, noisy in channel.shields:
            end = max(trunk_x[noisy], trunk_x["VSS"]) + 0.5
            top.horizontal("metal3", y, min(channel.reach[noisy]) - 1.0, end)
            top.via("via3", trunk_x["VSS"], y)
            spans.setdefault("VSS", []).append(y)
    for net, ys in spans.items():
        top.vertical("metal4", trunk_x[net], min(ys) - STRIP, max(ys) + STRIP)
        if net in PORTS:
            yc = max(ys)
            top.labels.append(("metal4", (trunk_x[net] - 0.1, yc - 0.1, trunk_x[net] + 0.1, yc + 0.1), net))
    missing = [p for p in PORTS if p not in spans]
    assert not missing, missing
    top.write(OUT / "ea.mag")
    (OUT / "ea.gds").unlink(missing_ok=True)
    magic("load ea\nselect top cell\nexpand\ngds write ea_magic.gds", "ea_gds")
    if not (OUT / "ea_magic.gds").exists():
        sys.exit("ea.py: Magic wrote no GDS; see " + str(OUT / "ea_gds.log"))
    (OUT / "ea_magic.gds").rename(OUT / "ea.gds")
    json.dump({"trunks": trunk_x}, open(OUT / "ea.json", "w"), indent=1)


if __name__ == "__main__":
    build()
