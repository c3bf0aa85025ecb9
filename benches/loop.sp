Notavo loop gain by Tian's two injections between the force and sense nodes
* Defaults for a run of its own; signoff's .param lines come after these and win.
.param iload=0 cload=0
.include src/notavo.spice

xdut vin 0 vout vsns vref pd notavo

vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 10p
vpowerdown powerdown 0 0
rpowerdown powerdown pd 1k

* Probe: 0 V from force to sense, current injected into the force node.
* Every loop of the regulator passes it: the divider and any fast path read vsns,
* the pass device and the feedforward drive vout.
vprobe vout vsns dc 0 ac 1
iinject 0 inject dc 0 ac 0
vinject inject vout dc 0

* Load sink collapses below 0.2 V so that start-up and a failed loop stay solvable
bload vsns 0 i={iload}*tanh(max(v(vsns), 0)/0.05)
cload vsns 0 {cload}

.control
set num_threads=1
save v(vout) v(vsns) i(vprobe) i(vinject)

* NO TRANSIENT FALLBACK
* A zero step turns off ngspice's transient operating point, which is not a DC solution: an
* operating point that Newton, gmin and source stepping cannot find then fails the run.
optran 0 1 1 0 10u 0

op
if $sim_status ne 0
  echo "loop: no operating point without the transient fallback, no loop data written"
  quit
end

* REGULATION AT THE OPERATING POINT
* Within 1% of 1.2 V: a pass device near dropout still holds the output within a few percent,
* with a loop gain that is no longer the regulator's.
let sense = v(vsns)
if sense lt 1.188 or sense gt 1.212
  echo "loop: sense node at $&sense V, not within 1% of 1.2 V, no loop data written"
  quit
end
echo "loop: sense node at $&sense V"

set wr_singlescale
set wr_vecnames
* VOLTAGE INJECTION
ac dec 50 10 10g
if $sim_status ne 0
  echo "loop: voltage injection failed, no loop data written"
  quit
end
wrdata loop_voltage_injection.txt v(vout) i(vprobe) v(vout,vsns) i(vinject)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 10 10g
if $sim_status ne 0
  echo "loop: current injection failed, no loop data written"
  quit
end
wrdata loop_current_injection.txt v(vout) i(vprobe) v(vout,vsns) i(vinject)
.endc
.end
