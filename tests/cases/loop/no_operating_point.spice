* The ideal two-pole regulator with a node that only a capacitor holds: it has no DC solution,
* and ngspice's transient fallback would make one
* T(s) = 1000 / ((1 + s/(2 pi 10 kHz)) (1 + s/(2 pi 10 MHz))), positive for negative feedback
.subckt notavo VIN VSS VOUT VSNS VREF PD
* half of VSNS, as the divider
efeedback FB VSS VSNS VSS 0.5
* error gain 2000
eerror N1 VSS VREF FB 2000
* pole at 10 kHz
rpole1 N1 N1F 1k
cpole1 N1F VSS 15.91549430918953n
ebuffer N2 VSS N1F VSS 1
* pole at 10 MHz
rpole2 N2 N2F 1k
cpole2 N2F VSS 15.91549430918953p
* output gain 2, then 1 kOhm out into 1 kOhm at the sense node: 2000 x 0.5 x 2 x 0.5 = 1000
eoutput N3 VSS N2F VSS 2
routput N3 VOUT 1k
rsense VSNS VSS 1k
* VIN and PD unused
rsupply VIN VSS 1meg
rpowerdown PD VSS 1meg
* fed by a current, held by a capacitor alone
ifloat VSS float 1u
cfloat float VSS 1p
.ends
