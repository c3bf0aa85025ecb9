* Stand-in for notavo: VOUT held at 1.2 V, GATE a known waveform
.subckt notavo VIN VSS VOUT VSNS VREF PD
vheld held VSS 1.2
rheld held VOUT 1
* Step window: falls 0.9 V at 3 V/us, rises 0.8 V at 4 V/us, then a 50 mV notch 5 ns each way.
* Release window: rises 0.6 V at 1.5 V/us, falls 1 V at 5 V/us, then a 50 mV spike 5 ns each way.
vgate gate VSS pwl(0 1.2 30.5u 1.2 30.8u 0.3 35u 0.3 35.2u 1.1 40u 1.1 40.005u 1.05 40.01u 1.1
+ 50.5u 1.1 50.9u 1.7 55u 1.7 55.2u 0.7 60u 0.7 60.005u 0.75 60.01u 0.7)
.ends
