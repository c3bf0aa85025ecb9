v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS PINS} -40 -520 0 0 0.3 0.3 {}
T {STAGE 1: FOLDED CASCODE} 280 -520 0 0 0.3 0.3 {}
T {STAGE 2 AND FEEDFORWARD} 1160 -520 0 0 0.3 0.3 {}
T {POWER-DOWN} -40 380 0 0 0.3 0.3 {}
T {COMPENSATION} 1960 -260 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPB0 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=lpb0g lab=ibn0}
C {lab_pin.sym} 20 -430 0 1 {name=lpb0s lab=VIN}
C {lab_pin.sym} 20 -370 0 1 {name=lpb0d lab=ibn0}
C {lab_pin.sym} 20 -400 0 1 {name=lpb0b lab=VIN}
T {pin diode, 1 uA} 40 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MPB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=lpb1g lab=ibn1}
C {lab_pin.sym} 220 -430 0 1 {name=lpb1s lab=VIN}
C {lab_pin.sym} 220 -370 0 1 {name=lpb1d lab=ibn1}
C {lab_pin.sym} 220 -400 0 1 {name=lpb1b lab=VIN}
T {pin diode, 1 uA} 240 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MT l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=ltg lab=ibn0}
C {lab_pin.sym} 420 -430 0 1 {name=lts lab=VIN}
C {lab_pin.sym} 420 -370 0 1 {name=ltd lab=tail}
C {lab_pin.sym} 420 -400 0 1 {name=ltb lab=VIN}
T {tail 6 uA, six pin-diode units: 3 uA a side gives gm1 near 65 uS (weak inversion), gm1/Cm 1.6e6 /s with Cm 40 pF} 440 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M8 l=2u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l8g lab=nd}
C {lab_pin.sym} 620 -430 0 1 {name=l8s lab=VIN}
C {lab_pin.sym} 620 -370 0 1 {name=l8d lab=p1}
C {lab_pin.sym} 620 -400 0 1 {name=l8b lab=VIN}
T {folding mirror, 1.4 uA at no load to 11.5 uA at 20 mA; long for matching; 32u keeps VSG low enough for the folding stack at 1.48 V hot (dropout)} 640 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M9 l=2u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l9g lab=nd}
C {lab_pin.sym} 820 -430 0 1 {name=l9s lab=VIN}
C {lab_pin.sym} 820 -370 0 1 {name=l9d lab=p2}
C {lab_pin.sym} 820 -400 0 1 {name=l9b lab=VIN}
T {as M8} 840 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MCP l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=lcpg lab=vcp}
C {lab_pin.sym} 1020 -430 0 1 {name=lcps lab=VIN}
C {lab_pin.sym} 1020 -370 0 1 {name=lcpd lab=vcp}
C {lab_pin.sym} 1020 -400 0 1 {name=lcpb lab=VIN}
T {weak diode: cascode gate below the mirror's} 1040 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M13 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l13g lab=ibn0}
C {lab_pin.sym} 1220 -430 0 1 {name=l13s lab=VIN}
C {lab_pin.sym} 1220 -370 0 1 {name=l13d lab=GATE}
C {lab_pin.sym} 1220 -400 0 1 {name=l13b lab=VIN}
T {stage-2 pull-up, fixed part 4 uA; the tracking part is MTP2. With 2 uA GATE rose too slowly once the pass turned on during enable: 1.80 V at 0 mA into 100 pF} 1240 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MF2 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=lf2g lab=fd}
C {lab_pin.sym} 1420 -430 0 1 {name=lf2s lab=VIN}
C {lab_pin.sym} 1420 -370 0 1 {name=lf2d lab=fd}
C {lab_pin.sym} 1420 -400 0 1 {name=lf2b lab=VIN}
T {feedforward mirror input} 1440 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MF3 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=lf3g lab=fd}
C {lab_pin.sym} 1620 -430 0 1 {name=lf3s lab=VIN}
C {lab_pin.sym} 1620 -370 0 1 {name=lf3d lab=VOUT}
C {lab_pin.sym} 1620 -400 0 1 {name=lf3b lab=VIN}
T {feedforward out: 1x, 8 uA} 1640 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MCNS l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=lcnsg lab=ibn1}
C {lab_pin.sym} 1820 -430 0 1 {name=lcnss lab=VIN}
C {lab_pin.sym} 1820 -370 0 1 {name=lcnsd lab=vcn}
C {lab_pin.sym} 1820 -400 0 1 {name=lcnsb lab=VIN}
T {1 uA into the cascode bias} 1840 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=M10 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l10g lab=vcp}
C {lab_pin.sym} 620 -280 0 1 {name=l10s lab=p1}
C {lab_pin.sym} 620 -220 0 1 {name=l10d lab=n1}
C {lab_pin.sym} 620 -250 0 1 {name=l10b lab=VIN}
T {cascode, N1 side} 640 -210 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=M11 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -250 0 0 {name=l11g lab=vcp}
C {lab_pin.sym} 820 -280 0 1 {name=l11s lab=p2}
C {lab_pin.sym} 820 -220 0 1 {name=l11d lab=nd}
C {lab_pin.sym} 820 -250 0 1 {name=l11b lab=VIN}
T {cascode, diode side} 840 -210 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l1g lab=FB}
C {lab_pin.sym} 320 -130 0 1 {name=l1s lab=tail}
C {lab_pin.sym} 320 -70 0 1 {name=l1d lab=f1}
C {lab_pin.sym} 320 -100 0 1 {name=l1b lab=tail}
T {FB input, undegenerated: 20 um2 a side, offset sigma 0.7 mV at FB (0.12% of VOUT)} 340 -60 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l2g lab=VREF}
C {lab_pin.sym} 520 -130 0 1 {name=l2s lab=tail}
C {lab_pin.sym} 520 -70 0 1 {name=l2d lab=f2}
C {lab_pin.sym} 520 -100 0 1 {name=l2b lab=tail}
T {VREF input} 540 -60 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l3g lab=SS}
C {lab_pin.sym} 720 -130 0 1 {name=l3s lab=tail}
C {lab_pin.sym} 720 -70 0 1 {name=l3d lab=f2}
C {lab_pin.sym} 720 -100 0 1 {name=l3b lab=tail}
T {soft start: the lower of VREF and SS wins} 740 -60 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M6 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l6g lab=vcn}
C {lab_pin.sym} 620 70 0 1 {name=l6d lab=n1}
C {lab_pin.sym} 620 130 0 1 {name=l6s lab=f1}
C {lab_pin.sym} 620 100 0 1 {name=l6b lab=VSS}
T {cascode, Cm enters its source} 640 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M7 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l7g lab=vcn}
C {lab_pin.sym} 820 70 0 1 {name=l7d lab=nd}
C {lab_pin.sym} 820 130 0 1 {name=l7s lab=f2}
C {lab_pin.sym} 820 100 0 1 {name=l7b lab=VSS}
T {cascode, diode side} 840 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M4 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l4g lab=ibp0}
C {lab_pin.sym} 620 220 0 1 {name=l4d lab=f1}
C {lab_pin.sym} 620 280 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l4b lab=VSS}
T {folding sink 2.5 uA: with Cr's 2 uA replica, 1.5 uA of fixed folding current against the 3 uA half tail; gma near 35 uS puts the zero gma/Cm near 140 kHz, below the 0 mA crossover; 128 um2, L 8u for matching} 640 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M5 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l5g lab=ibp0}
C {lab_pin.sym} 820 220 0 1 {name=l5d lab=f2}
C {lab_pin.sym} 820 280 0 1 {name=l5s lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l5b lab=VSS}
T {folding sink 2.5 uA, as M4} 840 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNB0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=lnb0g lab=ibp0}
C {lab_pin.sym} 20 220 0 1 {name=lnb0d lab=ibp0}
C {lab_pin.sym} 20 280 0 1 {name=lnb0s lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=lnb0b lab=VSS}
T {pin diode, 1 uA} 40 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=MNB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=lnb1g lab=ibp1}
C {lab_pin.sym} 220 220 0 1 {name=lnb1d lab=ibp1}
C {lab_pin.sym} 220 280 0 1 {name=lnb1s lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=lnb1b lab=VSS}
T {pin diode, 1 uA} 240 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 250 0 0 {name=MCN l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=lcng lab=vcn}
C {lab_pin.sym} 1020 220 0 1 {name=lcnd lab=vcn}
C {lab_pin.sym} 1020 280 0 1 {name=lcns lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=lcnb lab=VSS}
T {weak diode, L 8u: folding nodes 0.25 to 0.42 V over load and corner, so that N1, down to 0.52 V at ff_hot with no load, keeps the N1-side cascode saturated} 1040 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M12 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l12g lab=n1}
C {lab_pin.sym} 1220 220 0 1 {name=l12d lab=GATE}
C {lab_pin.sym} 1220 280 0 1 {name=l12s lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l12b lab=VSS}
T {stage 2: 4 uA at no load to 33 uA at 20 mA; 8u keeps N1 at 0.52 V or more with no load (N1-side cascode saturated at ff_hot) and below 0.95 V at 20 mA, 1.5 V; N1 can reach VIN, so L >= 0.6u} 1240 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=MF1 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=lf1g lab=n1}
C {lab_pin.sym} 1420 220 0 1 {name=lf1d lab=fd}
C {lab_pin.sym} 1420 280 0 1 {name=lf1s lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=lf1b lab=VSS}
T {feedforward gm: half of stage 2} 1440 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=MF4 l=2u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=lf4g lab=ibp0}
C {lab_pin.sym} 1620 220 0 1 {name=lf4d lab=VOUT}
C {lab_pin.sym} 1620 280 0 1 {name=lf4s lab=VSS}
C {lab_pin.sym} 1620 250 0 1 {name=lf4b lab=VSS}
T {sink at VOUT 12 uA: with the divider it outweighs the feedforward at no load} 1640 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 250 0 0 {name=MCPS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=lcpsg lab=ibp1}
C {lab_pin.sym} 1820 220 0 1 {name=lcpsd lab=vcp}
C {lab_pin.sym} 1820 280 0 1 {name=lcpss lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=lcpsb lab=VSS}
T {1 uA out of the PMOS cascode bias} 1840 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MSG l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=lsgg lab=pdb}
C {lab_pin.sym} 20 420 0 1 {name=lsgs lab=VIN}
C {lab_pin.sym} 20 480 0 1 {name=lsgd lab=GATE}
C {lab_pin.sym} 20 450 0 1 {name=lsgb lab=VIN}
T {pass off} 40 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=MSP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=lsp0g lab=pdb}
C {lab_pin.sym} 220 420 0 1 {name=lsp0s lab=VIN}
C {lab_pin.sym} 220 480 0 1 {name=lsp0d lab=ibn0}
C {lab_pin.sym} 220 450 0 1 {name=lsp0b lab=VIN}
T {PMOS sources off} 240 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=MSP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=lsp1g lab=pdb}
C {lab_pin.sym} 420 420 0 1 {name=lsp1s lab=VIN}
C {lab_pin.sym} 420 480 0 1 {name=lsp1d lab=ibn1}
C {lab_pin.sym} 420 450 0 1 {name=lsp1b lab=VIN}
T {cascode bias off} 440 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=MSF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=lsfg lab=pdb}
C {lab_pin.sym} 620 420 0 1 {name=lsfs lab=VIN}
C {lab_pin.sym} 620 480 0 1 {name=lsfd lab=fd}
C {lab_pin.sym} 620 450 0 1 {name=lsfb lab=VIN}
T {feedforward off} 640 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 800 450 0 0 {name=MSN0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=lsn0g lab=pd}
C {lab_pin.sym} 820 420 0 1 {name=lsn0d lab=ibp0}
C {lab_pin.sym} 820 480 0 1 {name=lsn0s lab=VSS}
C {lab_pin.sym} 820 450 0 1 {name=lsn0b lab=VSS}
T {sinks off} 840 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=MSN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=lsn1g lab=pd}
C {lab_pin.sym} 1020 420 0 1 {name=lsn1d lab=ibp1}
C {lab_pin.sym} 1020 480 0 1 {name=lsn1s lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=lsn1b lab=VSS}
T {cascode bias off} 1040 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=MSN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=lsng lab=pd}
C {lab_pin.sym} 1220 420 0 1 {name=lsnd lab=n1}
C {lab_pin.sym} 1220 480 0 1 {name=lsns lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=lsnb lab=VSS}
T {stage 2 and feedforward off} 1240 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 450 0 0 {name=MST l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=lstg lab=pd}
C {lab_pin.sym} 1420 420 0 1 {name=lstd lab=tail}
C {lab_pin.sym} 1420 480 0 1 {name=lsts lab=VSS}
C {lab_pin.sym} 1420 450 0 1 {name=lstb lab=VSS}
T {input pair sources held low} 1440 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 620 0 0 {name=MSF1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 620 0 0 {name=msf1g lab=pd}
C {lab_pin.sym} 1220 590 0 1 {name=msf1d lab=f1}
C {lab_pin.sym} 1220 650 0 1 {name=msf1s lab=VSS}
C {lab_pin.sym} 1220 620 0 1 {name=msf1b lab=VSS}
T {folding node held low; 1/0.6 um: minimum switch, L 0.6 um as its gate reaches VIN} 1240 660 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 620 0 0 {name=MSF2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 620 0 0 {name=msf2g lab=pd}
C {lab_pin.sym} 1420 590 0 1 {name=msf2d lab=f2}
C {lab_pin.sym} 1420 650 0 1 {name=msf2s lab=VSS}
C {lab_pin.sym} 1420 620 0 1 {name=msf2b lab=VSS}
T {folding node held low; 1/0.6 um: minimum switch, L 0.6 um as its gate reaches VIN} 1440 660 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 620 0 0 {name=MSR1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 620 0 0 {name=msr1g lab=pd}
C {lab_pin.sym} 1620 590 0 1 {name=msr1d lab=rr}
C {lab_pin.sym} 1620 650 0 1 {name=msr1s lab=VSS}
C {lab_pin.sym} 1620 620 0 1 {name=msr1b lab=VSS}
T {Cr plate held low; 1/0.6 um: minimum switch, L 0.6 um as its gate reaches VIN} 1640 660 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 620 0 0 {name=MSR2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 620 0 0 {name=msr2g lab=pd}
C {lab_pin.sym} 1820 590 0 1 {name=msr2d lab=rr2}
C {lab_pin.sym} 1820 650 0 1 {name=msr2s lab=VSS}
C {lab_pin.sym} 1820 620 0 1 {name=msr2b lab=VSS}
T {replica source held low; 1/0.6 um: minimum switch, L 0.6 um as its gate reaches VIN} 1840 660 0 0 0.15 0.15 {}

T {SLEW BOOSTER} 1360 -160 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=MBT l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=lmbtg lab=ibn0}
C {lab_pin.sym} 1820 -280 0 1 {name=lmbts lab=VIN}
C {lab_pin.sym} 1820 -220 0 1 {name=lmbtd lab=tb}
C {lab_pin.sym} 1820 -250 0 1 {name=lmbtb lab=VIN}
T {booster tail 2 uA} 1840 -210 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MB1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=lmb1g lab=FB}
C {lab_pin.sym} 1420 -130 0 1 {name=lmb1s lab=tb}
C {lab_pin.sym} 1420 -70 0 1 {name=lmb1d lab=xb1}
C {lab_pin.sym} 1420 -100 0 1 {name=lmb1b lab=tb}
T {booster pair, undegenerated} 1440 -60 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MB2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=lmb2g lab=VREF}
C {lab_pin.sym} 1620 -130 0 1 {name=lmb2s lab=tb}
C {lab_pin.sym} 1620 -70 0 1 {name=lmb2d lab=xb2}
C {lab_pin.sym} 1620 -100 0 1 {name=lmb2b lab=tb}
T {as MB1} 1640 -60 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=MB3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -250 0 0 {name=lmb3g lab=SS}
C {lab_pin.sym} 1620 -280 0 1 {name=lmb3s lab=tb}
C {lab_pin.sym} 1620 -220 0 1 {name=lmb3d lab=xb2}
C {lab_pin.sym} 1620 -250 0 1 {name=lmb3b lab=tb}
T {soft start for the booster too} 1640 -210 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MBS1 l=2u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=lmbs1g lab=ibp0}
C {lab_pin.sym} 1420 130 0 1 {name=lmbs1s lab=VSS}
C {lab_pin.sym} 1420 70 0 1 {name=lmbs1d lab=xb1}
C {lab_pin.sym} 1420 100 0 1 {name=lmbs1b lab=VSS}
T {1.5 uA: dead zone up to 3/4 of the tail, 40 mV at FB} 1440 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MBS2 l=2u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=lmbs2g lab=ibp0}
C {lab_pin.sym} 1620 130 0 1 {name=lmbs2s lab=VSS}
C {lab_pin.sym} 1620 70 0 1 {name=lmbs2d lab=xb2}
C {lab_pin.sym} 1620 100 0 1 {name=lmbs2b lab=VSS}
T {as MBS1} 1640 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MBD1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=lmbd1g lab=xb1}
C {lab_pin.sym} 1820 130 0 1 {name=lmbd1s lab=VSS}
C {lab_pin.sym} 1820 70 0 1 {name=lmbd1d lab=xb1}
C {lab_pin.sym} 1820 100 0 1 {name=lmbd1b lab=VSS}
T {excess above the dead zone} 1840 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MBD2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=lmbd2g lab=xb2}
C {lab_pin.sym} 2020 130 0 1 {name=lmbd2s lab=VSS}
C {lab_pin.sym} 2020 70 0 1 {name=lmbd2d lab=xb2}
C {lab_pin.sym} 2020 100 0 1 {name=lmbd2b lab=VSS}
T {as MBD1} 2040 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2200 250 0 0 {name=MBO1 l=1u w=30u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=lmbo1g lab=xb1}
C {lab_pin.sym} 2220 280 0 1 {name=lmbo1s lab=VSS}
C {lab_pin.sym} 2220 220 0 1 {name=lmbo1d lab=f2}
C {lab_pin.sym} 2220 250 0 1 {name=lmbo1b lab=VSS}
T {30x: FB low pulls GATE down, for enable; 40x with the drawn wiring on xb1 and xb2 made a limit cycle at 0.1 mA} 2240 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 250 0 0 {name=MBO2 l=1u w=20u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 250 0 0 {name=lmbo2g lab=xb2}
C {lab_pin.sym} 2420 280 0 1 {name=lmbo2s lab=VSS}
C {lab_pin.sym} 2420 220 0 1 {name=lmbo2d lab=f1}
C {lab_pin.sym} 2420 250 0 1 {name=lmbo2b lab=VSS}
T {20x: FB high lets GATE up; with 30x on both sides the drawn loop rang at tt} 2440 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2600 250 0 0 {name=MBO3 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 250 0 0 {name=lmbo3g lab=xb2}
C {lab_pin.sym} 2620 280 0 1 {name=lmbo3s lab=VSS}
C {lab_pin.sym} 2620 220 0 1 {name=lmbo3d lab=xp}
C {lab_pin.sym} 2620 250 0 1 {name=lmbo3b lab=VSS}
T {2x: FB high also pulls GATE up directly; 4x rang at 3.3 V with the drawn wiring} 2640 290 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -400 0 0 {name=MBP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -400 0 0 {name=lmbp1g lab=xp}
C {lab_pin.sym} 2620 -430 0 1 {name=lmbp1s lab=VIN}
C {lab_pin.sym} 2620 -370 0 1 {name=lmbp1d lab=xp}
C {lab_pin.sym} 2620 -400 0 1 {name=lmbp1b lab=VIN}
T {pull-up mirror input} 2640 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=MBP2 l=0.5u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -400 0 0 {name=lmbp2g lab=xp}
C {lab_pin.sym} 2820 -430 0 1 {name=lmbp2s lab=VIN}
C {lab_pin.sym} 2820 -370 0 1 {name=lmbp2d lab=GATE}
C {lab_pin.sym} 2820 -400 0 1 {name=lmbp2b lab=VIN}
T {10x again: class-AB pull-up, off at rest} 2840 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 450 0 0 {name=MBST l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 0 {name=lmbstg lab=pd}
C {lab_pin.sym} 1620 480 0 1 {name=lmbsts lab=VSS}
C {lab_pin.sym} 1620 420 0 1 {name=lmbstd lab=tb}
C {lab_pin.sym} 1620 450 0 1 {name=lmbstb lab=VSS}
T {power-down: booster sources held low} 1640 490 0 0 0.15 0.15 {}


C {sg13g2_pr/cap_cmim.sym} 2200 -100 0 0 {name=CM model=cap_cmim w=27.1e-6 l=27.1e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 2200 -130 0 0 {name=lcm1a lab=f1}
C {lab_pin.sym} 2200 -70 0 0 {name=lcm1b lab=GATE}
T {Cm 40 pF as drawn: 36 units of 27.1 um, GATE to the N1-side cascode source; bottom plate on GATE, the driven side} 2220 -60 0 0 0.15 0.15 {}

T {SUPPLY RIPPLE FEEDFORWARD} 1960 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=CR model=cap_cmim w=27.1e-6 l=27.1e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 0 {name=lcr1a lab=rr}
C {lab_pin.sym} 2800 -70 0 0 {name=lcr1b lab=VIN}
T {Cr 40 pF as drawn, equal to Cm: its VIN current makes GATE follow VIN, about 45 dB at 1 kHz; bottom plate on VIN} 2820 -60 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MCR1 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=lmcr1g lab=vcn}
C {lab_pin.sym} 2020 570 0 1 {name=lmcr1d lab=f2}
C {lab_pin.sym} 2020 630 0 1 {name=lmcr1s lab=rr}
C {lab_pin.sym} 2020 600 0 1 {name=lmcr1b lab=VSS}
T {common gate: keeps Cr off the folding node} 2040 640 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MRS1 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 600 0 0 {name=lmrs1g lab=ibp0}
C {lab_pin.sym} 2220 570 0 1 {name=lmrs1d lab=rr}
C {lab_pin.sym} 2220 630 0 1 {name=lmrs1s lab=VSS}
C {lab_pin.sym} 2220 600 0 1 {name=lmrs1b lab=VSS}
T {2 uA} 2240 640 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MCR2 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=lmcr2g lab=vcn}
C {lab_pin.sym} 2420 570 0 1 {name=lmcr2d lab=f1}
C {lab_pin.sym} 2420 630 0 1 {name=lmcr2s lab=rr2}
C {lab_pin.sym} 2420 600 0 1 {name=lmcr2b lab=VSS}
T {replica on the N1 side: equal DC draw} 2440 640 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MRS2 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 600 0 0 {name=lmrs2g lab=ibp0}
C {lab_pin.sym} 2620 570 0 1 {name=lmrs2d lab=rr2}
C {lab_pin.sym} 2620 630 0 1 {name=lmrs2s lab=VSS}
C {lab_pin.sym} 2620 600 0 1 {name=lmrs2b lab=VSS}
T {as MRS1} 2640 640 0 0 0.15 0.15 {}

T {LOAD TRACKING} 2960 -520 0 0 0.3 0.3 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MSC l=2u w=12u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -400 0 0 {name=lmscg lab=ibn0}
C {lab_pin.sym} 3020 -430 0 1 {name=lmscs lab=VIN}
C {lab_pin.sym} 3020 -370 0 1 {name=lmscd lab=sen}
C {lab_pin.sym} 3020 -400 0 1 {name=lmscb lab=VIN}
T {sense ceiling 6 uA, six pin-diode units: in triode below it; caps the sense where gmin stepping holds GATE low, so the operating point converges without the transient fallback} 3040 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -250 0 0 {name=MSEN l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -250 0 0 {name=lmseng lab=GATE}
C {lab_pin.sym} 3220 -280 0 1 {name=lmsens lab=sen}
C {lab_pin.sym} 3220 -220 0 1 {name=lmsend lab=trk}
C {lab_pin.sym} 3220 -250 0 1 {name=lmsenb lab=VIN}
T {sense copy of the pass device, 1/1000 (3u of 3000u, same L): 22 nA at no load, 0.83 uA at 1 mA, compressed by the ceiling to 2.8 uA at 5 mA and 5.7 uA at 20 mA (tt)} 3240 -210 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3000 100 0 0 {name=MTD l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 100 0 0 {name=lmtdg lab=trk}
C {lab_pin.sym} 3020 70 0 1 {name=lmtdd lab=trk}
C {lab_pin.sym} 3020 130 0 1 {name=lmtds lab=VSS}
C {lab_pin.sym} 3020 100 0 1 {name=lmtdb lab=VSS}
T {tracking diode, long for matching of its copies} 3040 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3200 100 0 0 {name=MTF1 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 100 0 0 {name=lmtf1g lab=trk}
C {lab_pin.sym} 3220 70 0 1 {name=lmtf1d lab=f1}
C {lab_pin.sym} 3220 130 0 1 {name=lmtf1s lab=VSS}
C {lab_pin.sym} 3220 100 0 1 {name=lmtf1b lab=VSS}
T {x2 into the N1-side folding sink: folding current 1.4 uA at no load, 3.0 uA at 1 mA, 11.5 uA at 20 mA (tt), so gma (35 to 160 uS) tracks gmPT and the crossover beta gm1 gmPT/(gma CL) stays below the stage-2 pair; 400 um2 for matching} 3240 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3400 100 0 0 {name=MTF2 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 100 0 0 {name=lmtf2g lab=trk}
C {lab_pin.sym} 3420 70 0 1 {name=lmtf2d lab=f2}
C {lab_pin.sym} 3420 130 0 1 {name=lmtf2s lab=VSS}
C {lab_pin.sym} 3420 100 0 1 {name=lmtf2b lab=VSS}
T {as MTF1, diode side: the pair of copies is common mode} 3440 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3600 100 0 0 {name=MTS l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 100 0 0 {name=lmtsg lab=trk}
C {lab_pin.sym} 3620 70 0 1 {name=lmtsd lab=tp}
C {lab_pin.sym} 3620 130 0 1 {name=lmtss lab=VSS}
C {lab_pin.sym} 3620 100 0 1 {name=lmtsb lab=VSS}
T {x1 to the stage-2 mirror} 3640 140 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -400 0 0 {name=MTP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -400 0 0 {name=lmtp1g lab=tp}
C {lab_pin.sym} 3420 -430 0 1 {name=lmtp1s lab=VIN}
C {lab_pin.sym} 3420 -370 0 1 {name=lmtp1d lab=tp}
C {lab_pin.sym} 3420 -400 0 1 {name=lmtp1b lab=VIN}
T {stage-2 tracking mirror input} 3440 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -400 0 0 {name=MTP2 l=0.5u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -400 0 0 {name=lmtp2g lab=tp}
C {lab_pin.sym} 3620 -430 0 1 {name=lmtp2s lab=VIN}
C {lab_pin.sym} 3620 -370 0 1 {name=lmtp2d lab=GATE}
C {lab_pin.sym} 3620 -400 0 1 {name=lmtp2b lab=VIN}
T {x5: stage 2 at 4 uA at no load, 8 uA at 1 mA, 33 uA at 20 mA (tt), so gm2 (40 to 220 uS) and the stage-2 pair follow the pass device's C2; x10 left N1 above the 1.5 V headroom at 20 mA} 3640 -360 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3000 450 0 0 {name=MSTK l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 450 0 0 {name=lmstkg lab=pd}
C {lab_pin.sym} 3020 420 0 1 {name=lmstkd lab=trk}
C {lab_pin.sym} 3020 480 0 1 {name=lmstks lab=VSS}
C {lab_pin.sym} 3020 450 0 1 {name=lmstkb lab=VSS}
T {power-down: tracking copies off} 3040 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3200 450 0 0 {name=MSTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 450 0 0 {name=lmstpg lab=pdb}
C {lab_pin.sym} 3220 420 0 1 {name=lmstps lab=VIN}
C {lab_pin.sym} 3220 480 0 1 {name=lmstpd lab=tp}
C {lab_pin.sym} 3220 450 0 1 {name=lmstpb lab=VIN}
T {power-down: stage-2 tracking off} 3240 490 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MCL1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=lmcl1g lab=rr}
C {lab_pin.sym} 2820 570 0 1 {name=lmcl1d lab=rr}
C {lab_pin.sym} 2820 630 0 1 {name=lmcl1s lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=lmcl1b lab=VSS}
T {clamp near 0.6 V: a fast input ramp lifts Cr's plate, MCR1 turns off and f2 loses its 2 uA for 24 us (32 mV of offset at 30 us); off at the 0.26 V rest} 2840 640 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MCL2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=lmcl2g lab=rr2}
C {lab_pin.sym} 3020 570 0 1 {name=lmcl2d lab=rr2}
C {lab_pin.sym} 3020 630 0 1 {name=lmcl2s lab=VSS}
C {lab_pin.sym} 3020 600 0 1 {name=lmcl2b lab=VSS}
T {as MCL1 on the replica, so that its leakage matches} 3040 640 0 0 0.15 0.15 {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=SS}
C {opin.sym} -400 -300 0 0 {name=p6 lab=GATE}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VOUT}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=pdb}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ibn0}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ibn1}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=ibp0}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=ibp1}
