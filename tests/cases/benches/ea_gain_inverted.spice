* Stand-in: ea_gain_known with ea's sign inverted (GATE falls as FB rises) and a non-inverting stage
* after it, so that the loop still holds VSNS at 1.2 V: the bench must refuse the sign.
.subckt notavo VIN VSS VOUT VSNS VREF PD
bdivider fb VSS v=v(VSNS)/2
bea raw VSS v=-1000*(v(fb)-v(VREF)) + 10*(v(fb)+v(VREF))/2
rpole raw gate 1k
cpole gate VSS 1.5915u
bpass drive VSS v=v(gate)-4.8
rpass drive VOUT 1
.ends
