"""Bench decks' own measures, run on stand-ins for the regulator with known waveforms."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
INCLUDE = ".include src/notavo.spice"
# Benches on one cell alone, which signoff supplies: the stand-in, with the cell and any kit device
# that the deck names, goes in after the title line.
CELL_BENCHES = {"ea_gain": "ea"}
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def run_bench(bench, stand_in, folder, rename=None):
    """The bench deck with the stand-in in place of the regulator or its cell; its figures and its own
    lines. rename = (net, other) renames a net in the deck's elements, not in its measure."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if bench in CELL_BENCHES:
        cell = CELL_BENCHES[bench]
        assert re.search(rf"^x\S+ .* {cell}$", deck, re.M), f"{bench}: the deck no longer instantiates {cell}"
        title, rest = deck.split("\n", 1)
        deck = f"{title}\n.include {CASES / stand_in}\n{rest}"
    else:
        assert INCLUDE in deck, f"{bench}: the deck no longer includes the top level as expected"
        deck = deck.replace(INCLUDE, f".include {CASES / stand_in}")
    if rename:
        net, other = rename
        elements, control = deck.split("\n.control", 1)
        renamed = re.sub(rf"(?<= ){net}(?= |$)", other, elements, flags=re.M)
        assert renamed != elements, f"{bench}: no net {net} in the deck"
        deck = f"{renamed}\n.control{control}"
    path = folder / f"{bench}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    lines = (result.stdout + result.stderr).splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    said = [line for line in lines if line.startswith(f"{bench}: ")]
    return figures, said


# GATE SLEW
# The stand-in's gate falls 0.9 V at 3 V/us in the step's window and rises 0.6 V at 1.5 V/us in the
# release's, each followed by faster edges the other way and 5 ns notches that must not count.
def test_gate_slew_reads_each_edge(tmp_path):
    figures, _ = run_bench("load_step", "load_step_slew.spice", tmp_path)
    assert figures["gate_slew_down_v_us"] == pytest.approx(3.0, rel=0.05)
    assert figures["gate_slew_up_v_us"] == pytest.approx(1.5, rel=0.05)


def test_gate_slew_in_the_other_order(tmp_path):
    figures, _ = run_bench("load_step", "load_step_slew_swapped.spice", tmp_path)
    assert figures["gate_slew_down_v_us"] == pytest.approx(1.5, rel=0.05)
    assert figures["gate_slew_up_v_us"] == pytest.approx(6.0, rel=0.05)


# RIPPLE
def test_ripple_of_a_steady_cycle(tmp_path):
    figures, _ = run_bench("ripple", "ripple_cycle.spice", tmp_path)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=0.05)


def test_ripple_of_a_cycle_on_a_slow_slope(tmp_path):
    # a 2 mV sine plus 0.5 mV of slope across the window, below the drift limit
    figures, _ = run_bench("ripple", "ripple_cycle_on_slope.spice", tmp_path)
    assert figures["ripple_mv"] == pytest.approx(2.45, abs=0.1)


def test_ripple_after_a_decayed_ring(tmp_path):
    figures, _ = run_bench("ripple", "ripple_decaying.spice", tmp_path)
    assert figures["ripple_mv"] < 0.01


@pytest.mark.parametrize("stand_in, reason", [
    ("ripple_drifting.spice", "drifts"),
    ("ripple_low.spice", "out of regulation"),
])
def test_ripple_gives_no_figure_when_not_settled(tmp_path, stand_in, reason):
    figures, said = run_bench("ripple", stand_in, tmp_path)
    assert "ripple_mv" not in figures
    assert any(reason in line for line in said)


# THIN-OXIDE STRESS
@pytest.mark.parametrize("stand_in, expected", [
    ("lv_stress_booster.spice", 1.45),
    ("lv_stress_pair.spice", 1.25),
])
def test_lv_stress_finds_the_worst_pair(tmp_path, stand_in, expected):
    figures, _ = run_bench("lv_stress", stand_in, tmp_path)
    assert figures["lv_max_v"] == pytest.approx(expected, abs=0.01)


def test_lv_stress_without_its_nodes_gives_no_figure(tmp_path):
    figures, said = run_bench("lv_stress", "lv_stress_missing.spice", tmp_path)
    assert "lv_max_v" not in figures
    assert any("not found" in line for line in said)


# ERROR AMPLIFIER GAIN
# The stand-in's ea has a gain of 1000 with one pole at 100 Hz and a common-mode gain of 10, in a loop
# that holds VSNS at 1.2 V. With the signal on VREF alone its GATE over FB - VREF reads 44 dB. The
# deck names GATE and FB itself, so a probe that finds no node is a net renamed in its elements.
def common_mode_db(said):
    for line in said:
        match = re.match(r"ea_gain: common-mode gain at 10 Hz (\S+) dB$", line)
        if match:
            return float(match.group(1))
    return None


def test_ea_gain_of_a_known_amplifier(tmp_path):
    figures, said = run_bench("ea_gain", "ea_gain_known.spice", tmp_path)
    assert figures["ea_gain_db"] == pytest.approx(60.0, abs=0.5)
    assert figures["ea_ugf_hz"] == pytest.approx(1e5, rel=0.05)
    assert common_mode_db(said) == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("stand_in, rename, reason", [
    ("ea_gain_inverted.spice", None, "sign is wrong"),
    ("ea_gain_off.spice", None, "not within 1% of 1.2 V"),
    ("ea_gain_known.spice", ("gate", "gt"), "not found"),
    ("ea_gain_known.spice", ("fb", "fbk"), "not found"),
])
def test_ea_gain_gives_no_figure(tmp_path, stand_in, rename, reason):
    figures, said = run_bench("ea_gain", stand_in, tmp_path, rename)
    assert "ea_gain_db" not in figures
    assert "ea_ugf_hz" not in figures
    assert any(reason in line for line in said)
