* Stand-in: VOUT = 1.0 + 1m*sin(2*pi*1e6*time)
.subckt notavo VIN VSS VOUT VSNS VREF PD
bout VOUT VSS v=1.0 + 1m*sin(2*pi*1e6*time)
.ends
