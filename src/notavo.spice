.subckt notavo VIN VSS VOUT VSNS VREF PD
* ngspice folds case, so the buffered power-down nets must not be called pd
xpdctl VIN VSS PD down down_b pdctl
xbias VIN VSS down down_b ss ibn0 ibn1 ibp0 ibp1 bias
xea VIN VSS VREF fb ss gate VOUT down down_b ibn0 ibn1 ibp0 ibp1 ea
xpass VIN gate VOUT pass
xcout VOUT VSS cout
xdivider VSNS fb VSS divider
.ends notavo
