import json
import os
import pathlib
import subprocess
import sys

import klayout.db as db

OUT = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build").resolve()
PDK = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic"

# SIZES (um)
UNIT = 27.1          # 36 units: 39.8 pF (model), 40.4 pF (1.5 fF/um2, 0.19 fF/um)
NX = NY = 6
PITCH = UNIT + 2 * 0.6 + 0.6
HALF_X, HALF_Y = NX * PITCH / 2 - 0.3, NY * PITCH / 2     # array bbox about its centre (tabs reach 0.3 past the plates)
RL = 292.0           # one straight strip: no bends, the schematic's l
RHALF_X, RHALF_Y = 2.74, RL / 2 + 1.45                      # rppd nx 4 bbox about its centre (pwell)

XC, YR = 9.0, 9.0                 # Cr lower left
YM = YR + 2 * HALF_Y + 9.0        # Cm lower left
RX = XC + 2 * HALF_X + 9.2        # resistor centre
RY = 6.0 + RHALF_Y

tcl, pins = [], {}


def paint(layer, x1, y1, x2, y2):
    tcl.append(f"box values {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um; paint {layer}")


def pin(net, x1, x2, top):
    paint("m3", x1, 0, x2, top)
    tcl.append(f"box values {x1:.3f}um 0um {x2:.3f}um 2um; label {net} c m3; select area label; port make; select clear")
    pins.setdefault(net, []).append([round(x1, 3), 0.0, round(x2, 3), 2.0])


def stack(x, yc, top):
    """Metal5 (or TopMetal1 when top) down to Metal3; cuts that share a plane in Magic are side by side."""
    for layer in ("m5", "m4", "m3") + (("m6",) if top else ()):
        paint(layer, x - 1.0, yc - 1.0, x + 2.5, yc + 1.0)
    if top:
        paint("via5", x - 0.5, yc - 0.5, x + 0.5, yc + 0.5)
    paint("via4", x + 1.0, yc - 0.5, x + 2.0, yc + 0.5)
    paint("via3", x - 0.5, yc - 0.5, x + 0.5, yc + 0.5)


def place(name, gen, params, x, y):
    tcl.append(f"box 0 0 0 0; magic::gencell sg13g2::{gen} {name} {params}")
    tcl.append(f"select cell {name}; move to {x:.3f}um {y:.3f}um; select clear")


def capacitor(name, x, y, bottom, top, bottom_at, top_at, bottom_bar_from=None, top_bar_from=None):
    """An array with each column's bottom tab (Metal5) and top strip (TopMetal1) carried to a bar below it."""
    place(name, "cap_cmim", f"w {UNIT} l {UNIT} nx {NX} ny {NY}", x, y)
    centres = [x + HALF_X + (k - (NX - 1) / 2) * PITCH for k in range(NX)]
    for cx in centres:
        paint("m5", cx - 0.5, y - 2.5, cx + 0.5, y + 0.1)
        paint("m6", cx - 0.82, y - 6.5, cx + 0.82, y + 0.1)
    paint("m5", min(bottom_bar_from or centres[0], centres[0]) - 0.5, y - 2.5, centres[-1] + 0.5, y - 1.5)
    paint("m6", min(top_bar_from or centres[0], centres[0]) - 0.82, y - 6.5, centres[-1] + 0.82, y - 4.5)
    stack(bottom_at, y - 2.0, False)
    stack(top_at, y - 5.5, True)
    pin(bottom, bottom_at - 0.75, bottom_at + 0.75, y - 2.0)
    pin(top, top_at - 0.75, top_at + 0.75, y - 5.5)


# CAPACITORS
capacitor("cr", XC, YR, "VIN", "rr", XC + 28.0, XC + 62.0)
capacitor("cm", XC, YM, "GATE", "f1", 1.5, 5.5, bottom_bar_from=1.5, top_bar_from=5.5)

# RESISTORS: strips 0 and 3 are dummies on the guard ring (VSS); 1 is RD1 (tail-t1), 2 is RD2 (tail-t2)
place("rd", "rppd", f"w 0.5 l {RL} nx 4 bar 0 guard 1 vias 0", RX - RHALF_X, RY - RHALF_Y)
head = RL / 2 + 0.095, RL / 2 + 0.385   # end pads' Metal1, y about the centre
for s in (-1, 1):
    lo, hi = RY + s * head[0], RY + s * head[1]
    paint("m1", RX - 2.36, min(lo, hi), RX - 1.24, max(lo, hi))
    paint("m1", RX + 1.24, min(lo, hi), RX + 2.36, max(lo, hi))
