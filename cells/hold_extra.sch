v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=rate}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=dummy}
T {RATE INVERTERS} -400 -700 0 0 0.4 0.4 {}
T {Each gate line has a strong driver of its own, so the switch gates do not hang on the rate pin and the signal barely moves them.} -400 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Minvp l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l2 lab=rateb}
C {lab_pin.sym} 20 -500 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l4 lab=rate}
T {holds the PMOS gates at vdd, full-rail gate} 140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=Minvn l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 lab=rateb}
C {lab_pin.sym} 20 -350 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -380 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -380 0 0 {name=l8 lab=rate}
T {holds the PMOS gates at vss, full-rail gate} 140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mbufp l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l38 lab=rate_buffered}
C {lab_pin.sym} 20 -200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l40 lab=rateb}
T {holds the NMOS gates at vdd, full-rail gate} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=Mbufn l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l41 lab=rate_buffered}
C {lab_pin.sym} 20 -50 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=l44 lab=rateb}
T {holds the NMOS gates at vss, full-rail gate} 140 -90 0 0 0.2 0.2 {}
T {EXTRA HOLD CAPACITOR} 700 -700 0 0 0.4 0.4 {}
T {The switch is at the bottom plate, where its VGS is constant and it carries no signal, and the top plate stays on the hold node. With rate low the tie keeps the bottom plate at the hold node level, which holds it inside the rails through power-down and leakage.} 700 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=Chold model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=l21 lab=out}
C {lab_pin.sym} 800 -470 0 1 {name=l22 lab=hold_plate}
T {1.00 pF, the size of the hold capacitor} 940 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=Mholdground l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l9 lab=hold_plate}
C {lab_pin.sym} 820 -270 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 -300 0 0 {name=l12 lab=rate_buffered}
T {at most 132 ohm (ss, 85 C, 3.0 V) and flat with input, full-rail gate} 940 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=Mholdtie l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 lab=out}
C {lab_pin.sym} 820 -70 0 1 {name=l14 lab=hold_plate}
C {lab_pin.sym} 820 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l16 lab=rateb}
T {sets only the plate's DC level and is small to keep its gate charge off the hold node, full-rail gate in power-down} 940 -110 0 0 0.2 0.2 {}
T {EXTRA DUMMY CAPACITOR} 1500 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -500 0 0 {name=Cdummy model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -530 0 1 {name=l35 lab=dummy}
C {lab_pin.sym} 1600 -470 0 1 {name=l36 lab=dummy_plate}
T {matches Chold} 1740 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=Mdummyground l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l23 lab=dummy_plate}
C {lab_pin.sym} 1620 -270 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1580 -300 0 0 {name=l26 lab=rate_buffered}
T {matches Mholdground} 1740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=Mdummytie l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l27 lab=dummy}
C {lab_pin.sym} 1620 -70 0 1 {name=l28 lab=dummy_plate}
C {lab_pin.sym} 1620 -100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l30 lab=rateb}
T {matches Mholdtie} 1740 -110 0 0 0.2 0.2 {}
