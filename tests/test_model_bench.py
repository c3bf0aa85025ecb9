"""The model bench's measures on known answers: the loop fit, the undershoot error, its decks' own
measures on stand-ins, and the model run's printout."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
BENCH_CASES = ROOT / "tests" / "cases" / "benches"
COLUMNS = ["v(vout)", "i(vprobe)", "v(vout,vsns)", "i(vinject)"]
GRID = np.logspace(1, 10, 451)


def two_pole_one_zero(frequency, a0, p1, p2, z):
    s = 1j * np.asarray(frequency)
    return a0 * (1 + s / z) / ((1 + s / p1) * (1 + s / p2))


def write_runs(folder, name, frequency, loop):
    """Both injections' files for a loop T, from a unilateral two-port with yff = yss = 1."""
    total = 2 + 2 * loop
    one = np.ones_like(loop)
    zero = np.zeros_like(loop)
    runs = {
        f"{name}_voltage_injection.txt": [(2 * loop + 1) / total, -1 / total, one, zero],
        f"{name}_current_injection.txt": [1 / total, 1 / total, zero, one],
    }
    header = " ".join(["frequency"] + [column for column in COLUMNS for _ in (0, 1)])
    for file, columns in runs.items():
        rows = [header]
        for k, f in enumerate(frequency):
            fields = [f] + [part for column in columns for part in (column[k].real, column[k].imag)]
            rows.append(" ".join(f"{x:.10e}" for x in fields))
        (folder / file).write_text("\n".join(rows) + "\n")


def figures_of(folder, name):
    return model_bench.loop_figures(folder, f"{name}_voltage_injection.txt", f"{name}_current_injection.txt")


# LOOP FIT
@pytest.mark.parametrize("a0, p1, p2, z", [
    (1.8e6, 0.86, 3e4, 5.4e5),    # light load: the second pole below the zero
    (3.3e5, 1.0, 2.4e5, 1.2e5),   # full load: the zero below the second pole
    (1e4, 100.0, 1e6, 3e7),
])
def test_fit_finds_two_poles_and_a_zero(a0, p1, p2, z):
    band = GRID[GRID <= 1e7]
    fitted = model_bench.fit_loop(band, two_pole_one_zero(band, a0, p1, p2, z))
    assert fitted[0] == pytest.approx(a0, rel=0.05)
    assert fitted[1] == pytest.approx(p1, rel=0.05)
    assert fitted[2] == pytest.approx(p2, rel=0.05)
    assert fitted[3] == pytest.approx(z, rel=0.05)
    assert fitted[4] < 0.01


def test_fit_from_both_injections(tmp_path):
    a0, p1, p2, z = 2e5, 3.0, 5e4, 4e5
    write_runs(tmp_path, "loop_lo", GRID, two_pole_one_zero(GRID, a0, p1, p2, z))
    loop = figures_of(tmp_path, "loop_lo")
    assert loop["a0"] == pytest.approx(a0, rel=0.05)
    assert loop["p1_hz"] == pytest.approx(p1, rel=0.05)
    assert loop["p2_hz"] == pytest.approx(p2, rel=0.05)
    assert loop["z1_hz"] == pytest.approx(z, rel=0.05)
    assert loop["gain_10hz_db"] == pytest.approx(20 * math.log10(abs(two_pole_one_zero(10, a0, p1, p2, z))), abs=0.01)


def test_fit_of_a_loop_with_a_far_third_pole():
    # 50 MHz lies 25 times above the fit band's end: the fitted set moves by a few percent only
    band = GRID[GRID <= 2e6]
    loop = two_pole_one_zero(band, 3.3e5, 1.0, 2.4e5, 1.2e5) / (1 + 1j * band / 5e7)
    fitted = model_bench.fit_loop(band, loop)
    assert fitted[2] == pytest.approx(2.4e5, rel=0.1)
    assert fitted[3] == pytest.approx(1.2e5, rel=0.1)


def test_fit_rejects_positive_feedback():
    band = GRID[GRID <= 1e7]
    with pytest.raises(BenchError, match="not a lag"):
        model_bench.fit_loop(band, -two_pole_one_zero(band, 1e5, 1.0, 1e5, 1e6))


def test_fit_rejects_a_loop_that_two_poles_cannot_hold(tmp_path):
    # Four coincident poles past the crossover: a two-pole fit misses it by far more than the limit
    loop = 1e3 / (1 + 1j * GRID / 1e3) / (1 + 1j * GRID / 3e4) ** 4
    write_runs(tmp_path, "loop_hi", GRID, loop)
    with pytest.raises(BenchError, match="miss the loop gain"):
        figures_of(tmp_path, "loop_hi")


