# Notavo

Notavo is a capacitor-less low-dropout regulator for the biopotential front end of a wearable chip on
IHP SG13G2. It takes the battery rail VIN (1.5 to 3.3 V) down to a 1.2 V analog rail at up to 20 mA
over -40 to 105 C, with only the load's on-chip decoupling of 0 to 100 pF at its output. The loop is
three-stage with negative active-feedback frequency compensation (NAFFC): Cm runs from the pass
device's gate into the N1-side cascode source of a folded-cascode first stage, and a feedforward
transconductor from N1 drives the output. Every block is sg13_hv where it meets the battery rail.

Every block is transistors and the regulator works at the typical corner. The error amplifier ea is
drawn in Magic by one script (`make layout`, layout/ea.py), passes the kit's DRC with zero errors and
matches its schematic in LVS, and every bench simulates its extracted netlist (capacitance only); the
other cells are simulated from their schematics. The error amplifier's main loop is the second
circuit's: an undegenerated lv input pair on a 6 uA tail, a folding current and a stage-2 pull-up that
track the load through a capped sense copy of the pass device, Cm 40 pF, and 150 pF of own output
capacitance. It keeps the first circuit's dead-zone slew booster, and the fast path that the load step
needs is not in the cell yet: its scratch versions, the grid model's set and the large-signal table of
the load step are in doc/design.md ("The second error amplifier on the schematic"). A real-number SystemVerilog model (src/notavo_model.sv) stands for the
regulator in the chip's top-level simulations, and doc/datasheet.md is the datasheet. The corners are
not closed: signoff/pending lists all that is open.

## Block diagram

```
 VIN ──┬──────────────┬────────────────────────────────┬─────────────┐
       │              │                                │             │
   ┌───┴───┐      ┌───┴────────────────────┐           │        ┌────┴────┐
PD─┤pdctl  ├─down►│ bias: beta multiplier, │           │  GATE  │  pass   │
   └───────┘down_b│ start-up, soft start SS├──┐        │ ┌─────►│ hv PMOS │
                  └────────────────────────┘  │ 1 uA x4│ │      └────┬────┘
                                              │ and SS │ │           │
                  ┌───────────────────────────┴────────┴─┴───┐       │
 VREF 0.6 V ─────►│ ea: folded cascode ─N1─► common source    │       │
 FB ─────────────►│     Cm: GATE → N1-side cascode source     │       ├──► VOUT (force)
                  │     feedforward N1 → VOUT, sink at VOUT ──┼───────┤
                  │     slew booster, ripple feedforward Cr   │  ┌────┴────┐
                  └───────────────────────────────────────────┘  │  cout   │ 150 pF
                        FB = VSNS / 2  ◄────────┐                └─────────┘
                                            ┌───┴─────┐
                                            │ divider │ rppd, Cff ◄── VSNS (sense)
                                            └─────────┘
```

| Port | Kind | Range | Use |
|---|---|---|---|
| VIN | supply | 1.5 to 3.3 V | battery rail |
| VSS | ground | 0 | substrate and ground, one net |
| VOUT | output | 1.2 V | force node: pass device, feedforward, own 150 pF |
| VSNS | input | 1.2 V | sense node: the divider; tie to VOUT at the load |
| VREF | input | 0.6 V | the chip's reference |
| PD | input | 0 or VIN, from a logic output with edges of about 10 ns, as the benches drive it (through 1 kOhm) | 1 powers down; a slower edge, of microseconds, lifts VOUT towards VIN before the regulator powers down |

## Results

Figures from `signoff run signoff/notavo.toml` and `signoff run signoff/ea.toml` as CI ran them on the
commit that brings in the undegenerated, load-tracking main loop (.ci/run on a clean clone, about 9
minutes on 8 cores). Every bench simulated the **extracted ea** (capacitance only, fingers merged:
make extract) with the other cells from their schematics, so each figure below is *extracted ea*.
After a run the whole table with every corner is build/signoff/notavo/spec/table.md. Rows marked open
stand in signoff/pending with their figures.

