"""Hand loop table: the NAFFC regulator's poles, zero and phase margin from operating points,
and the grid model of the load-tracking loop with its search."""
import csv
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_points  # noqa: E402

# One row per corner and load point, every value in SI units
FIELDS = [
    "corner", "iload", "cload",
    "beta", "gm1", "r1", "c1",
    "gm2", "r2", "gma", "gmf", "cm",
    "gmpt", "rds", "rdiv", "cgs", "cgd", "cout",
]
LOAD_FIELDS = ("iload", "cload")


class TableError(Exception):
    pass


def read_points(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})")
    if not rows:
        raise TableError(f"{path}: no operating points")
    missing = [name for name in FIELDS if name not in rows[0]]
    if missing:
        raise TableError(f"{path}: missing columns {' '.join(missing)}")
    points = []
    for number, row in enumerate(rows, start=2):
        point = {"corner": row["corner"]}
        for name in FIELDS[1:]:
            try:
                point[name] = float(row[name])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {number}: {name} is not a number")
            if not math.isfinite(point[name]) or (point[name] <= 0 and name not in LOAD_FIELDS):
                raise TableError(f"{path}: line {number}: {name} = {row[name]} is out of range")
        points.append(point)
    return points


def terms(p):
    """Chapter 5 quantities of one point (regulator without output capacitor, eqs. 5-4 to 5-9).

    The pole pair's damping is taken without assuming Cm >> C2: solving the local loop of stage 2,
    Cm and the cascode gives 1 + s C1 (C2 + Cm)/(Cm gm2) + s^2 C1 C2/(gma gm2), which falls back to
    eq. 3-8 for Cm >> C2.
    """
    rout = p["rds"] * p["rdiv"] / (p["rds"] + p["rdiv"])
    a3 = p["gmpt"] * rout
    c2 = p["cgs"] + p["cgd"] * (1 + a3)
    cl = p["cload"] + p["cout"]
    a0 = p["beta"] * p["gm1"] * p["r1"] * p["gm2"] * p["r2"] * a3
    wp1 = 1 / (p["gm2"] * p["r2"] * p["r1"] * p["cm"])
    wp2 = 1 / (rout * cl)
    w0 = math.sqrt(p["gma"] * p["gm2"] / (p["c1"] * c2))
    q = p["cm"] / (c2 + p["cm"]) * math.sqrt(p["gm2"] * c2 / (p["gma"] * p["c1"]))
    tz = p["cm"] / p["gma"] + (c2 + p["cm"]) * p["gmf"] / (p["gm2"] * p["gmpt"])
    return {"a3": a3, "c2": c2, "cl": cl, "a0": a0, "wp1": wp1, "wp2": wp2, "w0": w0, "q": q, "wz": 1 / tz}


def loop_gain(t, frequency):
    s = 2j * math.pi * np.asarray(frequency)
    numerator = t["a0"] * (1 + s / t["wz"])
    pair = 1 + s / (t["q"] * t["w0"]) + (s / t["w0"]) ** 2
    return numerator / ((1 + s / t["wp1"]) * (1 + s / t["wp2"]) * pair)


