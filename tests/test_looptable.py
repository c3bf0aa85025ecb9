import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import looptable  # noqa: E402
import loop_points  # noqa: E402

CASES = ROOT / "tests" / "cases" / "looptable"

# tests/cases/looptable/two_pole.csv: A0 = 5e6, poles at 100 and 1e8 rad/s, everything else far away
A0 = 5e6
P1 = 100.0
P2 = 1e8


def analytic_two_pole():
    x = (-P2**2 + math.sqrt(P2**4 + 4 * (A0 * P1) ** 2 * P2**2)) / 2
    w = math.sqrt(x)
    return 180 - math.degrees(math.atan(w / P1)) - math.degrees(math.atan(w / P2)), w / (2 * math.pi)


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "looptable.py"), str(path)],
                          capture_output=True, text=True)


def test_two_pole_terms():
    point = looptable.read_points(CASES / "two_pole.csv")[0]
    t = looptable.terms(point)
    assert t["a0"] == pytest.approx(A0, rel=1e-6)
    assert t["wp1"] == pytest.approx(P1, rel=1e-6)
    assert t["wp2"] == pytest.approx(P2, rel=1e-3)


def test_two_pole_margin():
    pm, crossing = analytic_two_pole()
    point = looptable.read_points(CASES / "two_pole.csv")[0]
    cells = looptable.row(point)
    assert float(cells[-1]) == pytest.approx(pm, abs=0.6)
    assert float(cells[-2]) * 1e6 == pytest.approx(crossing, rel=0.02)


def test_double_gain_moves_margin():
    point = looptable.read_points(CASES / "two_pole.csv")[0]
    point["gm1"] *= 2
    pm, _ = analytic_two_pole()
    assert float(looptable.row(point)[-1]) < pm - 5


def test_table_prints():
    result = run(CASES / "two_pole.csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2].startswith("| tt | 1 | 0 |")


def margin_of(first, second):
    """Gain with a crossing at margin first, then two at margin second."""
    frequency = np.arange(1.0, 7.0)
    magnitude = np.array([2.0, 0.5, 0.5, 2.0, 0.5, 0.5])
    phase = np.radians(np.array([first, first, second, second, second, second]) - 180)
    return looptable.margin(frequency, magnitude * np.exp(1j * phase))


@pytest.mark.parametrize("first, second", [(70.0, 20.0), (20.0, 70.0)])
def test_smallest_margin_in_either_order(first, second):
    pm, _ = margin_of(first, second)
    assert pm == pytest.approx(20.0, abs=1e-9)


def test_no_crossing_fails():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(looptable.TableError):
        looptable.margin(frequency, np.full(10, 0.5 + 0j))


@pytest.mark.parametrize("name", ["garbled.csv", "missing_column.csv", "negative_gm.csv", "absent.csv"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "looptable:" in result.stderr


def test_simulated_columns():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "looptable.py"), str(CASES / "two_pole.csv"),
                             str(CASES / "loop_printout.txt")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2].endswith("| 2.5 | 62 |")


@pytest.mark.parametrize("name", ["loop_other_point.txt", "loop_no_margin.txt", "absent.txt"])
def test_simulated_columns_must_match(name):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "looptable.py"), str(CASES / "two_pole.csv"),
                             str(CASES / name)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


# GRID MODEL

DEVICES = CASES / "pass_op_tt.log"


def elements(**change):
    """A loop whose chapter-5 figures are far apart: wp1 0.1 rad/s, wp2 1.5e6 rad/s, everything else
    above 1e9 rad/s, so that it is a two-pole loop with DC gain a0."""
    e = dict(gm1=45e-6, gma=1e-2, gm2=1e-2, gmf=0.0, g1=1e-9, g2=1e-5, cx=1e-15, c1=1e-13, cgd2=0.0,
             gmpt=1e-3, gds=1e-3, cgate=1e-12, cgd=0.0, cl=1e-9, cm=10e-12, cff=0.0, rhalf=1e3,
             fast_gm=0.0, fast_cc=0.0, fast_cg=1e-12, fast_rg=1e6, aux_g=0.0, aux_pole=20e6)
    e.update(change)
    return e


