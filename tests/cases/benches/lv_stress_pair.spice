* Stand-in: M3's gate (SS) to source (tail) is the largest, 1.2 - (-0.05) = 1.25 V at 75 us
.subckt notavo VIN VSS VOUT VSNS VREF PD
rout VOUT VSS 1k
vfb fb VSS 0.6
vss ss VSS pwl(0 0.5 70u 0.5 75u 1.2 80u 0.5)
xea VSS ea_stub
.ends
.subckt ea_stub VSS
vtail tail VSS pwl(0 0.1 70u 0.1 75u -0.05 80u 0.1)
vtb tb VSS 0.2
vf1 f1 VSS 0.3
vf2 f2 VSS 0.3
vxb1 xb1 VSS 0.2
vxb2 xb2 VSS 0.2
.ends