def margin(frequency, gain):
    """Smallest phase margin over every unity-gain crossing, phase continuous from DC."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for i in np.nonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1))[0]:
        x = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
        crossing = math.exp(math.log(frequency[i]) + x * math.log(frequency[i + 1] / frequency[i]))
        found.append((180 + phase[i] + x * (phase[i + 1] - phase[i]), crossing))
    if not found:
        raise TableError("the loop gain never crosses unity between 1 Hz and 10 GHz")
    return min(found)


def row(p):
    t = terms(p)
    frequency = np.logspace(0, 10, 2001)
    pm, crossing = margin(frequency, loop_gain(t, frequency))
    hz = 1 / (2 * math.pi)
    return [
        p["corner"], f"{p['iload'] * 1e3:g}", f"{p['cload'] * 1e12:g}",
        f"{t['a3']:.0f}", f"{t['c2'] * 1e12:.1f}",
        f"{t['wp1'] * hz:.3g}", f"{t['wp2'] * hz / 1e3:.3g}", f"{t['wz'] * hz / 1e3:.3g}",
        f"{t['w0'] * hz / 1e6:.3g}", f"{t['q']:.2f}",
        f"{crossing / 1e6:.3g}", f"{pm:.0f}",
    ]


HEADER = ["corner", "load (mA)", "C load (pF)", "A3", "C2 (pF)", "p1 (Hz)", "p2 (kHz)", "z (kHz)",
          "w0 (MHz)", "Q", "crossover (MHz)", "pm (deg)"]
SIMULATED = re.compile(r"^loop (\S+) cload=(\S+) iload=(\S+): .*\bpm_deg=([-+0-9.e]+).*\bugf_hz=([-+0-9.e]+)")


def read_simulated(path):
    """Phase margin and crossover of the loop bench, from its printout, by corner and load."""
    try:
        text = open(path).read()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})")
    found = {}
    for line in text.splitlines():
        match = SIMULATED.match(line)
        if match:
            corner, cload, iload, pm, ugf = match.groups()
            found[(corner, float(iload), float(cload))] = (float(pm), float(ugf))
    if not found:
        raise TableError(f"{path}: no loop run with a phase margin")
    return found


# GRID MODEL
# The second loop: stage currents with a fixed part and a part that tracks the pass current
# (a sense copy I_pass / N, mirrored), solved node by node at every grid point and corner.

LOADS = (0.0, 1e-4, 1e-3, 5e-3, 2e-2)
CLOADS = (0.0, 20e-12, 100e-12)
# Corner of the passives: rppd sheet 234, 260, 286 Ohm; cap_cmim area and parasitics x0.9, 1, 1.1
CORNER_PASSIVES = {"tt": (1.0, 1.0), "ss_cold": (1.1, 1.1), "ss_hot": (1.1, 1.1), "ff_cold": (0.9, 0.9)}
BETA = 0.5
VREF = 0.6
VOUT = VREF / BETA
R_HALF = 78e3  # three 1 x 100 um rppd strips at 260 Ohm
C_FB = 0.13e-12  # input device's gate and wire on FB
WIRE_X = 4e-15
WIRE_N1 = 5e-15
WIRE_GATE = 40e-15
WIRE_VOUT = 40e-15
SENSE_RATIO = 1000  # N of the sense copy; only the ratios below enter the loop
EA_OTHER = 4e-6  # cascode bias and ripple feedforward branches
PASS_LEAK = 1e-6  # pass device at VSG = 0, ff_hot
# Auxiliary transconductor at VOUT: a preamplifier on FB against min(VREF, SS) drives a weak-inversion PMOS
# from VIN into VOUT and an NMOS from VOUT to VSS. At rest each side carries aux_g x AUX_EFOLD / 2 and gives
# aux_g / 2 from VSNS; the preamplifier sets the pole.
AUX_EFOLD = 20e-3  # V at VSNS a factor e of current
AUX_PREAMP = 4e-6  # preamplifier tail, as in the exponential booster of variant 8 (design notes, "Load tracking")
# Constraints
PM_MIN = 45.0
HANDOVER_MIN = 1e6  # gm1/Cm, /s: the main loop integrates a small error and takes the load back
GM1_MIN = 20e-6
EA_MAX = 50e-6
SIGMA_MAX = 0.006
ACCURACY_LOAD = 10e-3
# Mismatch: A_VT in V m, areas in m^2 (the kinds' W/L at the budget's area)
A_VT = {"lvp": 2.2e-9, "hvp": 4.5e-9, "hvn": 7.0e-9}
AREA_PAIR = 20e-12
AREA_SINK = 192e-12
AREA_MIRROR = 200e-12

DESIGN_KEYS = ("tail", "fold", "fold_ratio", "stage", "stage_ratio", "ff", "ff_ratio", "cm", "cown", "cff",
               "sink", "track_area", "track_max", "fast_gm", "fast_cc", "fast_cg", "fast_rg", "aux_g", "aux_pole")
# track_max: the pass current above which the sense copy sits at its ceiling and the tracked parts stop growing
DESIGN_DEFAULTS = {"ff_ratio": 0.0, "sink": 12e-6, "track_area": AREA_SINK, "track_max": 1.0,
                   "fast_gm": 0.0, "fast_cc": 0.0, "fast_cg": 1e-12, "fast_rg": 1e6,
                   "aux_g": 0.0, "aux_pole": 20e6}


def design(**values):
    """A complete parameter set: every key known, every value finite and not negative."""
    unknown = [key for key in values if key not in DESIGN_KEYS]
    if unknown:
        raise TableError(f"unknown design parameter {' '.join(unknown)}")
    full = dict(DESIGN_DEFAULTS, **values)
    missing = [key for key in DESIGN_KEYS if key not in full]
    if missing:
        raise TableError(f"design parameter missing: {' '.join(missing)}")
    for key, value in full.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise TableError(f"design parameter {key} = {value} is out of range")
    for key in ("tail", "cm", "track_area", "track_max", "aux_pole"):
        if full[key] <= 0:
            raise TableError(f"design parameter {key} must be positive")
    return full


# Below the bench's lowest current a device is taken in weak inversion: gm and gds in proportion to the
# current, capacitances as at the lowest point; no further down than this factor.
WEAK_RANGE = 4.0
PROPORTIONAL = ("gm", "gds")


def interpolate(columns, name, current, what):
    """A device quantity at a current, log-log between the bench's points; never above the last point."""
    x = columns["current"]
    if not x[0] / WEAK_RANGE <= current <= x[-1]:
        raise TableError(f"{what} at {current:.3g} A is outside the bench's {x[0] / WEAK_RANGE:.3g} "
                         f"to {x[-1]:.3g} A")
    if current < x[0]:
        lowest = abs(columns[name][0])
        return lowest * current / x[0] if name in PROPORTIONAL else lowest
    return float(np.exp(np.interp(math.log(current), np.log(x), np.log(np.abs(columns[name])))))