def two_pole_of(e):
    rout = 1 / (e["gds"] + 1 / (2 * e["rhalf"]))
    a0 = 0.5 * e["gm1"] / e["g1"] * e["gm2"] / e["g2"] * e["gmpt"] * rout
    wp1 = e["g1"] * e["g2"] / (e["gm2"] * e["cm"])
    wp2 = 1 / (rout * e["cl"])
    # crossing of a0 / ((1 + s/wp1)(1 + s/wp2)) with wp1 far below it
    w = wp2 * math.sqrt((-1 + math.sqrt(1 + 4 * (a0 * wp1 / wp2) ** 2)) / 2)
    return a0, 180 - 90 - math.degrees(math.atan(w / wp2)), w / (2 * math.pi)


def test_grid_dc_gain_is_eq_5_5():
    e = elements()
    a0, _, _ = two_pole_of(e)
    t = looptable.return_ratio(e, np.array([1e-7]))[0]
    assert t.real == pytest.approx(a0, rel=1e-3)
    assert abs(t.imag) < 1e-3 * a0


def test_grid_two_pole_margin():
    e = elements()
    _, pm, crossing = two_pole_of(e)
    assert 45 < pm < 60
    found, at = looptable.margin(looptable.FREQUENCY, looptable.return_ratio(e, looptable.FREQUENCY))
    assert found == pytest.approx(pm, abs=0.5)
    assert at == pytest.approx(crossing, rel=0.02)


def test_grid_twice_gm1_loses_margin():
    _, pm, _ = two_pole_of(elements())
    found, _ = looptable.margin(looptable.FREQUENCY,
                                looptable.return_ratio(elements(gm1=90e-6), looptable.FREQUENCY))
    assert found < pm - 8


def test_feedforward_adds_to_the_main_path():
    # DC: T = beta gm1 r1 (gmf + gm2 r2 gmPT) rout; a swapped feedforward sign would subtract
    e = elements(gmf=5e-3)
    rout = 1 / (e["gds"] + 1 / (2 * e["rhalf"]))
    expected = 0.5 * e["gm1"] / e["g1"] * (e["gmf"] + e["gm2"] / e["g2"] * e["gmpt"]) * rout
    assert looptable.return_ratio(e, np.array([1e-4]))[0].real == pytest.approx(expected, rel=1e-3)


def test_cff_lifts_divider_to_one():
    # far above 1/(R Cff) the divider passes VSNS whole: twice the loop gain of beta = 1/2
    f = np.array([1e5])
    plain = looptable.return_ratio(elements(cl=1e-12, rhalf=1e6), f)[0]
    lifted = looptable.return_ratio(elements(cl=1e-12, rhalf=1e6, cff=100e-12), f)[0]
    assert abs(lifted) / abs(plain) == pytest.approx(2, rel=0.02)


def test_fast_path_closes_a_negative_loop():
    # GATE pull-down from VSNS through Cc, onto C_G: at high frequency the loop sees fast_gm Cc/(Cc+C_G)
    # stage 1 and stage 2 are off, so g2 alone holds GATE; VOUT: gds plus the divider
    e = elements(gm1=1e-12, gm2=1e-12, fast_gm=1e-3, fast_cc=1e-12, fast_cg=1e-12, fast_rg=1e9, cl=1e-12,
                 gds=1e-4, cgate=1e-15, g2=1e-6, cm=1e-15)
    t = looptable.return_ratio(e, np.array([1e3]))[0]
    rout = 1 / (e["gds"] + 1 / (2 * e["rhalf"]))
    # Cc onto C_G halves VSNS above 1 / (R_G (Cc + C_G)) = 80 Hz
    expected = e["fast_gm"] * 0.5 / e["g2"] * e["gmpt"] * rout
    assert t.real > 0
    assert abs(t) == pytest.approx(expected, rel=0.02)


# The auxiliary alone: stage 1 and stage 2 off, VOUT held by gds and the divider, its own pole far away
AUX_ALONE = dict(gm1=1e-12, gm2=1e-12, g2=1e-6, cm=1e-15, cgate=1e-15, cl=1e-15)


def test_auxiliary_closes_a_negative_loop():
    # DC: aux_g from VSNS into rout; from FB it would be half, with a swapped sign negative
    e = elements(**AUX_ALONE, aux_g=50e-6, gds=1e-5, rhalf=1e6)
    rout = 1 / (e["gds"] + 1 / (2 * e["rhalf"]))
    t = looptable.return_ratio(e, np.array([10.0]))[0]
    assert t.real == pytest.approx(e["aux_g"] * rout, rel=1e-3)
    assert abs(t.imag) < 1e-3 * t.real


