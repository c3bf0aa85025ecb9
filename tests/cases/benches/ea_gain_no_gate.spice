* Stand-in: ea_gain_known with its output net named gt, not gate: the bench's probe finds no GATE and
* must print no figure.
.subckt notavo VIN VSS VOUT VSNS VREF PD
bdivider fb VSS v=v(VSNS)/2
bea raw VSS v=1000*(v(fb)-v(VREF)) + 10*(v(fb)+v(VREF))/2
rpole raw gt 1k
cpole gt VSS 1.5915u
bpass drive VSS v=7.2-v(gt)
rpass drive VOUT 1
.ends
