Notavo function: enable, then loads of 0 to 20 mA in turn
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
* The profile is in amperes, held 19 us at each level after a 1 us edge.
vprofile profile 0 pwl(0 0 31u 0 32u 1e-4 51u 1e-4 52u 1e-3 71u 1e-3 72u 5e-3
+ 91u 5e-3 92u 1e-2 111u 1e-2 112u 2e-2)
bload vout 0 i=v(profile)*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

.save v(vout) v(vin) v(xdut.gate)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic): the input rises in 0.5 us with PD high, so
* every node starts where power-down leaves it, with no operating point to find.

tran 20n 131u 0 100n uic
if $sim_status ne 0
  echo "function: transient failed, with no operating point or with the time step too small"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 130.9e-6
  echo "function: transient stopped early at $&time_end s"
  quit
end

* SETTLED POINTS
* Each point is the last 2 us of a hold, so that ringing counts as error.
let worst = 0
foreach window_end 31 51 71 91 111 131
  let window_from = ($window_end - 2)*1e-6
  let window_to = $window_end*1e-6
  meas tran settled_high max v(vout) from=$&window_from to=$&window_to
  meas tran settled_low min v(vout) from=$&window_from to=$&window_to
  let error = max(abs(settled_high - 1.2), abs(settled_low - 1.2))
  if error gt worst
    let worst = error
  end
end
let vout_err_pct = worst/1.2*100

* GATE HEADROOM AT NO LOAD
meas tran idle_vin avg v(vin) from=29u to=31u
meas tran idle_gate avg v(xdut.gate) from=29u to=31u
let gate_headroom_mv = (idle_vin - idle_gate)*1000

echo "vout_err_pct = $&vout_err_pct"
echo "gate_headroom_mv = $&gate_headroom_mv"
.endc
.end
