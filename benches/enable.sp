Notavo enable: settling from PD falling at 10 mA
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

.save v(vout) v(xdut.ss) v(vin) v(pd)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic). An operating point at 0 V input has
* nodes held by leakage alone, which ngspice does not find at the cold corners.
tran 20n 70u 0 50n uic
if $sim_status ne 0
  echo "enable: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 69.9e-6
  echo "enable: transient stopped early at $&time_end s"
  quit
end

meas tran final avg v(vout) from=66u to=70u
if final lt 1.1 or final gt 1.3
  echo "enable: output ends at $&final V, out of regulation"
  quit
end

* Last sample outside the band, found on the samples so that no crossing can fail to exist.
let band = 0.02*final
let outside = abs(v(vout) - final) gt band
let last_outside = vecmax(time*outside)
let settle_us = (last_outside - 20e-6)*1e6

meas tran highest max v(vout) from=0 to=70u
meas tran soft_start avg v(xdut.ss) from=69u to=70u
let vout_max_v = highest
let ss_v = soft_start
echo "settle_us = $&settle_us"
echo "vout_max_v = $&vout_max_v"
echo "ss_v = $&ss_v"
* Waveforms for the datasheet (tools/datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata enable_waveforms.txt v(vin) v(pd) v(vout) v(xdut.ss)
.endc
.end