| Row | Limit | tt, extracted ea | Other corners, extracted ea | Status |
|---|---|---|---|---|
| function_tt: settled error, 0 to 20 mA, VIN 1.5, 1.8, 3.3 V | at most 2% | 0.02 to 0.49% | | met |
| function, every corner | at most 2% | 0.02% | 0.49% worst (ff_hot) | met, every corner |
| iq: quiescent current, divider excluded | at most 120 uA | 37.4 to 37.7 uA | | met |
| dropout at 20 mA | at most 300 mV | | 110 to 192 mV (192 at ss_hot) | met, every corner |
| psrr at 1 kHz, 10 mA | at least 40 dB | 54.4 dB at 3.3 V, 51.9 dB at 1.8 V | 51.5 to 57.1 dB; no operating point at 1.8 V at ss_cold and ff_cold | open |
| accuracy at 10 mA | 1.176 to 1.224 V | | 1.199 to 1.203 V | met, every corner |
| accuracy under mismatch, 30 seeds | 1.176 to 1.224 V | | 1.189 to 1.208 V | met, every corner |
| enable: settled within 2% | at most 20 us | | 8.3 to 14.5 us | met, every corner |
| enable under mismatch, 10 seeds (project) | at most 20 us | | 7.5 to 18.6 us at ss_cold and ff_cold | met |
| power_up from 0 in 10 us | at most 2% | 0.002 to 0.019% | 0.44% worst where the run ends; ff_cold, 10 mA into 100 pF: the transient stops at 7.5 us | open |
| power_up from 0 in 1 ms | at most 2% | 0.003 to 0.024% | 0.23% worst; no figure at ff_cold, 10 mA into 100 pF (same run) | open |
| pm, 0 to 20 mA, 0 to 100 pF | at least 45 deg | 52.1 to 68.0 deg | ss_hot 51.0, ff_hot 41.0, ff_cold 39.5 deg worst; no operating point at ss_cold at 1.5 and 1.8 V | open |
| pm at the worst grid point, 10 seeds (project) | at least 45 deg | 60.2 to 66.2 deg | | met |
| gain margin | at least 0 dB | 4.25 dB | 2.77 dB worst (ff_cold) where measured | open where not measured |
| undershoot, 0.1 to 20 mA in 1 us | at most 250 mV | 1196 mV | 1193 to 1197 mV | open |
| overshoot after enable (project) | at most 1.32 V | | 1.203 V worst | met, every corner |
| other overshoot rows (project) | at most 1.32 V | 1.80 V (release), 1.54 to 1.80 V (power-up), 3.26 V (line) | up to 3.30 V | open |
| GATE slew, down and up (project) | at least 2 V/us | 0.51 and 0.40 V/us | 0.21 to 0.94 V/us | open |
| model_undershoot and model_ron | at most 15%, 15 Ohm | no figure: the model's two-pole fit misses the new loop by 32% | | open |
| thin-oxide stress with PD high (project) | at most 1.5 V | 0.60 V | 0.61 V worst | met, every corner |
| ripple, settled, peak to peak (project) | at most 2 mV | | 0.001 mV worst | met, every corner |
| soft-start level (project) | 0.9 to 1.4 V | | 1.01 to 1.10 V, also over 10 seeds | met, every corner |
| power-down current (project) | at most 1 uA | | 0.05 to 0.21 uA | met, every corner |

On ea alone (`signoff run signoff/ea.toml`, same CI run, extracted ea): DRC and LVS pass; ea's gain
from FB to GATE at 10 Hz reads 83.5 dB at ss_hot (at least 56 dB), but at tt and ff_hot the bench's
sign check, which assumes one pole below 10 Hz, reads the load tracking's second slow pole as an
inverted amplifier, and at ss_cold and ff_cold no operating point converges without the transient
fallback. The row is open.

## Layout of the error amplifier

![ea as drawn by layout/ea.py](doc/ea_layout.png)

layout/ea.py places ea's 68 transistors from the kit's Magic generators in five rows (the input pair a
common-centroid cross-quad with dummies; the load mirror interdigitated A B B A with dummies; the
folding sinks and the tracking copies A B B A finger by finger, beside the tracking diode; a substrate
or well tie strip on every row), and Cm and Cr above them as cap_cmim arrays with their bottom plates
on the driven side. doc/design.md ("Layout of the error amplifier") gives the details.

| Part | Size | Area | Source |
|---|---|---|---|
| ea, whole cell | 331 x 501 um | 166,009 um2 | signoff run signoff/ea.toml, figure ea.area_um2 (drawn) |
| Cm, GATE to f1 | 36 cap_cmim of 27.1 x 27.1 um, 39.8 pF in the kit's model | 734 um2 of plate each, 26,440 um2 in all; the array 173 x 173 um | layout/ea.py, drawn |
| Cr, VIN to rr | as Cm | as Cm | layout/ea.py, drawn |
| cout, own output capacitance (its own cell) | 15 cap_cmim of 81.65 x 81.65 um, 150 pF | 100,000 um2 of plate | cells/cout.sch, schematic, not drawn |