def test_missing_loop_file_fails(tmp_path):
    write_runs(tmp_path, "loop_lo", GRID, two_pole_one_zero(GRID, 2e5, 3.0, 5e4, 4e5))
    (tmp_path / "loop_lo_current_injection.txt").unlink()
    with pytest.raises(BenchError, match="cannot read"):
        figures_of(tmp_path, "loop_lo")


def test_garbled_loop_file_fails(tmp_path):
    write_runs(tmp_path, "loop_lo", GRID, two_pole_one_zero(GRID, 2e5, 3.0, 5e4, 4e5))
    path = tmp_path / "loop_lo_voltage_injection.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a number"):
        figures_of(tmp_path, "loop_lo")


def test_swapped_injection_files_fail(tmp_path):
    write_runs(tmp_path, "loop_lo", GRID, two_pole_one_zero(GRID, 2e5, 3.0, 5e4, 4e5))
    with pytest.raises(BenchError, match="not a voltage injection"):
        model_bench.loop_figures(tmp_path, "loop_lo_current_injection.txt", "loop_lo_voltage_injection.txt")


# UNDERSHOOT ERROR
@pytest.mark.parametrize("model_mv, transistor_mv, error_pct", [
    (230.0, 200.0, 15.0),
    (170.0, 200.0, 15.0),
    (400.0, 200.0, 100.0),   # a factor of 2
    (1198.0, 1198.0, 0.0),
])
def test_undershoot_error_of_known_pairs(model_mv, transistor_mv, error_pct):
    assert model_bench.undershoot_error_pct(model_mv, transistor_mv) == pytest.approx(error_pct, abs=1e-9)


@pytest.mark.parametrize("model_mv, transistor_mv", [(-200.0, 200.0), (200.0, -200.0), (200.0, 0.0),
                                                     (math.nan, 200.0), (200.0, math.inf)])
def test_undershoot_with_a_swapped_sign_or_no_value_fails(model_mv, transistor_mv):
    with pytest.raises(BenchError):
        model_bench.undershoot_error_pct(model_mv, transistor_mv)


# PRINTOUTS
def test_figures_are_read_once_each():
    text = "Doing analysis\nron_ohm = 4.98\nother = 3\n"
    assert model_bench.read_figures(text, ["ron_ohm"], "ron") == {"ron_ohm": 4.98}


@pytest.mark.parametrize("text, reason", [
    ("iq_ua = 77\n", "no ipd_ua"),
    ("iq_ua = 77\nipd_ua = \n", "no ipd_ua"),
    ("iq_ua = 77\nipd_ua = 0.0x6\n", "not a number"),
    ("iq_ua = 77\nipd_ua = nan\n", "not finite"),
    ("iq_ua = 77\niq_ua = 78\nipd_ua = 0.06\n", "twice"),
])
def test_missing_or_garbled_figures_fail(text, reason):
    with pytest.raises(BenchError, match=reason):
        model_bench.read_figures(text, ["iq_ua", "ipd_ua"], "start")


def test_model_printout():
    text = "model: settled\nmodel: undershoot_mv = 1187.5\nmodel: PASS\n"
    assert model_bench.read_model_undershoot(text) == 1187.5


@pytest.mark.parametrize("text", [
    "model: PASS\n",
    "model: undershoot_mv = 12x\nmodel: PASS\n",
    "model: undershoot_mv = inf\nmodel: PASS\n",
    "model: undershoot_mv = 100\nmodel: undershoot_mv = 101\nmodel: PASS\n",
    "model: undershoot_mv = 100\nmodel: FAIL undershoot not positive\n",
])
def test_missing_or_garbled_model_printout_fails(text):
    with pytest.raises(BenchError):
        model_bench.read_model_undershoot(text)


# MODEL RUN
def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


PARAMETERS = {
    "CLOAD_F": 2.5e-10, "DIV_RATIO": 2.0, "R_LOAD_OHM": 0.01, "RON_OHM": 5.0, "GM_PASS_LO_S": 2.5e-3,
    "GM_PASS_HI_S": 8e-2, "A0_LO": 1.8e6, "A0_HI": 3.3e5, "P1_LO_HZ": 0.86, "P1_HI_HZ": 1.0,
    "P2_LO_HZ": 3e4, "P2_HI_HZ": 2.4e5, "Z1_LO_HZ": 5.4e5, "Z1_HI_HZ": 1.2e5, "GATE_SLEW_V_S": 2.3e5,
    "IQ_A": 7.7e-5, "IPD_A": 6e-8, "PSRR_1K_DB": 42.9, "SS_SLOPE_V_S": 1.3e6, "T_EN_S": 4.7e-6,
}


