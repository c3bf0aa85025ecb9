* Stand-in for the pass cell: 1 TOhm from VIN to VOUT, a device that does not turn on
.subckt pass VIN GATE VOUT
rpass VIN VOUT 1e12
rgate GATE VIN 1meg
.ends
