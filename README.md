# Notavo

Notavo is a capacitor-less low-dropout regulator for the biopotential front end of a wearable chip on
IHP SG13G2. It takes the battery rail VIN (1.5 to 3.3 V) down to a 1.2 V analog rail at up to 20 mA
over -40 to 105 C, with only the load's on-chip decoupling of 0 to 100 pF at its output. The loop is
three-stage with negative active-feedback frequency compensation (NAFFC): Cm runs from the pass
device's gate into the N1-side cascode source of a folded-cascode first stage, and a feedforward
transconductor from N1 drives the output. Every block is sg13_hv where it meets the battery rail.

This is the first whole regulator: every block is transistors on the schematic and it regulates at the
typical corner. The error amplifier is not drawn yet, the corners are not closed, and the real-number
model is not written; signoff/pending lists all that is open.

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
                  └───────────────────────────────────────────┘  │  cout   │ 20 pF
                        FB = VSNS / 2  ◄────────┐                └─────────┘
                                            ┌───┴─────┐
                                            │ divider │ rppd, Cff ◄── VSNS (sense)
                                            └─────────┘
```

| Port | Kind | Range | Use |
|---|---|---|---|
| VIN | supply | 1.5 to 3.3 V | battery rail |
| VSS | ground | 0 | substrate and ground, one net |
| VOUT | output | 1.2 V | force node: pass device, feedforward, own 20 pF |
| VSNS | input | 1.2 V | sense node: the divider; tie to VOUT at the load |
| VREF | input | 0.6 V | the chip's reference |
| PD | input | 0 or VIN | 1 powers down |

## Results

Figures from `signoff run signoff/notavo.toml` on the schematic netlists (no layout is extracted yet),
the run that CI makes; the whole table with every corner is build/signoff/notavo/spec/table.md after a
run. Only the typical corner is closed in this first circuit.

| Row | Limit | Schematic, tt | Status |
|---|---|---|---|
| function_tt: settled error, 0 to 20 mA, VIN 1.5, 1.8, 3.3 V | at most 2% | 1.57% (worst at 1.5 V) | met |
| iq: quiescent current, divider excluded | at most 120 uA | 69 uA | met |
| dropout at 20 mA | at most 300 mV | 242 mV | met at tt, open at ss_hot (338 mV) |
| psrr at 1 kHz, 10 mA | at least 40 dB | 43 dB at 1.8 V, 46 dB at 3.3 V | met at tt |
| accuracy at 10 mA | 1.176 to 1.224 V | 1.2000 V | met, every corner |
| accuracy under mismatch, 30 seeds | 1.176 to 1.224 V | 1.10 to 1.31 V | open |
| enable: settled within 2% | at most 20 us | 10.7 us | met at tt, open at ss_cold and ff_cold |
| power_up from 0 in 10 us and 1 ms | at most 2% | 0.05% and 0.001% | met at tt, open at ff_cold |
| pm, 0 to 20 mA, 0 to 100 pF | at least 45 deg | 28 to 109 deg | open, 7 of 15 points below |
| undershoot, 0.1 to 20 mA in 1 us | at most 250 mV | 1.2 V | open |
| overshoot rows (project) | at most 1.32 V | 1.2 to 3.3 V | open |
| soft-start level (project) | 0.9 to 1.4 V | 1.01 to 1.10 V | met, every corner |
| power-down current (project) | at most 1 uA | 0.17 uA | met, every corner |

The loop table beside the simulated margins is in doc/design.md and doc/looptable.md; the design
review table is doc/design_review.rst; design failures and their fixes are in doc/failures.md.

## Running it

Tools: ngspice, xschem and the ihp-sg13g2 kit under PDK_ROOT, and `signoff`, the workplace's sign-off
command, which this project needs and does not contain. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off; this first circuit ends SIGNOFF OPEN, with what is open listed in
signoff/pending. Python packages (pytest, numpy) are installed by the Makefile from PyPI.

```
make          # the regulator at typical: every bench at tt, the loop over its load grid, and the table
make test     # tests of the project's own measurement code and the device-rating check
```

`make signoff` runs the whole sign-off at every corner (about 4 minutes on 8 cores), and `make looptable`
regenerates doc/looptable.md.

| Folder | Contents |
|---|---|
| cells/ | xschem schematics, one cell each, netlisted into build/; bias and pdctl are typed out by tools/schematic (make schematics) |
| src/notavo.spice | the top level, which only connects the cells |
| benches/ | one ngspice deck per bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tools/ | the loop-gain measurement, the loop table, the device-rating check, the schematic writer |
| tests/ | their tests, cases and the planted start-up fault |
