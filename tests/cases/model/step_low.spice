* Stand-in for notavo: VOUT held at 1.1 V through 1 Ohm, 8% low: not regulating
.subckt notavo VIN VSS VOUT VSNS VREF PD
vheld held VSS 1.1
rheld held VOUT 1
vgate gate VSS 1.0
.ends