def test_auxiliary_pole():
    # rhalf 1 kOhm puts FB's own pole near 2.4 GHz and VOUT's near 100 GHz: only aux_pole is left
    e = elements(**AUX_ALONE, aux_g=1e-3, gds=1e-4, aux_pole=20e6)
    low, at = looptable.return_ratio(e, np.array([1e3, 20e6]))
    assert abs(at) / abs(low) == pytest.approx(1 / math.sqrt(2), rel=0.02)
    assert math.degrees(np.angle(at / low)) == pytest.approx(-45, abs=1.5)


def test_auxiliary_reads_fb():
    # far above the Cff zero FB follows VSNS whole, and the auxiliary's gain doubles
    f = np.array([1e5])
    plain = looptable.return_ratio(elements(**AUX_ALONE, aux_g=2e-3, gds=1e-3, rhalf=1e6), f)[0]
    lifted = looptable.return_ratio(elements(**AUX_ALONE, aux_g=2e-3, gds=1e-3, rhalf=1e6, cff=100e-12), f)[0]
    assert abs(lifted) / abs(plain) == pytest.approx(2, rel=0.02)


def test_auxiliary_adds_to_the_main_path():
    # both transconductances from VSNS drive the same rout; a swapped sign would subtract
    e = elements(g1=1e-6, g2=1e-2, aux_g=20e-3)
    rout = 1 / (e["gds"] + 1 / (2 * e["rhalf"]))
    main = 0.5 * e["gm1"] / e["g1"] * e["gm2"] / e["g2"] * e["gmpt"]
    assert main == pytest.approx(22.5e-3)
    t = looptable.return_ratio(e, np.array([1e-4]))[0]
    assert t.real == pytest.approx((main + e["aux_g"]) * rout, rel=1e-3)


def test_auxiliary_lowers_a3_in_the_table():
    e = elements(aux_g=1e-3)
    assert looptable.chapter5(e)["a3"] == pytest.approx(1e-3 / (1e-3 + 0.5e-3 + 1e-3))


def grid_devices():
    return {"tt": loop_points.devices(DEVICES)}


def test_weak_inversion_below_the_bench():
    columns = grid_devices()["tt"]["lvp"]
    lowest = columns["current"][0]
    assert lowest == pytest.approx(5e-7)
    assert looptable.interpolate(columns, "gm", lowest / 2, "lvp") == pytest.approx(columns["gm"][0] / 2)
    assert looptable.interpolate(columns, "gds", lowest / 4, "lvp") == pytest.approx(columns["gds"][0] / 4)
    assert looptable.interpolate(columns, "cdd", lowest / 3, "lvp") == pytest.approx(columns["cdd"][0])
    assert looptable.interpolate(columns, "gm", 2e-6, "lvp") == pytest.approx(columns["gm"][2])


@pytest.mark.parametrize("current", [5e-7 / 4.5, 6e-4])
def test_outside_the_weak_range_fails(current):
    with pytest.raises(looptable.TableError):
        looptable.interpolate(grid_devices()["tt"]["lvp"], "gm", current, "lvp")


SET = dict(tail=2e-6, cm=1e-12, fold=2e-6, fold_ratio=1 / 1000, stage=8e-6, stage_ratio=1 / 1000, ff=2e-6,
           cown=20e-12, cff=0.0)


def test_tracking_currents():
    d = looptable.design(**SET)
    i = looptable.currents(d, 1e-3, 1.0)
    # pass current: load + divider (1.2 V on 156 kOhm) + 12 uA sink - 2 uA of feedforward
    assert i["pass"] == pytest.approx(1e-3 + 1.2 / 156e3 + 10e-6)
    assert i["fold"] == pytest.approx(2e-6 + i["pass"] / 1000)
    assert i["stage"] == pytest.approx(8e-6 + i["pass"] / 1000)
    assert i["half"] == pytest.approx(1e-6)


