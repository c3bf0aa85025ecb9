# Notavo design notes

These notes cover the regulator on the schematic: every block as transistors, regulating at the
typical corner, with the first circuit's error amplifier and the work towards its successor. Figures marked *hand* come from the chapter-5 equations of "A Low-Dropout
Regulator with Negative Active-Feedback Frequency Compensation" (Huang, master's thesis, chapters 3
and 5) with operating points from the kit; figures marked *schematic* come from ngspice runs of the
schematic netlists, named with the bench that made them, unless they say they come from the extracted ea.

## Loop

The loop has three inverting stages: the folded-cascode first stage from FB to N1, the common-source
second stage from N1 to GATE, and the sg13_hv PMOS pass device from GATE to VOUT. Cm runs from GATE
to the source of the NMOS cascode on the N1 side, so its current reaches N1 through the cascode: this
is the negative active feedback, and it makes N1 the dominant node with a left-half-plane zero at
g_ma/Cm. The feedforward transconductor copies stage 2 (MF1, gate on N1) and mirrors its current into
VOUT, so a rise of N1 raises the current into VOUT, in step with the main path.

We met three conflicts of the plan's loop budget in simulation, and each set a part of the circuit:

- With an undegenerated lv input pair (gm1 near 50 uS), the loop gain above the NAFFC zero stays flat at
  beta gm1 A3/g_ma, which is well above 1 when A3 is 100 to 200, and it only falls at the stage-2 pole
  pair near 10 MHz. Every load with no capacitance oscillated. The first circuit degenerated the pair by
  150 kOhm of rppd on each side (gm1 near 5 uS). The cell now has the undegenerated pair (gm1 65 uS)
  with load tracking and 150 pF of own output capacitance instead ("The undegenerated main loop in the
  cell", below).
- At 1 to 5 mA with no load capacitance the output pole sits at the crossover. Notavo has its own
  output capacitance (cell cout, now 150 pF), so the load's 0 to 100 pF becomes 150 to 250 pF at the loop.
- At light load with 100 pF the crossover lies between the output pole and the feedforward zero (R1).
  Cff across the divider's upper half is a 20 pF phase-advance network (zero near 100 kHz, pole near 200 kHz).

The probe of the loop bench sits between VOUT, where the pass device and the feedforward drive, and
VSNS, which feeds the divider. Every loop passes it, and Tian's two injections there give the return
ratio (tools/loopgain.py). The phase margin is the smallest over every unity-gain crossing, and the gain
margin is read at each -180 degree crossing above the first unity-gain crossing.

### Loop table and grid model

The first hand table put operating points into eqs. 5-4 to 5-9 and failed from 1 mA up. It is
replaced by a grid model (`make looptable`, tools/looptable.py --grid, output in doc/looptable.md). The
model writes one current equation per node: folding node, N1, GATE, VOUT, VSNS and FB, with the pass
device's Cgd, stage 2's Cgd, Cff and the own output capacitance. It takes the pass device's gm, gds,
Cgs and Cgd from the kit at every load and corner (bench pass_op), and reads the loop gain the way the
loop bench's probe does. The stage currents are a fixed part plus a ratio of the pass current, the
load-tracking bias, and gm comes from the same bench's sweeps of each device kind.

The first search (6,912 sets) held each set to GATE slew of at least 2 V/us from the tail alone,
tail/Cm. The 20/1 lv pair runs in weak inversion (gm/Id near 26 /V), so that slew forces gm1/Cm to
2.6e7 /s or more, the NAFFC zero gma/Cm then sits at 1 to 33 MHz, above the crossover, and no set
reached 45 degrees (best worst case 19.5 degrees at ff_cold, 20 mA, 100 pF).

The second error amplifier takes the load step with a path of its own (below, "The second error
amplifier on the schematic"), so the search now asks the main loop only to take the load back from that
path: gm1/Cm of at least 1e6 /s at every corner, with the offset budget (sigma of VOUT at most 0.6% at
10 mA, gm1 at least 20 uS), ea at most 50 uA at no load and the no-load balance as before. The model
also carries the fast path's rest conductance, a transconductance from FB into VOUT with one pole at
20 MHz, since its rest current is not zero. It also carries the conductance that a pull-up tracking the
pass current puts on GATE (stage 2's ratio times gmPT), and a ceiling on the sense current (track_max),
as the cell now has both. A coarse grid of 38,880 sets and refined grids round its five best sets take
about 2.5 minutes (`make looptable`, model figures, doc/looptable.md):

| Corner | Worst pm | gm1 | gm1/Cm | Offset sigma | ea at no load |
|---|---|---|---|---|---|
| tt | 62.0 deg at 0 mA, 100 pF | 78.6 uS | 1.96e6 /s | 0.22% | 35.9 uA |
| ss_cold | 61.3 deg at 0 mA, 100 pF | 94.4 uS | 2.15e6 /s | 0.21% | 35.9 uA |
| ss_hot | 65.5 deg at 0 mA, 100 pF | 65.0 uS | 1.48e6 /s | 0.23% | 35.9 uA |
| ff_cold | 58.5 deg at 20 mA, 0 pF | 94.9 uS | 2.64e6 /s | 0.22% | 35.9 uA |

The set is an 8 uA tail, Cm 40 pF, folding branches of 2 uA plus I_pass/548 each, stage 2 at
0.63 uA plus I_pass/100, 1 uA of feedforward, 100 pF of own output capacitance, no Cff, the 12 uA sink,
tracking devices of 1000 um2 a branch and 100 uS of fast-path conductance at rest (1 uA a side); the
search without the fast path's conductance reaches 62.3 deg (a 5.66 uA tail, folding and stage 2 each
I_pass/173 beyond their fixed parts, Cff 2.5 pF). The paragraph below was written for the search
before the GATE conductance was modelled (63.9 deg at tt, 59.1 deg worst). At tt
and ss the binding point is no load with 100 pF, where the crossover (0.25 to 0.42 MHz) sits only about
twice above the zero gma/Cm (91 to 177 kHz). At ff_cold it is 20 mA with 100 pF (A3 179, C2 99 pF).
Without the fast path's conductance the same search reaches 56.4 degrees, so 45 degrees does not need
it; at 0, 25, 50 and 100 uS the chosen set gives 50.2, 53.0, 55.7 and 59.1 degrees. Cm, the own
capacitance, the fixed parts, stage 2's ratio, Cff and the conductance all end at an edge of the search,
so the optimum lies beyond it, and the set costs about 140 pF of cap_cmim. The model does not hold the
large signal: stage 2 rests at 0.4 uA at no load, and the device figures below the pass_op bench's
0.5 uA are extrapolated with gm and gds proportional to the current. The transistors have not
confirmed this set (below).

### Load tracking on the schematic

We ran the same question on transistors, with variants of ea in a scratch copy of the tree. The
benches were those of the project, at tt, on the schematic (`signoff sim ... loop --corner tt` over
the 15 points). Each variant is recorded here because none of them was taken into cells/ea.sch.

| Variant | pm at tt, 15 points | Other rows at tt |
|---|---|---|
| 1: undegenerated pair (gm1 47 uS), Cm 2 to 6 pF, tracking on the folding branches and stage 2, 100 pF own capacitance | negative at every point; crossover 3 to 20 MHz | not run |
| 2: the first circuit's core, booster removed, folding current 0.2 uA + I_pass/250 (held to 16 uA), stage-2 pull-up 16 uA, Cr removed | 45.0 to 121.8 deg, worst at 1 mA, 0 pF | function 10.1%, enable 32 us, psrr 20 dB, power_up_fast 100%: GATE moves at about 1 uA over Cm's 40 pF |
| 3: variant 2 with the booster | 39.6 to 114 deg | function 1.3%, enable 11.6 us, psrr 20 dB, overshoot_release 1.80 V |
| 4: variant 3 with Cr and its replica sinks cut to 0.25 uA | no operating point regulates at 14 of 15 points | not measured |
| 5: variant 2 with each input device on its own 4 uA source and the 300 kOhm degeneration between the sources (no I·R in the stack) | 40.9 to 118 deg, 14 of 15 points at 45 or more | function 3.4%, enable 22 to 37 us, undershoot 1.20 V, psrr 22 dB |
| 6: variant 5 with a gate-coupled fast path into f1 (2 pF from VSNS to weak-inversion devices, rppd-biased) | 6 of 15 points have no regulating operating point | function 15%, undershoot 1.15 V; the fast path's bias nodes drift above VIN and it is off when the step comes |
| 7: variant 2 with capacitively coupled common-gate paths from VSNS: 5 pF down path mirrored x40 into N1, 1 pF up path x4 into N1 and GATE (about 40 variants) | no regulating operating point at the loop's points (rest currents into N1 unbalanced) | undershoot 278 to 334 mV at 100 pF, release 1.80 V, function 6 to 18%, enable 30 to 36 us |
| 8: variant 3 with the booster's threshold replaced by an exponential output: 4 uA preamplifier pair into 240 kOhm rppd loads from a replica node, 4u/1u weak-inversion devices resting 0.48 V below it (0.05 to 2.5 nA over the corners run), mirrored x2 into f1 and f2 and x3 into a GATE pull-up | 45.9 to 115 deg at all 15 points; ff_hot 33.7 to 97.9 deg | function 0.96 to 1.81%, enable 11.8 to 19.9 us but 1.67 V overshoot at 0 pF and 10 mA, undershoot 1.20 V, psrr 20.5 dB; with Cr restored no operating point converges at 1.8 V |

So tracking the folding current lifts the light-load margins with capacitance from 28 to at least
45 degrees, as the model says it should. It also leaves GATE's slew at the folding current over Cm,
which the function, enable and power-up rows cannot live with. The undershoot was tried three times
on variant 2: with no fast path (1.19 V), with a capacitively coupled fast path of 2 pF and a mirror
gain of 10 into GATE's pull-down and pull-up (1.18 V), and with 4 pF and a gain of 20 (1.03 to 1.09 V).
A waveform of the last run (ls_wave probe, 50 ns samples) shows the fast path working for the first
50 ns: GATE falls 0.15 V and VOUT dips only to 1.11 V. Then Cm drags f1 from 0.47 V to 0.1 V, the
cascode pulls N1 down, stage 2 turns off, and the fast path's own loop rings at about 4 MHz. VOUT
then sits at 0.75 to 0.95 V while about 1 uA of folding current recharges Cm's 14 pC.

The conflict is general. With the pass device's A3 up to 218, a Miller-type loop needs gm1/Cm of at
most about 2e5 /s, and a GATE slew of 2 V/us then needs an available current of about 10 V times
gm1, which no linear stage gives (its I/gm is 0.05 to 0.3 V). So the slew has to come from a
nonlinear element. The dead-zone booster is one, and the next circuit drops it. The other is a fast
path into GATE. That path must also deliver Cm's charge at f1 (about 0.7 of its GATE current, at no
static current) and must have a damped local loop of its own. It is the next circuit's main block.

Variants 7 and 8 close part of the gap. A derivative path pushing straight into N1 brings the
undershoot to 278 mV, but its rest current at N1 cannot be balanced and the loop loses its
operating point. An exponential booster with no threshold keeps the small-signal margins (variant 8),
but it feeds the same nodes as the main path. There it only multiplies the loop gain at large signal:
outputs stronger than a few uA relay-oscillate at 4 to 5 MHz, and the weak version that does not is
too weak for the step. Both runs point to a path with a single integrator, acting at VOUT or at a GATE
of defined impedance, as the next structure.

By hand, an exponential element (weak inversion, about 36 mV an e-fold) that must give some 50 uA
within the 120 mV release budget has about 60 times the small-signal gain that the loop allows the
main path (beta gm1 near 2.5 uS). A linear preamplifier ahead of it, with a gain of about 4, moves the
e-folds to the preamplifier's output and leaves the small-signal gain at nA bias small. That is the
structure we take forward. The undershoot and the light-load margins stay
open in signoff/pending with these figures.

## The second error amplifier on the schematic

The step's budget is set by the charge that VOUT loses before anything answers: 20 mA/us into 120 pF
takes VOUT 250 mV down in 55 ns with no added current, and 20 pF in 22 ns. `make steptable`
(benches/step_paths.sp, tools/steptable.py, doc/steptable.md) measures each path against that budget
on the regulator at its operating point. VOUT is held by 10 uF, an error e is stepped onto VSNS, and
the bench prints the current that ea's VOUT pin and the pass device add at 50 ns, 100 ns and 1 us, for
e up to 300 mV at 0.1 and 20 mA. The tool integrates those currents over the specification's ramp and
reads the hand-over of a closed-loop step: the time after which ea's VOUT pin carries less than 10% of
the step. On the landed ea (tt, schematic) nothing answers within the window. At 250 mV of error
ea's pin adds 8 uA by 100 ns and the pass device 0.15 mA at 0.1 mA (3 mA at 20 mA), so the modelled
dip passes 250 mV at 55 ns (120 pF) and 22 ns (20 pF), as with no path at all.

We built versions of the second ea in a scratch copy of the tree, each a SPICE netlist in place of
build/ea.spice, and ran the project's benches on them on the schematic (`signoff sim
signoff/notavo.toml BENCH --corner CORNER --schematic`, tt unless a corner is named). Attempts 6 to 8
put behavioural elements into the scratch netlist to sort the means, as the review's ideal runs did;
none of those elements is in the product. None of the versions is in cells/ea.sch, because none holds
the loop's operating point, its margins and the step together yet. Each is recorded with the figure
it gave.

| Attempt | What was tried | Figures (tt, schematic, 100 pF unless named) |
|---|---|---|
| 1 | Fast path at VOUT: a 4 uA lv PMOS preamplifier on FB against VREF and SS, 180 kOhm rppd loads to a diode-referenced node, 3.75 uA sinks that set the rest point, lv NMOS exponential devices (3/0.3 um), a x200 mirror into a 600 um hv PMOS from VIN into VOUT and a x100 mirror into an NMOS sink; undegenerated 4 uA input pair, Cm 20 pF | load_step: undershoot 1186 mV, release 1.71 V: the 600 um source gives about 10 mA at a 1.35 V gate drive and GATE falls at 0.22 V/us, so VOUT still collapses at 20 mA |
| 2 | Attempt 1 with a 1500 um source and a 600 um sink, and the fast path's exponential currents also added to stage 1's tail and, through a mirror, to both folding sinks (an adaptively biased input stage, no dead zone) | undershoot 731 mV, then 275.6 mV once the sink copy was added (without it the boosted tail overflowed f1 and Cm lifted GATE by 0.47 V); release 1.326 V; GATE slew 2.58 V/us down, 0.50 up; VOUT rings at 25 MHz for about 1.5 us |
| 3 | Attempt 2 without the devices at VOUT: only the adaptive tail and sinks | VOUT held within 150 mV for the first 300 ns, then a 20 MHz ring while the boost lasts: 274 mV and 1.40 V; with the rest point moved by 0.25 to 0.75 uA of sink, 205 to 313 mV at 100 pF and 568 to 1185 mV at 0 pF |
| 4 | The small-signal loop of attempts 2 and 3 (loop, 15 points). Every attempt carries load tracking: a 3 um sense copy of the pass device mirrored x2 into both folding sinks, beside the undegenerated pair | attempt 2: 44.7 and 57.5 deg at 0 and 0.1 mA with no load capacitance, 31.8 and 35.1 deg with 100 pF, -7.7 and 45.7 deg at 1 mA, no DC operating point at 5 and 20 mA; attempt 3: 27.1 to 57.5 deg at 0 and 0.1 mA, no DC operating point from 1 mA up. The same mirror added to the landed ea also loses the operating point at 5 mA; it converges with the tracking current capped at 0.5 uA and not at 2 uA |
| 5 | Attempt 2 with cout raised from 20 to 100 pF, and attempt 2 with the preamplifier degenerated two and four times more (one e-fold per about 28 and 38 mV at VOUT) | 286 mV at 100 pF and 405 mV at 0 pF with 100 pF of own capacitance, still ringing at about 20 MHz; 446 and 602 mV with the gentler preamplifier, and 1.35 to 1.69 V on release |
| 6 | A dV/dt path in behavioural elements (scratch only): FB through 3 pF and 150 kOhm into a 0 V sense, its current times K pulled from GATE on a fall and pushed into GATE on a rise, beside the undegenerated main loop of attempt 1 with a 6 uA tail and Cm 40 pF | 191, 100 and 63 mV for K of 100, 200 and 300, at 0 and 100 pF, regulating before the step; release 1.80 V, since M12 pulls GATE back down once Cm lifts f1 and N1; with the rise path also pulling N1 down (times 50) 1.46 V, and with the rise doubled 1.40 V at 100 pF and 1.44 V at 0 pF |
| 7 | Attempt 6 with a matching current into f1, so that Cm's charge does not reach the folding node | the output creeps: 1.09 V 28 us after enable, as the f1 current cancels stage 1 on every slow ramp (soft start, enable) |
| 8 | Attempt 6 on the landed ea (degenerated pair, booster) | the output creeps to 1.12 V and power_up_fast reads 10 to 66%: 5 uS of gm1 cannot override the path |
| 9 | Attempt 6 in transistors: 10 pF from FB into a class-AB common gate (NMOS for the fall, PMOS with its own well for the rise), two mirrors of gain 30 to 120 into GATE, on the landed ea | 476 to 912 mV, release 1.80 V: the common gate needs 80 to 200 mV at its source before it carries the path's current, which the 25 to 50 mV at FB never gives, and a rest current large enough to avoid that, multiplied by the mirrors, unbalances stage 2 (N1 at 0.07 V at rest) |
| 10 | Load tracking that keeps its DC point (below) on the landed ea, with the folding sinks cut from 12 to 1.5 uA, Cr's replica sinks from 2 to 0.5 uA and the minimum-load sink raised from 12 to 48 uA (loop, all 15 points, five corners) | tt: 48.2 to 108 deg at every point; ff_cold 43.0 and ff_hot 40.9 deg worst; ss_hot 51.6 deg worst where it regulates (not at 20 mA, 1.5 V); ss_cold no operating point, as before; psrr 49.1 dB, dropout 264 mV, enable 11.1 us at tt; but power_up_fast 2.2 to 65% (a relaxation cycle at ff_hot between 0 and 3 V), as the booster overruns the small folding current |
| 11 | Attempt 10 with 6 uA folding sinks, and with the booster's mirrors cut to 5 and 4 or 10 and 8 units | 6 uA: power_up_fast 0.13 to 3.3%, pm 32.7 deg worst at tt; weaker booster: power_up_fast 11 to 97% |
| 12 | The undegenerated loop of attempt 1 with the tracking of attempt 10 and 5.5 uA folding sinks | -44 to 1 deg at 1 to 20 mA with no load capacitance; with 100 pF of own capacitance 37 to 72 deg where it converges, and no DC point at 0.1 and 5 mA |
| 13 | The dV/dt path of attempt 6 in transistors, beside the undegenerated pair of attempt 1 (6 uA tail) and 100 pF of own capacitance: VOUT through 2.5 pF into the source of an 8 uA class-A common gate (hv NMOS 8/0.5 um, its source held by an 8 uA sink, its gate by a diode replica); its drain current copied twice by a PMOS mirror; 1.25 times the rest current subtracted from one copy, whose excess drives an NMOS mirror of 30 pulling GATE down, and 0.75 times from the other, whose deficit drives a PMOS mirror of 30 pushing GATE up. The subtraction leaves both mirrors off at rest, so the path adds nothing to the small-signal loop | undershoot 106 mV at 100 pF and 172 mV at 0 pF at 1.8 V (mirror of 25: 133 and 181 mV); GATE slew 3.9 to 4.4 V/us down and 1.8 to 2.3 up; release 1.80 V; loop at the 15 points 28.9 to 81.3 deg, as the main loop alone. With 20 pF of own capacitance it limit-cycles at rest at 0 pF. At 3.3 V with no load capacitance it holds VOUT near VIN after power-up (the path opposes every fall faster than its 0.8 V/us threshold, and 0.1 mA into 100 pF falls faster), and power_up_fast reads 25 to 29% at 10 mA. Blocking the fall side with the booster pair's high-side current while VOUT is above its set point lets it regulate at 3.3 V (65 to 145 mV), but a threshold high enough for 3.3 V (1.5 to 2 times the rest current) gives 336 to 865 mV at 1.8 V |
| 14 | The cell as it now stands ("The undegenerated main loop in the cell", below), and the steps to it | tt 52.5 to 80.0 deg, ff_hot 50.2 to 68.2, ss_hot 51.3 to 110.7, every point converging by gmin stepping |
| 15 | Attempt 13's path on the cell of attempt 14 (150 pF of own capacitance), each side gated by the error's sign: an lv PMOS pair of its own (2 uA tail, 4/1 um, FB against VREF and SS) adds its high-side current, times 3, to the fall side's subtraction, and its low-side current, times 6 through a PMOS mirror, to the rise side's, so that neither side fights the output on its way back to the set point; fall threshold 1.05 and rise threshold 0.9 times the 8 uA rest current. The best set has mirrors of 40 into GATE and a rise-side copy of 20 that pulls N1 down | load_step (a tree that still carried the start-up hold, which acts only at start): undershoot 156 mV at 100 pF and 179 mV at 0 pF at 1.8 V, GATE slew 4.8 to 5.4 V/us down and 5.1 to 5.2 up, release 1.76 to 1.78 V; with the N1 copy at 10, 64 and 152 mV at 3.3 V but 1.27 V settled with no load capacitance. Without the N1 copy, mirrors of 30: 147 and 282 mV at 1.8 V, 60 and 72 mV at 3.3 V; mirrors of 40: 93 and 178 mV. On the tree without the hold, best set: loop at tt 52.3 to 81.1 deg at 1.8 V (gain margin 2.4 dB), but no operating point at any 3.3 V point; function 19% at 1.5 V and 45% at 1.8 V (the 3.3 V run not finished); power_up_fast 40 to 41% with 10 mA, as VOUT stays at 1.69 V after the 10 us ramp (the gate only raises the fall side's threshold by 6 uA, while 10 mA would pull the output down at 40 V/us, 100 uA through Cs; attempt 16 shows that this is not the whole cause) |
| 16 | Attempt 15's best set with the gate made a switch: the gate pair's high side less a 1.5 uA sink (so that nothing flows within about 40 mV at FB) mirrored 160 times into the fall side's input, which takes up to 80 uA from it while VOUT is high; fall threshold 1.1 times the rest current | undershoot 460 mV at 100 pF and 650 mV at 0 pF at 1.8 V; at 3.3 V the output rests at 1.37 to 1.38 V before the step; power_up_fast still 38.8% with 10 mA (1.73 V highest), so the fall side is not what holds the output up after the power-up; not understood yet |

The step table of attempt 2 (step_paths on the scratch copy, tt, schematic) shows the path doing what
the budget asks: at 150 mV of error it adds 14.4 mA by 100 ns at 0.1 mA, the modelled dip over the
first 100 ns is 187 mV at 120 pF (138 mV with the 20 mA point's currents), and the closed-loop step
hands the load back to the pass device in 1.6 us with 382 mV of undershoot. The loss is in the ringing.

The ringing follows from the path's own loop, and it behaves as a relay: with 200 pF on VOUT
(attempt 5) it kept its 20 MHz, which the path's delay sets, and only its amplitude fell. An output whose current grows one e-fold per 20 mV of
VOUT has a transconductance of I/20 mV at VOUT, 0.25 S at 5 mA, and with 120 pF its loop crosses over
near 330 MHz. The preamplifier's pole (about 7 ns, 180 kOhm on 40 fF) and the mirror's pole (the
source device's gate, several pF, charged by tens of uA) sit at 5 to 20 MHz. Such a loop is damped only
while g/C stays below about half the inverse of its delay: with 20 ns of delay that caps the path at
3 mS with 120 pF and 0.5 mS with the own 20 pF, or 0.75 mA within the 250 mV window. An exponential
path is therefore too strong once it is on, and a linear one too weak. The adaptive tail moves the same
problem into the main loop. Its boost raises gm1 while the pair is still within its linear range
(about 140 mV at VOUT), and the boosted crossover outruns the non-dominant poles.

**Load tracking and the DC operating point.** The loop bench's operating point is found only by
dynamic gmin stepping (source stepping fails even for the landed ea). With a tracking mirror that
stepping folds: while gmin is large GATE sits low, the sense device runs at full drive, its copies pull
f1 and f2 to a few mV, the weakened cascodes carry equal small currents and the pair's signal is lost,
so M12 holds GATE low (5 mA, tt: GATE 0.03 to 0.30 V, sense current 61 to 77 uA against 5.4 uA at the
real point). At 20 mA there is also a true second solution, VOUT at 0.06 V, where the folding branches
would need 55 uA against the PMOS mirror's 45 uA. What converged by itself at 0 to 25 mA at tt on the
landed ea: the sense device fed through a PMOS current source from the bias (a soft ceiling near 8 uA,
which compresses the tracking to about 7 uA at 20 mA), copies of one or two into the folding sinks, and
a 0.14 uA pull-down on N1 matched by an equal sink on f2. The pair cancels while the folding stage
works; when f1 and f2 collapse the f2 sink cannot draw, N1 is pulled low and GATE is released. It
costs -0.25% of regulation at 20 mA. These runs used the bench's deck directly with ngspice's own
operating point; convergence held at every load tried, but it rests on a small margin.

**What the runs show.** The margins can be held at every tt point on the schematic with the landed
structure (attempt 10), and the step can be held to about 100 mV at tt by a dV/dt path into GATE that
pulls N1 down on a rise (attempt 6), but not with the landed main loop: the path needs a main loop
that can override it on slow ramps, an undegenerated pair, and that loop has not yet kept both its DC
point and its margins (attempt 12). The order of work this sets for the next version:

- the undegenerated main loop of the grid set with 100 pF of own capacitance, its tracking as above and
  stage 2 tracking the load, until it converges and holds its margins at the 15 points (done on the
  schematic at tt, ss_hot and ff_hot, with 150 pF: below);
- then the dV/dt path in transistors: class-AB common gates whose rest current is subtracted by a
  replica of themselves (the same devices and bias, no cap), so that the rest can be large enough for a
  low input impedance while the mirrors into GATE and N1 carry only the signal;
- the booster removed once that path carries enable and power-up;
- the exponential path at VOUT only with its gain capped where its current is large.

The transistor path of attempt 13 shows that the step can be held below 250 mV at tt without a dead zone in the error: a dV/dt path whose rest current is subtracted leaves the small-signal loop alone, and its mirrors, a few um wide, turn on within a few ns. What it lacks is a condition on the output's level. A path proportional to dVOUT/dt cannot tell a dip below the set point from a fall towards it, so it fights the output coming down from any overshoot at the rate the load sets, and its threshold in V/us cannot be both below the step's first 20 ns and above the unloaded fall at 3.3 V. The next version gates each side by the error's sign through a pair of its own, and makes the mirrors' copy errors independent of VIN (cascodes, or the 2 um lengths tried last), so that one threshold holds from 1.5 to 3.3 V.

Gating each side by the error's sign (attempt 15) lets the path regulate from 1.5 to 3.3 V, and on the cell with the undegenerated main loop its best set meets the step's budget at tt, 1.8 V: 156 and 179 mV at 100 and 0 pF, GATE at about 5 V/us both ways, with a rise-side copy that pulls N1 down so that M12 lets GATE go. Two things keep it out of the cell. After the 10 us power-up with 10 mA the output hangs at 1.69 V. The gate only raises the fall side's threshold, but a gate that takes the fall side's input away while VOUT is high (attempt 16) left the output at 1.73 V, so the cause is elsewhere in the path and still open. And with the path the loop bench finds no operating point at 3.3 V. The release still reaches 1.76 V, as the rise side is class A (8 uA of rest current times the mirror); a PMOS common gate beside the NMOS one would make it class AB.

### The undegenerated main loop in the cell

cells/ea.sch now carries the first item of that order. The pair is undegenerated on a 6 uA tail, the
folding current and stage 2 track the load through a capped sense copy, and cout is 150 pF. The
booster, the ripple feedforward, the feedforward and the power-down devices are as before. Sizes came
from the grid model's structure (tracked folding current so that gma follows gmPT, Cm 40 pF, own
capacitance at the output), then from operating points on the schematic, as below (tt, 1.8 V,
operating-point deck on the schematic netlists; z = gma/2 pi Cm, wc = beta gm1 gmPT/(gma CL) with the
150 pF of cout and no load):

| Load | gm1 (uS) | folding (uA) | gma (uS) | stage 2 (uA) | gm2 (uS) | sense (uA) | gmPT (mS) | z (kHz) | wc (MHz) | crossover, 0 pF, loop bench (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 64.9 | 1.44 | 34.9 | 4.1 | 64 | 0.021 | 0.47 | 139 | 0.46 | 0.41 |
| 0.1 mA | 64.9 | 1.64 | 38.9 | 4.6 | 69 | 0.12 | 2.66 | 155 | 2.4 | 1.60 |
| 1 mA | 65.0 | 3.03 | 63.0 | 8.1 | 99 | 0.83 | 14.3 | 251 | 7.8 | 5.22 |
| 5 mA | 65.0 | 6.83 | 113 | 17.9 | 160 | 2.78 | 39.3 | 449 | 12.0 | 8.48 |
| 20 mA | 65.0 | 11.5 | 160 | 32.6 | 226 | 5.68 | 82.6 | 635 | 17.9 | 11.7 |

- Input pair: 20/1 um lv PMOS at 3 uA a side, gm1 65 uS at tt (52 to 77 uS over the model's corners),
  gm1/Cm 1.6e6 /s with Cm 40 pF. Offset at 10 mA by hand (A_VT 2.2, 7.0 and 4.5 mV um): pair 0.70 mV,
  folding sinks 0.88 mV x gm/gm1 0.37, tracking copies 0.49 mV x 0.5, folding mirror 0.80 mV x 1.2;
  1.3 mV at FB, sigma of VOUT about 0.21%.
- Folding current 1.5 uA fixed (sink 2.5 uA plus Cr's 2 uA replica against the 3 uA half tail): the
  zero gma/Cm sits at 139 kHz at no load, below the 0.29 MHz crossover with 100 pF. With 2.7 uA (and
  100 pF of cout) it sat at 227 kHz and the margin there was 40.3 deg.
- Tracking: a 3/0.5 um sense copy of the pass device (1/1000) fed from a 6 uA PMOS source (its
  ceiling), a 10/20 um diode, x2 copies into both folding sinks and x1 into a x5 PMOS mirror that adds
  to stage 2's 4 uA pull-up (with 2 uA, GATE rose too slowly once the pass device turned on during
  enable, and the output reached 1.80 V at 0 mA into 100 pF). The ceiling caps the sense where gmin
  stepping holds GATE low; attempt 10's N1 pull-down is left out, as it broke gmin stepping at ff_hot once stage 2 tracked the load.
- Stage 2 at 8/1 um: it keeps N1 at least 0.12 V above f1 at no load at ff_hot (16 um put the N1-side
  cascode in triode there and the margin at -44 to -102 deg), and N1 below 0.95 V at 20 mA, 1.5 V.
- Own capacitance: 150 pF (15 cap_cmim squares of 81.65 um, about 100,000 um2). With 100 pF the tt
  points held 47 to 77 deg but ff_hot fell to 25.5 deg at 20 mA with no load (crossover 23 MHz).
- A clamp on Cr's plate (MCL1, with MCL2 on the replica): without it a 10 us input ramp left f2 without
  Cr's 2 uA sink for 24 us and power_up_fast read 5.4% at no load.

On the schematic (`signoff sim signoff/notavo.toml BENCH --corner C --schematic`): loop 52.5 to 80.0
deg at tt (gain margin 4.8 dB at 1 mA, 0 pF), 50.2 to 68.2 deg at ff_hot, 51.3 to 110.7 deg at ss_hot
(at 20 mA, 1.5 V the crossover is 0.33 MHz, near dropout), 49.3 to 70.2 deg at ff_cold at 3.3 V, every
operating point found by dynamic gmin stepping, except at ff_cold, 1.8 V, where 12 of the 15 points
find none, as before;
pm_vin 52.5, 49.3 and 51.6 deg worst at tt, ff_hot and ss_hot; power_up_fast 0.47% at tt and 0.20% at
ff_hot, overshoot_power_up 1.80 and 2.38 V (as pending); function 0.49% worst at tt and ff_hot; enable
9.1 to 10.2 us with 1.2003 V highest; psrr 51.9 and 54.4 dB; iq 37.8 uA; load_step at tt unchanged in
kind (1196 mV, GATE slew 0.69 V/us down, 0.42 up: no fast path yet). The grid model given this set
(tools/looptable.py --grid ... --set, with the sense ceiling as track_max and the tracked pull-up's conductance at GATE) gives 45.8 to 46.8 deg worst case at its
four corners without Cff, but -34 to -49 deg with the divider's 20 pF Cff, where the transistors hold: the
model's Cff path at high frequency does not match the schematic and is open. The layout (layout/ea.py)
draws this cell ("Layout of the error amplifier").

A start-up hold was also tried on the landed ea: a PMOS from VIN to GATE and an NMOS from N1 to VSS,
on until SS passes an hv NMOS threshold, with bias-fed inverters and no static current in power-down.
It brought the 10 us power-up's peak from 3.30 to 1.67 V at ff_cold and from 1.51 to 1.80 V down to
1.39 to 1.48 V at tt, but the hold lets go only at SS near 0.8 V when cold, and enable at ss_cold went
from 18.65 to 26.5 us (enable, schematic). It was not taken in. A second hold, a cell of its own, is in "Start-up hold"; it was not taken in either.

The minimum-load sink at VOUT (MF4, 12 uA) was doubled to close the function row at ss_cold, where the unloaded output had not settled 28 us after enable (3.16% on the extracted ea in CI). At 24 uA the function row reads 1.46% at ss_cold on the extracted ea (0.62% on the schematic), and at 18 uA 0.69% on the schematic. The 10 us power-up at ff_hot then depends on the netlist: power_up_fast reads 0.60% on the schematic at both sizes but 80% at 24 uA on the extracted ea (an earlier run at 18 uA read 56%), against 0.60% with 12 uA, so the sink stays at 12 uA and the function row at ss_cold stays pending.

## Large signal

GATE can only move at the stage-1 current over Cm, 2 uA into 40 pF or 0.05 V/us, which is far too slow
for enable, power-up and load steps. A slew booster acts only on large errors: a second, undegenerated
lv pair (MB1 on FB, MB2 on VREF, MB3 on SS) whose side currents above 3/4 of its 2 uA tail are mirrored
into the folding nodes, 30 times on the side that pulls GATE down and 20 times on the other, and 2 x 10
times into a direct GATE pull-up (MBP2). They were 40, 40 and 4 x 10 until the drawn wiring on the
booster's outputs set it ringing (doc/failures.md, "Layout of ea"). Within about 40 mV
at FB it carries nothing, so it leaves the small-signal loop and the output's accuracy alone. The pull-up
is the class-AB half that a class-A 8 uA pull-up lacks (R4).

Soft start: SS ramps from 0 past 0.6 V in 5.5 to 8 us after the bias starts and is clamped at 1.0 to
1.1 V inside bias. MB3 and M3 take SS beside VREF, so the lower of the two sets the output.

Supply rejection: Cm ties GATE to a ground-referenced node, so on its own GATE would not follow VIN and
rejection would be near 20 dB at 1 kHz (R11). Cr, equal to Cm, injects VIN's ripple current into the
diode-side folding node through a common-gate device (MCR1, with a replica MCR2 on the N1 side for equal
DC currents), which makes GATE follow VIN: 43 dB at 1.8 V and 46 dB at 3.3 V (psrr, tt, schematic).

## Headroom at 1.48 V

At the dropout point the pin is at 1.48 V, and stage 1's stack from VIN down to VREF must fit in it.
The figures are from a transient probe that starts unpowered and loads the output with 20 mA
(schematic, last 2 us of a 60 us run):

| Element | tt, 1.78 V at the pin | ss_cold, 1.48 V at the pin |
|---|---|---|
| FB (VREF) | 0.600 V | 0.597 V |
| lv PMOS VSG at 1 uA | 0.33 V | 0.41 V |
| degeneration I·R, 150 kOhm rppd | 0.15 V | 0.12 V |
| tail hv PMOS, VIN to tail | 0.70 V | 0.35 V, above its saturation voltage |

The stack fits at ss_cold with the tail device about 0.1 V above saturation, and the regulator
works there when it starts from power-up. The hand estimate of the first review (1.52 V) took the lv
device's VSG as 0.5 V cold. What fails at ss_cold is the DC operating point, which ngspice does not
find without its transient fallback (F4): the AC benches, loop and psrr, need one and stay open there.
Without the degeneration the stack is 0.12 V lower.

The folding stage has a second stack, from VIN through the PMOS load mirror's diode (M9 with its
cascode M11) and the diode-side NMOS cascode M7 to the folding sink M5. At ss_hot the dropout bench
showed it running out before GATE reached its floor (do_probe scratch copy of the dropout bench,
schematic, 20 mA). With the mirror at 16 um a side, M9's VSG was 1.04 V at 1.44 V on the pin, nd sat
at 0.40 V and f2 at 0.34 V, so M7 had 65 mV across it. The diode side then no longer set the mirror,
stage 1's gain collapsed, N1 stayed at 0.83 V and GATE at 0.34 V while FB fell 21 mV. The output was
1% low at 348 mV of dropout. At 32 um a side the same current needs about 0.1 V less VSG, M7 stays
in saturation down to the dropout point, and GATE reaches its floor:

| Corner | Dropout, 16 um (landed) | Dropout, 32 um (this revision) |
|---|---|---|
| tt | 246 mV | 208 mV |
| ss_cold | 220 mV | 202 mV |
| ss_hot | 348 mV | 269 mV |
| ff_cold | 179 mV | 166 mV |
| ff_hot | 319 mV | 229 mV |

The landed figures are from the sign-off run of the previous revision, the new ones from this
revision's CI run, both on the extracted ea. At 64 um a side the schematic
gave 163 to 251 mV, but the drawn mirror's row would have grown by about 150 um. The wider mirror also
raised ea_gain at the slow corners (65.2 dB at ss_cold and 64.3 dB at ss_hot, against 61.1 and 59.0),
and left the worst phase margins where they were (29.0, 28.3 and 27.0 degrees at tt, ff_cold and
ff_hot, against 28.9, 28.3 and 27.5), all from this revision's CI run on the extracted ea. At ss_hot,
1.5 V, every loop point now regulates (worst 32.7 degrees), and the accuracy row there moved from
1.181 to 1.197 V.

## Power-down

With PD high every branch is off, GATE is pulled to VIN, the input pair's sources are pulled low, and
since this revision the folding nodes f1 and f2, Cr's plate rr and the replica source rr2 are pulled
to ground (F5, F6). Before, rr charged to VIN while VIN ramped with PD high and drained through a
reversed cascode at enable. The enable row at ss_cold went from 23.6 us to 17.1 us
(`signoff sim ... enable --corner ss_cold`, schematic). The lv_stress bench ramps VIN from 0 to
3.3 V in 10 us and steps it 1.5 to 3.3 V in 1 us with PD high. The largest voltage across a thin-oxide
device is 0.60 V at tt and ss_cold (VREF against the grounded pair), against the project's 1.5 V.

## Start-up hold

The ea cannot move GATE up faster than its folding current over Cm, 0.2 to 0.5 V/us (gate_slew_up),
and before the bias runs it does not hold GATE at all. The 10 us power-up ramps VIN at 0.15 V/us
(ss, 1.5 V), 0.18 V/us (tt) and 0.33 V/us (ff, 3.3 V). Two things lifted VOUT to the input on it. While
the bias was dead, f1 and f2 floated up with VIN. When the bias started (VIN near 1.45 V at tt, 1.6 V
at ff_cold) the folding sinks pulled f1 to 0.2 V, and Cm took GATE down by the same 0.8 V: at tt
GATE fell from 1.02 to 0.27 V in 0.2 us and VOUT reached 1.40 V with the ramp not yet over (probe of
the power_up deck, schematic). At ff the loop then started from that GATE while VIN still rose at
0.33 V/us, which GATE could only follow with a constant VSG, and VOUT stayed at the input.

We built a cell, hold, that keeps ea in its own power-down state until the bias runs and VIN has
stopped rising fast. It is not in the regulator: with it, ngspice finds no operating point for the
loop bench at tt (dynamic and true gmin stepping and source stepping all fail, at 1 mA with no load
capacitance at 1.8 V, and at every point of the grid), where the same tree without it converges. Its
trip node, held high only by a 1/8 um pull-up and feeding two inverters into ea's power-down lines,
gives gmin stepping a second, latching branch, and removing the snap device that latches it fixed
only the 3.3 V point. The figures below are those of the transient benches, which start from 0 V and
need no operating point. The design is kept here for the next version, which needs a trip node that
is held by a real current in regulation.
That state is the right precharge: GATE at VIN, N1, f1 and f2 at VSS, so Cm holds VIN. ea's pd and pdb
now come from hold (eapd = pd or ibh or ibr, in a wired gate with no stacked devices), and pdctl
drives only bias and hold.

| Detector | Element | Sizing |
|---|---|---|
| Bias ready (ibh) | C1 0.3 pF from VIN, drawn by 2 bias units (1 uA), set to VIN in power-down | With about 20 fF on the node it sits at 0.94 VIN while the bias is dead. It lets go C1 (VIN - 0.7 V)/Ib after the bias starts, 0.6 us at 3.3 V and 0.25 us at 1.5 V, and a ramp needs Ib/C1 = 3.3 V/us to lift it again |
| Input ramp (ibr) | C2 5 pF from VIN, drawn by 2 bias units, clamped by a 0.5/16 um diode, cleared in power-down and while ea runs | Holds while VIN rises faster than Ib/C2, 0.2 V/us at tt (0.15 at ss_cold, 0.28 at ff), so the 3.3 V ramp is held to its end. It lets go 1 to 2 us later, when ibr has fallen from the clamp (a threshold plus 0.3 to 0.5 V) to the trip (a threshold plus 0.15 V), and holds SS at VSS while it lasts, so ea starts on a fresh soft start |
| Trip | 1/8 um PMOS pull-up against 8/0.6 um NMOS inputs | The pull-up carries 20 uA at most, so each input trips about 0.15 V above its threshold. It is off in power-down. A 1/2 um PMOS on eapd snaps the node up once ea is let go, so that ea's gates never rest half on at a low VIN |

Nothing in hold conducts at rest: ibh and ibr sit at VSS with their sinks at zero VDS, and the
pull-up's node at VIN. In power-down ibh is at VIN, ibr at VSS, the pull-up off and the bias off
(powerdown at ff_cold: 0.040 uA, as before). The ramp detector is cleared while ea runs, so a line step
in regulation does not restart the regulator. The delay added to enable is the bias-ready time:
enable at ss_cold settles in 18.41 us against 18.67 us before.

| Bench (schematic, one corner each) | Before the hold | With the hold |
|---|---|---|
| power_up tt, highest output | 1.52 to 1.80 V | 1.20 to 1.32 V |
| power_up ff_cold, highest output | 3.30 V; 2 of 4 load points stop (time step) | 1.29 to 1.34 V, 1.86 V with 10 mA and 0 pF |
| power_up ff_hot, highest output | 2.50 to 3.19 V | 1.21 to 1.27 V, 3.17 V with 10 mA and 0 pF |
| enable ss_cold, settling | 18.67 us | 18.41 us |
| enable tt, settling and highest output | 11.27 us, 1.318 V | 11.14 us, 1.318 V |
| function tt, 0.1 to 20 mA windows | 1.2005 to 1.2009 V | the same to 0.1 mV |
| load_step tt, undershoot | 1198.7 mV | 1198.7 mV |
| powerdown ff_cold, input current | 0.040 uA | 0.040 uA |

With 10 mA and no capacitance at ff_cold, GATE comes down from VIN at 0.25 V/us once the hold lets
go, the pass device turns on only when SS is already near VREF, and VOUT rings to 1.86 V for a few
nanoseconds. At ff_hot that point is the limit cycle that ripple also finds. The 1 ms ramp at ff_cold
still reaches 1.34 V with no load, as before: the hold does not act on it. The function figure at
tt, 1.8 V, moved from 1.12 to 1.25% in its first window only (no load, 30 us after enable), where the
output is still settling from the start.

The hold does nothing for the steps out of dropout and from 1.8 to 3.3 V in 1 us (line_step at tt,
3.26 V before and with an earlier revision of the hold; VOUT rings between 0 and 3 V after the step,
and with this revision the run stops there at 35.6 us, as the unchanged tree's does at ff_cold). GATE would have to rise by the step in 1 us, about 2 V/us, and pulling it to VIN instead turns
the pass device off under 10 mA: 10 mA into 120 pF is 83 V/us, so VOUT falls to zero within the edge
and overshoots once the pull-up lets go. That needs a GATE pull-up inside ea that is not fought through
Cm and N1.

## DC start-up

The bias cell's kick is a capacitor (C1): it starts the core when VIN ramps or PD falls, but the
zero-current state was still a DC solution. M55, a follower on pcasc from VIN, and M56, a PMOS on
SS, now hold kick up whenever pcasc is near VIN and SS near 0, which is the zero-current state, and let
go once pcasc sits 1.2 to 1.35 V below VIN and SS is clamped. Model figures of the two devices alone
(kick loaded by M37 with nbias at 0, or held at 0 with pcasc and SS at their running values):

| Corner, VIN | kick, core off | M38's pull on pbias, core off | M55/M56 current, core running |
|---|---|---|---|
| ss_cold, 1.5 V | 0.99 V | 69 nA | 0.7 fA |
| ss_cold, 3.3 V | 2.48 V | 3.5 uA | 15 fA |
| ff_hot, 1.5 V | 1.07 V | 0.24 uA | 72 fA |
| ff_hot, 3.3 V | 2.58 V | 3.2 uA | 0.43 nA |

Before SS ramps, M56 gives up to 0.45 uA (ff_cold, 3.3 V) while the core runs; M37 sinks it with kick
below 20 mV, under M38's and M41's thresholds. In power-down M36 holds kick at VIN and M55 and M56 float
up to it, with no path to VSS.

This does not yet give ngspice an operating point for loop and psrr at ss_cold (1.5 and 1.8 V) or at
ff_cold (1.8 V).
Dynamic gmin stepping passes a low branch of the core whose current scales with gmin and ends in a fold
near 2.5e-8 S; on the way, ea's folding stage collapses (ss_cold, 1.8 V, 10 mA, 2.5e-8 S to ground at
every node: VOUT 1.752 V, GATE 7 mV, FB 0.866 V, SS 0.083 V, f1 0.07 mV, f2 1.9 mV, n1 1.071 V, nd
1.079 V, vcn 0.543 V). That state is not a DC solution of ea itself: with the bias held at its running
currents and SS at 1.07 V, ngspice converges by itself at all four failing points, also from a starting
guess at the collapsed state. The fold is the bias cell's. What removes it (doc/failures.md, "A DC
start-up too weak for the solver") costs 0.18 to 1.08 uA at 2.5 to 3.3 V in transistors, and is not taken in.

## Crossings

`make crossings` runs each block's shortest bench (bias_start for pdctl and bias, function and
powerdown for the whole regulator) once at the crossings of the specification's ranges. It is not
part of CI. Results of its run on the schematic in this revision:

| Crossing | bias_start | function | powerdown |
|---|---|---|---|
| ss, -40 C, 3.3 V, wcs passives | 0.77 uA, SS 1.07 V | 1.66% | 0.03 uA |
| ff, 105 C, 1.5 V, bcs passives | 1.43 uA, SS 1.05 V | 1.18% | 0.11 uA |
| ff devices, wcs passives, 1.8 V, 27 C | 0.90 uA, SS 0.96 V | 0.80% | 0.03 uA |
| ss devices, bcs passives, 1.8 V, 27 C | 1.21 uA, SS 1.15 V | 0.40% | 0.03 uA |

Every block works at every crossing, and the rows of these three benches are met there. The 10 us power-
up (benches/power_up.sp), not among the benches of this run, fails at the slow and cold crossing with
3.3 V: with no load, VOUT follows VIN up the ramp and is still far above 1.2 V 20 us after it, as only
the divider and the sink take it down. The first run, before the benches started unpowered, found no
operating point at the slow and cold crossing; that was the solver (see F4 in doc/failures.md), not the
circuit.

## Cells

| Cell | Contents | Key sizes |
|---|---|---|
| pdctl | two hv inverters, PDIN to pdb to pd | PMOS 4/0.5, NMOS 2/0.6 um |
| bias | beta multiplier with rppd (169 kOhm), cascoded outputs, kick start-up with a DC hold (M55, M56), SS ramp and clamp | unit 4/4 um, K = 8 |
| ea | stage 1, stage 2, Cm, load tracking, feedforward, booster, ripple feedforward, sink | tail 6 uA, Cm 40 pF, Cr 40 pF |
| pass | hv PMOS, 400 fingers of 7.5 um, L 0.5 um, 0.3 Ohm metal estimate | W 3 mm |
| cout | own output capacitance | 15 x 10 pF cap_cmim, about 100,000 um2 |
| divider | six 1 x 100 um rppd strips, interleaved, Cff 20 pF | 7.8 uA at 1.2 V |

The sizes and their reasons are beside each device in the schematics. The pass width comes from one
dropout budget: at ss, 105 C, with the pin at 1.488 V and GATE 30 mV above ground, 3 mm carries 20 mA
with 137 mV from VIN to VOUT, metal included (pass device sweep in a scratch deck).

## Budgets at tt

| Budget | Plan | Schematic (bench) |
|---|---|---|
| Quiescent current, divider excluded | 60 uA target, 120 uA limit | 69.1 uA (iq, from a transient start) |
| Dropout at 20 mA | 250 mV | 208 mV (dropout, extracted ea, CI) |
| No-load balance | Idiv + Isink >= 2 (pass leakage + feedforward) | 7.8 + 12 uA against 2 (0.08 + 8) uA |
| Power-down input current | 1 uA at ff_hot | 0.04 uA at tt, 0.16 uA at ff_hot (powerdown) |

The quiescent current is above the 60 uA target because of the folding branches (2 x 11 uA, which
set g_ma), the 12 uA sink at VOUT, and the booster and ripple feedforward branches.

## Model bench

tools/model_bench.py is the bench `model` of signoff/notavo.toml, a command run once a corner. It
writes its own ngspice decks into the run's folder, on the same netlist as every other bench (ea
extracted from its layout, capacitance only, the other cells from their schematics), and takes the
real-number model's parameters from them:

- Two loop-gain decks, benches/loop.sp's probe and Tian's two injections at 0.1 and 20 mA into
  100 pF, the step's two end points. Their operating points give the pass device's gm, the load
  regulation and VOUT/FB. Two real poles and a zero are fitted to each loop gain from 10 Hz to twice
  its first unity-gain frequency: Levenberg-Marquardt on the logarithms of A0, p1, p2 and z, against
  the complex logarithm of the measured gain (magnitude in nepers, unwrapped phase in radians, every
  point of the 50-a-decade grid weighed the same), started with p1 from the phase at 10 Hz and p2 and
  z from a grid. A0 is the fit's DC gain, and the 10 Hz gain is printed beside it. A fit that misses
  the measured gain by more than 50% anywhere in the band fails the run.
- Supply rejection at 1 kHz, 10 mA into 100 pF, as benches/psrr.sp.
- The pass cell alone, gate at VSS, 1.5 V at its source and the dropout row's 300 mV across it:
  ron_ohm is 300 mV over its current. The regulator's own dropout adds GATE's distance from VSS.
- A transient from unpowered at no load into 100 pF. It gives the soft-start slope (25 to 75% of the
  settled output), the ramp's start extrapolated back from PD falling, the whole input current with
  the divider's (the model's iin), and the input current 36 us after PD rises.
- The 0.1 to 20 mA step in 1 us into 100 pF with benches/load_step.sp's measures: the transistors'
  undershoot and GATE's slew down and up. The slower of the two slews is the model's.

Each operating-point deck refuses ngspice's transient fallback and a VSNS more than 1% from 1.2 V.
Each transient refuses an output more than 2% from 1.2 V where it reads the settled value. Icarus
Verilog then runs tests/model/tb_notavo.sv with these figures as -P parameters, at the corner's
input, and undershoot_err_pct is the model's undershoot against the transistors', in percent of the
transistors'. Nothing passes from one deck or one run to the next. `signoff sim signoff/notavo.toml
model --corner CORNER`, one corner a run, gave the figures below. All but the last row are the
transistors', with ea extracted as above; the last row, marked model's, is the real-number model's.

| Figure | tt | ff_cold | ff_hot |
|---|---|---|---|
| ron_ohm | 6.38 | 5.01 | 6.08 |
| pass gm at 0.1 and 20 mA | 2.55 and 82.6 mS | 3.23 and 98.5 mS | 2.09 and 78.6 mS |
| A0 at 0.1 and 20 mA (fit, DC) | 125.0 and 110.5 dB | 128.1 and 130.9 dB | 116.9 and 125.3 dB |
| p1, p2, z at 0.1 mA | 0.86 Hz, 29.5 kHz, 542 kHz | 0.88 Hz, 32.1 kHz, 657 kHz | 2.5 Hz, 24.3 kHz, 529 kHz |
| p1, p2, z at 20 mA | 1.02 Hz, 236 kHz, 117 kHz | 0.93 Hz, 1.48 MHz, 29.8 MHz | 1.5 Hz, 1.18 MHz, 70 MHz |
| largest fit error, 0.1 and 20 mA | 29% and 10% | 31% and 25% | 31% and 23% |
| psrr at 1 kHz | 42.9 dB | 44.5 dB | 47.5 dB |
| input current at no load, power-down | 77.0 uA, 0.060 uA | 74.1 uA, 0.081 uA | 105.1 uA, 0.204 uA |
| soft-start slope, delay | 1.31 V/us, 4.75 us | 1.47 V/us, 3.79 us | 1.12 V/us, 2.39 us |
| GATE slew down and up | 0.36 and 0.23 V/us | 0.33 and 0.24 V/us | 0.68 and 0.51 V/us |
| transistors' undershoot | 1198 mV | 1205 mV | 1205 mV |
| model's undershoot | 1200 mV | 1200 mV | 1200 mV |

At ss_cold and ss_hot the bench stops at the 0.1 mA loop point: no operating point without the
transient fallback at ss_cold, VSNS 1.1836 V (1.4% low) at ss_hot. The transistors' undershoot is
the whole output, as the undershoot row says (VOUT collapses while GATE slews at 0.2 to 0.7 V/us),
and the model's follows it within 0.4%, since its pass current is held to gm times that slew. In
the first runs the model's own bench failed its enable check, which allowed the ramp's time plus 6 us
(settled 0.2 to 0.7 us later, at tt, ff_cold and ff_hot), so signoff took no figure from them. The
bench now holds the model to the enable row's 20 us, and `signoff sim signoff/notavo.toml model
--corner C` gave undershoot_err_pct 0.14% at tt and 0.44% at ff_cold and ff_hot. The loop's poles above
the fit band (the stage-2 pair near 10 MHz) are not in the model; the 0.1 mA fit misses by about
30% near 1 MHz, where the measured phase turns back up after the zero.

The row model_ron holds ron_ohm to the dropout row's 300 mV at 20 mA (15 Ohm) where the bench runs
through. The planted fault tests/faults/pass_quarter.patch leaves the pass device 100 of its 400
fingers; in a scratch copy, with a stand-in of the model whose own checks pass, ron_ohm went from
6.38 to 24.4 Ohm at tt and from 5.01 to 18.9 Ohm at ff_cold.

## Layout of the error amplifier

One script, layout/ea.py (`make layout`), draws ea from the kit's Magic generators and writes
build/layout/ea.gds. With the input pair's rppd resistors gone it has no layer to add, and Magic's GDS
is the cell's.

- Transistors in five rows: hv PMOS, two rows of input-pair wells, and two hv NMOS rows. The input
  pair is a cross-quad of four wells (FB's device in the a wells, VREF's and SS's in the b wells,
  A B over B A) with a dummy finger at each end of every well; the pair is undegenerated, so its
  sources and wells are all on tail. The PMOS load mirror shares one device in A B B A order with end
  dummies. Each diffusion column and gate runs on Metal2 to its net's Metal3 track in the channel
  above or below its row, and Metal4 trunks at the right join the tracks and carry the ports. The
  loop's high-impedance nodes f1, f2, n1 and nd have their trunks at the left edge instead, and their
  devices (M10, M11, M6, M7, the sinks, the tracking copies, M12, MF1 and their power-down switches)
  sit at the left end of each row, so that their tracks stay short (below). A tap
  strip over each row, and one in each input-pair well, ties the substrate and wells; no N+ diffusion
  outside a well is more than one row (under 20 um) from a substrate tie, and the kit's LU.b rule ran
  clean on it.
- The folding sinks M4 and M5 (2 + 2 fingers of 8/8 um) share one device, A B B A finger by finger:
  f1 in the two end columns, f2 in the middle one, VSS between. The tracking copies MTF1 and MTF2
  (2 + 2 fingers of 10/20 um) are drawn the same way, with their diode MTD beside them in the same
  row; the stage-2 copy MTS, MF4 and the rest of the tracking (MSC beside the tail MT, MSEN, MTP1,
  MTP2, MSTK, MSTP) and Cr's clamps MCL1 and MCL2 sit in the other rows. These two devices have no
  end dummies: a dummy beside f1's end column is dropped by LVS only when its gate is on f1 too, and
  that gate would put 528 um2 of off gate on f1 alone, near 1 pF by hand (doc/failures.md, "Layout
  of ea").
- Cm and Cr above the rows, as 6 by 6 arrays of 27.1 um cap_cmim units (39.8 pF each in the kit's
  model; 734 um2 of plate a unit, 26,440 um2 an array), bottom plates on GATE and VIN, the driven sides. The
  kit's Magic generator stops at 30 um a side, so the schematic moved from four 81.65 um units to
  36 units of 27.1 um, with the top plate first as LVS reads it.
- The booster's two sides, xb1 and xb2, swing rail to rail. Their tracks each run between two VSS
  tracks at one end of a channel, and their trunks take the two ends of the trunk set
  (doc/failures.md, "Layout of ea").

ea measures 331 by 501 um, 166,009 um2 (`signoff run signoff/ea.toml --only lvs,drc`, figure
ea.area_um2), against 285 by 485 um and 138,041 um2 for the degenerated cell. The rppd strips are
gone, but the tracking copies are long (L 20 um: the copies' device is 122 um wide, MTD and MTS 21 um
each) and the hv PMOS row, now 23 devices, sets the width at 297 um; the capacitor arrays are 183 um
wide, so a band of about 150 by 365 um beside them is empty. In that run DRC in the kit's KLayout deck
had zero errors and netgen matched the layout to build/ea.spice. Its DRC report
(build/signoff/ea/drc/) lists the rules that ran: LU.b, the wide-line spacing rules M1.e, M1.f, M2.e
to M5.f and TopMetal2's TM2.bR, with TM1.a, TM1.b, TM2.a and TM2.b. The extracted netlist (capacitance
only) is what every bench of signoff/notavo.toml simulates for ea.

With every trunk at the right, the first drawing of this cell left 184 fF of wiring on n1 (35 fF of it
to f1, 30 fF to vcn) and 470 fF on f1 (81 fF to f2), and the loop at tt on the extracted ea read -77.7
deg at 1 mA with no load capacitance, 15.4 and 23.9 deg at 5 and 20 mA (gain margin 0.36 dB), against
52.5 to 80.0 deg on the schematic. Plain ngspice runs of that point with the extracted ea's wiring
capacitance filtered gave 68.6 deg with none, 59.4 deg with the capacitance to VIN and VSS alone, and
-72.1 deg with the coupling between signal nets alone; dropping f1's couplings gave 25.5 deg and n1's
57.0 deg, no one pair by itself. With the left trunks n1 carries 47 fF, f1 259 fF (107 fF of it to
GATE, beside Cm's 40 pF) and f1 to f2 14 fF.

These loop figures come from a copy of the tree with the bias and top level of the commit before the
start-up hold (no hold cell), where the schematic reproduces the figures above; with the hold cell
and the present bias no loop point at tt finds an operating point without the transient fallback,
on the schematic as on the extracted ea (`signoff sim signoff/notavo.toml loop --corner tt
--samples 0 -j 2`, 45 of 45 runs). In that copy, at tt, all 15 points:

| Load | 0 pF sch / ext (deg) | 20 pF sch / ext | 100 pF sch / ext |
|---|---|---|---|
| 0 | 59.3 / 58.7 | 57.6 / 57.1 | 52.5 / 52.1 |
| 0.1 mA | 69.2 / 65.7 | 68.7 / 65.7 | 65.9 / 64.0 |
| 1 mA | 66.3 / 52.5 | 67.6 / 55.7 | 68.5 / 61.2 |
| 5 mA | 66.5 / 52.1 | 69.0 / 55.1 | 71.0 / 60.1 |
| 20 mA | 69.1 / 58.6 | 73.4 / 62.1 | 80.0 / 68.0 |

The gain margin is 4.77 dB on the schematic and 4.25 dB on the extracted ea, both at 1 mA with no
load capacitance; pm_vin is 45.8 deg worst on the extracted ea (20 mA, 0 pF, 3.3 V) and 52.5 deg on
the schematic. The wiring still takes up to 14 deg at 1 and 5 mA.

In the tree itself (with the hold cell), at tt, the extracted ea against the schematic (`signoff sim
signoff/notavo.toml BENCH --corner tt --samples 0 -j 2`, with and without --schematic): function
0.49% worst on both (3.3 V); power_up_fast 0.0098% against 0.014%, power_up_slow 0.024% on both,
overshoot_power_up 1.239 V on both; load_step 1196 mV of undershoot on both (no fast path yet), release
1.80 V, GATE slew 0.50 V/us down and 0.40 up against 0.69 and 0.42 on the schematic.

## Gain of the error amplifier

signoff/ea.toml (kind analog) holds one row on ea: its differential gain from FB - VREF to GATE at
10 Hz, with ea driving the pass device's gate in a regulating loop (benches/ea_gain.sp, 1 mA into
100 pF). The bench holds the cell ea alone, which signoff supplies extracted from its layout; the rest
of the loop is written out in the deck: the pass device as one kit sg13_hv_pmos of cells/pass.sch's
size (3 mm by 0.5 um, 400 fingers) without its wire loads, the output capacitor as cells/cout.sch's two
10 pF cap_cmim, and the divider as two 77.4 kOhm resistors, cells/divider.sch's three 25.8 kOhm strips a
half at typical sheet resistance, without its 20 pF feedforward capacitor. A bench on ea with FB fixed
found no DC operating point at any corner (GATE at a rail, the bias cell at its zero-current
solution), so the loop stays closed, and the bias cell's outputs are ideal sources held fixed over the
corners at their tt values: 1.003 uA sunk from each ibn pin and 1.034 uA into each ibp pin, with SS at
1.05 V, its clamped level. Those were read from the whole regulator's operating point at tt, 1.8 V,
1 mA, in a scratch run; the same run gave 0.95 to 1.41 uA at ff_cold, ss_hot and ff_hot, so the row
shows ea's own spread and not the bias cell's. pd is low and pdb at VIN.

The bench refuses an operating point found only by the transient fallback, a sense node more than 1%
from 1.2 V, and a gain whose phase at 10 Hz shows GATE falling as FB rises. It runs two small-signal
sweeps, one with the signal on VREF and one with it in the load current, and solves
GATE = Ad (FB - VREF) + Acm (FB + VREF)/2 for both gains. With the signal on VREF alone the loop holds
FB - VREF near zero against a whole common-mode signal, and that reading gave 42.0 dB at ff_cold and
32.2 dB at ff_hot on the whole regulator (doc/failures.md, "Common mode read as gain").

The row's 56 dB is the loop's need at DC, taken from the loop table: from 0 to 20 mA GATE moves by
the integral of dI/gmPT, 0.53 V at ff_cold to 0.75 V at ss_hot. Of the accuracy row's 2%, the
grid model's offset budget takes 1.8% at three sigma. The remaining 0.2%, 2.4 mV at VOUT or 1.2 mV at
FB, needs a gain of 0.75 V / 1.2 mV = 625.

| Corner | VSNS | Gain at 10 Hz | Phase at 10 Hz | Unity gain | Common-mode gain at 10 Hz |
|---|---|---|---|---|---|
| tt, 1.8 V | 1.2001 V | 66.6 dB | -79.6 deg | 21.7 kHz | -52.6 dB |
| tt, 3.3 V | 1.2066 V | 66.7 dB | -82.0 deg | 21.8 kHz | -17.5 dB |
| ss_cold, 1.5 V | 1.1931 V | 61.1 dB | -36.4 deg | 19.1 kHz | -29.1 dB |
| ss_hot, 1.5 V | 1.1896 V | 59.0 dB | -31.5 deg | 17.1 kHz | -30.4 dB |
| ff_cold, 3.3 V | no operating point without the transient fallback | | | | |
| ff_hot, 3.3 V | 1.2071 V | 67.7 dB | -79.5 deg | 24.7 kHz | -8.6 dB |

Figures are on the extracted ea (Magic's capacitance-only extraction; no wiring resistance), from
`signoff sim signoff/ea.toml ea_gain --corner CORNER`, one corner a run (tt at 3.3 V with
`--at vdd=3.3`). At ff_cold Newton's dynamic gmin, true gmin and source stepping all fail from the
default start, but a DC solution exists: in scratch runs the same deck converged from a nodeset of
every node (VSNS 1.2069 V, 68.7 dB, -77.8 deg), and without one when 0.01 Ohm was put in the pass
device's source or the load raised to 1.01 mA. The bench keeps its refusal of the transient fallback,
so the row is open there (signoff/pending). At tt and ff_hot the figures are within 0.5 dB of the
earlier bench's on the whole regulator with ea as a schematic (66.6 and 68.2 dB). At ss the phase of
-31 to -36 degrees puts ea's own pole near 15 Hz instead of 2 Hz, so the 10 Hz figure is near the DC
gain there. ss_cold and ss_hot gave no figure in that earlier bench (no operating point, and VSNS
1.4% low); with the bias held at its tt values they measure. The common-mode gain rises to -8.6 to
-17.5 dB at 3.3 V; its cause was not looked into.

## Real-number model

src/notavo_model.sv (module notavo_model) is the regulator as a few equations in real numbers, for the
chip's mixed-signal simulation; `make model-test` runs its self-checking bench tests/model/tb_notavo.sv
at every corner's parameter set (tests/model/corners.mk) in Icarus and in Verilator. The equations
stand in a comment block at the top of the model and the code follows them line by line:

- Regulated output: the set point is the lower of DIV_RATIO·VREF and the soft-start ramp, and settled
  VOUT = DIV_RATIO·VREF − R_LOAD_OHM·Iload (exact at DC, checked at 10 mA to 0.1 uV in a scratch run).
- Loop: the measured loop gain T(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) is split into the output
  node, CLOAD_F dVOUT/dt = Ipass − Iload with the output pole's conductance go = wp2·CLOAD_F, and a
  controller K(s) = A0·go (1 + s/wz)/(1 + s/wp1) that sets the pass current from the error. Every
  figure is interpolated linearly in the pass current between the 0.1 mA and 20 mA sets.
- Large signal: outside the booster's dead zone (40 mV at FB, 80 mV at VOUT) the pass current is driven
  towards the slope that closes the error in 1.59 us (Cff's zero near 100 kHz, through which FB sees
  VOUT's slope); in either region it changes no faster than GM_PASS·GATE_SLEW_V_S. This limit sets the
  undershoot. VOUT stays within 0..VIN.
- Dropout: the pass current is at most (VIN − VOUT)/RON_OHM, so VOUT follows VIN − Iload·RON_OHM.
- Supply: VIN's change reaches the target through a one-pole high-pass at the dominant pole P1, with
  gain 10^(−PSRR_1K_DB/20) above it. A scratch run with 10 mV at 1 kHz on 1.8 V and 10 mA, with
  PSRR_1K_DB at 43, read 43.00 dB.
- Current: Iin = Ipass + IQ_A enabled, IPD_A with PD high.
- Enable: T_EN_S after PD falls the ramp starts and VOUT rises at SS_SLOPE_V_S; PD high turns every
  branch off and the load drains CLOAD_F.

Fixed step: every state moves once a rising edge of clk, by DT_S (1 ns). The controller's lag and the
supply high-pass are backward Euler, stable at any step. The output node is forward Euler. At the
defaults its fastest rates, (go + the controller's high-frequency transconductance)/CLOAD_F, stay
below 1e7 /s, and the closed loop's poles below 2π × 1 MHz: every rate times DT_S is below 0.01,
against forward Euler's bound of 2. In dropout the node's rate is 1/(RON_OHM·CLOAD_F), 1.4 ns at tt and
0.24 ns with no load capacitance, which forward Euler would not hold at 1 ns, so that branch is
solved backward. No delay (#) stands for a time constant. The bench's load is an ideal current source.
A load that fades below 0.2 V, as in the transistor benches, would feed back through the bench with a
time constant of 0.3 ns.

| Parameter | tt | Source |
|---|---|---|
| CLOAD_F | 120 pF | the step's 100 pF and cout's 20 pF |
| R_LOAD_OHM | 0.0093 Ohm | function, make typical: 1.200080 V at 1 mA, 1.199904 V at 20 mA |
| RON_OHM | 12.1 Ohm | dropout row, 242 mV at 20 mA |
| GM_PASS_LO_S, _HI_S | 2.66, 82.8 mS | doc/looptable.md, pass_op |
| A0_LO, _HI | 103.7, 90.6 dB | loop, make typical, 100 pF, 0.1 and 20 mA: gain at 10 Hz |
| P1, P2, Z1 at 0.1 mA | 8.9 Hz, 35.5 kHz, 891 kHz | fit to the same runs (below) |
| P1, P2, Z1 at 20 mA | 10 Hz, 282 kHz, 126 kHz | fit to the same runs |
| GATE_SLEW_V_S | 0.23 V/us | gate_slew rows: 0.33 down, 0.23 up, the slower |
| IQ_A, IPD_A | 69.1 uA, 0.17 uA | iq (69.1 to 69.6 uA over the battery range) and powerdown rows |
| PSRR_1K_DB | 42.9 dB | psrr row at 1.8 V |
| SS_SLOPE_V_S | 0.185 V/us | SS passes 0.6 V 5.5 to 8 us after the bias starts ("Large signal") |
| T_EN_S | 1 us | hand figure: no bench measures the delay; the model's enable then takes 12.3 us, against the enable row's 11.4 us |

The poles and zero come from a least-squares fit of one zero over two poles to the loop bench's
measured gain from 10 Hz to ten times the crossover, with A0 held at the 10 Hz gain. The fit was run
in a scratch script that is not in the tree. The fit's margins are 23 and 102 degrees against the
bench's 29.2 and 101.2 degrees, so the model rings somewhat more at light load than the transistors.
Rows are those of the sign-off run that README's "Results" reports, on the extracted ea. The other
corners take tt's set with their own dropout, pass gm, GATE slew and, at ss_hot, supply rejection.
tests/model/corners.mk names each figure's run and every figure that is still tt's. The loop
figures are tt's at every corner.

`make model-test` at every corner (this revision, both simulators, identical figures): the step
collapses VOUT to 0 V and the undershoot is 1199.7 mV, against 1198 mV from the transistors at tt
(undershoot row); enable settles in 12.3 us. At ss_hot, 1.5 V and 20 mA are in dropout
(1.162 V), and the release lifts VOUT to VIN at every corner, as overshoot_release does. Three
planted faults must stop the bench with its reason, and they do: GATE slew cut tenfold, no capacitance on VOUT, and PD at X for 1 us. With GATE's slew
raised at tt the model gives 1200, 160, 90 and 82 mV of undershoot at 2, 10, 50 and 200 V/us. The
floor is the booster's dead zone, and 2 V/us, the project's slew row, is not enough on its own.

Limits of use. Not modelled: noise; mismatch and offset; the bias cell's start-up from 0 V (the model
is either powered down or biased, and VIN's own ramp is not a start-up); temperature, except through a
corner's parameter set; the loop's poles above P2; the loss of supply rejection above the crossover
(the model's stays at the 1 kHz figure); the divider's current and any load at VOUT but Iload; the
booster's finite current and its ringing. The loop figures were measured at 100 pF only, and a
different CLOAD_F keeps P2 where it was measured. Time is only good to DT_S. At tt the bench's
undershoot agrees within 0.01% and its enable time within 0.3% at steps of 1, 2, 10 and 50 ns (scratch
runs); coarser steps were not run.

## What is not met yet

signoff/pending lists every row that misses, with its best figure. The error amplifier is still the
first circuit's, so its open items stand: the light-load margins (28 degrees at tt), the load step
(VOUT collapses for about 2 us), GATE's slew (0.4 to 0.7 V/us), the overshoot rows, accuracy under
mismatch (sigma about 4% from the degenerated pair), and ss_cold, where no operating point converges
without the transient fallback. The next error amplifier has to bring three things together: the
load-tracking folding current for the margins, with a DC point that converges by itself; an
undegenerated pair for the headroom, the offset and a main loop that can override a fast path; and a
fast path with no dead zone. "The second error amplifier on the schematic" records what each of these
gave on its own in scratch runs and the order of work that follows from them.
