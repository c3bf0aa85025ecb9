"""Model bench: the real-number model's parameters from the transistors at one corner, and the model's
0.1 to 20 mA load step against the transistors'.

signoff runs it once for each corner (bench model, a command). It writes its own ngspice decks into
$SIGNOFF_DIR, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the top level src/notavo.spice,
runs them one after the other, reads the model's parameters from them, runs the model's load step in
Icarus Verilog with those parameters (src/notavo_model.sv under tests/model/tb_notavo.sv), and prints
every parameter and the two undershoots as "name = number". Nothing is kept from one run to the next.

Decks, each failing rather than measuring when the regulator is not in the state it reads:
  loop_lo, loop_hi  operating point at 0.1 and 20 mA into 100 pF, with no transient fallback and VSNS
                    within 1% of 1.2 V; pass gm there; Tian's two injections as benches/loop.sp
  psrr              VIN to VOUT at 1 kHz, 10 mA into 100 pF, operating point as above
  ron               the pass cell alone, gate at VSS, source at the battery's lowest 1.5 V, 300 mV across
  start             no load, 100 pF: enable, soft-start ramp, quiescent and power-down input currents
  step              0.1 to 20 mA in 1 us into 100 pF and back, as benches/load_step.sp
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import loopgain  # noqa: E402

MODEL = ROOT / "src" / "notavo_model.sv"
MODEL_TB = ROOT / "tests" / "model" / "tb_notavo.sv"
TOP = ROOT / "src" / "notavo.spice"

VSET_V = 1.2
# Operating points: the loop and psrr benches' window. Transients: the function row's 2%.
OP_WINDOW = 0.01
SETTLED_WINDOW = 0.02
# The step's two end points and its capacitance; the regulator adds its own 150 pF (cell cout)
ILOAD_LO_A = 1e-4
ILOAD_HI_A = 2e-2
CLOAD_F = 1e-10
COUT_OWN_F = 150e-12
PSRR_ILOAD_A = 0.01
# On-resistance: the pass device at the battery's lowest input, gate held at VSS, with the dropout
# row's 300 mV across it
RON_VIN_V = 1.5
RON_DROP_V = 0.3
# Loop fit: 10 Hz up to twice the first unity-gain crossing; a fit further off than this is no measure
FIT_SPAN = 2.0
FIT_MAX_ERROR = 0.5
LOW_FREQUENCY_HZ = 10.0
# The model's dropout check: an input below the set output, in dropout whatever the pass resistance
MODEL_VDROP_V = 1.1
DECK_TIMEOUT_S = 1800
MODEL_TIMEOUT_S = 600

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
MODEL_UNDERSHOOT = re.compile(r"^model: undershoot_mv = (\S+)\s*$")


class BenchError(Exception):
    pass


# MEASURES

def read_figures(text, names, source):
    """Figures printed as 'name = number' by a deck; each name once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{source}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} = {value} is not a number")
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} in the output")
    return found


def read_model_undershoot(text):
    """The model bench's one line 'model: undershoot_mv = <number>', with its 'model: PASS'."""
    values = []
    for line in text.splitlines():
        match = MODEL_UNDERSHOOT.match(line.strip())
        if match:
            values.append(match.group(1))
    if len(values) != 1:
        raise BenchError(f"model run: {len(values)} undershoot lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"model run: undershoot {values[0]} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"model run: undershoot {values[0]} is not finite")
    if not any(line.strip() == "model: PASS" for line in text.splitlines()):
        raise BenchError("model run: no 'model: PASS' line")
    return value


def undershoot_error_pct(model_mv, transistor_mv):
    """Model's undershoot against the transistors', in percent of the transistors'. Both must be dips
    below the settled output; a rise on either side is a swapped sign and no measure."""
    for side, value in (("model", model_mv), ("transistor", transistor_mv)):
        if not math.isfinite(value):
            raise BenchError(f"{side} undershoot {value} is not finite")
        if value <= 0:
            raise BenchError(f"{side} undershoot {value} mV is not a dip below the settled output")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def loop_log(theta, frequency):
    """ln T of T = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), theta = ln of A0, p1, p2, z (Hz)."""
    a0, p1, p2, z = np.exp(theta)
    f = 1j * np.asarray(frequency)
    return np.log(a0) + np.log(1 + f / z) - np.log(1 + f / p1) - np.log(1 + f / p2)


