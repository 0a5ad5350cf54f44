v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -440 0 0 {name=p3 lab=rate}
C {iopin.sym} 700 -560 0 1 {name=p4 lab=out}
C {iopin.sym} 1500 -560 0 1 {name=p5 lab=dummy}

T {RATE INVERTERS} -100 -800 0 0 0.4 0.4 {}
T {Each gate line has a strong driver of its own, so the switch gates do not hang on the rate pin and the signal barely moves them.} -100 -760 0 0 0.2 0.2 {}
T {full-rail gates at the rated lengths} -100 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Minvp l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=Minvn l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the PMOS gate lines} -60 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -500 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -380 0 1 {name=l2 lab=vss}
N 20 -560 20 -530 {lab=vdd}
C {lab_pin.sym} 20 -560 0 0 {name=l3 lab=vdd}
N 20 -350 20 -320 {lab=vss}
C {lab_pin.sym} 20 -320 0 0 {name=l4 lab=vss}
N -100 -440 -60 -440 {lab=rate}
N -60 -500 -60 -440 {lab=rate}
N -60 -440 -60 -380 {lab=rate}
N -60 -500 -20 -500 {lab=rate}
N -60 -380 -20 -380 {lab=rate}
N 20 -470 20 -440 {lab=rateb}
N 20 -440 20 -410 {lab=rateb}
N 20 -440 140 -440 {lab=rateb}
C {lab_wire.sym} 80 -440 0 0 {name=l5 lab=rateb}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=Mbufp l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -380 0 0 {name=Mbufn l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the NMOS gate lines} 180 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -500 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -380 0 1 {name=l7 lab=vss}
N 220 -560 220 -530 {lab=vdd}
C {lab_pin.sym} 220 -560 0 0 {name=l8 lab=vdd}
N 220 -350 220 -320 {lab=vss}
C {lab_pin.sym} 220 -320 0 0 {name=l9 lab=vss}
N 140 -500 140 -440 {lab=rateb}
N 140 -440 140 -380 {lab=rateb}
N 140 -500 180 -500 {lab=rateb}
N 140 -380 180 -380 {lab=rateb}
N 220 -470 220 -440 {lab=rate_buffered}
N 220 -440 220 -410 {lab=rate_buffered}
N 220 -440 300 -440 {lab=rate_buffered}
C {lab_wire.sym} 260 -440 0 0 {name=l10 lab=rate_buffered}

N 300 -440 300 -200 {lab=rate_buffered}
N 300 -200 740 -200 {lab=rate_buffered}
N 740 -300 740 -200 {lab=rate_buffered}
N 740 -300 780 -300 {lab=rate_buffered}
N 740 -200 1540 -200 {lab=rate_buffered}
N 1540 -300 1540 -200 {lab=rate_buffered}
N 1540 -300 1580 -300 {lab=rate_buffered}
N 140 -380 140 -150 {lab=rateb}
N 140 -150 940 -150 {lab=rateb}
N 940 -420 940 -150 {lab=rateb}
N 940 -420 980 -420 {lab=rateb}
N 940 -150 1740 -150 {lab=rateb}
N 1740 -420 1740 -150 {lab=rateb}
N 1740 -420 1780 -420 {lab=rateb}

T {EXTRA HOLD CAPACITOR} 700 -800 0 0 0.4 0.4 {}
T {The switch is at the bottom plate, where its VGS is constant and it carries no signal, and the top plate stays on the hold node.} 700 -760 0 0 0.2 0.2 {}
T {With rate low the tie keeps the bottom plate at the hold node level, which holds it inside the rails through power-down and leakage.} 700 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=Chold model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1.00 pF, the size of the hold capacitor} 620 -510 0 0 0.2 0.2 {}
N 700 -560 800 -560 {lab=out}
N 800 -560 800 -530 {lab=out}
N 800 -560 1020 -560 {lab=out}
N 1020 -560 1020 -450 {lab=out}
N 800 -470 800 -360 {lab=hold_plate}
N 800 -360 820 -360 {lab=hold_plate}
N 820 -360 820 -330 {lab=hold_plate}
N 820 -360 1020 -360 {lab=hold_plate}
N 1020 -390 1020 -360 {lab=hold_plate}
C {lab_wire.sym} 920 -360 0 0 {name=l11 lab=hold_plate}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=Mholdground l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {at most 132 ohm (ss, 85 C, 3.0 V) and flat with input, full-rail gate} 840 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -300 0 1 {name=l12 lab=vss}
N 820 -270 820 -240 {lab=vss}
C {lab_pin.sym} 820 -240 0 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -420 0 0 {name=Mholdtie l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sets only the plate's DC level and is small to keep its gate charge off the hold node, full-rail gate in power-down} 1060 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -420 0 1 {name=l14 lab=vss}

T {EXTRA DUMMY CAPACITOR} 1500 -800 0 0 0.4 0.4 {}
T {The same circuit on the dummy node, so the dummy load stays equal to the hold load in both modes.} 1500 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -500 0 0 {name=Cdummy model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {matches Chold} 1460 -510 0 0 0.2 0.2 {}
N 1500 -560 1600 -560 {lab=dummy}
N 1600 -560 1600 -530 {lab=dummy}
N 1600 -560 1820 -560 {lab=dummy}
N 1820 -560 1820 -450 {lab=dummy}
N 1600 -470 1600 -360 {lab=dummy_plate}
N 1600 -360 1620 -360 {lab=dummy_plate}
N 1620 -360 1620 -330 {lab=dummy_plate}
N 1620 -360 1820 -360 {lab=dummy_plate}
N 1820 -390 1820 -360 {lab=dummy_plate}
C {lab_wire.sym} 1720 -360 0 0 {name=l15 lab=dummy_plate}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=Mdummyground l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches Mholdground} 1640 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -300 0 1 {name=l16 lab=vss}
N 1620 -270 1620 -240 {lab=vss}
C {lab_pin.sym} 1620 -240 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -420 0 0 {name=Mdummytie l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches Mholdtie} 1860 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -420 0 1 {name=l18 lab=vss}
