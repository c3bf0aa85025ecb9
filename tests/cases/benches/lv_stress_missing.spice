* Stand-in with no ea inside: the bench's probes find no such nodes and must print no figure
.subckt notavo VIN VSS VOUT VSNS VREF PD
rout VOUT VSS 1k
.ends
