import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_points  # noqa: E402

CASES = ROOT / "tests" / "cases" / "looppoints"


def values(text):
    return dict((name, float(value)) for name, _, value in
                (item.partition("=") for item in text.split(": ", 1)[1].split(", ")))


def test_degenerated_gm1_and_output_resistances():
    text = (CASES / "good.txt").read_text()
    v = values(text.splitlines()[0])
    point = loop_points.parse(text)[0]
    assert point["corner"] == "tt" and point["iload"] == 0 and point["cload"] == 0
    # gm of the device, then the 150 kOhm degeneration: a known, much smaller gm1
    assert point["gm1"] == pytest.approx(1 / (1 / v["gm_m1"] + v["rdeg"]), rel=1e-9)
    assert point["gm1"] < v["gm_m1"] / 2
    assert point["rds"] == pytest.approx(1 / v["gds_pass"], rel=1e-9)
    assert point["r2"] == pytest.approx(1 / (v["gds_m12"] + v["gds_m13"]), rel=1e-9)


@pytest.mark.parametrize("name", ["missing_key.txt", "garbled.txt", "no_run.txt", "absent.txt"])
def test_bad_printout_fails(name):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_points.py"), str(CASES / name)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "loop_points:" in result.stderr


# DEVICE TABLES OF PASS_OP

def test_device_tables():
    dev = loop_points.devices(CASES / "pass_op_tt.log")
    assert set(dev) == {"pass", "lvp", "casc", "stage", "sink", "mirror"}
    # pass device: current read from the bench, rising with VSG; 22 gate levels at 1.8 V
    assert len(dev["pass"]["current"]) == 22
    assert dev["pass"]["current"][0] == pytest.approx(1.32204e-08)
    assert dev["pass"]["current"][21] == pytest.approx(0.0624883)
    assert dev["pass"]["gm"][21] == pytest.approx(0.123624)
    assert dev["lvp"]["current"][1] == pytest.approx(1e-6)
    assert dev["lvp"]["gm"][1] == pytest.approx(2.66075e-05)
    assert dev["stage"]["cgg"][0] == pytest.approx(9.32599e-15)


@pytest.mark.parametrize("name", ["pass_op_garbled.log", "pass_op_gap.log", "pass_op_failed.log", "absent.log",
                                  "good.txt"])
def test_bad_device_printout_fails(name):
    with pytest.raises(loop_points.PointsError):
        loop_points.devices(CASES / name)
