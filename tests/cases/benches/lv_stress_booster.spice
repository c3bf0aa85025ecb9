* Stand-in: MB1's drain to gate is the largest, 1.45 - 0.0 = 1.45 V at 25 us
.subckt notavo VIN VSS VOUT VSNS VREF PD
rout VOUT VSS 1k
vfb fb VSS 0
vss ss VSS 0.5
xea VSS ea_stub
.ends
.subckt ea_stub VSS
vtail tail VSS 0.1
vtb tb VSS 0.2
vf1 f1 VSS 0.3
vf2 f2 VSS 0.3
vxb1 xb1 VSS pwl(0 0.2 20u 0.2 25u 1.45 30u 0.2)
vxb2 xb2 VSS 0.2
.ends