def test_constraints_known_answers():
    dev = grid_devices()
    d = looptable.design(**SET)
    k = looptable.constraints(d, dev, "tt")
    assert k["gm1"] == pytest.approx(2.66075e-05, rel=1e-6)
    assert k["handover"] == pytest.approx(2.66075e-05 / 1e-12, rel=1e-6)
    # ea at no load: tail, two folding branches, stage 2, feedforward, sink, sense copies and the rest
    idle = looptable.currents(d, 0.0, 1.0)
    expected = 2e-6 + 2 * idle["fold"] + idle["stage"] + 2e-6 + 12e-6 + 2 * idle["pass"] / 1000 + 4e-6
    assert k["ea"] == pytest.approx(expected)
    # at 10 mA: pair, fixed sinks (3 uA), tracking sinks and mirror (I_pass / 1000 and 2 uA + I_pass / 1000)
    track = (10e-3 + 1.2 / 156e3 + 10e-6) / 1000

    def gm(kind, current):
        return looptable.interpolate(dev["tt"][kind], "gm", current, kind)

    gm1 = 2.66075e-05
    variance = (2 * 2.2e-9 ** 2 / 20e-12 + (gm("sink", 3e-6) / gm1) ** 2 * 2 * 7e-9 ** 2 / 192e-12
                + (gm("sink", track) / gm1) ** 2 * 2 * 7e-9 ** 2 / 192e-12
                + (gm("mirror", 2e-6 + track) / gm1) ** 2 * 2 * 4.5e-9 ** 2 / 200e-12)
    assert k["sigma"] == pytest.approx(math.sqrt(variance) / 0.6, rel=1e-9)
    assert math.sqrt(2 * 2.2e-9 ** 2 / 20e-12) == pytest.approx(0.696e-3, rel=1e-3)


def test_handover_takes_the_corner_capacitance():
    dev = dict(grid_devices(), ss_cold=grid_devices()["tt"])
    k = looptable.constraints(looptable.design(**dict(SET, cm=25e-12)), dev, "ss_cold")
    assert k["handover"] == pytest.approx(2.66075e-05 / (1.1 * 25e-12), rel=1e-6)


def test_handover_violation_is_reported():
    # gm1 26.6 uS: on 40 pF 6.65e5 /s at tt; on 25 pF 1.06e6 /s at tt, 9.68e5 /s with ss_cold's 1.1 x Cm
    dev = dict(grid_devices(), ss_cold=grid_devices()["tt"])
    slow = looptable.violations(looptable.design(**dict(SET, cm=40e-12)), dev)
    assert "tt: gm1/Cm 6.65e+05 /s" in slow
    assert "ss_cold: gm1/Cm 6.05e+05 /s" in slow
    edge = [v for v in looptable.violations(looptable.design(**dict(SET, cm=25e-12)), dev) if "gm1/Cm" in v]
    assert edge == ["ss_cold: gm1/Cm 9.68e+05 /s"]
    fast = looptable.violations(looptable.design(**dict(SET, cm=20e-12)), dev)
    assert not [v for v in fast if "gm1/Cm" in v]


def test_auxiliary_current_counts_in_ea_and_balance():
    dev = grid_devices()
    plain = looptable.constraints(looptable.design(**SET), dev, "tt")
    aux = looptable.constraints(looptable.design(**dict(SET, aux_g=50e-6)), dev, "tt")
    # preamplifier 4 uA, each side 50 uS x 20 mV / 2 = 0.5 uA; the source side counts twice in the balance
    assert aux["ea"] - plain["ea"] == pytest.approx(4e-6 + 2 * 0.5e-6)
    assert plain["balance"] - aux["balance"] == pytest.approx(2 * 0.5e-6)
    assert aux["handover"] == plain["handover"]


def test_search_drops_a_set_too_slow_to_take_over():
    dev = grid_devices()
    fixed = dict(SET, tail=8e-6, stage=12e-6, fold_ratio=1 / 300)
    grid = dict((name, [value]) for name, value in fixed.items())
    # gm1 at 4 uA is 79 uS: 1 pF passes, 100 pF (7.9e5 /s) does not
    grid["cm"] = [100e-12, 1e-12]
    [(_, d, _)], checked, feasible, outside = looptable.search(dev, grid)
    assert (checked, feasible, outside) == (2, 1, 0)
    assert d["cm"] == 1e-12


def test_search_counts_a_set_outside_the_bench():
    dev = grid_devices()
    fixed = dict(SET, tail=8e-6, stage=12e-6, fold_ratio=1 / 300)
    grid = dict((name, [value]) for name, value in fixed.items())
    # stage 2 at 12 uA + 20 mA / 30 runs past the bench's 0.5 mA, with ea still within 50 uA at no load
    grid["stage_ratio"] = [1 / 30, 1 / 1000]
    [(_, d, _)], checked, feasible, outside = looptable.search(dev, grid)
    assert (checked, feasible, outside) == (2, 1, 1)
    assert d["stage_ratio"] == 1 / 1000


