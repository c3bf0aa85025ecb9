import math
import os
import sys

import numpy as np

VOLTAGE_RUN = "loop_voltage_injection.txt"
CURRENT_RUN = "loop_current_injection.txt"
# Columns after frequency, each written by wrdata as a real and an imaginary part
NODE_VOLTAGE = "v(vout)"
PROBE_CURRENT = "i(vprobe)"
PROBE_VOLTAGE = "v(vout,vsns)"
INJECTED_CURRENT = "i(vinject)"
COLUMNS = [NODE_VOLTAGE, PROBE_CURRENT, PROBE_VOLTAGE, INJECTED_CURRENT]
MINIMUM_ROWS = 10
# Low-frequency loop gain is read here: a regulator near dropout has little of it left
LOW_FREQUENCY_HZ = 10.0
# Relative slack on the grid's ends, for frequencies printed with rounding
GRID_TOLERANCE = 1e-6
# Injections are ideal sources of 1 and 0: anything else is a different run
INJECTION_TOLERANCE = 1e-6


class LoopError(Exception):
    pass


def read_run(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"{name}: cannot read ({error.strerror})")
    expected = ["frequency"] + [column for column in COLUMNS for _ in (0, 1)]
    if not lines or lines[0] != expected:
        raise LoopError(f"{name}: header is not: {' '.join(expected)}")
    rows = lines[1:]
    if len(rows) < MINIMUM_ROWS:
        raise LoopError(f"{name}: {len(rows)} rows, fewer than {MINIMUM_ROWS}")
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(expected):
            raise LoopError(f"{name}: line {number} has {len(row)} columns, not {len(expected)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise LoopError(f"{name}: line {number} holds a field that is not a number")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{name}: a value is not finite")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{name}: frequencies are not positive and rising")
    run = {"frequency": frequency}
    for index, column in enumerate(COLUMNS):
        run[column] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return run


def injection(run):
    def held_at(vector, level):
        return bool(np.all(np.abs(vector - level) < INJECTION_TOLERANCE))

    voltage = held_at(run[PROBE_VOLTAGE], 1.0)
    current = held_at(run[INJECTED_CURRENT], 1.0)
    no_voltage = held_at(run[PROBE_VOLTAGE], 0.0)
    no_current = held_at(run[INJECTED_CURRENT], 0.0)
    if voltage and no_current:
        return "a voltage injection"
    if current and no_voltage:
        return "a current injection"
    if no_voltage and no_current:
        return "no injection"
    return "a mixed or scaled injection"


def loop_gain(voltage_run, current_run):
    """Tian's combination of the two runs.

    M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for Small-Signal
    Stability", IEEE Circuits and Devices Magazine, 2001, section on the
    loop-based two-port analysis. The probe runs from force node f to sense
    node s and the current goes into f; seen from f and s the rest of the
    circuit is a two-port Y = [[yff, yfs], [ysf, yss]], currents into it.
    Run 1 holds v(f) - v(s) = 1, run 2 injects 1 A into f; V is v(f), I the
    probe current from f to s:

        D = 2 (I1 V2 - V1 I2) + V1 + I2 = (yfs + ysf) / (yff + yfs + ysf + yss)
        T = D / (1 - D)                 = (yfs + ysf) / (yff + yss)

    Forward and reverse transmission through the probe both count, and 1 + T
    vanishes at the closed loop's natural frequencies. T is the return ratio:
    positive at low frequency for negative feedback, so 90 degrees of lag at
    crossover is 90 degrees of margin.
    """
    v1 = voltage_run[NODE_VOLTAGE]
    i1 = voltage_run[PROBE_CURRENT]
    v2 = current_run[NODE_VOLTAGE]
    i2 = current_run[PROBE_CURRENT]
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        t = d / (1 - d)
    if not np.all(np.isfinite(t)):
        raise LoopError("loop gain is not finite at some frequency")
    return t


