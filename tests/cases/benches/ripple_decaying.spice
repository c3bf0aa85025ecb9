* Stand-in: VOUT = 1.2 + 30m*exp(-max(time - 20u, 0)/8u)*sin(2*pi*100e3*time)
.subckt notavo VIN VSS VOUT VSNS VREF PD
bout VOUT VSS v=1.2 + 30m*exp(-max(time - 20u, 0)/8u)*sin(2*pi*100e3*time)
.ends
