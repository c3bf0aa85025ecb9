* Stand-in: VOUT = 1.2 + 1m*sin(2*pi*1e6*time) + 50*(time - 100u)
.subckt notavo VIN VSS VOUT VSNS VREF PD
bout VOUT VSS v=1.2 + 1m*sin(2*pi*1e6*time) + 50*(time - 100u)
.ends
