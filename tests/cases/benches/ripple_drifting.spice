* Stand-in: VOUT = 1.2 + 50m*exp(-max(time - 20u, 0)/100u)
.subckt notavo VIN VSS VOUT VSNS VREF PD
bout VOUT VSS v=1.2 + 50m*exp(-max(time - 20u, 0)/100u)
.ends
