# Design failures

Each entry is a failure met while building the regulator, with its cause and the fix. The
runs named are single benches at tt unless a corner is given; prototype runs used ideal bias currents in
place of the bias cell.

## Build and tools

- **Netlists without their devices.** The machine's environment sets PDK to another kit, which overrode
  the Makefile's `PDK ?=`. xschem then read the wrong symbol set and wrote "IS MISSING" lines, and make
  still succeeded. Fixed by `PDK := ihp-sg13g2` and a netlist rule that fails on "IS MISSING".
- **PD and pd were one net.** ngspice folds case, so a port list with both PD and pd joins them, and
  pd stayed at 0 whatever PD did. pdctl's input is PDIN and the top level's buffered nets are down and
  down_b.
- **A measure shadowed a node.** In the bias bench a measure named like the node ss hid v(ss). Renamed.

## Loop

- **Cm of zero in the prototype.** The cap_cmim side was written as sqrt(C/1.5e-3)*1e-6, which made Cm
  about 10^-21 F, so every load point crossed over near 20 MHz with negative margin. The side is
  sqrt(C/1.5e-3) in metres.
- **Plateau above the NAFFC zero.** With an undegenerated lv pair (gm1 near 50 uS) the loop gain stays
  flat above g_ma/Cm at a level beta gm1 A3/g_ma, well above 1, and only falls at the stage-2 pole pair
  near 10 MHz: every load with 0 pF oscillated. The pair is degenerated with 150 kOhm of rppd (gm1 near
  5 uS) and Cm is 40 pF.
- **Output pole at the crossover with no load capacitance.** At 1 to 5 mA and 0 pF the output pole of
  rds and the pass drain sits at 3 to 5 MHz, at the crossover; those points oscillated. A 20 pF cell of
  own output capacitance (cout) moves it down and the margin up.
- **Light-load margins of 14 degrees.** At 0 and 0.1 mA with 100 pF the crossover sits just above the
  output pole and below the feedforward zero (R1). Cff across the divider's upper half was raised from
  64 fF to 20 pF, a phase-advance network at 100 to 200 kHz: the worst tt margin went to 28 degrees.
- **Supply rejection of 20 dB.** Cm ties GATE to a ground-referenced node, so GATE did not follow VIN
  (R11). Cr, equal to Cm, from VIN into the other folding node makes GATE follow VIN: 43 dB at 1 kHz.
  Put straight onto the folding node it added a pole and cost 15 degrees of margin, so it enters
  through a common-gate device with a matched replica on the N1 side.
- **Loop-gain phase read modulo 360 degrees.** A crossover phase of -190 degrees reads as +170 and
  passes as a 10 degree margin. loopgain.py unwraps the phase from a fixed starting range.
- **Interpolation near a sharp resonance.** With a Q = 4 pair at 50 points a decade the worst margin
  reads about 2 degrees optimistic; kept as a known limit, with the test tolerance set to it.

## Accuracy

- **Line-dependent offset of 1.3 to 2.6%.** The folding nodes sat at 0.2 V, where the 12 uA sinks are
  barely saturated, and the diode-side cascode's DIBL moved its folding node 15 mV as VIN went from 1.5
  to 3.3 V; with gm1 at 5 uS that is 40 nA and 1.3% of output. The cascode bias diode is 1/14 um (folding
  nodes at 0.36 V) and the sinks 48/4 um: 0.6% from 1.5 to 3.3 V.
- **A leftover tail device in the prototype.** A split-tail experiment left a 75 nA source on one side
  only, a 3.5% output offset. Removed.

## Large signal

- **Slew of 0.05 V/us at GATE.** GATE moves at the stage-1 tail current over Cm, 2 uA into 40 pF:
  enable took 31 us, every load step collapsed VOUT for several microseconds, and the loop went into a
  slow limit cycle after enable. A slew booster was added: a second, undegenerated pair whose side
  currents above 3/4 of its tail are mirrored 40 times into the folding nodes, and 4 x 10 times into a
  direct GATE pull-up. Enable now takes 10.6 us; load steps still collapse VOUT (pending).
- **Booster ahead of the soft start.** Compared with VREF alone, the booster pulled GATE down at
  enable long before SS allowed, and VOUT went to VIN at 3.3 V. It now has its own SS input.
  Gating its outputs off until SS was high delayed the start and then overshot: dropped.
