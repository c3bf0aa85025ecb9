Notavo power-down current after running
.param vdd=1.8 vref=0.6 iload=0.01 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND POWER DOWN
* The input ramps from 0 in 10 us with PD high; the regulator runs from 20 us to 40 us and then stays
* powered down.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0 40u 0 40.01u {vdd})
rpower_down pd_source pd 1k

* The output pin's own current is the pass and feedforward leakage, read before the sense tie.
vin_sense vin vin_dut 0
xdut vin_dut 0 vout_force vout vref pd notavo
vout_sense vout_force vout 0

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
bload vout 0 i={iload}*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

.save v(vout) i(vin_sense) i(vout_sense)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic), so that no operating point is needed.
tran 20n 60u 0 100n uic
if $sim_status ne 0
  echo "powerdown: transient failed"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 59.9e-6
  echo "powerdown: transient stopped early at $&time_end s"
  quit
end

* RUNNING BEFORE POWER-DOWN
meas tran running avg v(vout) from=38u to=40u
if running lt 1.08 or running gt 1.32
  echo "powerdown: output at $&running V before power-down, not regulating"
  quit
end

meas tran input_current avg i(vin_sense) from=56u to=60u
meas tran output_current avg i(vout_sense) from=56u to=60u
let pd_vin_ua = input_current*1e6
let pd_branch_ua = (input_current - output_current)*1e6
echo "pd_vin_ua = $&pd_vin_ua"
echo "pd_branch_ua = $&pd_branch_ua"
.endc
.end