def test_refine_takes_midpoints_to_the_neighbours():
    grid = {"tail": [1e-6, 2e-6, 4e-6, 8e-6], "cm": [4e-12, 40e-12], "cff": [0.0, 5e-12, 20e-12],
            "aux_g": [0.0, 50e-6]}
    best = {"tail": 2e-6, "cm": 40e-12, "cff": 0.0, "aux_g": 50e-6}
    fine = looptable.refine(grid, best, names=("tail", "cm", "cff"), also={"track_area": [1e-9, 2e-9]})
    assert fine["tail"] == pytest.approx([math.sqrt(2) * 1e-6, 2e-6, math.sqrt(8) * 1e-6])
    assert fine["cm"] == pytest.approx([math.sqrt(160) * 1e-12, 40e-12])
    assert fine["cff"] == pytest.approx([0.0, 2.5e-12])
    assert fine["aux_g"] == [50e-6]
    assert fine["track_area"] == [1e-9, 2e-9]


def test_tracking_mismatch_counts_at_the_accuracy_point():
    dev = grid_devices()
    low = looptable.constraints(looptable.design(**SET), dev, "tt")["sigma"]
    high = looptable.constraints(looptable.design(**dict(SET, fold_ratio=1 / 100)), dev, "tt")["sigma"]
    large = looptable.constraints(looptable.design(**dict(SET, fold_ratio=1 / 100, track_area=1000e-12)),
                                  dev, "tt")["sigma"]
    assert high > 2 * low
    assert low < large < high


@pytest.mark.parametrize("first, second", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_search_finds_the_better_set_in_either_order(first, second):
    dev = grid_devices()
    fixed = dict(SET, tail=8e-6, stage=12e-6, fold_ratio=1 / 300)
    grid = dict((name, [value]) for name, value in fixed.items())
    grid["cm"] = [first, second]
    [(pm, d, _)], checked, feasible, outside = looptable.search(dev, grid)
    each = [looptable.worst_margin(looptable.design(**dict(fixed, cm=cm)), dev)[0] for cm in (first, second)]
    assert checked == 2 and feasible == 2 and outside == 0
    assert abs(each[0] - each[1]) > 1
    assert pm == pytest.approx(max(each))
    assert d["cm"] == (first, second)[each.index(max(each))]


@pytest.mark.parametrize("change", [{"colour": 1.0}, {"cm": -1e-12}, {"tail": math.nan}, {"tail": 0.0},
                                    {"aux_pole": 0.0}, {"aux_g": -50e-6}])
def test_bad_design_fails(change):
    with pytest.raises(looptable.TableError):
        looptable.design(**dict(SET, **change))


def test_missing_design_parameter_fails():
    values = dict(SET)
    del values["cown"]
    with pytest.raises(looptable.TableError):
        looptable.design(**values)


def test_outside_the_bench_fails():
    dev = grid_devices()
    with pytest.raises(looptable.TableError):
        looptable.small_signal(looptable.design(**dict(SET, stage_ratio=1.0)), dev, "tt", 2e-2, 0.0)


def run_grid(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "looptable.py"), "--grid", *arguments],
                          capture_output=True, text=True)


def test_grid_table_prints():
    chosen = ",".join(f"{name}={value}" for name, value in SET.items())
    result = run_grid(f"tt={DEVICES}", "--set", chosen)
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| tt |")]
    assert len(rows) == 15
    assert rows[0].startswith("| tt | 0 | 0 |")
    sweep = [line for line in result.stdout.splitlines() if line.startswith(("| 0 |", "| 25 |", "| 50 |", "| 100 |"))]
    assert len(sweep) == 4
    assert "gm1/Cm 2.66e+07 /s" in result.stdout
    assert "- constraints broken: tt: offset sigma 0.61 % of VOUT\n" in result.stdout


def test_grid_reports_a_slow_handover():
    chosen = ",".join(f"{name}={value}" for name, value in dict(SET, cm=40e-12, aux_g=50e-6).items())
    result = run_grid(f"tt={DEVICES}", "--set", chosen)
    assert result.returncode == 0, result.stderr
    assert "- constraints broken: tt: gm1/Cm 6.65e+05 /s" in result.stdout
    assert "auxiliary 50 uS from VSNS at rest (0.5 uA a side), preamplifier pole 20 MHz" in result.stdout


@pytest.mark.parametrize("arguments", [
    ["tt=" + str(CASES / "absent.log"), "--set", "tail=2e-6"],
    ["typical=" + str(DEVICES), "--set", "tail=2e-6"],
    ["tt=" + str(DEVICES), "--set", "tail=two"],
    ["tt=" + str(DEVICES), "--set", "tail=2e-6"],
    ["tt=" + str(DEVICES), "--set"],
    [],
])
def test_grid_bad_input_fails(arguments):
    result = run_grid(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "looptable:" in result.stderr