Checks, each in `signoff run signoff/ea.toml` (kind analog), which CI runs: DRC in the kit's KLayout
deck with zero errors, LVS by netgen against build/ea.spice, and extraction with capacitance only.
The specification asks for an own script measuring the latch-up tie distance and the wide-line
spacing. It is not written, because the sign-off deck measures them: the DRC report of that run
(build/signoff/ea/drc/front.lyrdb and back.lyrdb) lists LU.b (N+ diffusion at most 20 um from a
substrate tie), M1.e and M1.f, M2.e to M5.f, and TopMetal2's wide-line rule TM2.bR among the rules
that ran, each with no error. The planted fault tests/faults/pair_cross_swap.patch draws one of the
input pair's two FB wells with its gates on VREF; DRC stays clean and the lvs check on ea catches it
(7 lv PMOS in the layout against 6 in the schematic).

## Real-number model and datasheet

src/notavo_model.sv (module notavo_model) has the top level's ports as reals (vin, vref, iload, vout,
iin) with a logic pd and an integration clock; it integrates its equations at a fixed step (1 ns by
default): regulation and load regulation, dropout as VIN less I·RON, Iq and power-down current, the
loop's poles and zero at 0.1 and 20 mA, the gate's slew limit, supply rejection at 1 kHz, soft start
and enable. Its equations, parameters and limits of use are in doc/design.md ("Real-number model").
`make model-test` (run by `make test`) compiles it with Icarus and Verilator with no warnings and runs
its self-checking bench tests/model/tb_notavo.sv at every corner's parameter set: enable, a load step,
power-down and dropout, failing on any X or Z, NaN or infinite output.

The bench model of signoff/notavo.toml (tools/model_bench.py) takes the model's parameters at each
corner from the transistors (the extracted ea, the other cells' schematics) and is to run the model's
load step with them and print the model's undershoot error against the transistors'. On the current
main loop it gives no figure at any corner: its fit of two poles and a zero to the loop misses the load
tracking's slow doublet, and the bench stops there, so model_undershoot and model_ron have no figure
(signoff/pending). The planted fault tests/faults/pass_quarter.patch leaves the pass device a quarter
of its fingers; it is not caught while model_ron has no figure.

doc/datasheet.md is generated by tools/datasheet.py (`make datasheet`, from the sign-off reports in
build/signoff/) with its curves in doc/plots/ (`make datasheet-plots`, from runs at tt named in each
curve).

## Running it

Tools: ngspice, xschem and the ihp-sg13g2 kit under PDK_ROOT, Magic and KLayout's Python module
($PYTHON_EXE) for `make layout`, and `signoff`, the workplace's sign-off
command, which this project needs and does not contain. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off; this revision ends SIGNOFF OPEN, with what is open listed in
signoff/pending. Icarus Verilog and Verilator come with the machine too. Python packages (pytest, numpy,
matplotlib) are installed by the Makefile from PyPI. A whole
CI run takes about 16 minutes on 8 cores.

```
make          # the regulator at typical: every bench at tt, the loop over its load grid, and the table
make test     # tests of the project's own measurement code and the device-rating check
```

`make signoff` runs the whole sign-off at every corner, `make looptable` regenerates doc/looptable.md
from the pass device's operating points (its grid search takes about 1.5 minutes), `make steptable`
regenerates doc/steptable.md, the large-signal table of the load step (bench step_paths at tt, about
15 s), and `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges, outside CI
(configuration crossings/notavo_crossings.toml; results in doc/design.md). `make layout` draws the
error amplifier into build/layout/ea.gds, which CI builds before it signs off, and `make layout-picture`
renders doc/ea_layout.png from it.

| Folder | Contents |
|---|---|
| cells/ | xschem schematics, one cell each, netlisted into build/; bias and pdctl are typed out by tools/schematic (make schematics) |
| src/notavo.spice | the top level, which only connects the cells |
| src/notavo_model.sv | the real-number model |
| layout/ | ea.py, the Magic script that draws the error amplifier; picture.py, which renders doc/ea_layout.png |
| benches/ | one ngspice deck per bench |
| signoff/ | the configurations (notavo.toml, the regulator; ea.toml, the error amplifier alone with its layout), the locked limits and the pending list |
| crossings/ | the configuration of the crossings run, outside CI |
| tools/ | the loop-gain measurement, the grid model and loop table, the large-signal step table, the device-rating check, the schematic writer, the finger merge of the extracted netlist, the model bench, the datasheet generator |
| tests/ | their tests, the bench measures' tests on stand-ins, the model's bench (tests/model), cases and the planted faults (start-up, layout, pass device) |
