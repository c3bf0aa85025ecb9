Notavo step paths: each path's current into VOUT against a stepped error, VOUT held
* Defaults for a run of its own; signoff's .param lines come after these and win.
.param vdd=1.8 vref=0.6 iload=1e-4

* SUPPLY, REFERENCE AND POWER DOWN
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpowerdown powerdown 0 0
rpowerdown powerdown pd 1k

* THE REGULATOR, CELL BY CELL (as src/notavo.spice)
* 0 V ammeters: ea's VOUT pin and the pass device's drain, each positive into VOUT.
xpdctl vin 0 pd down down_b pdctl
xbias vin 0 down down_b ss ibn0 ibn1 ibp0 ibp1 bias
xea vin 0 vref fb ss gate ea_out down down_b ibn0 ibn1 ibp0 ibp1 ea
vea ea_out vout dc 0
xpass vin gate pass_out pass
vpass pass_out vout dc 0
xcout vout 0 cout
xdivider vsns fb 0 divider

* ERROR AT THE SENSE NODE
* VSNS = VOUT - e: a 10 ns edge from 10 to 20 ns, of the size set in vamount.
* Times in the printout are from the edge's midpoint, 15 ns.
vedge edge 0 pwl(0 0 10n 0 20n 1)
vamount amount 0 dc 0
berror vout vsns v=v(edge)*v(amount)

* VOUT HELD
* 10 uF: 100 mA for 1 us moves it 10 mV. The closed-loop run sets it to 100 pF.
chold vout 0 10u

* LOAD
* {iload}, plus a ramp of the size set in vrise from 10 ns to 1.01 us (closed-loop run only).
* The sink fades out below 0.2 V, smoothly, as in the load step.
vbase base 0 dc {iload}
vramp ramp 0 pwl(0 0 10n 0 1.01u 1)
vrise rise 0 dc 0
bload vout 0 i=(v(base) + v(ramp)*v(rise))*tanh(max(v(vout), 0)/0.05)

.control
set num_threads=1
option noinit
save v(vout) v(vsns) v(gate) v(base) i(vea) i(vpass)

* NO TRANSIENT FALLBACK
* A zero step turns off ngspice's transient operating point, which is not a DC solution: an
* operating point that Newton, gmin and source stepping cannot find then fails the run.
optran 0 1 1 0 10u 0

op
if $sim_status ne 0
  echo "step_paths: no operating point without the transient fallback, no figures printed"
  quit
end
let sense = v(vsns)
if sense lt 1.188 or sense gt 1.212
  echo "step_paths: sense node at $&sense V, not within 1% of 1.2 V, no figures printed"
  quit
end
let rest_vsns_v = v(vsns)
let rest_ea_ma = i(vea)*1e3
let rest_pass_ma = i(vpass)*1e3
let rest_gate_v = v(gate)
let load = v(base)
set home = $curplot

* STEPPED ERRORS
* One transient each from the operating point. Every figure is kept in the operating point's plot
* and printed only after the last run, so that a failed run prints none.
let ea_ma = vector(56)*0
let pass_ma = vector(56)*0
let gate_mv = vector(56)*0
let vout_mv = vector(8)*0
let slot = 0
let number = 0
foreach error_mv 0 25 50 100 150 200 250 300
  let amount = $error_mv*1e-3
  alter vamount dc = $&amount
  tran 0.5n 1.02u 0 1n
  if $sim_status ne 0
    echo "step_paths: transient at an error of $error_mv mV failed, no figures printed"
    quit
  end
  let time_end = time[length(time) - 1]
  if time_end lt 1.019e-6
    echo "step_paths: transient at an error of $error_mv mV stopped at $&time_end s, no figures printed"
    quit
  end
  linearize v(vout) v(vsns) v(gate) i(vea) i(vpass)
  set run = $curplot
  * Index 0 is the operating point, before the edge.
  let before = v(vsns)[0]
  if before lt 1.188 or before gt 1.212
    echo "step_paths: sense node at $&before V before the step, not within 1% of 1.2 V, no figures printed"
    quit
  end
  let sample = time[1] - time[0]
  let moved = (v(vout)[floor(1015e-9/sample + 0.5)] - v(vout)[0])*1e3
  set text_vout = "$&moved"
  setplot $home
  let vout_mv[number] = $text_vout
  let number = number + 1
  setplot $run
  foreach after_ns 5 20 50 100 200 500 1000
    let index = floor((15e-9 + $after_ns*1e-9)/sample + 0.5)
    let ea_now = (i(vea)[index] - i(vea)[0])*1e3
    let pass_now = (i(vpass)[index] - i(vpass)[0])*1e3
    let gate_now = (v(gate)[index] - v(gate)[0])*1e3
    set text_ea = "$&ea_now"
    set text_pass = "$&pass_now"
    set text_gate = "$&gate_now"
    setplot $home
    let ea_ma[slot] = $text_ea
    let pass_ma[slot] = $text_pass
    let gate_mv[slot] = $text_gate
    let slot = slot + 1
    setplot $run
  end
  setplot $home
