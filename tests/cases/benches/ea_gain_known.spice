* Stand-in: ea as a gain of 1000 with one pole at 100 Hz (60.0 dB at 10 Hz, unity near 100 kHz) and a
* common-mode gain of 10 (20 dB). The kit's pass device stands in as an inverting stage of gain 1 that
* closes the loop with VSNS at 1.2 V. The common mode reaches GATE as 10 over the loop gain of about
* 500 times the error, so a reading of GATE over FB - VREF with the signal on VREF alone is far from
* 60 dB.
.subckt ea VIN VSS VREF FB SS GATE VOUT pd pdb ibn0 ibn1 ibp0 ibp1
* the bias pins' diodes, 0.1 V at 1 uA
rbn0 ibn0 VIN 100k
rbn1 ibn1 VIN 100k
rbp0 ibp0 VSS 100k
rbp1 ibp1 VSS 100k
bea raw VSS v=1000*(v(FB)-v(VREF)) + 10*(v(FB)+v(VREF))/2
rpole raw GATE 1k
cpole GATE VSS 1.5915u
.ends
.subckt sg13_hv_pmos d g s b w=0.35u l=0.28u ng=1 m=1
bpass drive 0 v=7.2-v(g)
rpass drive d 1
.ends
* the kit's MIM capacitor at 1.5 fF/um2
.subckt cap_cmim plus minus w=7u l=7u
c1 plus minus {1.5e-3*w*l}
.ends
