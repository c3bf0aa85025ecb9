Notavo settled ripple: output peak to peak late after enable
.param vdd=1.8 vref=0.6 iload=0 cload=1e-10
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
tran 20n 110u 0 20n uic
if $sim_status ne 0
  echo "ripple: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 109.9e-6
  echo "ripple: transient stopped early at $&time_end s"
  quit
end

* REGULATING
* The window is the last 10 us, from 80 us after enable, four times the start-up that the enable
* row allows. A slow ring seen at typical with 100 pF and no load still moves the output 1.4 mV
* peak to peak 50 us after enable and shrinks about threefold every 10 us: by 80 us only a limit
* cycle keeps a swing near the limit.
meas tran window_mean avg v(vout) from=100u to=110u
meas tran window_high max v(vout) from=100u to=110u
meas tran window_low min v(vout) from=100u to=110u
if window_mean lt 1.08 or window_mean gt 1.32
  echo "ripple: output at $&window_mean V on average, from $&window_low to $&window_high V, out of regulation"
  quit
end

* SETTLED
* The window's two halves hold the same mean once the output has settled, and under a limit cycle
* of several periods in each half; an output still drifting moves it.
meas tran first_half avg v(vout) from=100u to=105u
meas tran second_half avg v(vout) from=105u to=110u
let drift_mv = abs(second_half - first_half)*1000
if drift_mv ge 0.5
  echo "ripple: output drifts $&drift_mv mV between the window's halves, still settling or in a cycle slower than it"
  quit
end

* PEAK TO PEAK
* The same swing 30 us earlier is printed beside it: a limit cycle holds it, a settle does not.
meas tran earlier_high max v(vout) from=70u to=100u
meas tran earlier_low min v(vout) from=70u to=100u
let ripple_mv = (window_high - window_low)*1000
let earlier_mv = (earlier_high - earlier_low)*1000
echo "ripple: $&earlier_mv mV peak to peak from 50 to 80 us after enable, drift $&drift_mv mV"
echo "ripple_mv = $&ripple_mv"
.endc
.end
