Notavo power-up: input ramped from 0 in 10 us and in 1 ms, enabled
.param vdd=1.8 vref=0.6 iload=0.01 cload=1e-10 ramp=10u
.include src/notavo.spice

* SUPPLY, REFERENCE AND ENABLE
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 0
rpower_down pd_source pd 1k

xdut vin 0 vout vout vref pd notavo

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

.save v(vout)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic). An operating point at 0 V input has
* nodes held by leakage alone, which ngspice does not find at the cold corners.

* FAST RAMP
tran 20n 30u 0 50n uic
if $sim_status ne 0
  echo "power_up: fast transient failed"
  quit
end
let fast_length = length(time)
let fast_end = time[fast_length - 1]
if fast_end lt 29.9e-6
  echo "power_up: fast transient stopped early at $&fast_end s"
  quit
end
meas tran fast_vout find v(vout) at=30u
meas tran fast_highest max v(vout) from=0 to=30u
let fast_err_pct = abs(fast_vout - 1.2)/1.2*100
echo "fast_err_pct = $&fast_err_pct"
set fast_peak = "$&fast_highest"

* SLOW RAMP
alterparam ramp=1m
reset
tran 200n 1.02m 0 1u uic
if $sim_status ne 0
  echo "power_up: slow transient failed"
  quit
end
let slow_length = length(time)
let slow_end = time[slow_length - 1]
if slow_end lt 1.0199e-3
  echo "power_up: slow transient stopped early at $&slow_end s"
  quit
end
meas tran slow_vout find v(vout) at=1.02m
meas tran slow_highest max v(vout) from=0 to=1.02m

let slow_err_pct = abs(slow_vout - 1.2)/1.2*100
let vout_max_v = max($fast_peak, slow_highest)
echo "slow_err_pct = $&slow_err_pct"
echo "vout_max_v = $&vout_max_v"
.endc
.end
