* Stand-in for the pass cell: 5 Ohm from VIN to VOUT whatever the gate
.subckt pass VIN GATE VOUT
rpass VIN VOUT 5
rgate GATE VIN 1meg
.ends
