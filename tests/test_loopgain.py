import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "loopgain.py"
DECK = ROOT / "benches" / "loop.sp"
CASES = ROOT / "tests" / "cases" / "loop"
VOLTAGE_RUN = "loop_voltage_injection.txt"
CURRENT_RUN = "loop_current_injection.txt"
COLUMNS = ["v(vout)", "i(vprobe)", "v(vout,vsns)", "i(vinject)"]

# The ideal loop of tests/cases/loop/two_pole.spice
DC_GAIN = 1000.0
POLE1_HZ = 1e4
POLE2_HZ = 1e7
# Output resistance and sense resistance in parallel, both 1 kOhm
OUTPUT_OHM = 500.0


def loopgain(folder):
    result = subprocess.run(
        [sys.executable, str(SCRIPT)],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


def run_bench(folder, params, circuit=CASES / "two_pole.spice"):
    """The loop bench on an ideal loop, as signoff would run it."""
    deck = DECK.read_text()
    include = ".include src/notavo.spice"
    assert include in deck
    deck = deck.replace(include, f".include {circuit}")
    extra = "".join(f".param {name}={value}\n" for name, value in params.items())
    body, end = deck.rsplit(".end", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(body + extra + ".end" + end)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def write_runs(folder, frequency, loop):
    """Both runs' files for a loop T, from a unilateral two-port with yff = yss = 1."""
    folder.mkdir(parents=True, exist_ok=True)
    total = 2 + 2 * loop
    one = np.ones_like(loop)
    zero = np.zeros_like(loop)
    runs = {
        VOLTAGE_RUN: [(2 * loop + 1) / total, -1 / total, one, zero],
        CURRENT_RUN: [1 / total, 1 / total, zero, one],
    }
    header = " ".join(["frequency"] + [name for name in COLUMNS for _ in (0, 1)])
    for name, columns in runs.items():
        rows = [header]
        for k, f in enumerate(frequency):
            fields = [f] + [part for column in columns for part in (column[k].real, column[k].imag)]
            rows.append(" ".join(f"{x:.10e}" for x in fields))
        (folder / name).write_text("\n".join(rows) + "\n")


def piecewise(frequency, knots):
    """Linear in log frequency through (frequency, value) knots."""
    x = [math.log10(f) for f, _ in knots]
    y = [value for _, value in knots]
    return np.interp(np.log10(frequency), x, y)


def shaped_loop(frequency, gain_knots, phase_knots):
    gain_db = piecewise(frequency, gain_knots)
    phase = piecewise(frequency, phase_knots)
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


GRID = np.logspace(1, 10, 451)


def analytic_crossover(gain, poles):
    """Unity-gain frequency and phase margin of gain / prod(1 + s/p)."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / p) for p in poles)

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    margin = 180 - sum(math.degrees(math.atan(crossover / p)) for p in poles)
    return crossover, margin


@pytest.fixture(scope="module")
def two_pole(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_pole")
    run_bench(folder, {"vdd": 1.8, "vref": 0.6})
    return folder


def analytic_gain_db(gain, poles, frequency):
    return 20 * math.log10(gain / math.prod(math.hypot(1, frequency / p) for p in poles))


def test_two_pole_loop_through_bench(two_pole):
    crossover, margin = analytic_crossover(DC_GAIN, [POLE1_HZ, POLE2_HZ])
    result, figures = loopgain(two_pole)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["gain_10hz_db"] == pytest.approx(analytic_gain_db(DC_GAIN, [POLE1_HZ, POLE2_HZ], 10), abs=0.01)
    assert list(figures) == ["pm_deg", "ugf_hz", "gain_10hz_db"]


def test_bench_load_capacitance_reaches_sense_node(tmp_path):
    cload = 1e-10
    run_bench(tmp_path, {"vdd": 1.8, "vref": 0.6, "iload": 0.001, "cload": cload})
    third_pole = 1 / (2 * math.pi * OUTPUT_OHM * cload)
    crossover, margin = analytic_crossover(DC_GAIN, [POLE1_HZ, POLE2_HZ, third_pole])
    result, figures = loopgain(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_hz"] == pytest.approx(crossover, rel=0.01)


# The ideal loop holds VSNS at 2 vref x 1000/1001: 0.1% low
@pytest.mark.parametrize("vref", [0.3, 0.6075, 0.5935])
def test_bench_writes_nothing_when_not_regulating(tmp_path, vref):
    result = run_bench(tmp_path, {"vdd": 1.8, "vref": vref})
    assert "not within 1% of 1.2 V" in result.stdout
    assert not (tmp_path / VOLTAGE_RUN).exists()
    assert not (tmp_path / CURRENT_RUN).exists()
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("vref", [0.6058, 0.5952])
def test_bench_runs_within_one_percent(tmp_path, vref):
    result = run_bench(tmp_path, {"vdd": 1.8, "vref": vref})
    assert "not within" not in result.stdout
    result, figures = loopgain(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_10hz_db"] == pytest.approx(60.0, abs=0.01)


def test_bench_refuses_transient_operating_point(tmp_path):
    result = run_bench(tmp_path, {"vdd": 1.8, "vref": 0.6}, circuit=CASES / "no_operating_point.spice")
    assert "no operating point without the transient fallback" in result.stdout
    assert "Transient op started" not in result.stdout + result.stderr
    assert not (tmp_path / VOLTAGE_RUN).exists()
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_swapped_runs_fail(two_pole, tmp_path):
    shutil.copy(two_pole / VOLTAGE_RUN, tmp_path / CURRENT_RUN)
    shutil.copy(two_pole / CURRENT_RUN, tmp_path / VOLTAGE_RUN)
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "the probe shows a current injection, not a voltage injection" in result.stderr


def test_absent_injection_fails(tmp_path):
    shutil.copy(CASES / "one_pole" / CURRENT_RUN, tmp_path / CURRENT_RUN)
    lines = (CASES / "one_pole" / VOLTAGE_RUN).read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[5] = "0.0"
        rows.append(" ".join(fields))
    (tmp_path / VOLTAGE_RUN).write_text("\n".join(rows) + "\n")
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "the probe shows no injection, not a voltage injection" in result.stderr


def test_one_pole_reads_ninety_degrees():
    # T = 100 / (1 + s / (2 pi 1 kHz)), written by hand at 2 points a decade
    result, figures = loopgain(CASES / "one_pole")
    assert result.returncode == 0, result.stderr
    assert figures["gain_10hz_db"] == pytest.approx(analytic_gain_db(100, [1e3], 10), abs=0.001)
    assert figures["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(100**2 - 1))), abs=0.05)
    assert figures["ugf_hz"] == pytest.approx(1e3 * math.sqrt(100**2 - 1), rel=1e-3)


def test_peaking_pair_fails_margin(tmp_path):
    # Integrator and a Q = 4 pair at 1 MHz, crossing over at 0.3 MHz with 85 deg of margin
    quality = 4.0
    s = 1j * GRID / 1e6

    def pair(s):
        return 1 / (1 + s / quality + s * s)

    scale = 0.3 / abs(pair(0.3j))
    write_runs(tmp_path, GRID, scale / s * pair(s))
    result, figures = loopgain(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ugf_hz"] == pytest.approx(3e5, rel=0.01)
    # Exact worst margin -14 deg at 1.03 MHz; the grid reads within 3 deg
    assert figures["pm_deg"] < 0
    assert figures["pm_deg"] == pytest.approx(-14.1, abs=3)
    # |T| = scale * Q at 1 MHz, where the phase passes -180
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(scale * quality), abs=0.05)


# |T| falls through 1 at 1 kHz, rises through it at 31.6 kHz and falls again at 237 kHz.
# The phase holds a level around each crossing, so each crossing's margin is known.
THREE_CROSSINGS = [(10, 40), (1e3, 0), (1e4, -6), (1e5, 6), (1e6, -10), (1e7, -10), (1e8, -20), (1e10, -60)]


@pytest.mark.parametrize("first, later", [(-100.0, -150.0), (-150.0, -100.0)])
def test_worst_phase_margin_over_crossings(tmp_path, first, later):
    phase = [(10, first), (5e3, first), (2e4, later), (1e10, later)]
    write_runs(tmp_path, GRID, shaped_loop(GRID, THREE_CROSSINGS, phase))
    result, figures = loopgain(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(30.0, abs=1e-6)
    assert figures["ugf_hz"] == pytest.approx(1e3, rel=1e-6)
    assert "gm_db" not in figures


@pytest.mark.parametrize("near, far", [(-10.0, -20.0), (-20.0, -10.0)])
def test_worst_gain_margin_over_phase_crossings(tmp_path, near, far):
    # Gain held at 20 dB, near and far where the phase passes -180; only the last two count
    gain = [(10, 40), (100, 20), (300, 20), (1e3, 0), (1e4, near), (2e5, near), (1e6, far), (1e10, far)]
    phase = [
        (10, -150), (150, -150), (200, -200), (250, -150),  # below the crossover: left out
        (3e4, -150), (5e4, -200), (1e5, -150),
        (2e6, -150), (4e6, -200), (1e10, -200),
    ]
    write_runs(tmp_path, GRID, shaped_loop(GRID, gain, phase))
    result, figures = loopgain(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gm_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["pm_deg"] == pytest.approx(30.0, abs=1e-6)


def test_gain_between_grid_points(tmp_path):
    # Gain falls 20 dB a decade from 50 dB at 3.16 Hz: 40 dB at 10 Hz, which lies between points
    grid = np.logspace(0.5, 10, 380)
    assert not np.any(np.isclose(grid, 10.0, rtol=1e-3))
    write_runs(tmp_path, grid, shaped_loop(grid, [(10**0.5, 50), (1e10, -140)], [(10**0.5, -90), (1e10, -90)]))
    result, figures = loopgain(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_10hz_db"] == pytest.approx(40.0, abs=1e-6)


def test_grid_above_ten_hertz_fails(tmp_path):
    grid = np.logspace(1.5, 10, 426)
    write_runs(tmp_path, grid, 1e3 / (1 + 1j * grid / 1e3))
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "10 Hz lies outside the grid" in result.stderr


@pytest.mark.parametrize("level_db, side", [(-10.0, "below"), (10.0, "above")])
def test_no_unity_crossing_fails(tmp_path, level_db, side):
    write_runs(tmp_path, GRID, shaped_loop(GRID, [(10, level_db), (1e10, level_db)], [(10, -90), (1e10, -90)]))
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert f"stays {side} 1" in result.stderr


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "one_pole" / VOLTAGE_RUN, tmp_path)
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert f"{CURRENT_RUN}: cannot read" in result.stderr


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled_text", f"{VOLTAGE_RUN}: line 5 holds a field that is not a number"),
        ("truncated_row", f"{CURRENT_RUN}: line 14 has 5 columns, not 9"),
    ],
)
def test_garbled_file_fails(case, message):
    result, figures = loopgain(CASES / case)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_short_file_fails(tmp_path):
    for name in (VOLTAGE_RUN, CURRENT_RUN):
        lines = (CASES / "one_pole" / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(lines[:6]) + "\n")
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "fewer than" in result.stderr


def test_mismatched_grids_fail(tmp_path):
    write_runs(tmp_path / "a", GRID, 1e3 / (1 + 1j * GRID / 1e3))
    write_runs(tmp_path / "b", GRID * 1.01, 1e3 / (1 + 1j * GRID / 1e3))
    shutil.copy(tmp_path / "a" / VOLTAGE_RUN, tmp_path)
    shutil.copy(tmp_path / "b" / CURRENT_RUN, tmp_path)
    result, figures = loopgain(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "different frequency grids" in result.stderr