def loop_log_jacobian(theta, frequency):
    a0, p1, p2, z = np.exp(theta)
    f = 1j * np.asarray(frequency)
    return np.column_stack([
        np.ones_like(f),
        (f / p1) / (1 + f / p1),
        (f / p2) / (1 + f / p2),
        -(f / z) / (1 + f / z),
    ])


def fit_loop(frequency, t):
    """Two real left-half-plane poles and one left-half-plane zero fitted to a measured return ratio.

    The residual is the complex logarithm of the model over the measurement: the magnitude's ratio in
    nepers and the phase's difference in radians, at every point of the grid (log-spaced, so each
    decade weighs the same). The phase is the measurement's unwrapped phase, starting near 0 for
    negative feedback. The start: p1 from the phase at the lowest frequency (tan(-phase) = f/p1), A0
    from the magnitude there, p2 and z the best pair of a log grid over the band and two decades above.
    Levenberg-Marquardt on ln A0, ln p1, ln p2, ln z then converges; the logarithms keep every value
    positive. Returns A0 (V/V at DC), p1, p2 (p1 < p2), z in Hz and the largest |T_fit/T - 1| in the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(frequency) < 8 or len(frequency) != len(t):
        raise BenchError("loop fit: fewer than 8 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(t))) or np.any(t == 0):
        raise BenchError("loop fit: a value is not finite or is zero")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("loop fit: frequencies are not positive and rising")
    target = np.log(np.abs(t)) + 1j * np.radians(loopgain.unwrapped_phase_deg(t))
    lag = -np.angle(t[0])
    if not 0 < lag < math.pi / 2:
        raise BenchError(
            f"loop fit: phase {-math.degrees(lag):.1f} deg at {frequency[0]:.3g} Hz, not a lag of 0 to 90 deg"
        )
    p1 = frequency[0] / math.tan(lag)
    a0 = abs(t[0]) * math.hypot(1.0, frequency[0] / p1)
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]) + 2, 61)
    best = None
    for p2 in grid:
        for z in grid:
            theta = np.log([a0, p1, p2, z])
            cost = float(np.sum(np.abs(loop_log(theta, frequency) - target) ** 2))
            if best is None or cost < best[0]:
                best = (cost, theta)
    cost, theta = best
    lower = np.array([-np.inf] + [math.log(frequency[0] / 1e3)] * 3)
    upper = np.array([np.inf] + [math.log(frequency[-1] * 1e3)] * 3)
    damping = 1e-3
    for _ in range(500):
        residual = loop_log(theta, frequency) - target
        jacobian = loop_log_jacobian(theta, frequency)
        j = np.vstack([jacobian.real, jacobian.imag])
        r = np.concatenate([residual.real, residual.imag])
        normal = j.T @ j
        # A pole or zero pushed far out of the band leaves its column near zero: a small ridge keeps
        # the step defined, and the bounds keep it within three decades of the band
        ridge = damping * np.diag(np.diag(normal)) + 1e-12 * np.trace(normal) * np.eye(4)
        step = np.linalg.solve(normal + ridge, -(j.T @ r))
        trial = np.clip(theta + step, lower, upper)
        trial_cost = float(np.sum(np.abs(loop_log(trial, frequency) - target) ** 2))
        if trial_cost < cost:
            theta, cost, damping = trial, trial_cost, damping / 3
            if np.max(np.abs(step)) < 1e-10:
                break
        elif np.max(np.abs(step)) < 1e-12:
            break
        else:
            damping *= 4
            if damping > 1e12:
                break
    a0, p1, p2, z = (float(value) for value in np.exp(theta))
    if p2 < p1:
        p1, p2 = p2, p1
    error = float(np.max(np.abs(np.exp(loop_log(theta, frequency)) / t - 1)))
    return a0, p1, p2, z, error


def loop_figures(folder, voltage_run, current_run):
    """Fit band, fitted loop and the 10 Hz gain of one load point's two injections."""
    try:
        voltage = loopgain.read_run(folder, voltage_run)
        current = loopgain.read_run(folder, current_run)
        for name, run, wanted in ((voltage_run, voltage, "a voltage injection"),
                                  (current_run, current, "a current injection")):
            found = loopgain.injection(run)
            if found != wanted:
                raise BenchError(f"{name}: the probe shows {found}, not {wanted}")
        frequency = voltage["frequency"]
        if len(frequency) != len(current["frequency"]) or np.any(
                np.abs(frequency - current["frequency"]) > 1e-9 * frequency):
            raise BenchError(f"{voltage_run}, {current_run}: different frequency grids")
        t = loopgain.loop_gain(voltage, current)
        _, _, unity_hz, _, _ = loopgain.margins(frequency, t)
        gain_10hz_db = loopgain.gain_at_db(frequency, t, LOW_FREQUENCY_HZ)
    except loopgain.LoopError as error:
        raise BenchError(str(error))
    band = (frequency >= LOW_FREQUENCY_HZ * (1 - 1e-6)) & (frequency <= FIT_SPAN * unity_hz)
    a0, p1, p2, z, error = fit_loop(frequency[band], t[band])
    if error > FIT_MAX_ERROR:
        raise BenchError(
            f"{voltage_run}: two poles and a zero miss the loop gain by {100 * error:.0f}% "
            f"between {LOW_FREQUENCY_HZ:g} Hz and {FIT_SPAN * unity_hz:.3g} Hz"
        )
    return {"a0": a0, "p1_hz": p1, "p2_hz": p2, "z1_hz": z, "fit_err_pct": 100 * error,
            "ugf_hz": unity_hz, "gain_10hz_db": gain_10hz_db}