def currents(d, iload, res):
    """Pass current and stage currents at one load: fixed part plus ratio x pass current."""
    divider = VOUT / (2 * R_HALF * res)
    # the feedforward sources its current into VOUT, so the pass device carries that much less
    ipass = (iload + divider + d["sink"] - d["ff"]) / (1 + d["ff_ratio"])
    if ipass > d["track_max"]:
        ipass = iload + divider + d["sink"] - d["ff"] - d["ff_ratio"] * d["track_max"]
    if ipass <= 0:
        raise TableError(f"no pass current at {iload} A: the feedforward outruns divider and sink")
    sensed = min(ipass, d["track_max"])
    return {
        "pass": ipass,
        "fold": d["fold"] + d["fold_ratio"] * sensed,
        "stage": d["stage"] + d["stage_ratio"] * sensed,
        "ff": d["ff"] + d["ff_ratio"] * sensed,
        "half": d["tail"] / 2,
    }


def small_signal(d, dev, corner, iload, cload):
    """Every element of the small-signal loop at one grid point."""
    res, cap = CORNER_PASSIVES[corner]
    i = currents(d, iload, res)
    sink = i["fold"] + i["half"]

    def at(kind, name, current):
        return interpolate(dev[corner][kind], name, current, f"{corner} {kind} {name}")

    gma = at("casc", "gm", i["fold"])
    # folded cascode's output: cascoded sink and pair below N1, cascoded PMOS mirror above
    g1 = (at("casc", "gds", i["fold"]) * (at("sink", "gds", sink) + at("lvp", "gds", i["half"])) / gma
          + at("mirror", "gds", i["fold"]) ** 2 / at("mirror", "gm", i["fold"]))
    return {
        "i": i,
        "gm1": at("lvp", "gm", i["half"]),
        "gma": gma,
        "gm2": at("stage", "gm", i["stage"]),
        "gmf": at("stage", "gm", i["ff"]) if i["ff"] > 0 else 0.0,
        "g1": g1,
        # a pull-up that tracks the pass current is a conductance stage_ratio x gmPT at GATE, until the sense
        # copy reaches its ceiling
        "g2": (at("stage", "gds", i["stage"]) + at("mirror", "gds", i["stage"])
               + (d["stage_ratio"] * at("pass", "gm", i["pass"]) if i["pass"] < d["track_max"] else 0.0)),
        "cx": at("sink", "cdd", sink) + at("casc", "css", i["fold"]) + at("lvp", "cdd", i["half"]) + WIRE_X,
        "c1": (at("stage", "cgg", i["stage"]) + (at("stage", "cgg", i["ff"]) if i["ff"] > 0 else 0.0)
               + at("casc", "cdd", i["fold"]) + at("mirror", "cdd", i["fold"]) + WIRE_N1),
        "cgd2": at("stage", "cgd", i["stage"]),
        "gmpt": at("pass", "gm", i["pass"]),
        "gds": at("pass", "gds", i["pass"]),
        "cgate": at("pass", "cgs", i["pass"]) + at("pass", "cgb", i["pass"]) + WIRE_GATE,
        "cgd": at("pass", "cgd", i["pass"]),
        "cl": cload + d["cown"] * cap + WIRE_VOUT,
        "cm": d["cm"] * cap,
        "cff": d["cff"] * cap,
        "rhalf": R_HALF * res,
        "fast_gm": d["fast_gm"], "fast_cc": d["fast_cc"] * cap, "fast_cg": d["fast_cg"], "fast_rg": d["fast_rg"],
        "aux_g": d["aux_g"], "aux_pole": d["aux_pole"],
    }


