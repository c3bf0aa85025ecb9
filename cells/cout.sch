v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {150 pF of own output capacitance, 15 units of 10 pF (about 100,000 um2 of cap_cmim): with the undegenerated pair the crossover beta gm1 gmPT/(gma CL) of the 0 and 20 pF loads must stay below the stage-2 pair; 100 pF left 25.5 deg at ff_hot, 20 mA, no load} 0 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {10 pF} 20 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=VSS}
T {10 pF} 120 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=VOUT}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=VSS}
T {10 pF} 220 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=VOUT}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=VSS}
T {10 pF} 320 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C5 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=VSS}
T {10 pF} 420 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C6 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=VOUT}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=VSS}
T {10 pF} 520 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C7 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=VOUT}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=VSS}
T {10 pF} 620 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C8 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=VOUT}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=VSS}
T {10 pF} 720 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C9 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=VOUT}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
T {10 pF} 820 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C10 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=VOUT}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=VSS}
T {10 pF} 920 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C11 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=VOUT}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSS}
T {10 pF} 1020 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C12 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=VOUT}
C {lab_pin.sym} 1100 30 0 0 {name=l24 lab=VSS}
T {10 pF} 1120 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C13 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=VOUT}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=VSS}
T {10 pF} 1220 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C14 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l27 lab=VOUT}
C {lab_pin.sym} 1300 30 0 0 {name=l28 lab=VSS}
T {10 pF} 1320 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C15 model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=VOUT}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=VSS}
T {10 pF} 1420 10 0 0 0.15 0.15 {}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=VSS}