# DECKS

def head(title, header, netlist, top):
    return f"{title}\n.include {header}\n.include {netlist}\n.include {top}\n"


SOURCES = """
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
"""

NO_FALLBACK = """
* NO TRANSIENT FALLBACK
* A zero step turns off ngspice's transient operating point, which is not a DC solution.
optran 0 1 1 0 10u 0
"""


def loop_deck(name, iload, header, netlist, top=TOP):
    """Loop gain at one load point, as benches/loop.sp, with the op figures the model needs."""
    low, high = VSET_V * (1 - OP_WINDOW), VSET_V * (1 + OP_WINDOW)
    return head(f"Notavo model bench: loop gain at {iload:g} A into {CLOAD_F:g} F", header, netlist, top) + f"""
xdut vin 0 vout vsns vref pd notavo
vsupply supply 0 {{vdd}}
rsupply supply vin 1
{SOURCES}
vpowerdown powerdown 0 0
rpowerdown powerdown pd 1k

* Probe from force to sense, current injected into the force node (benches/loop.sp)
vprobe vout vsns dc 0 ac 1
iinject 0 inject dc 0 ac 0
vinject inject vout dc 0

bload vsns 0 i={iload:g}*tanh(max(v(vsns), 0)/0.05)
cload vsns 0 {CLOAD_F:g}

.control
set num_threads=1
save v(vout) v(vsns) v(xdut.fb) v(xdut.gate) i(vprobe) i(vinject)
{NO_FALLBACK}
op
if $sim_status ne 0
  echo "{name}: no operating point without the transient fallback"
  quit
end
let sense = v(vsns)
if sense lt {low:.4f} or sense gt {high:.4f}
  echo "{name}: sense node at $&sense V, not within 1% of 1.2 V: not regulating"
  quit
end
let feedback = v(xdut.fb)
let gate = v(xdut.gate)
let gm_pass = @n.xdut.xpass.xm1.nsg13_hv_pmos[gm]
echo "{name}_vsns_v = $&sense"
echo "{name}_fb_v = $&feedback"
echo "{name}_gate_v = $&gate"
echo "{name}_gm_pass_s = $&gm_pass"

set wr_singlescale
set wr_vecnames
ac dec 50 10 10g
if $sim_status ne 0
  echo "{name}: voltage injection failed"
  quit
end
wrdata {name}_voltage_injection.txt v(vout) i(vprobe) v(vout,vsns) i(vinject)
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 10 10g
if $sim_status ne 0
  echo "{name}: current injection failed"
  quit
end
wrdata {name}_current_injection.txt v(vout) i(vprobe) v(vout,vsns) i(vinject)
.endc
.end
"""


