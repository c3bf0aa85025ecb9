* Stand-in: ea_gain_known with ea's sign inverted (GATE falls as FB rises) and the pass device as a
* non-inverting stage, so that the loop still holds VSNS at 1.2 V: the bench must refuse the sign.
.subckt ea VIN VSS VREF FB SS GATE VOUT pd pdb ibn0 ibn1 ibp0 ibp1
rbn0 ibn0 VIN 100k
rbn1 ibn1 VIN 100k
rbp0 ibp0 VSS 100k
rbp1 ibp1 VSS 100k
bea raw VSS v=-1000*(v(FB)-v(VREF)) + 10*(v(FB)+v(VREF))/2
rpole raw GATE 1k
cpole GATE VSS 1.5915u
.ends
.subckt sg13_hv_pmos d g s b w=0.35u l=0.28u ng=1 m=1
bpass drive 0 v=v(g)-4.8
rpass drive d 1
.ends
.subckt cap_cmim plus minus w=7u l=7u
c1 plus minus {1.5e-3*w*l}
.ends
