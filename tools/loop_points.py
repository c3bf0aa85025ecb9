"""Loop-table operating points: the loop_op bench's printout as CSV rows, and the pass_op bench's device tables."""
import math
import re
import sys

# Fixed by the schematics
BETA = 0.5  # divider halves
CM = 40e-12  # Cm, four 10 pF cap_cmim
COUT = 20e-12  # own output capacitance
WIRE_N1 = 5e-15

KEYS = ["gm_m1", "rdeg", "gds_m1", "gm_m6", "gds_m6", "cdd_m6", "gds_m4", "gm_m10", "gds_m10", "cdd_m10", "gds_m8", "gm_m12",
        "gds_m12", "cgg_m12", "gds_m13", "gm_mf1", "cgg_mf1", "gm_pass", "gds_pass", "cgs_pass", "cgd_pass", "rdiv"]
LINE = re.compile(r"^loop_op (\S+) cload=(\S+) iload=(\S+): (.*)$")
FIELDS = ["corner", "iload", "cload", "beta", "gm1", "r1", "c1", "gm2", "r2", "gma", "gmf", "cm",
          "gmpt", "rds", "rdiv", "cgs", "cgd", "cout"]


class PointsError(Exception):
    pass


def parse(text):
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("loop_op "):
            continue
        match = LINE.match(line)
        if not match:
            raise PointsError(f"line {number}: not a run of loop_op: {line[:80]}")
        corner, cload, iload, rest = match.groups()
        values = {}
        for item in rest.split(", "):
            name, equals, value = item.partition("=")
            if equals:
                try:
                    values[name] = float(value)
                except ValueError:
                    raise PointsError(f"line {number}: {name} = {value} is not a number")
        missing = [key for key in KEYS if key not in values]
        if missing:
            raise PointsError(f"line {number} ({corner} {iload} A {cload} F): no {' '.join(missing)}")
        try:
            points.append(point(corner, float(iload), float(cload), values))
        except ValueError as error:
            raise PointsError(f"line {number}: {error}")
    if not points:
        raise PointsError("no run of loop_op in the printout")
    return points


def point(corner, iload, cload, v):
    gm1 = v["gm_m1"] / (1 + v["gm_m1"] * v["rdeg"])
    # cascoded folding branch in parallel with the cascoded mirror
    g1 = v["gds_m6"] * (v["gds_m4"] + v["gds_m1"]) / v["gm_m6"] + v["gds_m10"] * v["gds_m8"] / v["gm_m10"]
    return {
        "corner": corner, "iload": iload, "cload": cload, "beta": BETA,
        "gm1": gm1, "r1": 1 / g1, "c1": v["cgg_m12"] + v["cgg_mf1"] + v["cdd_m6"] + v["cdd_m10"] + WIRE_N1,
        "gm2": v["gm_m12"], "r2": 1 / (v["gds_m12"] + v["gds_m13"]),
        "gma": v["gm_m6"], "gmf": v["gm_mf1"], "cm": CM,
        "gmpt": v["gm_pass"], "rds": 1 / v["gds_pass"], "rdiv": v["rdiv"],
        "cgs": v["cgs_pass"], "cgd": v["cgd_pass"], "cout": COUT,
    }


# DEVICE TABLES
# The pass_op bench prints each kind's figures at rising current, numbered from 0.
PASS = ("vsg", "ids", "gm", "gds", "cgs", "cgd", "cgb")
KINDS = {
    "lvp": ("gm", "gds", "cdd"),
    "casc": ("gm", "gds", "css", "cdd"),
    "stage": ("gm", "gds", "cgg", "cgd", "cdd"),
    "sink": ("gm", "gds", "cdd"),
    "mirror": ("gm", "gds", "cdd"),
}
FIGURE = re.compile(r"^([a-z]+)_([a-z]+)(\d+) = (\S+)$")


def read_figures(path):
    """The bench's 'name = number' lines of one run, by kind, quantity and index."""
    try:
        text = open(path).read()
    except OSError as error:
        raise PointsError(f"{path}: cannot read ({error.strerror})")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("pass_op:"):
            raise PointsError(f"{path}: the bench did not finish: {line}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        kind, name, index, value = match.groups()
        try:
            figures[(kind, name, int(index))] = float(value)
        except ValueError:
            raise PointsError(f"{path}: line {number}: {value} is not a number")
    if not figures:
        raise PointsError(f"{path}: no figure of pass_op")
    return figures


def table(figures, kind, names, current, where):
    """One kind's columns at rising, positive current; a gap or a missing quantity fails."""
    count = 1 + max((i for k, _, i in figures if k == kind), default=-1)
    if count < 3:
        raise PointsError(f"{where}: fewer than three points of {kind}")
    columns = {}
    for name in names:
        column = []
        for i in range(count):
            if (kind, name, i) not in figures:
                raise PointsError(f"{where}: no {kind}_{name}{i}")
            column.append(figures[(kind, name, i)])
        columns[name] = column
    columns["current"] = current if current is not None else columns.pop("ids")
    if len(columns["current"]) != count:
        raise PointsError(f"{where}: {kind} has {count} points against {len(columns['current'])} currents")
    for name, column in columns.items():
        if not all(math.isfinite(x) for x in column):
            raise PointsError(f"{where}: {kind} {name} is not finite")
    return columns


def devices(path):
    """Pass device (ids against VSG) and ea device kinds (against the forced current) of one corner."""
    figures = read_figures(path)
    found = {"pass": table(figures, "pass", PASS, None, path)}
    if any(b <= a for a, b in zip(found["pass"]["current"], found["pass"]["current"][1:])):
        raise PointsError(f"{path}: pass current does not rise with VSG")
    count = 1 + max((i for k, _, i in figures if k == "ea"), default=-1)
    current = [figures.get(("ea", "i", i)) for i in range(count)]
    if count < 3 or None in current or any(b <= a for a, b in zip(current, current[1:])):
        raise PointsError(f"{path}: ea device currents missing or not rising")
    for kind, names in KINDS.items():
        found[kind] = table(figures, kind, names, current, path)
    for kind, columns in found.items():
        if any(x <= 0 for x in columns["gm"] + columns["gds"]):
            raise PointsError(f"{path}: {kind} has a gm or gds that is not positive")
    return found


def main(argv):
    if len(argv) != 2:
        raise PointsError("usage: loop_points.py LOOP_OP_PRINTOUT")
    try:
        text = open(argv[1]).read()
    except OSError as error:
        raise PointsError(f"{argv[1]}: cannot read ({error.strerror})")
    print(",".join(FIELDS))
    for p in parse(text):
        print(",".join(p[name] if name == "corner" else f"{p[name]:.6g}" for name in FIELDS))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PointsError, ZeroDivisionError) as error:
        print(f"loop_points: {error}", file=sys.stderr)
        sys.exit(1)