# Nodes of the loop; the probe sits between FORCE (pass drain, feedforward, auxiliary) and SENSE (divider,
# fast path); AUX is the auxiliary's preamplifier output, scaled to FB
X, N1, GATE, FORCE, SENSE, FB, FAST, AUX = range(8)
NODES = 8
PORTS = [FORCE, SENSE]
AUX_UNIT = 1e-6  # S: the preamplifier's scale on AUX; only its pole enters


def admittance(e):
    """Conductance and capacitance matrices: KCL at each node, currents leaving it."""
    g = np.zeros((NODES, NODES))
    c = np.zeros((NODES, NODES))

    def branch(m, a, b, value):
        m[a, a] += value
        m[b, b] += value
        m[a, b] -= value
        m[b, a] -= value

    def shunt(m, a, value):
        m[a, a] += value

    def source(leaving, entering, control, value):
        """Current value x v(control) leaves node 'leaving' and enters node 'entering' (None: ground)."""
        if leaving is not None:
            g[leaving, control] += value
        if entering is not None:
            g[entering, control] -= value

    # stage 1: half of gm1 vFB reaches X directly, half reaches N1 through the PMOS mirror
    source(X, None, FB, e["gm1"] / 2)
    source(N1, None, FB, e["gm1"] / 2)
    # cascode gma from N1 into X; Cm from GATE into X (the negative active feedback)
    source(N1, X, X, -e["gma"])
    shunt(c, X, e["cx"])
    branch(c, X, GATE, e["cm"])
    shunt(g, N1, e["g1"])
    shunt(c, N1, e["c1"])
    # stage 2 pulls GATE down with gm2 vN1
    source(GATE, None, N1, e["gm2"])
    shunt(g, GATE, e["g2"])
    branch(c, N1, GATE, e["cgd2"])
    shunt(c, GATE, e["cgate"])
    # pass device sources -gmPT vGATE into VOUT; feedforward sources gmf vN1
    source(None, FORCE, GATE, -e["gmpt"])
    source(None, FORCE, N1, e["gmf"])
    shunt(g, FORCE, e["gds"])
    branch(c, GATE, FORCE, e["cgd"])
    shunt(c, FORCE, e["cl"])
    # divider with Cff across its upper half
    branch(g, SENSE, FB, 1 / e["rhalf"])
    branch(c, SENSE, FB, e["cff"])
    shunt(g, FB, 1 / e["rhalf"])
    shunt(c, FB, C_FB)
    # fast path: VSNS through Cc onto C_G and R_G, and a GATE pull-down of fast_gm from there
    branch(c, SENSE, FAST, e["fast_cc"])
    shunt(c, FAST, e["fast_cg"])
    shunt(g, FAST, 1 / e["fast_rg"])
    source(GATE, None, FAST, -e["fast_gm"])
    # auxiliary: v(AUX) = v(FB) / (1 + s/wa); a rise of FB draws 2 aux_g v(AUX) out of VOUT
    # (2 aux_g from FB is aux_g from VSNS wherever FB = VSNS/2)
    source(None, AUX, FB, AUX_UNIT)
    shunt(g, AUX, AUX_UNIT)
    shunt(c, AUX, AUX_UNIT / (2 * math.pi * e["aux_pole"]))
    source(FORCE, None, AUX, 2 * e["aux_g"])
    return g, c


