* Hand-written case: a transistor that already has fingers
.subckt cell A B G VSS
X1 A G B VSS sg13_hv_nmos w=2u l=1u ng=2
.ends
