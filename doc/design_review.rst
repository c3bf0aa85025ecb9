Design review
=============

Three rounds of cases were found by reading. The first (R1 to R11) worked cases through the plan's
loop, start-up, headroom and budgets before any circuit existed; the second (S1 to S5) read the plan
and the specification again; the third (F1 to F11) read the first whole regulator's netlists, benches,
sign-off logs and one load-step waveform; the fourth (G1 to G5) read the drawn, extracted ea with its
load-step waveforms. Each case below held for the plan. Status is that of the schematic at typical unless
a corner is named; rows still missed stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Phase margin at 0 to 1 mA with 100 pF: the NAFFC zero cannot reach a 15 kHz to 1 MHz output pole
     - high
     - 20 pF of own output capacitance, Cff as a phase-advance network, feedforward of 8 uA; a load-tracking bias
       is the next step
     - pm row, loop bench, 15 points at every corner
     - met at tt, 52.1 to 68.0 deg, and ss_hot (CI, extracted ea, the undegenerated load-tracking main loop); open at ff_hot (41.0 deg) and ff_cold (39.5 deg)
   * - R2
     - Phase margin at 0.1 to 20 mA with 0 pF at ff_cold, 3.3 V: C2 grows with A3
     - high
     - degenerated input pair (gm1 near 5 uS) with Cm 40 pF keeps the crossover below g_ma/Cm; own
       output capacitance
     - pm row at ff_cold
     - open: 39.5 deg worst at ff_cold (CI, extracted ea, the undegenerated load-tracking main loop)
   * - R3
     - Undershoot of the 0.1 to 20 mA step, set at the step's start
     - high
     - dead-zone slew booster into the folding nodes and a direct GATE pull-up
     - undershoot row, load_step bench
     - open: about 1.2 V
   * - R4
     - Overshoot at enable, power-up and out of dropout; class-A pull-up of 1 V/us
     - high
     - soft start with its own input in both pairs; booster's class-AB pull-up of GATE
     - overshoot rows on enable, power_up, load_step and line_step
     - open: 1.2 V at enable with 10 mA, 1.58 V on the 10 us power-up
   * - R5
     - Dropout at 20 mA at ss_hot with GATE's floor and metal counted
     - high
     - one budget at ss_hot, W = 3 mm from the kit device, 0.3 Ohm metal in the cell; VIN read at the pin
     - dropout row at every corner
     - met at tt (242 mV); open at ss_hot
   * - R6
     - No load at ff_hot: pass and feedforward current above the divider's
     - medium
     - 12 uA sink at VOUT against 8 uA of feedforward; pass leakage 75 nA at VSG = 0
     - function and pm rows at 0 mA, every corner; gate_headroom_mv printed
     - fixed
   * - R7
     - A current-only probe at a gate node, and FB no longer breaking every loop
     - high
     - Tian's two injections between the force node VOUT and the sense node VSNS
     - tests/test_loopgain.py: known two-pole loop, swapped injection that must fail
     - fixed
   * - R8
     - hv NMOS gates at VIN with L below 0.6 um
     - medium
     - every hv NMOS L >= 0.6 um, every hv PMOS L >= 0.5 um, lv devices only where listed with reasons
     - tools/ratings.py in make test
     - fixed
   * - R9
     - FB's pole of the divider's Thevenin resistance on its gate load
     - medium
     - Cff across the upper half (now 20 pF, a phase-advance network)
     - pm row
     - fixed
   * - R10
     - Accuracy under mismatch with gm1 = 10 uS
     - high
     - 192 um2 sinks; the degenerated pair (gm1 near 5 uS) makes every mismatch count more
     - accuracy_mismatch row, 30 seeds at every corner
     - met: the pair is undegenerated (gm1 65 uS), 1.189 to 1.208 V over 30 seeds at every corner (CI, extracted ea, the undegenerated load-tracking main loop)
   * - R11
     - PSRR at 1 kHz with GATE not following VIN
     - high
     - Cr equal to Cm, from VIN into the diode-side folding node through a common-gate device
     - psrr row at 1.8 and 3.3 V, every corner
     - met at tt (51.9 and 54.4 dB) and wherever an operating point is found, 51.5 to 57.1 dB (CI, extracted ea, the undegenerated load-tracking main loop)
   * - S1
     - A probe at the pass drain misses the feedforward, which joins beyond it
     - high
     - the pass device and the feedforward both drive VOUT; the divider reads VSNS, a pin of its own; the
       probe sits between them
     - loop bench
     - fixed
   * - S2
     - SS has no upper level and can sit at VIN on a thin-oxide gate
     - high
     - SS clamped to 1.0 to 1.1 V inside bias at every corner
     - soft_start_level rows on bias_start (1.5 and 3.3 V) and on enable at 3.3 V
     - fixed
   * - S3
     - Margin read at the first unity-gain crossing passes a loop that peaks back above 1
     - high
     - the smallest margin over all crossings, and the gain margin above the first crossing
     - tests/test_loopgain.py with a Q = 4 loop that must fail; gain_margin row
     - fixed
   * - S4
     - Overshoot rows without load conditions; 10 mA hides the overshoot
     - high
     - enable and power-up rows at 0 and 10 mA with 0 and 100 pF, release at 0 and 100 pF, every corner
     - overshoot rows
     - rows in place; open
   * - S5
     - No bench checks that power-down turns the regulator off
     - medium
     - powerdown bench; input current with PD high, and the part that does not leave through VOUT, at 1.5
       and 3.3 V at every corner
     - powerdown_current and powerdown_branches rows
     - met, every corner (0.02 to 0.16 uA)
   * - F1
     - Load step at tt, 100 pF: VOUT collapses for about 2 us and the release peaks at 1.80 V; GATE moves at 0.36 V/us
     - high
     - GATE slew of at least 2 V/us both ways from a small Cm, class-AB stage 2 or a fast path; load_step prints the slew. Tracking and fast paths were tried (doc/design.md, variants 1 to 8); none holds the loop and the slew together yet
     - gate_slew_down and gate_slew_up rows on load_step; undershoot and overshoot_release rows
     - open
   * - F2
     - pm at 0 to 1 mA with 100 pF: 28 to 30 deg with fixed currents
     - high
     - load-tracking folding current: 45.0 to 121.8 deg at all 15 tt points on the schematic (variant 2), not yet in the cell because GATE loses its slew; grid model (make looptable) shows no linear set reaching 45 deg with the slew constraint
     - pm row; doc/looptable.md; doc/design.md
     - met at tt (52.1 to 68.0 deg) with the load tracking in the cell (CI, extracted ea, the undegenerated load-tracking main loop); open at the ff corners
   * - F3
     - ss_cold at 1.5 V: no operating point regulates
     - high
     - headroom stack written out at 1.48 V from a transient probe (doc/design.md): it fits, with the tail device 0.1 V above saturation; started from power-up the regulator works at ss_cold. The operating point that the AC benches need is still not found there (F4)
     - function and dropout at ss_cold (met: 1.1%, 214 mV); loop and psrr at ss_cold
     - open for loop and psrr
   * - F4
     - Operating points at ss_cold and ff_cold found only by the transient fallback
     - high
     - every bench turns the fallback off (optran with a zero step) and prints no figure when the operating point or an analysis fails
     - every bench; the fallback is refused at ss_cold and in the 3.3 V slow and cold crossing
     - fixed in the benches; the bias cell's zero-current state is no DC solution since M55 and M56 (doc/design.md, "DC start-up"); ss_cold and ff_cold at 1.8 V open, as gmin stepping still folds on the bias's low-current branch
   * - F5
     - Enable at ss_cold 23.6 us: Cr plate rr charged to VIN in power-down
     - high
     - power-down pull-downs on f1, f2, rr and rr2; enable, accuracy and power-up start from VIN ramped with PD high
     - enable rows at every corner
     - fixed: 17.1 us at ss_cold
   * - F6
     - VIN ramped to 3.3 V with PD high lifts f1 to 2.5 V against a grounded thin-oxide gate
     - high
     - f1 and f2 held low in power-down; lv_stress bench ramps VIN 0 to 3.3 V in 10 us and steps it 1.5 to 3.3 V in 1 us with PD high
     - lv_stress row, at most 1.5 V, every corner
     - fixed: 0.60 V
   * - F7
     - accuracy_mismatch scores a regulator that has not started
     - high
     - accuracy fails unless VOUT is settled (under 1 mV over its last 10 us) and regulating; enable and bias start run on 10 fixed seeds at ss_cold and ff_cold
     - accuracy_mismatch; enable_mismatch, bias_current_mismatch, soft_start_level_mismatch
     - fixed in the benches
   * - F8
     - pm at ss_hot read 95.6 deg near dropout; psrr at ss_cold read -15 dB "in range"
     - high
     - loop and psrr fail unless VSNS is within 1% of 1.2 V; loop prints its gain at 10 Hz; the grid runs at 1.8 and 3.3 V at every corner
     - pm_vin row
     - fixed in the benches
   * - F9
     - One seed in six has the booster conducting at DC
     - high
     - offset well inside any threshold, or no threshold: the booster goes with the next error amplifier; pm at the worst grid point on 10 seeds
     - pm_seeds row
     - met: pm_seeds 60.2 to 66.2 deg on 10 seeds at tt, and enable_mismatch 7.5 to 18.6 us (CI, extracted ea, the undegenerated load-tracking main loop); the booster is still in the cell
   * - F10
     - Limit cycles at the ff corners that no row catches
     - high
     - settled VOUT peak to peak at most 2 mV over 10 us at 0, 0.1 and 20 mA with 0 and 100 pF; with the extracted ea the booster's limit cycle came back at tt (0.47 V at 0.1 mA), and its output mirrors were halved (doc/failures.md, "Layout of ea")
     - ripple row at every corner; function at tt on the extracted ea
     - met: ripple at most 0.001 mV at every corner (CI, extracted ea, the undegenerated load-tracking main loop)
   * - F11
     - Documents in two folders
     - low
     - one folder, doc/
     - the tree
     - fixed
   * - G1
     - Load step at tt, 100 pF, extracted ea: VOUT 0.99 V at 50 ns and 2 mV at 200 ns into the ramp; GATE has moved 5 mV at 200 ns
     - high
     - Cm into f1 holds GATE, which moves only at the current that reaches the folding nodes; a path that answers the error within 50 ns, sized in a large-signal table beside the loop's
     - make steptable (doc/steptable.md); load_step at every corner; gate_slew rows
     - open: the table shows no path answering within the window on the landed ea; scratch versions of the second ea in doc/design.md (in transistors best 275.6 mV and 1.326 V, with a 25 MHz ring; a behavioural dV/dt path into GATE 63 to 191 mV; the same path in transistors, attempt 13, 106 to 172 mV at 1.8 V with 100 pF of own capacitance, but it holds VOUT near VIN at 3.3 V with no load capacitance)
   * - G2
     - The ideal fast paths of the scratch bench: dV/dt into the folding nodes limit-cycles at 20 mA; a feedforward driven from N1 does nothing; an auxiliary at VOUT driven by VSNS works at 36 mV an e-fold and loses the hand-over when steeper
     - high
     - the fast path senses the error itself, with its own preamplifier, and the main loop takes the load back at gm1/Cm of about 1e6 /s; each path's stability shown by its own run
     - grid model with the path's rest conductance and the hand-over constraint (make looptable: 59.1 deg worst case, model); step_paths hand-over figure
     - open: on transistors the exponential path rings at 20 to 25 MHz and the class-AB dV/dt path compresses its signal (doc/failures.md, "Second error amplifier")
   * - G3
     - VOUT reaches 3.30 V on the 10 us power-up at ff_cold, 3.27 V out of dropout, 1.80 V on release
     - high
     - GATE held to VIN until bias and soft start are up; a class-AB GATE pull-up that tracks VIN
     - overshoot rows at every corner
     - open: a start-up hold cell brought the 10 us power-up to 1.20 to 1.32 V at tt and the ss corners on the schematic, but the loop bench's operating point was lost with it, and it was taken out (doc/design.md, "Start-up hold"); out of dropout (3.26 V) and release (1.80 V) need a GATE pull-up inside ea
   * - G4
     - Dropout 348 mV at ss_hot and 319 mV at ff_hot, 20 mA
     - high
     - stage 2's pull-down sized for GATE's floor at 1.48 V hot, or W from the budget; the runs traced it to the PMOS load mirror's diode, widened from 16 to 32 um a side
     - dropout row
     - fixed: the cause was stage 1's folding stack, not stage 2; the load mirror at 32 um a side gives 166 to 269 mV at every corner (CI, extracted ea)
   * - G5
     - Datasheet silent on VIN's source and slew and PD's edges; README quotes model figures no longer given
     - medium
     - Operating conditions and Ports name the benches' conditions
     - make datasheet; no bench runs them
     - documented; the behaviour stays open in signoff/pending
