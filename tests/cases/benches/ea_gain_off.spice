* Stand-in: ea_gain_known with 18 mV taken off FB inside ea, so that the loop holds VSNS at 1.236 V,
* 3% above 1.2 V: the bench must refuse to measure a loop that does not regulate.
.subckt ea VIN VSS VREF FB SS GATE VOUT pd pdb ibn0 ibn1 ibp0 ibp1
rbn0 ibn0 VIN 100k
rbn1 ibn1 VIN 100k
rbp0 ibp0 VSS 100k
rbp1 ibp1 VSS 100k
bea raw VSS v=1000*(v(FB)-0.018-v(VREF)) + 10*(v(FB)-0.018+v(VREF))/2
rpole raw GATE 1k
cpole GATE VSS 1.5915u
.ends
.subckt sg13_hv_pmos d g s b w=0.35u l=0.28u ng=1 m=1
bpass drive 0 v=7.2-v(g)
rpass drive d 1
.ends
.subckt cap_cmim plus minus w=7u l=7u
c1 plus minus {1.5e-3*w*l}
.ends