end

* CLOSED LOOP
* The specification's step, 0.1 to 20 mA in 1 us into 100 pF (and cout's 20 pF), VSNS on VOUT,
* from the 0.1 mA point only. Hand-over: the time from the ramp's start after which ea's VOUT pin
* carries less than 10% of the step (change from its rest current) to the end of the run; it
* counts only where VOUT is back within 2% of 1.2 V at the end.
set closed = 0
if abs(load - 1e-4) lt 1e-6
  set closed = 1
  alter vamount dc = 0
  alter chold c = 100p
  let rise = 2e-2 - load
  set text_rise = "$&rise"
  alter vrise dc = $text_rise
  tran 2n 20.01u 0 5n
  if $sim_status ne 0
    echo "step_paths: closed-loop transient failed, no figures printed"
    quit
  end
  let time_end = time[length(time) - 1]
  if time_end lt 20e-6
    echo "step_paths: closed-loop transient stopped at $&time_end s, no figures printed"
    quit
  end
  linearize v(vout) v(vsns) i(vea)
  set run = $curplot
  let before = v(vsns)[0]
  if before lt 1.188 or before gt 1.212
    echo "step_paths: sense node at $&before V before the closed-loop step, not within 1% of 1.2 V, no figures printed"
    quit
  end
  let sample = time[1] - time[0]
  let start = floor(10e-9/sample + 0.5)
  let last = length(time) - 1
  let step_a = $text_rise
  let ea_change = i(vea) - i(vea)[0]
  let above = ea_change ge 0.1*step_a
  let where = vector(length(time))
  let last_above = vecmax(above*where)
  let any_above = vecmax(above)
  let ea_peak = vecmax(ea_change)*1e3
  let final = v(vout)[last]
  let lowest = vecmin(v(vout))
  let undershoot = (v(vout)[0] - lowest)*1e3
  set text_peak = "$&ea_peak"
  set text_undershoot = "$&undershoot"
  set text_final = "$&final"
  * 0: never above 10%, 1: hand-over, 2: none within the run
  set handover = 0
  if final lt 1.176 or final gt 1.224
    set handover = 2
  else
    if any_above gt 0
      if above[last] gt 0
        set handover = 2
      else
        let handover_time = (time[last_above + 1] - time[start])*1e9
        set text_handover = "$&handover_time"
        set handover = 1
      end
    end
  end
  setplot $home
end

* PRINTOUT
echo "rest_vsns_v = $&rest_vsns_v"
echo "rest_ea_ma = $&rest_ea_ma"
echo "rest_pass_ma = $&rest_pass_ma"
echo "rest_gate_v = $&rest_gate_v"
let load_ma = load*1e3
echo "load_ma = $&load_ma"
let slot = 0
let number = 0
foreach error_mv 0 25 50 100 150 200 250 300
  let moved = vout_mv[number]
  echo "vout_mv_{$error_mv}mv_1000ns = $&moved"
  let number = number + 1
  foreach after_ns 5 20 50 100 200 500 1000
    let value = ea_ma[slot]
    echo "ea_ma_{$error_mv}mv_{$after_ns}ns = $&value"
    let value = pass_ma[slot]
    echo "pass_ma_{$error_mv}mv_{$after_ns}ns = $&value"
    let value = gate_mv[slot]
    echo "gate_mv_{$error_mv}mv_{$after_ns}ns = $&value"
    let slot = slot + 1
  end
end
if $closed eq 1
  echo "closed_ea_peak_ma = $text_peak"
  echo "closed_undershoot_mv = $text_undershoot"
  echo "closed_vout_end_v = $text_final"
  if $handover eq 1
    echo "handover_ns = $text_handover"
  end
  if $handover eq 2
    echo "step_paths: ea's VOUT pin still above 10% of the step, or VOUT not back within 2%, at the end of the run: no hand-over within it"
  end
  if $handover eq 0
    echo "step_paths: ea's VOUT pin never carried 10% of the step: the main loop took it alone"
  end
else
  echo "step_paths: closed-loop step run at the 0.1 mA point only"
end
.endc
.end
