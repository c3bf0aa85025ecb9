"""Large-signal table of the load step: each path's current into VOUT against the error, from the
step_paths bench's printouts, and the VOUT dip that those currents give over the step's ramp.

Usage: steptable.py [--source TEXT] RUN_LOG [RUN_LOG ...]   (one log for each load point)
"""
import argparse
import math
import re
import sys

import numpy as np

# The specification's step: 0.1 to 20 mA in 1 us
STEP_FROM = 1e-4
STEP_TO = 2e-2
RAMP = 1e-6
SLOPE = (STEP_TO - STEP_FROM) / RAMP
# 100 pF of load and cout's 20 pF, and cout alone
CAPACITANCES = (120e-12, 20e-12)
LIMIT = 0.25  # the specification's undershoot
WINDOW_FIRST = 100e-9
SHOWN_NS = (50, 100, 1000)
PATHS = ("ea", "pass")
PATH_NAMES = {"ea": "ea's VOUT pin", "pass": "pass device"}
REST = ("rest_vsns_v", "rest_ea_ma", "rest_pass_ma", "rest_gate_v", "load_ma")
CLOSED = ("closed_ea_peak_ma", "closed_undershoot_mv", "closed_vout_end_v")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
GRID = re.compile(r"^(ea_ma|pass_ma|gate_mv)_(\d+)mv_(\d+)ns$")
MOVE = re.compile(r"^vout_mv_(\d+)mv_1000ns$")
OWN = re.compile(r"^(ea_ma|pass_ma|gate_mv|vout_mv|rest|load_ma|closed|handover)")
FAILED = re.compile(r"^step_paths: .*no figures printed")
CLOSED_ELSEWHERE = "step_paths: closed-loop step run at the 0.1 mA point only"
NEVER = "step_paths: ea's VOUT pin never carried 10% of the step"
LATE = "step_paths: ea's VOUT pin still above 10% of the step"
# A path whose current at the largest error and the last time is below this, negative, has the
# wrong sign: it takes current from VOUT as VOUT falls.
SIGN_FLOOR = 1e-6
# Printed as 0 in the table: 1 nA and 10 uV
CURRENT_FLOOR_MA = 1e-6
GATE_FLOOR_MV = 0.01


class StepTableError(Exception):
    pass


# PRINTOUT

