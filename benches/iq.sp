Notavo quiescent current after enable
.param vdd=1.8 vref=0.6 iload=0 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND POWER DOWN
* The input ramps from 0 in 10 us with PD high beside it; PD falls at 20 us.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
rpower_down pd_source pd 1k

* The sense line carries the divider's current, read here and left out of the quiescent current.
xdut vin 0 vout sense vref pd notavo
vsense vout sense 0

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
vload_sense vout load 0
bload load 0 i={iload}*tanh(max(v(load), 0)/0.05)
cdecoupling vout 0 {cload}

.save v(vout) i(vsupply) i(vsense) i(vload_sense)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic): the idle current is read from the
* transient after a start, and never from an operating point that the solver may not find.
tran 20n 60u 0 100n uic
if $sim_status ne 0
  echo "iq: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 59.9e-6
  echo "iq: transient stopped early at $&time_end s"
  quit
end

meas tran settled avg v(vout) from=56u to=60u
if settled lt 1.08 or settled gt 1.32
  echo "iq: output at $&settled V, not regulating"
  quit
end
meas tran supply_current avg i(vsupply) from=56u to=60u
meas tran divider_current avg i(vsense) from=56u to=60u
meas tran load_current avg i(vload_sense) from=56u to=60u
let iq_ua = (-supply_current - divider_current - load_current)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
