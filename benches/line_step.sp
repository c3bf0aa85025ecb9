Notavo line step: 1.2 V to 3.3 V out of dropout, then 1.8 V to 3.3 V
.param vdd=1.8 vref=0.6 iload=0.01 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND POWER DOWN
* The bench sets the input itself, up from 0 in 0.5 us with PD high. The fall from 3.3 V to 1.8 V takes
* 10 us and is not a step.
vsupply supply 0 pwl(0 0 0.5u 1.2 25u 1.2 26u 3.3 45u 3.3 55u 1.8 70u 1.8 71u 3.3)
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 pwl(0 0 0.5u 1.2 1u 1.2 1.01u 0)
rpower_down pd_source pd 1k

xdut vin 0 vout vout vref pd notavo

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

.save v(vout)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic): the input rises in 0.5 us with PD high, so
* every node starts where power-down leaves it, with no operating point to find.

tran 20n 90u 0 50n uic
if $sim_status ne 0
  echo "line_step: transient failed, with no operating point or with the time step too small"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 89.9e-6
  echo "line_step: transient stopped early at $&time_end s"
  quit
end

* The lowest output is taken once the first step has recovered, since dropout sets it before.
meas tran highest max v(vout) from=0 to=90u
meas tran lowest min v(vout) from=40u to=90u
let vout_max_v = highest
let vout_min_v = lowest
echo "vout_max_v = $&vout_max_v"
echo "vout_min_v = $&vout_min_v"
.endc
.end