def return_ratio(e, frequency):
    """Loop gain at the probe, T = (yfs + ysf) / (yff + yss) of the two-port seen from FORCE and SENSE
    (Tian's loop gain, as the loop bench measures it): positive at DC for negative feedback."""
    g, c = admittance(e)
    s = 2j * np.pi * np.asarray(frequency)[:, None, None]
    y = g[None] + s * c[None]
    inner = [n for n in range(NODES) if n not in PORTS]
    yii = y[:, inner][:, :, inner]
    yip = y[:, inner][:, :, PORTS]
    ypi = y[:, PORTS][:, :, inner]
    port = y[:, PORTS][:, :, PORTS] - ypi @ np.linalg.solve(yii, yip)
    return (port[:, 0, 1] + port[:, 1, 0]) / (port[:, 0, 0] + port[:, 1, 1])


def chapter5(e):
    """Eqs. 5-5 to 5-9 with this loop's elements, and the high-frequency crossover estimate; the output
    resistance takes the auxiliary's conductance, which holds below its pole."""
    rout = 1 / (e["gds"] + 1 / (2 * e["rhalf"]) + e["aux_g"])
    a3 = e["gmpt"] * rout
    c2 = e["cgate"] + e["cgd"] * (1 + a3)
    return {
        "a3": a3, "c2": c2,
        "a0": BETA * e["gm1"] / e["g1"] * e["gm2"] / e["g2"] * a3,
        "wp1": e["g1"] * e["g2"] / (e["gm2"] * e["cm"]),
        "wp2": 1 / (rout * e["cl"]),
        "wz": 1 / (e["cm"] / e["gma"] + (c2 + e["cm"]) * e["gmf"] / (e["gm2"] * e["gmpt"])),
        "w0": math.sqrt(e["gma"] * e["gm2"] / (e["c1"] * c2)),
        "wc": BETA * e["gm1"] / e["cl"] * (e["gmpt"] / e["gma"] + (1 + c2 / e["cm"]) * e["gmf"] / e["gm2"]),
    }


FREQUENCY = np.logspace(0, 10, 401)


def point_margin(d, dev, corner, iload, cload):
    e = small_signal(d, dev, corner, iload, cload)
    pm, crossing = margin(FREQUENCY, return_ratio(e, FREQUENCY))
    return pm, crossing, e


def constraints(d, dev, corner):
    """Hand-over rate gm1/Cm, gm1, input-referred offset at the accuracy point and ea current at no load."""
    res, cap = CORNER_PASSIVES[corner]
    accurate = currents(d, ACCURACY_LOAD, res)
    fixed_sink = d["fold"] + accurate["half"]
    track = d["fold_ratio"] * min(accurate["pass"], d["track_max"])

    def gm(kind, current):
        return interpolate(dev[corner][kind], "gm", current, f"{corner} {kind} gm") if current > 0 else 0.0

    gm1 = gm("lvp", accurate["half"])
    variance = (2 * A_VT["lvp"] ** 2 / AREA_PAIR
                + (gm("sink", fixed_sink) / gm1) ** 2 * 2 * A_VT["hvn"] ** 2 / AREA_SINK
                + (gm("sink", track) / gm1) ** 2 * 2 * A_VT["hvn"] ** 2 / d["track_area"]
                + (gm("mirror", accurate["fold"]) / gm1) ** 2 * 2 * A_VT["hvp"] ** 2 / AREA_MIRROR)
    idle = currents(d, 0.0, res)
    aux_rest = d["aux_g"] * AUX_EFOLD / 2
    ea = (d["tail"] + 2 * idle["fold"] + idle["stage"] + idle["ff"] + d["sink"]
          + 2 * idle["pass"] / SENSE_RATIO + EA_OTHER
          + (AUX_PREAMP + 2 * aux_rest if d["aux_g"] else 0.0))
    return {
        "handover": gm1 / (d["cm"] * cap), "gm1": gm1,
        "sigma": math.sqrt(variance) / VREF,
        "ea": ea,
        # the auxiliary's source side counts as sourced current, its sink side not
        "balance": VOUT / (2 * R_HALF * res) + d["sink"] - 2 * (d["ff"] + PASS_LEAK + aux_rest),
    }


def violations(d, dev):
    """What a set breaks, besides the margin, at any corner."""
    found = []
    for corner in dev:
        k = constraints(d, dev, corner)
        if k["handover"] < HANDOVER_MIN:
            found.append(f"{corner}: gm1/Cm {k['handover']:.3g} /s")
        if k["gm1"] < GM1_MIN:
            found.append(f"{corner}: gm1 {k['gm1'] * 1e6:.1f} uS")
        if k["sigma"] > SIGMA_MAX:
            found.append(f"{corner}: offset sigma {k['sigma'] * 100:.2f} % of VOUT")
        if k["ea"] > EA_MAX:
            found.append(f"{corner}: ea {k['ea'] * 1e6:.0f} uA at no load")
        if k["balance"] < 0:
            found.append(f"{corner}: divider and sink below twice the feedforward and leakage")
    return found


