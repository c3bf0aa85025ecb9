Notavo load step: 0.1 to 20 mA in 1 us and back
.param vdd=1.8 vref=0.6 iload=0 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND POWER DOWN
* The input rises from 0 in 0.5 us with PD high beside it, then PD falls at 1 us.
vsupply supply 0 pwl(0 0 0.5u {vdd})
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.01u 0)
rpower_down pd_source pd 1k

xdut vin 0 vout vout vref pd notavo

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
* The profile is in amperes: step at 30 us, release at 50 us.
vprofile profile 0 pwl(0 1e-4 30u 1e-4 31u 2e-2 50u 2e-2 51u 1e-4)
bload vout 0 i=v(profile)*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

.save v(vout) v(xdut.gate) v(profile)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic): the input rises in 0.5 us with PD high, so
* every node starts where power-down leaves it, with no operating point to find.

tran 10n 70u 0 20n uic
if $sim_status ne 0
  echo "load_step: transient failed, with no operating point or with the time step too small"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 69.9e-6
  echo "load_step: transient stopped early at $&time_end s"
  quit
end

meas tran settled avg v(vout) from=28u to=30u
if settled lt 1.08 or settled gt 1.32
  echo "load_step: output at $&settled V before the step, out of regulation"
  quit
end
meas tran lowest min v(vout) from=30u to=50u
meas tran highest max v(vout) from=50u to=70u
let undershoot_mv = (settled - lowest)*1000
let vout_max_v = highest
echo "undershoot_mv = $&undershoot_mv"
echo "vout_max_v = $&vout_max_v"
* Waveforms for the datasheet (tools/datasheet.py), before linearize makes a plot of its own
set wr_singlescale
set wr_vecnames
wrdata load_step_waveforms.txt v(vout) v(xdut.gate) v(profile)

* GATE SLEW
* Largest change over any 200 ns, falling in the step's window and rising in the release's. A
* shorter interval reads the gate's 10 ns kinks as VOUT rings back, not its slew; 200 ns is a fifth
* of the load's edge, so 2 V/us moves the gate 0.4 V within it.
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