top_lo, top_hi = RY + head[0], RY + head[1]
bot_lo, bot_hi = RY - head[1], RY - head[0]
# tail: both upper ends, out over the ring on Metal2, down on Metal3 at the right
paint("m1", RX - 0.72, top_lo, RX + 0.72, top_hi)
paint("via1", RX - 0.18, top_lo + 0.005, RX + 0.18, top_hi - 0.005)
paint("m2", RX - 0.18, top_lo, RX + 0.18, RY + RHALF_Y + 1.5)
paint("m2", RX - 0.18, RY + RHALF_Y + 1.0, RX + 7.7, RY + RHALF_Y + 1.5)
paint("m2", RX + 5.8, RY + RHALF_Y + 0.5, RX + 7.7, RY + RHALF_Y + 2.0)
paint("m3", RX + 5.8, RY + RHALF_Y + 0.5, RX + 7.7, RY + RHALF_Y + 2.0)
paint("via2", RX + 6.25, RY + RHALF_Y + 0.75, RX + 7.25, RY + RHALF_Y + 1.75)
pin("tail", RX + 6.0, RX + 7.5, RY + RHALF_Y + 1.0)
# t1, t2: lower ends, out under the ring on Metal2
for net, s in (("t1", -1), ("t2", 1)):
    a, b = sorted((RX + s * 0.31, RX + s * 0.67))
    paint("via1", a, bot_lo + 0.005, b, bot_hi - 0.005)
    paint("m2", a, RY - RHALF_Y - 1.5, b, bot_hi)
    paint("m2", min(a, RX + s * 3.0), RY - RHALF_Y - 1.5, max(b, RX + s * 3.0), RY - RHALF_Y - 1.0)
    px = RX + s * 3.75
    paint("m2", px - 0.95, RY - RHALF_Y - 2.0, px + 0.95, RY - RHALF_Y - 0.5)
    paint("m3", px - 0.95, RY - RHALF_Y - 2.0, px + 0.95, RY - RHALF_Y - 0.5)
    paint("via2", px - 0.5, RY - RHALF_Y - 1.75, px + 0.5, RY - RHALF_Y - 0.75)
    pin(net, px - 0.75, px + 0.75, RY - RHALF_Y - 1.0)
# VSS: from the ring's left side
paint("m1", RX - 7.0, RY - 120.0, RX - 2.2, RY - 118.0)
paint("m2", RX - 9.0, RY - 120.0, RX - 5.0, RY - 118.0)
paint("via1", RX - 6.5, RY - 119.5, RX - 5.5, RY - 118.5)
paint("m3", RX - 9.0, RY - 120.0, RX - 7.0, RY - 118.0)
paint("via2", RX - 8.5, RY - 119.5, RX - 7.5, RY - 118.5)
pin("VSS", RX - 8.5, RX - 7.0, RY - 119.0)

# MAGIC
OUT.mkdir(parents=True, exist_ok=True)
for old in OUT.glob("*.mag"):  # load would add to an old drawing
    old.unlink()
script = OUT / "ea_passives.tcl"
script.write_text("\n".join(["load ea_passives -silent", *tcl, "select top cell", "puts \"BBOX [box values]\"",
                             "writeall force", "gds write ea_passives_magic.gds", "quit -noprompt", ""]))
run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "ihp-sg13g2.magicrc"), script.name],
                     cwd=OUT, capture_output=True, text=True)
(OUT / "magic.log").write_text(run.stdout + run.stderr)
bbox = [float(v) for v in next(line for line in run.stdout.splitlines() if line.startswith("BBOX")).split()[1:]]

# EXTBLOCK over each rppd body (PolyRes 128/0)
layout = db.Layout()
layout.read(str(OUT / "ea_passives_magic.gds"))
top = layout.cell("ea_passives")
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
top.shapes(layout.layer(111, 0)).insert(bodies)
layout.write(str(OUT / "ea_passives.gds"))

pins["bbox"] = [round(v, 3) for v in bbox]
pathlib.Path(OUT / "ea_passives.json").write_text(json.dumps(pins, indent=1) + "\n")
print("bbox", bbox, "area_um2", round((bbox[2] - bbox[0]) * (bbox[3] - bbox[1]), 1))