POINTS = [(corner, iload, cload) for corner in CORNER_PASSIVES for cload in CLOADS for iload in LOADS]


def worst_margin(d, dev, floor=-math.inf, order=None):
    """Smallest margin over the grid; stops at the first point below floor (then the result is a bound)."""
    order = order if order is not None else [p for p in POINTS if p[0] in dev]
    worst = (math.inf, None)
    for point in order:
        pm = point_margin(d, dev, *point)[0]
        if pm < worst[0]:
            worst = (pm, point)
            if pm < floor:
                break
    return worst


# A coarse grid over the whole range, then a refined one round each of its KEEP best sets: each refined key
# takes the set's value and the geometric midpoints to its coarse neighbours (the arithmetic ones next to zero).
COARSE = {
    "tail": [1e-6, 2e-6, 4e-6, 8e-6, 16e-6],
    "cm": [4e-12, 10e-12, 20e-12, 40e-12],
    "fold": [0.2e-6, 2e-6],
    "fold_ratio": [1 / 1000, 1 / 300, 1 / 100],
    "stage": [0.2e-6, 2e-6],
    "stage_ratio": [1 / 1000, 1 / 300, 1 / 100],
    "ff": [0.0, 2e-6],
    "cown": [20e-12, 50e-12, 100e-12],
    "cff": [0.0, 5e-12, 20e-12],
    "aux_g": [0.0, 50e-6, 100e-6],
}
REFINED = ("tail", "cm", "fold", "fold_ratio", "stage", "stage_ratio", "ff", "cown", "cff")
REFINE_ALSO = {"track_area": [1000e-12, 2000e-12]}
FIXED = {"ff_ratio": 0.0, "sink": 12e-6, "track_area": 1000e-12, "aux_pole": 20e6}
KEEP = 5  # the coarse sets that the refined grid goes round
AUX_SWEEP = (0.0, 25e-6, 50e-6, 100e-6)


def refine(grid, best, names=REFINED, also=REFINE_ALSO):
    """The grid round one set: its value of every key, with midpoints to the coarse neighbours on names."""
    fine = {}
    for name in grid:
        values = sorted(grid[name])
        value = best[name]
        if name not in names or value not in values:
            fine[name] = [value]
            continue
        at = values.index(value)
        fine[name] = [value]
        for other in values[max(at - 1, 0):at] + values[at + 1:at + 2]:
            middle = math.sqrt(value * other) if value > 0 and other > 0 else (value + other) / 2
            fine[name].append(middle)
        fine[name].sort()
    for name, values in also.items():
        fine[name] = list(values)
    return fine


def search(dev, grid=COARSE, fixed=FIXED, keep=1):
    """Plain grid: the keep sets with the best worst-case margin among those that break no constraint,
    best first."""
    names = list(grid)
    order = [p for p in POINTS if p[0] in dev]
    top = []
    checked = feasible = outside = 0
    for values in itertools.product(*(grid[name] for name in names)):
        d = design(**dict(fixed or {}, **dict(zip(names, values))))
        checked += 1
        # a set whose currents leave the bench's range, or whose loop never crosses unity, is no candidate
        try:
            if violations(d, dev):
                continue
            floor = top[-1][0] if len(top) == keep else -math.inf
            pm, point = worst_margin(d, dev, floor=floor, order=order)
        except TableError:
            outside += 1
            continue
        feasible += 1
        # the point that sank this set goes first for the next one
        order.remove(point)
        order.insert(0, point)
        if len(top) < keep or pm > top[-1][0]:
            top = sorted(top + [(pm, d, point)], key=lambda found: -found[0])[:keep]
    if not top:
        raise TableError(f"no set of the {checked} in the grid meets the constraints")
    return top, checked, feasible, outside