- **Booster limit cycle at 3.3 V.** With a 100 x direct pull-up the boosters fired in turn after
  enable for 30 us. The direct pull-up is 40 x.
- **AC-coupled class-AB pull-up.** A pull-up gate coupled from N1 by 2 pF and held by 2 MOhm dragged
  N1 down for microseconds at enable and, once Cff was in, no longer improved any margin. Removed.
- **No-load balance.** With 16 uA of feedforward against a 4 uA sink, VOUT sat at 1.24 V after the
  enable overshoot, because nothing at the output could take the charge away. The feedforward is 8 uA
  and the sink 12 uA, so divider and sink outweigh it (R6).
- **MOS pseudo-resistors.** Back-to-back diode-connected devices as gigaohm bias resistors left nodes
  whose DC level the operating point could not find (VOUT at VIN or negative). Dropped with the fast
  paths that used them.
- **Fast paths on the sense node.** Capacitively coupled detectors into N1 helped the light-load
  margin but their replicas' drain voltages differ with VIN (2.6% line offset), and their bias needed
  those resistors. Dropped for the booster.

## Bias and start-up

- **Core stuck off.** The cascode gates depended on each other; ncasc is fed from an uncascoded source
  and the start-up pulls pcasc down too.
- **Start-up stuck half on.** Injecting from the PMOS gate node into the NMOS gate node limited itself
  too early; the start-up now pulls the PMOS gates to VSS.
- **Start-up overshoot.** A 65 uA kick at 3.3 V also charged SS; the injectors are longer and SS is
  held during the kick.
- **Soft-start spread.** A cap_cmim alone charged by the constant-gm current spread the time to 0.6 V
  about 2.5:1 over corners; an NMOS gate capacitor tracks the current and brings it to 1.5:1.
- **Slow start at ss_cold.** The kick capacitor lost against the injectors' gate capacitance; raised
  to 150 fF and the injectors shortened.
- **Zero-current state a DC solution.** The kick was a capacitor only: in a scratch copy without C1
  and M36, enabled with VIN already up, the core stayed at 1e-15 A for 1 ms at every corner. M55 (a
  follower on pcasc) and M56 (a PMOS on SS) now hold kick up while pcasc sits at VIN and SS at 0: the
  same copy starts 0.1 to 0.2 us after enable at 3.3 V and 3.4 to 15 us at 1.5 V (ss_cold slowest), and
  M56 carries 0.4 nA at ff_hot, 3.3 V once the core runs.
- **A DC start-up fed from pdb drew current in power-down.** M55 first took pdb: 4.9 uA at 1.5 V and
  29 uA at 3.3 V with PD high (bias_start, ss_cold), as M36 holds kick at VIN and M56 and M55 then
  conduct backwards into pdb at 0 V. M55 now takes VIN: 1.7e-5 uA.
- **A DC start-up too weak for the solver.** With M55 and M56 the circuit has no zero-current solution,
  yet ngspice still finds no operating point for loop and psrr at ss_cold (1.5, 1.8 V) or ff_cold
  (1.8 V). Its dynamic gmin stepping shunts every node to ground: on the way down the core sits on a low
  branch whose current scales with gmin (pbias at its running level, nbias 0.50 to 0.56 V against
  0.74 V, R1 at 5 mV against 70 mV), ea's folding nodes collapse (vcn 0.41 to 0.54 V against 1.15 V, f1
  and f2 at a few mV, GATE near 0, VOUT at VIN), and the branch ends in a fold near 2.5e-8 S. Cause: a
  start-up that has to beat gmin must give about 1 uA there. In scratch decks (ss_cold and ff_cold at
  1.5 and 1.8 V, 10 mA) an ideal 1 uA pull on pbias that fades as SS rises to 0.9 V converged at all
  four points; 0.1 uA did not, nor did releases on nbias or on a copy of the PMOS current. In
  transistors (a 0.3/16 um PMOS from VIN on SS driving two 0.3/16 um pull-downs) it converges, but
  draws 0.18 to 0.30 uA at 2.5 V and 0.65 to 1.08 uA at 3.3 V once running, because SS stays near
  1.05 V while VIN rises; a release that follows VIN needs a reference that exists before the core
  runs. Open.

## Start-up hold