def read_run(path):
    """One run of step_paths: its rest figures, each path's table and the closed-loop result."""
    try:
        text = open(path).read()
    except OSError as error:
        raise StepTableError(f"{path}: cannot read ({error.strerror})")
    figures = {}
    messages = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if FAILED.match(line):
            raise StepTableError(f"{path}: the bench failed: {line}")
        if line.startswith("step_paths: "):
            messages.append(line)
            continue
        if line.startswith("Error") or line.startswith("ERROR"):
            raise StepTableError(f"{path}: line {number}: ngspice error: {line[:80]}")
        if not OWN.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise StepTableError(f"{path}: line {number}: not a figure: {line[:80]}")
        name, value = match.groups()
        if name in figures:
            raise StepTableError(f"{path}: line {number}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise StepTableError(f"{path}: line {number}: {name} = {value} is not a number")
        if not math.isfinite(figures[name]):
            raise StepTableError(f"{path}: line {number}: {name} = {value} is not finite")
    if not figures:
        raise StepTableError(f"{path}: no figures of step_paths")
    missing = [name for name in REST if name not in figures]
    if missing:
        raise StepTableError(f"{path}: no {' '.join(missing)}")

    run = {name: figures[name] for name in REST}
    run["path"] = str(path)
    cells = {}
    moves = {}
    for name, value in figures.items():
        grid = GRID.match(name)
        move = MOVE.match(name)
        if grid:
            cells[(grid.group(1), int(grid.group(2)), int(grid.group(3)))] = value
        elif move:
            moves[int(move.group(1))] = value
        elif name not in REST + CLOSED + ("handover_ns",):
            raise StepTableError(f"{path}: {name} is no figure of step_paths")
    if abs(run["rest_vsns_v"] - 1.2) > 0.012:
        raise StepTableError(f"{path}: VSNS at {run['rest_vsns_v']} V at rest, not within 1% of 1.2 V")
    errors = sorted({e for _, e, _ in cells})
    times = sorted({t for _, _, t in cells})
    if not errors or errors[0] != 0 or errors[-1] < LIMIT * 1e3 or len(errors) < 3:
        raise StepTableError(f"{path}: the errors stepped must run from 0 mV to the limit's {LIMIT * 1e3:.0f} mV or more")
    for t in SHOWN_NS:
        if t not in times:
            raise StepTableError(f"{path}: no figures at {t} ns after the edge")
    gaps = [f"{kind}_{e}mv_{t}ns" for kind in ("ea_ma", "pass_ma", "gate_mv") for e in errors for t in times
            if (kind, e, t) not in cells]
    gaps += [f"vout_mv_{e}mv_1000ns" for e in errors if e not in moves]
    if gaps:
        raise StepTableError(f"{path}: no {' '.join(gaps[:4])}{' and more' if len(gaps) > 4 else ''}")
    run["errors_v"] = np.array(errors) * 1e-3
    run["times_s"] = np.array(times) * 1e-9
    run["errors_mv"] = errors
    run["times_ns"] = times
    for kind, scale in (("ea_ma", 1e-3), ("pass_ma", 1e-3), ("gate_mv", 1e-3)):
        run[kind.split("_")[0]] = np.array([[cells[(kind, e, t)] * scale for t in times] for e in errors])
    run["vout_move_mv"] = [moves[e] for e in errors]

    elsewhere = CLOSED_ELSEWHERE in messages
    closed = [name for name in CLOSED if name in figures]
    if elsewhere:
        if closed or "handover_ns" in figures:
            raise StepTableError(f"{path}: closed-loop figures beside the line that says it did not run")
        run["closed"] = None
        return run
    if len(closed) != len(CLOSED):
        raise StepTableError(f"{path}: no closed-loop figures ({' '.join(sorted(set(CLOSED) - set(closed)))}) "
                             "and no line that says where it ran")
    outcome = [kind for kind, present in (("handover", "handover_ns" in figures),
                                          ("never", any(m.startswith(NEVER) for m in messages)),
                                          ("late", any(m.startswith(LATE) for m in messages))) if present]
    if len(outcome) != 1:
        raise StepTableError(f"{path}: the closed-loop run gives {len(outcome)} outcomes, not one")
    run["closed"] = {name: figures[name] for name in CLOSED}
    run["closed"]["outcome"] = outcome[0]
    run["closed"]["handover_ns"] = figures.get("handover_ns")
    return run


# PATH CURRENTS

class Path:
    """A path's current against error and time since the error's step, from the bench's table.

    Below the first time printed (the edge's end) the current is that of the first time; between
    printed errors and times it is interpolated linearly; below zero error the first segment is
    extended. Above the largest error printed there is no figure.
    """

    def __init__(self, errors, times, current):
        self.errors = np.asarray(errors, dtype=float)
        self.times = np.concatenate(([0.0], np.asarray(times, dtype=float)))
        table = np.asarray(current, dtype=float)
        if table.shape != (len(self.errors), len(self.times) - 1):
            raise StepTableError("a path's table does not match its errors and times")
        self.table = np.concatenate((table[:, :1], table), axis=1)
        self.top = float(self.errors[-1])
        self.nodes = [float(x) for x in self.errors]
        self.column = [float(x) for x in self.table[:, 0]]

    def __add__(self, other):
        if not (np.array_equal(self.errors, other.errors) and np.array_equal(self.times, other.times)):
            raise StepTableError("paths printed at different errors or times")
        return Path(self.errors, self.times[1:], self.table[:, 1:] + other.table[:, 1:])

    def at_errors(self, error):
        """The current at one error, as a row over the times."""
        i = int(np.clip(np.searchsorted(self.errors, error) - 1, 0, len(self.errors) - 2))
        x = (error - self.errors[i]) / (self.errors[i + 1] - self.errors[i])
        return self.table[i] + x * (self.table[i + 1] - self.table[i])

    def first(self, error):
        """The current at one error at the first time (the newest rises)."""
        nodes = self.nodes
        i = len(nodes) - 2
        for j in range(1, len(nodes) - 1):
            if error < nodes[j]:
                i = j - 1
                break
        x = (error - nodes[i]) / (nodes[i + 1] - nodes[i])
        return self.column[i] + x * (self.column[i + 1] - self.column[i])

    def steepest_first(self):
        return float(np.max(np.abs(np.diff(self.table[:, 0]) / np.diff(self.errors))))


def along_time(rows, ages, times):
    """Each row's value at its own age, linear between the printed times."""
    last = len(times) - 1
    j = np.clip(np.searchsorted(times, ages, side="right") - 1, 0, last - 1)
    x = np.clip((ages - times[j]) / (times[j + 1] - times[j]), 0.0, 1.0)
    index = np.arange(len(ages))
    return rows[index, j] + x * (rows[index, j + 1] - rows[index, j])


def dip(path, capacitance, slope=SLOPE, ramp=RAMP, bin_s=1e-9, step_s=0.25e-9):
    """VOUT's fall under the load's ramp, from the paths' summed step responses (path).

    C de/dt = slope*t - I(t), with e = 1.2 V - VOUT from 0. The current is the superposition of
    the step responses (Duhamel): a rise of the error from e1 to e2 at time s adds
    I(e2, t - s) - I(e1, t - s). Rises within 1 ns are taken at its midpoint; those of the open
    nanosecond, younger than the edge, enter implicitly (backward Euler), with a time step that
    keeps C/dt above five times the steepest slope of the first column.
    Returns the times, the errors, and the time at which the error leaves the table (or None).
    """
    steepest = path.steepest_first()
    if steepest > 0:
        step_s = min(step_s, 0.2 * capacitance / steepest)
    steps_per_bin = max(1, int(math.ceil(bin_s / step_s - 1e-9)))
    step_s = bin_s / steps_per_bin
    k = capacitance / step_s
    bins = int(round(ramp / bin_s))
    top = path.top
    nodes = path.nodes

    rows = np.zeros((bins, len(path.times)))
    stamps = np.zeros(bins)
    e = 0.0
    ts = [0.0]
    es = [0.0]
    for b in range(bins):
        t_begin = b * bin_s
        start_e = e
        start_first = path.first(start_e)
        if b:
            history = [float(np.sum(along_time(rows[:b], when - stamps[:b], path.times)))
                       for when in (t_begin, t_begin + bin_s)]
        else:
            history = [0.0, 0.0]
        for n in range(1, steps_per_bin + 1):
            t_next = t_begin + n * step_s
            h = history[0] + (history[1] - history[0]) * n / steps_per_bin
            # k (x - e) + first(x) - first(start_e) + h = slope t
            rhs = slope * t_next - h + start_first + k * e

            def g(x):
                return k * x + path.first(x) - rhs

            if g(top) < 0:
                # the last segment extended gives the step's end, and so the time at the top
                below = nodes[-2]
                beyond = top - g(top) * (top - below) / (g(top) - g(below))
                left = t_next - step_s + step_s * (top - e) / (beyond - e)
                return np.array(ts), np.array(es), left
            low = min(e, 0.0) - 1.0
            points = [low] + [x for x in nodes if low < x < top] + [top]
            values = [g(x) for x in points]
            if values[0] > 0:
                raise StepTableError("the error fell more than 1 V below zero: no figure")
            for i in range(len(points) - 1):
                if values[i] <= 0 <= values[i + 1]:
                    span = values[i + 1] - values[i]
                    e = points[i] if span == 0 else points[i] - values[i] * (points[i + 1] - points[i]) / span
                    break
            ts.append(t_next)
            es.append(e)
        stamps[b] = t_begin + bin_s / 2
        rows[b] = path.at_errors(e) - path.at_errors(start_e)
    return np.array(ts), np.array(es), None


def dip_figures(path, capacitance):
    ts, es, left = dip(path, capacitance)
    figures = {"left_s": left, "top_v": path.top, "lowest_v": float(np.min(es))}
    for name, window in (("first", WINDOW_FIRST), ("ramp", RAMP)):
        if left is not None and left <= window + 1e-15:
            figures[name] = None
        else:
            figures[name] = float(np.max(es[ts <= window + 1e-15]))
    figures["limit_s"] = None
    reached = np.nonzero(es >= LIMIT)[0]
    if len(reached):
        i = reached[0]
        x = (LIMIT - es[i - 1]) / (es[i] - es[i - 1])
        figures["limit_s"] = float(ts[i - 1] + x * (ts[i] - ts[i - 1]))
    return figures


def total_of(run):
    ea, passing = (Path(run["errors_v"], run["times_s"], run[name]) for name in PATHS)
    return ea + passing


# TABLE

def number(value, floor=0.0, digits=3):
    """Three significant digits; below floor, 0 (a settled path's drift in the solver)."""
    if abs(value) <= floor:
        return "0"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def dip_text(figures, name):
    value = figures[name]
    if value is None:
        return f"over {figures['top_v'] * 1e3:.0f} (from {figures['left_s'] * 1e9:.0f} ns)"
    return f"{value * 1e3:.0f}"


def table(runs, source):
    runs = sorted(runs, key=lambda run: run["load_ma"])
    loads = [run["load_ma"] for run in runs]
    if len(set(loads)) != len(loads):
        raise StepTableError("two printouts at the same load point")
    closed = [run for run in runs if run["closed"] is not None]
    if len(closed) != 1:
        raise StepTableError(f"{len(closed)} closed-loop runs among the printouts, not one")
    lines = ["Generated by make steptable (tools/steptable.py) from the step_paths bench; do not edit.", ""]
    lines += ["# Large-signal table of the load step", ""]
    lines += [f"Runs: {source}. Bench: benches/step_paths.sp. The regulator at its operating point "
              "(no transient fallback) at each load point's current, VOUT held by 10 uF; VSNS is stepped "
              "below VOUT by the error e in a 10 ns edge, one transient each. Currents are changes from "
              "the operating point, positive into VOUT; times are from the edge's midpoint.", ""]
    warnings = []
    for run in runs:
        lines += [f"## {number(run['load_ma'])} mA", ""]
        lines += [f"At rest: VSNS {run['rest_vsns_v']:.4f} V, GATE {run['rest_gate_v']:.3f} V, pass device "
                  f"{number(run['rest_pass_ma'])} mA, ea's VOUT pin {number(run['rest_ea_ma'])} mA.", ""]
        head = ["e (mV)"]
        head += [f"ea's pin, {t} ns (mA)" for t in SHOWN_NS]
        head += [f"pass, {t} ns (mA)" for t in SHOWN_NS]
        head += [f"GATE, {t} ns (mV)" for t in SHOWN_NS]
        lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        columns = [run["times_ns"].index(t) for t in SHOWN_NS]
        for i, e in enumerate(run["errors_mv"]):
            cells = [str(e)]
            cells += [number(run["ea"][i, j] * 1e3, CURRENT_FLOOR_MA) for j in columns]
            cells += [number(run["pass"][i, j] * 1e3, CURRENT_FLOOR_MA) for j in columns]
            cells += [number(run["gate"][i, j] * 1e3, GATE_FLOOR_MV) for j in columns]
            lines.append("| " + " | ".join(cells) + " |")
        moved = max(run["vout_move_mv"], key=abs)
        lines += ["", f"VOUT moved at most {moved:.2g} mV by 1 us in these runs."]
        for name in PATHS:
            last = run[name][-1, -1]
            if last < -SIGN_FLOOR:
                warnings.append(f"{PATH_NAMES[name]} at {number(run['load_ma'])} mA: "
                                f"{number(last * 1e3)} mA at {run['errors_mv'][-1]} mV after "
                                f"{run['times_ns'][-1]} ns, the wrong sign (it takes current from VOUT as VOUT falls)")
        lines.append("")

    lines += ["## VOUT dip over the ramp, from these currents", ""]
    lines += ["The specification's step, 0.1 to 20 mA in 1 us, integrated as C dV/dt = I_ea(e) + dI_pass(e, t) "
              "- dI_load(t) with each load point's currents held over the whole ramp.", ""]
    head = ["currents of", "C (pF)", "dip, first 100 ns (mV)", "dip, 1 us ramp (mV)", "250 mV reached at (ns)"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lowest = []
    for run in runs:
        total = total_of(run)
        for capacitance in CAPACITANCES:
            figures = dip_figures(total, capacitance)
            reached = "not reached" if figures["limit_s"] is None else f"{figures['limit_s'] * 1e9:.0f}"
            lines.append(f"| {number(run['load_ma'])} mA | {capacitance * 1e12:.0f} | {dip_text(figures, 'first')} | "
                         f"{dip_text(figures, 'ramp')} | {reached} |")
            if figures["lowest_v"] < -1e-3:
                lowest.append(f"{figures['lowest_v'] * 1e3:.0f} mV ({number(run['load_ma'])} mA, "
                              f"{capacitance * 1e12:.0f} pF)")
    lines += ["", "Approximations: each path's current is the superposition of its measured step responses "
              "(Duhamel's integral over the error's rises: a rise from e1 to e2 at time s adds "
              "I(e2, t - s) - I(e1, t - s)), exact for a linear path and for a static nonlinearity ahead "
              "of linear dynamics, not for slewing; the currents are linear between the errors and times "
              "printed, held at the edge's-end value below it; VOUT's own move, the divider's current "
              "and the load's fade below 0.2 V are left out; a path's current at a load point is taken to "
              "hold over the whole ramp, while the step passes from the 0.1 mA point to the 20 mA one. "
              "Past the largest error printed there is no figure: the dip reads 'over' with the time it "
              "leaves the table."]
    if lowest:
        lines += ["", "The error fell below zero, where the table's first segment is extended: "
                  + "; ".join(lowest) + "."]
    lines.append("")

    c = closed[0]["closed"]
    lines += ["## Closed loop", ""]
    lines += [f"The specification's step, {number(closed[0]['load_ma'])} to 20 mA in 1 us into 100 pF, "
              "VSNS on VOUT, from the operating point: hand-over is the time from the ramp's start after "
              "which ea's VOUT pin carries less than 10% of the step (its change from rest) to the end of "
              "the 20 us run, with VOUT back within 2% of 1.2 V.", ""]
    if c["outcome"] == "handover":
        handover = f"{c['handover_ns']:.0f} ns"
    elif c["outcome"] == "late":
        handover = "not within the run"
    else:
        handover = "ea's pin never carried 10% of the step: the main loop took it alone"
    lines += ["| hand-over | ea's pin, peak (mA) | undershoot (mV) | VOUT at 20 us (V) |", "|---|---|---|---|",
              f"| {handover} | {number(c['closed_ea_peak_ma'])} | {c['closed_undershoot_mv']:.0f} | "
              f"{c['closed_vout_end_v']:.4f} |", ""]
    if warnings:
        lines += ["## Wrong sign", ""] + [f"- {w}" for w in warnings] + [""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Large-signal table of the load step")
    parser.add_argument("--source", default="the printouts named on the command line",
                        help="words for the runs: corner and netlists")
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args(argv[1:])
    try:
        runs = [read_run(path) for path in args.logs]
        sys.stdout.write(table(runs, args.source))
    except StepTableError as error:
        print(f"steptable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
