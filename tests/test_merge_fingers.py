"""tools/merge_fingers.py on hand-written extracted netlists with known totals."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402


def merged(name):
    return merge_fingers.merge((CASES / name).read_text().splitlines())


def device(lines, name):
    line = next(line for line in lines if line.split()[0] == name)
    words = line.split()
    return words[1:6], dict(word.split("=", 1) for word in words[6:] if "=" in word)


def test_fingers_in_both_orientations_become_one_device():
    lines = merged("fingers.spice")
    terminals, p = device(lines, "X1")
    assert terminals == ["A", "G", "B", "VSS", "sg13_hv_nmos"]
    assert float(p["w"]) == pytest.approx(2e-6)
    assert p["ng"] == "2"
    # the side on net A: X1's drain (0.2p, 1u) and X2's source (0.7p, 8u)
    assert float(p["ad"]) == pytest.approx(0.9e-12)
    assert float(p["pd"]) == pytest.approx(9e-6)
    assert float(p["as"]) == pytest.approx(0.8e-12)
    assert float(p["ps"]) == pytest.approx(6e-6)
    assert not any(line.split()[0] == "X2" for line in lines if line.strip())


def test_other_gate_or_length_stays_apart():
    lines = merged("fingers.spice")
    assert device(lines, "X3")[1]["ng"] == "1"
    _, p = device(lines, "X4")
    assert p["ng"] == "1" and p["l"] == "2u" and float(p["w"]) == pytest.approx(2e-6)


def test_capacitor_units_and_other_lines():
    lines = merged("fingers.spice")
    cap = next(line for line in lines if line.startswith("X5"))
    assert cap.split()[1:4] == ["A", "B", "cap_cmim"] and cap.endswith("m=2")
    assert not any(line.startswith("X6") for line in lines)
    assert "X7 A B rppd l=10u w=0.5u" in lines
    assert "Cw1 A B 1.5e-15" in lines


@pytest.mark.parametrize("case", ["loose_word.spice", "merged_already.spice"])
def test_a_line_it_cannot_read_fails(case):
    with pytest.raises(ValueError):
        merged(case)


def test_a_file_with_no_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(empty),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "no subcircuit" in result.stderr
