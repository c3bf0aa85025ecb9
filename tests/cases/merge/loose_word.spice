* Hand-written case: a transistor line with a word that is no parameter
.subckt cell A B G VSS
X1 A G B VSS sg13_hv_nmos w=1u l=1u stray
.ends
