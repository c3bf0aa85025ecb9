Notavo dropout: input stepped down from 1.8 V at 20 mA
.param vdd=1.8 vref=0.6 iload=0.02 cload=1e-10
.include src/notavo.spice

* SUPPLY, REFERENCE AND POWER DOWN
* The bench sets the input itself: up from 0 in 0.5 us with PD high, 1.8 V until settled, then 10 mV
* steps every 10 us down to 1.1 V.
* Each step has a 1 us edge and a hold, so that the output is read settled. A continuous ramp
* would add an offset of its own, since the gate has to follow the input through the compensation.
bsupply supply 0 v=min(1, time/0.5u)*max(1.1, 1.8 - 0.01*(floor(max(0, time - 60u)/10u)
+ + min(1, (max(0, time - 60u) - 10u*floor(max(0, time - 60u)/10u))/1u)))
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpower_down pd_source 0 pwl(0 0 0.5u 1.8 1u 1.8 1.01u 0)
rpower_down pd_source pd 1k

xdut vin 0 vout vout vref pd notavo

* LOAD
* The sink fades out below 0.2 V, smoothly: a kink there stopped the solver on fast edges.
* The load rises after the soft start, so that this bench judges dropout and not start-up into full load.
vscale scale 0 pwl(0 0 10u 0 20u 1)
bload vout 0 i={iload}*v(scale)*tanh(max(v(vout), 0)/0.05)
cdecoupling vout 0 {cload}

.save v(vout) v(vin)

.control
* NO OPERATING POINT
* The run starts unpowered, with every node at 0 V (uic): the input rises in 0.5 us with PD high, so
* every node starts where power-down leaves it, with no operating point to find.

tran 100n 760u 0 100n uic
if $sim_status ne 0
  echo "dropout: transient failed, with no operating point or with the time step too small"
  quit
end
let length_time = length(time)
let time_end = time[length_time - 1]
if time_end lt 759.9e-6
  echo "dropout: transient stopped early at $&time_end s"
  quit
end

* SETTLED SAMPLES
* Resampled every 0.1 us: sample 599 + 100*step is the end of the hold after each step.
linearize v(vout) v(vin)
let output = v(vout)
let input = v(vin)
let regulated = mean(output[560,599])
if regulated lt 1.1 or regulated gt 1.3
  echo "dropout: output at 1.8 V is $&regulated V, out of regulation"
  quit
end
* The threshold is 1% below a settled level: an output still moving by more than 1 mV over the last
* 4 us at 1.8 V is not regulating yet, and the bench gives no figure.
let drift = abs(output[599] - output[560])
if drift gt 1e-3
  echo "dropout: output at 1.8 V still moving, $&drift V over the last 4 us, not settled"
  quit
end
let threshold = 0.99*regulated

let previous_output = output[599]
let previous_input = input[599]
let found = 0
let step = 1
while step le 70 and found eq 0
  let index = 599 + 100*step
  if output[index] lt threshold
    let found = step
  else
    let previous_output = output[index]
    let previous_input = input[index]
    let step = step + 1
  end
end
if found eq 0
  echo "dropout: output never fell 1% below $&regulated V"
  quit
end

* Crossing between the last sample above the threshold and the first below it
let fraction = (previous_output - threshold)/(previous_output - output[index])
let crossing_input = previous_input + fraction*(input[index] - previous_input)
let dropout_mv = (crossing_input - threshold)*1000
echo "dropout_mv = $&dropout_mv"
* Settled samples every 0.1 us for the datasheet (tools/datasheet.py)
set wr_singlescale
set wr_vecnames
wrdata dropout_waveforms.txt v(vout) v(vin)
.endc
.end