def unwrapped_phase_deg(t):
    """Phase of T in degrees, continuous, starting in (-270, 90].

    A loop that is positive feedback at the lowest frequency starts near -180
    and so reads a margin near zero or below.
    """
    phase = np.degrees(np.unwrap(np.angle(t)))
    start = phase[0]
    turns = math.ceil((start - 90.0) / 360.0)
    return phase - 360.0 * turns


def crossings(y, level):
    """Where y passes level: index before the crossing and fraction of the step."""
    above = y >= level
    points = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = (level - y[i]) / (y[i + 1] - y[i])
        points.append((i, fraction))
    return points


def at(vector, i, fraction):
    return vector[i] + fraction * (vector[i + 1] - vector[i])


def gain_at_db(frequency, t, at_hz):
    """|T| in dB at one frequency, linear in log frequency between the grid's points."""
    low = frequency[0] * (1 - GRID_TOLERANCE)
    high = frequency[-1] * (1 + GRID_TOLERANCE)
    if not low <= at_hz <= high:
        raise LoopError(
            f"{at_hz:.3g} Hz lies outside the grid from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz"
        )
    at_hz = min(max(at_hz, frequency[0]), frequency[-1])
    gain_db = 20 * np.log10(np.abs(t))
    return float(np.interp(math.log10(at_hz), np.log10(frequency), gain_db))


def margins(frequency, t):
    log_frequency = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(t))
    phase = unwrapped_phase_deg(t)

    unity = crossings(gain_db, 0.0)
    if not unity:
        side = "above" if gain_db[0] > 0 else "below"
        raise LoopError(
            f"|T| stays {side} 1 from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz: no unity-gain crossing"
        )
    unity_frequencies = [10 ** at(log_frequency, i, u) for i, u in unity]
    phase_margins = [180.0 + at(phase, i, u) for i, u in unity]

    # Phase crossings of -180 mod 360 below the first unity-gain crossing are left out:
    # a conditionally stable three-stage loop passes them with gain to spare.
    first = unity_frequencies[0]
    gain_margins = []
    turn = np.floor((phase + 180.0) / 360.0)
    for i in np.nonzero(turn[:-1] != turn[1:])[0]:
        level = 360.0 * max(turn[i], turn[i + 1]) - 180.0
        fraction = (level - phase[i]) / (phase[i + 1] - phase[i])
        if 10 ** at(log_frequency, i, fraction) > first:
            gain_margins.append(-at(gain_db, i, fraction))

    worst_gain_margin = min(gain_margins) if gain_margins else None
    return min(phase_margins), worst_gain_margin, first, unity_frequencies, phase_margins


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LoopError("SIGNOFF_DIR is not set")
    voltage_run = read_run(folder, VOLTAGE_RUN)
    current_run = read_run(folder, CURRENT_RUN)
    expected = ((VOLTAGE_RUN, voltage_run, "a voltage injection"), (CURRENT_RUN, current_run, "a current injection"))
    for name, run, wanted in expected:
        found = injection(run)
        if found != wanted:
            raise LoopError(f"{name}: the probe shows {found}, not {wanted}")
    frequency = voltage_run["frequency"]
    other = current_run["frequency"]
    if len(frequency) != len(other) or np.any(np.abs(frequency - other) > 1e-9 * frequency):
        raise LoopError("the two runs have different frequency grids")

    t = loop_gain(voltage_run, current_run)
    low_frequency_gain = gain_at_db(frequency, t, LOW_FREQUENCY_HZ)
    phase_margin, gain_margin, unity_frequency, unity_frequencies, phase_margins = margins(frequency, t)
    listing = ", ".join(f"{f:.4g} Hz at {m:.1f} deg" for f, m in zip(unity_frequencies, phase_margins))
    print(f"loop: unity-gain crossings {listing}")
    print(f"pm_deg = {phase_margin:.2f}")
    if gain_margin is None:
        print(f"loop: no phase crossing of -180 deg above the unity-gain frequency up to {frequency[-1]:.3g} Hz")
    else:
        print(f"gm_db = {gain_margin:.2f}")
    print(f"ugf_hz = {unity_frequency:.4g}")
    print(f"gain_10hz_db = {low_frequency_gain:.2f}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