def search_refined(dev, grid=COARSE, fixed=FIXED, keep=KEEP):
    """The coarse search, then a refined one round each of its keep best sets; the best of all."""
    coarse = search(dev, grid, fixed, keep)
    best = coarse[0][0]
    counts = [0, 0, 0]
    for _, d, _ in coarse[0]:
        fine = search(dev, refine(grid, d), fixed)
        best = max(best, fine[0][0], key=lambda found: found[0])
        counts = [a + b for a, b in zip(counts, fine[1:])]
    return best, coarse[1:], tuple(counts)


def grid_row(d, dev, corner, iload, cload):
    pm, crossing, e = point_margin(d, dev, corner, iload, cload)
    t = chapter5(e)
    hz = 1 / (2 * math.pi)
    return [
        corner, f"{iload * 1e3:g}", f"{cload * 1e12:g}",
        f"{e['gmpt'] * 1e3:.3g}", f"{t['a3']:.0f}", f"{t['c2'] * 1e12:.1f}",
        f"{e['gma'] * 1e6:.0f}", f"{e['gm2'] * 1e6:.0f}", f"{e['gmf'] * 1e6:.0f}",
        f"{t['wp1'] * hz:.3g}", f"{t['wp2'] * hz / 1e3:.3g}", f"{t['wz'] * hz / 1e3:.3g}",
        f"{t['w0'] * hz / 1e6:.3g}", f"{t['wc'] * hz / 1e6:.3g}",
        f"{crossing / 1e6:.3g}", f"{pm:.0f}",
    ]


GRID_HEADER = ["corner", "load (mA)", "C load (pF)", "gmPT (mS)", "A3", "C2 (pF)", "gma (uS)", "gm2 (uS)",
               "gmf (uS)", "p1 (Hz)", "p2 (kHz)", "z (kHz)", "w0 (MHz)", "wc est. (MHz)", "crossover (MHz)",
               "pm (deg)"]


def describe(d):
    def tracked(fixed, ratio):
        return f"{d[fixed] * 1e6:.3g} uA" + (f" + I_pass/{1 / d[ratio]:.0f}" if d[ratio] else "")

    text = (f"tail {d['tail'] * 1e6:.3g} uA, Cm {d['cm'] * 1e12:.3g} pF, folding branches "
            f"{tracked('fold', 'fold_ratio')} each, stage 2 {tracked('stage', 'stage_ratio')}, feedforward "
            f"{tracked('ff', 'ff_ratio')}, Cown {d['cown'] * 1e12:.3g} pF, Cff {d['cff'] * 1e12:.3g} pF, "
            f"minimum-load sink {d['sink'] * 1e6:.3g} uA, tracking devices {d['track_area'] * 1e12:.4g} um2 a branch")
    if d["track_max"] < 1.0:
        text += f", tracking held from {d['track_max'] * 1e3:.3g} mA of pass current"
    if d["fast_gm"]:
        text += (f", fast path {d['fast_gm'] * 1e6:g} uS from {d['fast_cc'] * 1e12:g} pF onto "
                 f"{d['fast_cg'] * 1e12:g} pF and {d['fast_rg'] / 1e3:g} kOhm")
    if d["aux_g"]:
        text += (f", auxiliary {d['aux_g'] * 1e6:.3g} uS from VSNS at rest ({d['aux_g'] * AUX_EFOLD / 2 * 1e6:.3g} uA "
                 f"a side), preamplifier pole {d['aux_pole'] / 1e6:.3g} MHz")
    else:
        text += ", no auxiliary"
    return text


def where(point):
    return f"{point[0]}, {point[1] * 1e3:g} mA, {point[2] * 1e12:g} pF"


def corner_lines(d, dev):
    lines = []
    for corner in dev:
        k = constraints(d, dev, corner)
        pm, point = worst_margin(d, {corner: dev[corner]})
        lines.append(f"- {corner}: worst pm {pm:.1f} deg at {point[1] * 1e3:g} mA, {point[2] * 1e12:g} pF; "
                     f"gm1 {k['gm1'] * 1e6:.1f} uS, gm1/Cm {k['handover']:.3g} /s; offset sigma "
                     f"{k['sigma'] * 100:.2f} % of VOUT; ea {k['ea'] * 1e6:.1f} uA at no load")
    return lines