def test_model_run_forwards_the_parameters(tmp_path):
    need("iverilog")
    undershoot = model_bench.run_model(tmp_path, PARAMETERS, "tt", 1.8, 0.6, CASES / "model_empty.sv", CASES / "tb_known.sv")
    assert undershoot == pytest.approx(250.0)
    assert "model: corner tt, VDD 1.8, VREF 0.6, VDROP 1.1" in (tmp_path / "model.log").read_text()


def test_model_parameters_cover_the_interface():
    figures = {
        "div_ratio": 2.0, "r_load_ohm": 0.01, "ron_ohm": 5.0, "gm_lo_s": 2.5e-3, "gm_hi_s": 8e-2,
        "a0_lo": 1.8e6, "a0_hi": 3.3e5, "p1_lo_hz": 0.86, "p1_hi_hz": 1.0, "p2_lo_hz": 3e4, "p2_hi_hz": 2.4e5,
        "z1_lo_hz": 5.4e5, "z1_hi_hz": 1.2e5, "gate_slew_v_us": 0.23, "iq_ua": 77.0, "ipd_ua": 0.06,
        "psrr_1k_db": 42.9, "ss_slope_v_us": 1.3, "t_en_us": 4.7,
    }
    parameters = model_bench.model_parameters(figures)
    assert set(parameters) == set(PARAMETERS)
    for name, value in PARAMETERS.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6), name


@pytest.mark.parametrize("tb", ["tb_fatal.sv", "tb_nan.sv"])
def test_failing_or_garbled_model_run_fails(tmp_path, tb):
    need("iverilog")
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, PARAMETERS, "tt", 1.8, 0.6, CASES / "model_empty.sv", CASES / tb)


def test_model_run_with_an_undeclared_parameter_fails(tmp_path):
    need("iverilog")
    with pytest.raises(BenchError, match="iverilog"):
        model_bench.run_model(tmp_path, {**PARAMETERS, "NOT_A_PARAMETER": 1.0}, "tt", 1.8, 0.6,
                              CASES / "model_empty.sv", CASES / "tb_known.sv")


def test_missing_model_file_fails(tmp_path):
    need("iverilog")
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, PARAMETERS, "tt", 1.8, 0.6, CASES / "no_such_model.sv", CASES / "tb_known.sv")


# DECKS ON STAND-INS
def run_deck(tmp_path, deck, stand_in, names):
    need("ngspice")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 vref=0.6\n")
    return model_bench.run_deck(tmp_path, "deck", deck(str(header), str(stand_in), top=str(stand_in)), names)


STEP = ["undershoot_mv", "gate_slew_down_v_us", "gate_slew_up_v_us"]


def test_step_deck_on_a_known_waveform(tmp_path):
    # VOUT held at 1.2 V through 1 Ohm: 0.1 to 20 mA dips 19.9 mV; GATE falls at 3 V/us, rises at 1.5 V/us
    figures = run_deck(tmp_path, model_bench.step_deck, BENCH_CASES / "load_step_slew.spice", STEP)
    assert figures["undershoot_mv"] == pytest.approx(19.9, rel=0.02)
    assert figures["gate_slew_down_v_us"] == pytest.approx(3.0, rel=0.05)
    assert figures["gate_slew_up_v_us"] == pytest.approx(1.5, rel=0.05)


def test_step_deck_fails_when_not_regulating(tmp_path):
    with pytest.raises(BenchError, match="no undershoot_mv"):
        run_deck(tmp_path, model_bench.step_deck, CASES / "step_low.spice", STEP)
    assert "not within 2% of 1.2 V" in (tmp_path / "deck.log").read_text()


def test_ron_deck_on_a_known_resistor(tmp_path):
    figures = run_deck(tmp_path, model_bench.ron_deck, CASES / "pass_5ohm.spice", ["ron_ohm"])
    assert figures["ron_ohm"] == pytest.approx(5.0, rel=1e-3)


def test_ron_deck_fails_when_the_device_is_not_on(tmp_path):
    with pytest.raises(BenchError, match="no ron_ohm"):
        run_deck(tmp_path, model_bench.ron_deck, CASES / "pass_open.spice", ["ron_ohm"])


def test_bench_without_its_environment_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""