- **The start-up hold cost the AC benches their operating point.** With cell hold between pdctl and ea, the
  loop bench found no operating point at tt at any of its points (gmin and source stepping fail), on
  the schematic and the extracted ea alike; the tree without it converges. The hold's trip node is held
  high only by a weak pull-up and drives ea's power-down lines through two inverters, so gmin stepping
  meets a latching branch. The cell was taken out again, and its design stays in doc/design.md.

- **GATE held while f1 floats.** A 20/0.5 um PMOS holding GATE at VIN, let go once a copy of the ibp1
  diode had drawn 1 pF, kept the pass device off while the bias was dead, but ibp1 already carries the
  kick's current 1.3 us before the core runs, and with GATE at VIN Cm had lifted f1 to VIN - 0.1 V. At
  the release f1 was still at 1.2 V and N1 at VIN, M12 took GATE down, and VOUT went to the input
  (power_up, tt, schematic, 1.80 V). The hold's second version held ea in its own power-down state, which keeps f1 at VSS,
  and the release comes from a sink on nbias.
- **A ramp detector whose trip sat above its clamp.** With a 12/0.5 um series PMOS in the gate that
  reads it, the ramp node (clamped by one diode at 1.0 V at ff_cold) never reached the trip, ea was let
  go at 6 us with VIN still rising, and VOUT reached 3.27 V (power_up, ff_cold). The inputs now face a
  1/8 um pull-up of at most 20 uA, and trip about 0.15 V above their threshold.
- **Slow edges and floating nodes stopped the solver.** A three-input NOR with 4/2 um PMOS let ea go
  over microseconds at VIN near 0.8 V on the 1 ms ramp (time step too small at 444 us, power_up, tt).
  The NAND that replaced it left its series nodes floating, and function at ss_cold, 3.3 V, stopped at
  1.37 us; a clamp of two stacked diodes left its middle node floating, and the same bench at 1.8 V
  stopped at 112 us. The gate is now a wired one with no stacked devices, and the clamp one 0.5/16 um
  diode; the same runs complete.
- **ea let go at 0.65 V.** On the 1 ms ramp at ff_hot the bias starts near 0.6 V, and the release
  node rose through its trip so slowly that ea's power-down gates sat half on: the run stopped at
  199.6 us (power_up, ff_hot, no load). A 1/2 um PMOS on eapd now snaps the node up once ea is let go.
- **Pulling GATE to VIN on a line step empties the output.** A 2 pF sense of VIN's rise copied 900 times
  into GATE held the pass device off during the 1 us step, but 10 mA into 120 pF is 83 V/us: VOUT fell
  to zero within the edge, and when the pull-up let go with N1 at VIN it went to 3.26 V (line_step,
  tt). Removed.
- **A ramp detector left armed restarts the regulator.** When the ramp detector could also act once ea
  ran, each 1 us line step put ea into power-down: VOUT fell to zero and still reached 2.70 V before
  the hold acted (line_step, tt and ff_cold). It is cleared while ea runs.

## Benches

- **A kink in the load stopped the solver.** The load sink was min(1, v/0.2) times the load current; on
  fast edges at 3.3 V the time step collapsed where VOUT crossed 0.2 V. The sink fades out as
  tanh(v/0.05) instead.

- **Cff sized for the wrong load.** It was first made equal to an estimated 0.25 pF FB load; an AC probe
  showed 35 fF, and the divider would have passed +5 dB at high frequency. (Cff is now a deliberate
  phase-advance network, above.)
- **Dropout read on a ramp.** On a continuous VIN ramp GATE must follow VIN through the compensation,
  which offsets VOUT by about 30 mV, and the 1% point came too early. A staircase with 10 us holds is
  read instead.
- **No dropout reading with full load from enable.** 20 mA from the start held VOUT in the load's
  collapse region; the load now rises after the soft start.
- **db() of zero.** On an ideal stand-in the PSRR transfer was exactly zero and db() is an ngspice
  error that voids the run; the magnitude is checked first.
- **A misspelt model escaped the rating check.** Only names with nmos or pmos were checked, so
  sg13_hv_nmso was skipped; every instance must now name a kit device or a given subcircuit.