def psrr_deck(header, netlist, top=TOP):
    low, high = VSET_V * (1 - OP_WINDOW), VSET_V * (1 + OP_WINDOW)
    return head("Notavo model bench: supply rejection at 1 kHz", header, netlist, top) + f"""
vsupply supply 0 dc {{vdd}} ac 1
rsupply supply vin 1
{SOURCES}
vpower_down pd_source 0 0
rpower_down pd_source pd 1k
xdut vin 0 vout vout vref pd notavo
bload vout 0 i={PSRR_ILOAD_A:g}*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {CLOAD_F:g}

.control
set num_threads=1
{NO_FALLBACK}
op
if $sim_status ne 0
  echo "psrr: no operating point without the transient fallback"
  quit
end
let vout_op = v(vout)
if vout_op lt {low:.4f} or vout_op gt {high:.4f}
  echo "psrr: output at $&vout_op V, not within 1% of 1.2 V: not regulating"
  quit
end
ac lin 1 1k 1k
if $sim_status ne 0
  echo "psrr: small-signal run failed"
  quit
end
let ratio = mag(v(vout)/v(vin))
let psrr_db = -20*log10(ratio)
echo "psrr_db = $&psrr_db"
.endc
.end
"""


def ron_deck(header, netlist, top=TOP):
    """The pass cell alone, gate at VSS and source at the battery's lowest input, with the dropout row's
    300 mV across it: on-resistance = 300 mV over the current it carries. A device that cannot carry
    20 mA there reads above 15 Ohm."""
    return head("Notavo model bench: pass device on-resistance, gate at VSS", header, netlist, top) + f"""
vsupply vin 0 {RON_VIN_V:g}
xpass vin 0 vout pass
vdrop vin vout {RON_DROP_V:g}

.control
set num_threads=1
{NO_FALLBACK}
op
if $sim_status ne 0
  echo "ron: no operating point"
  quit
end
let current = -i(vdrop)
if current lt 1e-6
  echo "ron: $&current A through the pass device with its gate at VSS, it does not turn on"
  quit
end
let ron_ohm = {RON_DROP_V:g}/current
echo "ron_ohm = $&ron_ohm"
.endc
.end
"""


def start_deck(header, netlist, top=TOP):
    """Enable, quiescent current and power-down at no load: the input ramps with PD high, PD falls at
    20 us and rises again at 60 us."""
    low, high = VSET_V * (1 - SETTLED_WINDOW), VSET_V * (1 + SETTLED_WINDOW)
    return head("Notavo model bench: enable, quiescent and power-down currents", header, netlist, top) + f"""
vsupply supply 0 pwl(0 0 10u {{vdd}})
rsupply supply vin 1
{SOURCES}
vpower_down pd_source 0 pwl(0 0 10u {{vdd}} 20u {{vdd}} 20.01u 0 60u 0 60.01u {{vdd}})
rpower_down pd_source pd 1k
* The whole input current, the divider's included: the model's iin
vin_sense vin vin_dut 0
xdut vin_dut 0 vout vout vref pd notavo
cdecoupling vout 0 {CLOAD_F:g}
.save v(vout) i(vin_sense)

.control
set num_threads=1
* The run starts unpowered, with every node at 0 V (uic): no operating point to find.
tran 20n 100u 0 50n uic
if $sim_status ne 0
  echo "start: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 99.9e-6
  echo "start: transient stopped early at $&time_end s"
  quit
end
meas tran settled avg v(vout) from=56u to=60u
if settled lt {low:.4f} or settled gt {high:.4f}
  echo "start: output at $&settled V after enable, not within 2% of 1.2 V"
  quit
end
meas tran before avg v(vout) from=19u to=20u
if before gt 0.1
  echo "start: output at $&before V before enable, not powered down"
  quit
end
* Ramp between a quarter and three quarters of the settled output, extrapolated back to its start
let quarter = 0.25*settled
let three_quarters = 0.75*settled
meas tran t_quarter when v(vout)=quarter rise=1 from=20u
meas tran t_three_quarters when v(vout)=three_quarters rise=1 from=20u
let ss_slope_v_us = 0.5*settled/(t_three_quarters - t_quarter)*1e-6
let t_en_us = (t_quarter - 20.005e-6)*1e6 - quarter/ss_slope_v_us
meas tran supply avg i(vin_sense) from=56u to=60u
let iq_ua = supply*1e6
meas tran low_output avg v(vout) from=96u to=100u
if low_output gt {VSET_V / 2:g}
  echo "start: output at $&low_output V 36 us after PD rose, not powered down"
  quit
end
meas tran powered_down avg i(vin_sense) from=96u to=100u
let ipd_ua = powered_down*1e6
echo "ss_slope_v_us = $&ss_slope_v_us"
echo "t_en_us = $&t_en_us"
echo "iq_ua = $&iq_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
"""


