* Stand-in: ea_gain_known with its divider tap named fbk, not fb: the bench's probe finds no FB and
* must print no figure.
.subckt notavo VIN VSS VOUT VSNS VREF PD
bdivider fbk VSS v=v(VSNS)/2
bea raw VSS v=1000*(v(fbk)-v(VREF)) + 10*(v(fbk)+v(VREF))/2
rpole raw gate 1k
cpole gate VSS 1.5915u
bpass drive VSS v=7.2-v(gate)
rpass drive VOUT 1
.ends
