Notavo output before trim at 10 mA
.param vdd=1.8 vref=0.6 iload=0.01 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND POWER DOWN
* The input ramps from 0 in 10 us with PD high beside it, so that every node starts where power-down
* leaves it; PD falls at 20 us, once the input has settled.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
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
tran 20n 80u 0 50n uic
if $sim_status ne 0
  echo "accuracy: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 79.9e-6
  echo "accuracy: transient stopped early at $&time_end s"
  quit
end

* SETTLED AND REGULATING
* Read over the last 10 us: a regulator still starting or in a limit cycle has no accuracy.
meas tran settled avg v(vout) from=70u to=80u
meas tran settled_high max v(vout) from=70u to=80u
meas tran settled_low min v(vout) from=70u to=80u
let swing_mv = (settled_high - settled_low)*1000
if settled lt 1.08 or settled gt 1.32
  echo "accuracy: output at $&settled V, out of regulation"
  quit
end
if swing_mv ge 1
  echo "accuracy: output moves $&swing_mv mV peak to peak over its last 10 us, not settled"
  quit
end

let vout_v = settled
echo "vout_v = $&vout_v"
.endc
.end
