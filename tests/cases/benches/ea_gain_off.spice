* Stand-in: ea_gain_known with 18 mV taken off FB, so that the loop holds VSNS at 1.236 V, 3% above
* 1.2 V: the bench must refuse to measure a loop that does not regulate.
.subckt notavo VIN VSS VOUT VSNS VREF PD
bdivider fb VSS v=v(VSNS)/2-0.018
bea raw VSS v=1000*(v(fb)-v(VREF)) + 10*(v(fb)+v(VREF))/2
rpole raw gate 1k
cpole gate VSS 1.5915u
bpass drive VSS v=7.2-v(gate)
rpass drive VOUT 1
.ends
