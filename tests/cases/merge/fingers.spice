* Hand-written case: fingers of one device in both orientations, a device on another gate, a capacitor array
.subckt cell A B G H VSS
X1 A G B VSS sg13_hv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=1u pre_layout=0
X2 B G A VSS sg13_hv_nmos ad=0.5p pd=4u as=0.7p ps=8u w=1u l=1u pre_layout=0
X3 A H B VSS sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=1u pre_layout=0
X4 A G B VSS sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=2u pre_layout=0
X5 A B cap_cmim l=27.1u w=27.1u
X6 A B cap_cmim l=27.1u w=27.1u
X7 A B rppd l=10u w=0.5u
Cw1 A B 1.5e-15
.ends