- The dropout bench read its 1% threshold from the output at 1.8 V before the output had settled:
  at 0 mA the output still fell from 1.217 to 1.210 V, which gave a false 586 mV (found while drawing
  the datasheet's dropout curve). The bench now holds 1.8 V for 60 us in place of 30, and gives no
  figure if the output moves more than 1 mV over the last 4 us of the hold; at tt it then reads 194,
  215, 222 and 246 mV at 0, 1, 10 and 20 mA (signoff sim signoff/notavo.toml dropout --corner tt
  --samples 0 --at iload=0,1e-3,1e-2,2e-2, extracted ea).

## Second loop

These were met while working towards the load-tracking error amplifier, on variants of ea in a
scratch copy of the tree (loop, load_step and function benches at tt, schematic). None of the variants
is in cells/ea.sch yet; doc/design.md has their figures.

- **Small Cm with an undegenerated pair.** With gm1 near 47 uS and Cm of 2 to 6 pF, every load point
  crossed over at 3 to 20 MHz with negative margin. The Miller crossover is beta gm1 A3/Cm, and A3 of
  the pass device is 32 to 250, so the gain-bandwidth was 30 to 100 times too high. Load tracking of the
  folding current alone cannot pull it back without mA of cascode current.
- **A lag network in the divider.** A capacitor from FB to ground (38 pF beside a 2 pF Cff, 234 kOhm
  halves) was meant to keep gm1 at DC for the offset and lower it at high frequency. Its pole and zero
  fell at 34 and 340 kHz, in the loop's band, and the phase passed -180 degrees by 30 kHz. Dropped.
- **Fast-path bias without headroom.** The common-gate fast-path devices were biased by two stacked
  hv diodes, which need about 1.7 V: at 1.8 V their gate sat at 0.04 V. They were moved to the
  existing cascode bias lines.
- **A fast path into GATE is fought by the NAFFC.** Current pulled from GATE drags f1 down through Cm,
  the cascode then pulls N1 down and stage 2 pulls GATE back up. GATE's slew stays at the current that
  reaches f1 over Cm. With Cm at 40 pF, fast paths of 2 pF times 10 and 4 pF times 20 left the
  undershoot at 1.18 V and 1.03 V.
- **A fast path into f1 upsets the operating point.** Mirroring the fast-path current into the folding
  node f1 (so that stage 2, and not the fast path, moves GATE) needs the mirror's static current at
  f1 to be far below the folding current of 0.2 uA. At a 1 uA bias and a gain of 10 the static
  mismatch moved VOUT to 0.66 to 1.04 V. f1 and N1 take no static current, and GATE, which does, is
  fought by the NAFFC.
- **Tracking without a ceiling.** A sense copy of 1/400 fed the folding branches 50 uA at 20 mA, which
  the PMOS load could not carry: no operating point regulated at 5 and 20 mA, and at lower ratios the
  DC loop gain at 20 mA fell to 30 dB. A fixed sink in series with each tracking device now caps it.
- **Booster removed, slew lost.** With the folding current cut to 0.2 uA at no load (for the light-load
  zero), GATE moved at about 1 uA over 40 pF: enable took 32 us and function_tt read 10%. The slew
  needs its own mechanism before the booster can go.
- **Ripple feedforward with a small folding current.** Cr's replica branches draw 2 uA from each folding
  node, more than the new folding current. Cut to 0.25 uA with the booster present, no operating point
  regulated at 14 of 15 loop points.

## Power-down and operating points

- **Plates and folding nodes floating in power-down.** Cr's plate rr, the replica source rr2 and the
  folding nodes f1 and f2 had no path in power-down, so rr charged to VIN as VIN ramped with PD high and
  enable at ss_cold took 23.6 us. Each now has an hv NMOS pull-down on pd: 17.1 us at ss_cold.
- **A silent fallback.** When Newton, gmin and source stepping fail, ngspice 45 finds an operating
  point by a transient, says so only in two notes on stderr, and leaves $sim_status at 0, so no deck
  could tell. A psrr run at ss_cold read -15 dB from such a point. Every bench now turns the fallback
  off (optran with a zero step); a failed operating point then ends the run with an error and no
  figure.
- **No operating point at 0 V input, nor at ss_cold.** With the input at 0 V every node is held by
  leakage alone, and the cold corners found no operating point; at ss_cold none is found at full
  input either. The transient benches therefore skip the operating point (uic) and start unpowered,
  which is the state that power-up really leaves. Enable, accuracy, iq, power_up, bias_start,
  lv_stress, ripple and powerdown ramp the input in 10 us; function, dropout, load_step and line_step
  ramp it in 0.5 us with PD high and keep their old timing after that. Started this way the
  regulator works at ss_cold (function 1.1 to 1.7%, dropout 214 mV). iq, which had read its idle
  current after an operating point with PD high, lost that point at 3.3 V once the power-down
  pull-downs were in. loop and psrr need an operating point for the small-signal analysis, and still
  find none at ss_cold and at 1.8 V at ff_cold, even from a starting guess on VOUT, FB and SS.
- **Operating points only by the transient fallback.** At ss_cold ngspice found its operating points
  only by falling back to a transient. The first review put this down to the stage-1 stack; a
  transient start shows that the stack fits (the tail device keeps 0.35 V at a 1.48 V pin), so it is
  the solver. The AC benches now refuse that fallback and fail at ss_cold instead of measuring an
  unverified state.
- **A derivative path into N1 with an unbalanced rest current.** Pushing the fast path's mirror
  straight into N1 delivers Cm's charge for good and brought the undershoot to 278 mV, but its rest
  current at N1 (PMOS and NMOS mirror ratios about 7% apart) moved the output 35 mV and left the loop
  with no regulating operating point. A coupling capacitor into f1 instead gives the charge back
  through its DC load as a 0.1 V tail.
- **An exponential booster relay-oscillates.** With the booster's threshold replaced by an
  exponential output (no dead zone, nA at rest), outputs of more than a few uA over tens of mV made the
  10 mA runs cycle at 4 to 5 MHz with up to 1.67 V peak to peak: the booster feeds the same two
  integrators as the main path, whose gain margin is 9 to 14 dB. The version weak enough not to cycle
  does not help the step.

## Layout of ea

- The kit generator's guard ring with gate contacts at the bottom only (`topc 0`) sits too close to the
  gate ends: pSD.i, pSD.i1, pSD.j and pSD.j1 failed on every device. Gate contacts at both ends instead
  put Metal2 pads 0.20 um beside the drain straps, under M2.b. We now draw the devices without a ring and
  place one tap strip over each row (and one in each input-pair well), which is clean.
- `poverlap 1` cleared the pSD errors but joins every gate of a multi-finger device in poly, which
  shorted the pair's dummy gates to FB and the sinks' dummies to ibp0. LVS reported the shorts.
- Magic splits each contact into three rectangles in a saved cell, so counting gate pads from raw via1
  rectangles gave three pads a finger and wired the wrong gates. The script now merges touching
  rectangles before it numbers columns and pads.
- Devices with equal parameters share one generated cell, and Magic then names the second instance
  itself. The script generates one cell for each distinct device and keeps its own names.
- With 2 + 2 fingers, the folding sinks and the tracking copies can be A B B A finger by finger only
  with f1 in both end columns, so an end dummy shares a column with f1. With its gate and other column
  on VSS, LVS counted the two dummies as devices (40 hv NMOS against 38). With its gate and both
  columns on f1 LVS dropped it, but that puts 528 um2 of off gate on f1 alone. The two devices are now
  drawn without end dummies.
- The first drawing of the undegenerated cell ran every trunk at the right edge, so the tracks of f1,
  f2, n1 and nd crossed each channel from their devices to the trunks, beside other nets' tracks 0.4
  um away: 184 fF of wiring on n1 and 470 fF on f1 (81 fF to f2). On the extracted ea the loop at tt
  read -77.7 deg at 1 mA with no load capacitance, and 15 to 36 deg at 5 and 20 mA, where the
  schematic read 66 to 73 deg. Filtering the extracted capacitance in plain ngspice runs put the cause
  in the coupling between signal nets on f1 and n1, spread over several neighbours. Fix: those four
  nets take trunks at the left edge and their devices the left end of each row; n1 then carries 47 fF
  and the loop reads 52.1 to 68.0 deg at the 15 points.
- A row on ea alone, its open-loop gain from FB to GATE with the pass device as load, finds no DC
  operating point by itself at any corner: with FB fixed, GATE sits at a rail and the bias cell falls
  to its zero-current solution. A set-current loop on FB converged at tt only. The bench that replaced
  it closes the loop instead ("Gain of ea").
- With the extracted ea in the loop, the function bench at tt failed: 23% at 1.8 V and 163% at 3.3 V,
  where the schematic gave 1.3% and 0.8%. At 0.1 mA the output swung 0.47 V peak to peak with a 1.7 us
  period, the booster's two sides xb1 and xb2 both switching; at 3.3 V the 5 and 10 mA steps swung
  rail to rail. The small-signal loop was not the cause: loop at 0.1 mA and 100 pF gave 29.2 deg on
  the extracted ea against 27.8 on the schematic. Removing the parasitic capacitors in groups from
  the extracted netlist pointed first at 72 fF between xb1 and xb2, whose tracks and trunks ran side
  by side. With them apart, 43 fF from xb1 to ibp0 (the folding sinks' gate) and 22 fF to t1 took
  over; with each track between two VSS shields the couplings fell under 5 fF, but the shields' 150 fF
  on each side slowed the booster and the ringing stayed. The booster is a relay with a dead zone,
  and any delay on its outputs lets it overshoot into the other side's zone. Fix, in the circuit: the
  booster's output mirrors into f1 and f2 halved, 40 to 20 units, and its direct GATE pull-up 4 to 2.
  Function at tt on the extracted ea then gave 1.10 to 1.86% (signoff sim signoff/notavo.toml function
  --corner tt). The shields stay. In scratch runs of the function bench at tt on the extracted netlist,
  25 and 30 units on both sides still rang (9 to 161%).
- With 20 units on both sides, enable at ss_cold took 21.2 us (limit 20; CI run of the joined layout),
  as the pull-down that turns the pass device on at start-up was halved too. The two sides need not be
  equal: 30 units on the pull-down side (MBO1, FB low) and 20 on the other give 18.6 us at ss_cold
  (signoff sim signoff/notavo.toml enable --corner ss_cold) and function 1.19 to 1.82% at tt and 1.70%
  at ff_hot, with no ringing. The CI run on that circuit still found the booster ringing at ss_hot at
  0.1 mA (1.09 to 1.32 V, function 9.62%) and the output not settled 28 us after enable at ss_cold
  (3.29%); both stay open under the function row, for the error amplifier without a dead-zone booster.
- Magic's `load` of a cell that is already on disk adds to it: after a size change the old generated
  devices were still in ea_devices.mag and Magic renamed the new instance, so the script could not
  find it. The script now deletes the old file first, as it does for ea_passives.mag.
- Magic extracts each finger of a multi-finger transistor as its own device: ea's 56 transistors came
  out as 226, and the CI run on that netlist took 34 minutes, against 15 on the schematic. make extract
  merges parallel fingers and capacitor units into whole devices (tools/merge_fingers.py, tested in
  tests/test_merge_fingers.py) and signoff/notavo.toml simulates that netlist (its `extracted` key,
  which signoff checks against the schematic and Magic's capacitance). The function bench at tt read
  1.4627% on the merged netlist and 1.4663% on the unmerged one, in 23 s against 53 s.
- Metal1 over a tap row's contacts only at its via end gave one M1.c1 error (contact end enclosure)
  when the bottom row's length changed: Magic spaces the cuts by the row's length. The tap's Metal1 now
  covers its whole contact row.

## Gain of ea

- **Common mode read as gain.** The first version of the ea gain bench put the small signal on VREF
  and divided GATE by FB - VREF. The loop holds FB - VREF at the signal over the loop gain, while
  both inputs carry the whole signal as common mode, so the reading is Ad plus Acm times the loop
  gain. It gave 67.0 dB at tt, 42.0 dB at ff_cold and 32.2 dB at ff_hot, where the ea's common-mode
  gain at 3.3 V is -15 and -5 dB, against 66.6, 68.6 and 68.2 dB for Ad. A second sweep with the
  signal in the load current moves FB against a quiet VREF, and the bench now solves the two sweeps
  for Ad and Acm. The bench's test has a stand-in with a common-mode gain of 10, on which the reading
  from VREF alone is 44 dB instead of 60 dB.
- **No operating point at ff_cold on ea alone.** With the bench reduced to the extracted ea, a kit pass
  device, the divider's two resistors, the output capacitor and the bias held as ideal sources at its
  tt values, ngspice's dynamic gmin, true gmin and source stepping all fail at ff_cold, and the bench
  gives no figure. A DC solution exists: the same deck converged from a nodeset of every node (VSNS
  1.2069 V, 68.7 dB), and without one with 0.01 Ohm in the pass device's source or a 1.01 mA load.
  The circuit has the solution and Newton does not reach it from its start; this is not fixed, and
  the row is open at ff_cold.

- **A dV/dt path with no level condition holds the output up.** The class-A common-gate path of attempt
  13 opposed every fall of VOUT faster than its threshold (0.8 V/us), and 0.1 mA into 100 pF falls
  faster, so at 3.3 V with no load capacitance VOUT stayed near VIN after power-up. Gating each side by
  the error's sign (attempt 15) cured that case. After the 10 us power-up with 10 mA the gated path
  still left the output at 1.69 V (power_up_fast 40%), and a gate that takes the fall side's input
  away while VOUT is high (attempt 16) did not change it (1.73 V). Open: the cause is not found yet.
- **The copies of a short mirror move with VIN.** With 0.5 um PMOS copies the path's subtraction margins
  (25% of the rest current) held at 1.8 V and were eaten at 3.3 V by channel-length modulation, so the
  fall side rested half on and limit-cycled. 2 um copies and a level-gated threshold removed it.

## Real-number model

- The model's bench first allowed enable the ramp's own time plus 6 us. With the parameters that the
  model bench takes from the transistors (a soft-start delay of 2.4 to 4.8 us and the slow loop after
  the ramp) it settled 0.2 to 0.7 us later at tt, ff_cold and ff_hot, and failed, so signoff took no
  figure from the model bench. The bench now holds the model to the enable row's 20 us.
- With the loop's measured poles alone, the model recovered from the load step at about 0.5 mA/us,
  some 40 us. The booster is in the model as a dead zone of 40 mV at FB outside which the pass current
  closes the error in 1.59 us, each limited by the gate's slew through the pass gm (doc/design.md,
  "Real-number model").
- A load that fades below 0.2 V, as in the transistor benches, made the model's output chatter between
  steps; the model's bench uses an ideal current source and the model's clamp at 0 V.

- The model's loop has two poles and a zero. The load tracking of the second main loop adds a slow
  doublet below 100 Hz, so the return ratio lags 103 deg at 10 Hz (tt, 0.1 mA) and such a fit misses
  it by 32%. The model bench stops there, before the on-resistance it also prints, so model_ron and
  the pass_quarter fault have no figure until the model carries the doublet.

## Dropout

- **The load mirror's diode squeezed the folding stack hot.** At ss_hot and ff_hot the output fell 1%
  at 348 and 319 mV of dropout while GATE still sat 0.26 to 0.34 V above ground: with 16 um a side, the
  diode of the PMOS load mirror took 1.04 V of the 1.44 V on the pin, which left the diode-side NMOS
  cascode 65 mV, and stage 1's gain collapsed. The mirror is now 32 um a side (doc/design.md, "Headroom
  at 1.48 V"). A larger stage-2 pull-down (16 um for 4 um) had moved the figure by 6 mV only.

## Second error amplifier

Met on the scratch versions of the second ea (doc/design.md, "The second error amplifier on the
schematic"), at tt on the schematic. None of these versions is in cells/ea.sch.

- **The fast path carried the load at rest.** In the first cut the preamplifier's outputs rested
  130 mV below the reference diode, so the source side ran at about 90 uA and the sink side at 45 uA,
  GATE sat at VIN and the fast path regulated instead of the pass device. The rest point is set by
  the sinks on the preamplifier's outputs; raising them from 2.75 to 3.75 uA put the outputs 0.27 V
  below the reference and both sides at rest below 1 uA.
- **An adaptive tail without adaptive sinks lifts GATE.** The boost added to stage 1's tail reached
  f1 before the same boost reached the folding sinks through the long tracking mirror. f1 then had
  nowhere to send it, rose from 0.35 to 0.83 V, and through Cm lifted GATE by 0.47 V, the wrong way.
  The boost has to enter the tail and both sinks together, through mirrors of equal speed.
- **An exponential fast path at VOUT rings.** Its transconductance grows with its current (I over
  20 mV), and at milliamps its loop crosses over far above its preamplifier's and mirror's poles: VOUT
  rang at 20 to 25 MHz for 1 to 1.5 us after the step, between 0.85 and 1.3 V. Open: the path's gain
  has to be capped where its current is large, or its delay cut below a nanosecond.
- **Load tracking loses the DC operating point.** A sense copy of the pass current mirrored into the
  folding sinks left the loop bench with no operating point at 1 to 20 mA (Newton, gmin and source
  stepping all fail; with the transient fallback the deck lands at VSNS near 0 V). Cause: gmin stepping
  folds where the sense device, at full drive, pulls both folding nodes to ground and the pair's signal
  is lost; at 20 mA a second solution exists where the folding branches need more than the PMOS mirror
  gives. Fix found in scratch (doc/design.md, "Load tracking and the DC operating point"): the sense
  current fed from a bias current source, which caps it, and a pull-down on N1 matched by a sink on f2.
- **A small folding current against the booster.** With the folding sinks cut from 12 to 1.5 uA for the
  light-load margins, the booster's 30 and 20 unit mirrors overran them after power-up: at ff_hot the
  output cycled between 0 and 3 V, and power_up_fast read 2.2 to 65% against 0.05 to 2.5%. At 6 uA it
  recovered and the margin fell back to 32.7 degrees, and weaker booster mirrors lost the power-up
  altogether. The booster and a small folding current do not go together.
- **A current into f1 that matches Cm's charge cancels stage 1 on slow ramps.** It was meant to keep a
  GATE fast path from being fought through Cm, but under the soft start it pulled as much from f1 as the
  pair put in, and the output crept to 1.09 V 28 us after enable. The rise path pulls N1 down instead.
- **A class-AB common gate compresses the signal it senses.** Fed from FB through 10 pF at 50 to 300 nA
  of rest current, the common gate needs 80 to 200 mV at its source before it carries the path's
  current, more than FB moves in the step; raising its rest current without subtracting it unbalanced
  stage 2 through the mirrors (N1 at 0.07 V at rest).
- **A start-up hold that lets go at an hv threshold is late when cold.** Holding GATE at VIN until SS
  passes an hv NMOS threshold (near 0.8 V at -40 C) cut the 10 us power-up's peak at ff_cold from 3.30
  to 1.67 V, but the loop then starts from a GATE at VIN with its target already at 1.2 V, and enable
  at ss_cold took 26.5 us against 18.65 us. The hold needs a lower threshold, or has to let go as the
  bias starts.
- **A wide stage-2 device leaves the N1-side cascode in triode.** With the undegenerated pair and load
  tracking, M12 widened to 16 um for its 60 uA at 20 mA rests near 2 uA at no load, and its gate, N1,
  sat at 0.48 V at ff_hot against 0.47 V on f1: the cascode had 15 mV across it, gma fell to a third and
  the loop at 0 and 0.1 mA had -44 to -102 degrees (loop, ff_hot, schematic). Fix: M12 at 8 um, its
  tracking cut from x10 to x5 of the sense current so that N1 still fits at 1.5 V and 20 mA, and MCN
  shortened from 14 to 8 um, which lowers the folding nodes by about 0.1 V (N1 - f1 at least 0.12 V).
- **The N1 start-up pull-down breaks gmin stepping once stage 2 tracks the load.** Attempt 10's 0.14 uA
  pull-down on N1 matched by an f2 sink let no operating point converge at ff_hot (3.3 V) at 0.1, 1 and
  20 mA. Without it, and with the sense ceiling at 6 rather than 8 uA, every loop point at tt, ss_hot
  and ff_hot converged by dynamic gmin stepping; the stage-2 tracking pull-up releases GATE in the
  state that the pull-down was there for. The convergence still rests on a small margin: a tracking
  diode of W/L 1 or 2 in place of 0.5, or a 4 uA tail, each lost it at some loop points.
- **Cr's plate lifted by a fast input ramp.** In the 10 us power-up the ripple capacitor's 7 uA of
  displacement current exceeds its 2 uA sink, MCR1 turns off and the plate rises to 1.7 V; for the 24 us
  that the sink takes to bring it back, f2 misses 2 uA, which the undegenerated pair (gm1 65 uS) reads
  as 32 mV at FB: VOUT sat at 1.135 V 20 us after the ramp (power_up_fast 5.4%, tt, no load). Fix: a
  diode-connected NMOS clamp on the plate (off at its 0.26 V rest), and its twin on the replica node.
- **Tracking copies near triode at 20 mA put an offset into the loop.** At 20 mA the copies carry
  12 uA with 0.27 to 0.31 V across them; the N1-side and diode-side cascodes, at 0.8 and 2.5 V of drain,
  leave f1 13 mV below f2 (ff_hot, 3.3 V), and the copies differ by 0.2 uA: VSNS 1.207 V, 0.6% high.
  Open: copies of W/L 6 from a W/L 2 diode cut it to 0.25% in a scratch operating-point deck, but the
  operating point at tt was then lost at 0 to 5 mA.
