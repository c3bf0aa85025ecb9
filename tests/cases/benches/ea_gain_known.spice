* Stand-in: ea as a gain of 1000 with one pole at 100 Hz (60.0 dB at 10 Hz, unity near 100 kHz) and a
* common-mode gain of 10 (20 dB), driving an inverting stage of gain 1 that closes the loop with VSNS
* at 1.2 V. The common mode reaches GATE as 10 over the loop gain of about 500 times the error, so a
* reading of GATE over FB - VREF with the signal on VREF alone is far from 60 dB.
.subckt notavo VIN VSS VOUT VSNS VREF PD
bdivider fb VSS v=v(VSNS)/2
bea raw VSS v=1000*(v(fb)-v(VREF)) + 10*(v(fb)+v(VREF))/2
rpole raw gate 1k
cpole gate VSS 1.5915u
bpass drive VSS v=7.2-v(gate)
rpass drive VOUT 1
.ends