def step_deck(header, netlist, top=TOP):
    """0.1 to 20 mA in 1 us into 100 pF at 30 us and back at 50 us: benches/load_step.sp's run and
    measures, the output settled within 2% before the step."""
    low, high = VSET_V * (1 - SETTLED_WINDOW), VSET_V * (1 + SETTLED_WINDOW)
    return head("Notavo model bench: load step 0.1 to 20 mA in 1 us", header, netlist, top) + f"""
vsupply supply 0 pwl(0 0 0.5u {{vdd}})
rsupply supply vin 1
{SOURCES}
vpower_down pd_source 0 pwl(0 0 0.5u {{vdd}} 1u {{vdd}} 1.01u 0)
rpower_down pd_source pd 1k
xdut vin 0 vout vout vref pd notavo
vprofile profile 0 pwl(0 {ILOAD_LO_A:g} 30u {ILOAD_LO_A:g} 31u {ILOAD_HI_A:g} 50u {ILOAD_HI_A:g} 51u {ILOAD_LO_A:g})
bload vout 0 i=v(profile)*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {CLOAD_F:g}
.save v(vout) v(xdut.gate)

.control
set num_threads=1
tran 10n 70u 0 20n uic
if $sim_status ne 0
  echo "step: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 69.9e-6
  echo "step: transient stopped early at $&time_end s"
  quit
end
meas tran settled avg v(vout) from=28u to=30u
if settled lt {low:.4f} or settled gt {high:.4f}
  echo "step: output at $&settled V before the step, not within 2% of 1.2 V"
  quit
end
meas tran lowest min v(vout) from=30u to=50u
let undershoot_mv = (settled - lowest)*1000
* Printed here: linearize makes a new plot, without this one's vectors
echo "undershoot_mv = $&undershoot_mv"

* Largest change of GATE over any 200 ns, falling in the step's window, rising in the release's
linearize v(xdut.gate)
let gate = v(xdut.gate)
let sample = time[1] - time[0]
let span = floor(200e-9/sample + 0.5)
let last = length(gate) - 1
let change = gate[span, last] - gate[0, last - span]
let step_first = floor(30e-6/sample + 0.5)
let release_first = floor(50e-6/sample + 0.5)
let falling = -change[step_first, release_first - span]
let rising = change[release_first, last - span]
let gate_slew_down_v_us = vecmax(falling)/(span*sample)*1e-6
let gate_slew_up_v_us = vecmax(rising)/(span*sample)*1e-6
echo "gate_slew_down_v_us = $&gate_slew_down_v_us"
echo "gate_slew_up_v_us = $&gate_slew_up_v_us"
.endc
.end
"""