def aux_sweep(d, dev):
    """The set's worst margin by corner with the auxiliary's conductance changed."""
    corners = list(dev)
    header = ["aux g (uS)"] + corners + ["worst at", "constraints"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for g in AUX_SWEEP:
        changed = dict(d, aux_g=g)
        cells = [f"{worst_margin(changed, {corner: dev[corner]})[0]:.1f}" for corner in corners]
        broken = violations(changed, dev)
        lines.append("| " + " | ".join([f"{g * 1e6:g}"] + cells + [where(worst_margin(changed, dev)[1]),
                                        "; ".join(broken) if broken else "met"]) + " |")
    return lines


def read_devices(arguments):
    dev = {}
    for argument in arguments:
        corner, equals, path = argument.partition("=")
        if not equals or corner not in CORNER_PASSIVES:
            raise TableError(f"{argument}: not CORNER=PASS_OP_LOG with a corner of {' '.join(CORNER_PASSIVES)}")
        try:
            dev[corner] = loop_points.devices(path)
        except loop_points.PointsError as error:
            raise TableError(str(error))
    if not dev:
        raise TableError("no pass_op run given")
    return dev


def grid_table(d, dev):
    lines = ["| " + " | ".join(GRID_HEADER) + " |", "|" + "---|" * len(GRID_HEADER)]
    for point in POINTS:
        if point[0] in dev:
            lines.append("| " + " | ".join(grid_row(d, dev, *point)) + " |")
    return lines


def searched(what, found):
    (pm, _, point), (checked, feasible, outside), (refined, refined_feasible, refined_outside) = found
    return (f"{what}: coarse grid {checked} sets, {feasible} within the constraints ({outside} not evaluated: "
            f"outside the bench's currents or no crossing); refined grids round its {KEEP} best, {refined} sets, "
            f"{refined_feasible} within them ({refined_outside} not evaluated); best worst-case margin {pm:.1f} deg "
            f"at {where(point)}.")


def grid_main(arguments):
    """--grid CORNER=LOG ... [--set name=value,...]: search the grid, or evaluate one set."""
    chosen = None
    if "--set" in arguments:
        at = arguments.index("--set")
        try:
            chosen = dict((name, float(value)) for name, _, value in
                          (item.partition("=") for item in arguments[at + 1].split(",")))
        except (IndexError, ValueError):
            raise TableError("--set wants name=value,name=value")
        arguments = arguments[:at] + arguments[at + 2:]
    dev = read_devices(arguments)
    lines = []
    if chosen is None:
        found = search_refined(dev)
        d = found[0][1]
        lines.append(searched("Grid search", found))
    else:
        d = design(**chosen)
        pm, point = worst_margin(d, dev)
        lines.append(f"Given set: worst-case margin {pm:.1f} deg at {where(point)}.")
    lines += ["", f"Set: {describe(d)}.", ""]
    lines += corner_lines(d, dev)
    broken = violations(d, dev)
    if broken:
        lines.append("- constraints broken: " + "; ".join(broken))
    lines += ["", "The set with the auxiliary's conductance changed, worst pm (deg) by corner:", ""]
    lines += aux_sweep(d, dev)
    if chosen is None:
        plain = search_refined(dev, dict(COARSE, aux_g=[0.0]))
        lines += ["", searched("The same search without the auxiliary", plain), "",
                  f"Its set: {describe(plain[0][1])}.", ""]
        lines += corner_lines(plain[0][1], dev)
    lines += ["", "Every point of the set at the top:", ""]
    lines += grid_table(d, dev)
    print("\n".join(lines))


def main(argv):
    if len(argv) > 1 and argv[1] == "--grid":
        return grid_main(argv[2:])
    if len(argv) not in (2, 3):
        raise TableError("usage: looptable.py POINTS.csv [LOOP_PRINTOUT] | looptable.py --grid CORNER=PASS_OP_LOG ...")
    points = read_points(argv[1])
    simulated = read_simulated(argv[2]) if len(argv) == 3 else None
    header = HEADER + (["sim crossover (MHz)", "sim pm (deg)"] if simulated else [])
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for point in points:
        cells = row(point)
        if simulated:
            key = (point["corner"], point["iload"], point["cload"])
            if key not in simulated:
                raise TableError(f"no simulated margin for {key[0]} at {key[1]} A, {key[2]} F")
            pm, ugf = simulated[key]
            cells += [f"{ugf / 1e6:.3g}", f"{pm:.0f}"]
        lines.append("| " + " | ".join(cells) + " |")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"looptable: {error}", file=sys.stderr)
        sys.exit(1)
