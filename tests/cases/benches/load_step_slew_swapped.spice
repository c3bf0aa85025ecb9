* Stand-in for notavo: the same edges with the slower fall and the faster rise
.subckt notavo VIN VSS VOUT VSNS VREF PD
vheld held VSS 1.2
rheld held VOUT 1
* Step window: falls 0.9 V at 1.5 V/us. Release window: rises 1.2 V at 6 V/us.
vgate gate VSS pwl(0 1.2 30.5u 1.2 31.1u 0.3 50.5u 0.3 50.7u 1.5)
.ends