def run_deck(folder, name, text, figures):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=DECK_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {DECK_TIMEOUT_S} s")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}:"):
            print(line, file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    return read_figures(result.stdout, figures, name)


# MODEL

def model_parameters(f):
    """The model's parameters (SI units) from the figures."""
    return {
        "CLOAD_F": CLOAD_F + COUT_OWN_F,
        "DIV_RATIO": f["div_ratio"],
        "R_LOAD_OHM": f["r_load_ohm"],
        "RON_OHM": f["ron_ohm"],
        "GM_PASS_LO_S": f["gm_lo_s"],
        "GM_PASS_HI_S": f["gm_hi_s"],
        "A0_LO": f["a0_lo"],
        "A0_HI": f["a0_hi"],
        "P1_LO_HZ": f["p1_lo_hz"],
        "P1_HI_HZ": f["p1_hi_hz"],
        "P2_LO_HZ": f["p2_lo_hz"],
        "P2_HI_HZ": f["p2_hi_hz"],
        "Z1_LO_HZ": f["z1_lo_hz"],
        "Z1_HI_HZ": f["z1_hi_hz"],
        "GATE_SLEW_V_S": f["gate_slew_v_us"] * 1e6,
        "IQ_A": f["iq_ua"] * 1e-6,
        "IPD_A": f["ipd_ua"] * 1e-6,
        "PSRR_1K_DB": f["psrr_1k_db"],
        "SS_SLOPE_V_S": f["ss_slope_v_us"] * 1e6,
        "T_EN_S": max(0.0, f["t_en_us"]) * 1e-6,
    }


def run_model(folder, parameters, corner, vdd, vref, model=MODEL, tb=MODEL_TB):
    """The model's test top at the corner's input and reference, its dropout check at MODEL_VDROP_V."""
    # iverilog stops on a -P parameter that tb does not declare
    command = ["iverilog", "-g2012", "-s", "tb", "-o", str(folder / "model.vvp")]
    for name, value in {**parameters, "VDD": vdd, "VREF": vref, "VDROP": MODEL_VDROP_V}.items():
        command += ["-P", f"tb.{name}={value:.9g}"]
    command += ["-P", f'tb.CORNER="{corner}"']
    command += [str(model), str(tb)]
    try:
        build = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
        (folder / "model_build.log").write_text(" ".join(command) + "\n" + build.stdout + build.stderr)
        if build.returncode != 0:
            raise BenchError(f"iverilog exited with {build.returncode}, see model_build.log")
        run = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], cwd=folder, capture_output=True,
                             text=True, timeout=MODEL_TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {MODEL_TIMEOUT_S} s")
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model's bench exited with {run.returncode}, see model.log")
    return read_model_undershoot(run.stdout)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name}: no file {values[name]}")
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} = {values[name]} is not a number")
    return values


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    f = {}

    points = {}
    for name, iload in (("loop_lo", ILOAD_LO_A), ("loop_hi", ILOAD_HI_A)):
        op_names = [f"{name}_{key}" for key in ("vsns_v", "fb_v", "gate_v", "gm_pass_s")]
        op = run_deck(folder, name, loop_deck(name, iload, header, netlist), op_names)
        loop = loop_figures(folder, f"{name}_voltage_injection.txt", f"{name}_current_injection.txt")
        points[name] = (op, loop)
    (op_lo, loop_lo), (op_hi, loop_hi) = points["loop_lo"], points["loop_hi"]
    f["div_ratio"] = op_lo["loop_lo_vsns_v"] / op_lo["loop_lo_fb_v"]
    f["r_load_ohm"] = (op_lo["loop_lo_vsns_v"] - op_hi["loop_hi_vsns_v"]) / (ILOAD_HI_A - ILOAD_LO_A)
    f["gm_lo_s"] = op_lo["loop_lo_gm_pass_s"]
    f["gm_hi_s"] = op_hi["loop_hi_gm_pass_s"]
    for side, loop in (("lo", loop_lo), ("hi", loop_hi)):
        f[f"a0_{side}"] = loop["a0"]
        for key in ("p1", "p2", "z1", "ugf"):
            f[f"{key}_{side}_hz"] = loop[f"{key}_hz"]
        f[f"fit_err_{side}_pct"] = loop["fit_err_pct"]
        f[f"gain_10hz_{side}_db"] = loop["gain_10hz_db"]

    f.update(run_deck(folder, "psrr", psrr_deck(header, netlist), ["psrr_db"]))
    f["psrr_1k_db"] = f.pop("psrr_db")
    f.update(run_deck(folder, "ron", ron_deck(header, netlist), ["ron_ohm"]))
    f.update(run_deck(folder, "start", start_deck(header, netlist), ["ss_slope_v_us", "t_en_us", "iq_ua", "ipd_ua"]))
    step = run_deck(folder, "step", step_deck(header, netlist),
                    ["undershoot_mv", "gate_slew_down_v_us", "gate_slew_up_v_us"])
    f["gate_slew_down_v_us"] = step["gate_slew_down_v_us"]
    f["gate_slew_up_v_us"] = step["gate_slew_up_v_us"]
    f["gate_slew_v_us"] = min(step["gate_slew_down_v_us"], step["gate_slew_up_v_us"])
    for name in ("gm_lo_s", "gm_hi_s", "ron_ohm", "gate_slew_v_us", "ss_slope_v_us", "iq_ua", "ipd_ua", "div_ratio"):
        if f[name] <= 0:
            raise BenchError(f"{name} = {f[name]:.4g} is not positive")

    f["transistor_undershoot_mv"] = step["undershoot_mv"]
    # The transistors' figures first: a model run that fails still leaves them in the log
    for name, value in f.items():
        print(f"{name} = {value:.6g}")
    model_mv = run_model(folder, model_parameters(f), env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"],
                         env["SIGNOFF_VREF"])
    print(f"model_undershoot_mv = {model_mv:.6g}")
    print(f"undershoot_err_pct = {undershoot_error_pct(model_mv, step['undershoot_mv']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
