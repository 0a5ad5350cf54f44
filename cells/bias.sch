v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=iref}
C {opin.sym} -600 -340 0 0 {name=p4 lab=vbn}
C {opin.sym} -600 -320 0 0 {name=p5 lab=vbnr}
C {opin.sym} -600 -300 0 0 {name=p6 lab=vbnc}
C {opin.sym} -600 -280 0 0 {name=p7 lab=vbp}
C {opin.sym} -600 -260 0 0 {name=p8 lab=vbpc}
C {opin.sym} -600 -240 0 0 {name=p71 lab=vbpf}
C {ipin.sym} -600 -220 0 0 {name=p136 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MR1 l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=p9 lab=iref}
C {lab_pin.sym} 20 510 0 1 {name=p10 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=p11 lab=iref}
C {lab_pin.sym} 20 480 0 1 {name=p12 lab=vss}
T {iref diode, 10 uA, about 0.9 V} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MR2 l=1u w=12.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=p13 lab=vbp}
C {lab_pin.sym} 420 510 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=p15 lab=iref}
C {lab_pin.sym} 420 480 0 1 {name=p16 lab=vss}
T {40 uA into the vbp diode} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MR3 l=1u w=12.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=p17 lab=vbpc}
C {lab_pin.sym} 820 510 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 780 480 0 0 {name=p19 lab=iref}
C {lab_pin.sym} 820 480 0 1 {name=p20 lab=vss}
T {40 uA from the vbpc stack} 740 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=p22 lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=p23 lab=vbp}
C {lab_pin.sym} 420 0 0 1 {name=p24 lab=vdd}
T {vbp diode, length and density of M10b} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MB2 l=0.5u w=11.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=p26 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=p27 lab=vbp}
C {lab_pin.sym} 1220 0 0 1 {name=p28 lab=vdd}
T {40 uA into the vbn diode} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MB3 l=0.5u w=11.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=p30 lab=vbnr}
C {lab_pin.sym} 1580 0 0 0 {name=p31 lab=vbp}
C {lab_pin.sym} 1620 0 0 1 {name=p32 lab=vdd}
T {40 uA into the vbnr diode} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MB4 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=p34 lab=vbnc}
C {lab_pin.sym} 1980 0 0 0 {name=p35 lab=vbp}
C {lab_pin.sym} 2020 0 0 1 {name=p36 lab=vdd}
T {40 uA into the vbnc stack} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MC3 l=0.5u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=p38 lab=pstack}
C {lab_pin.sym} 780 0 0 0 {name=p39 lab=vbpc}
C {lab_pin.sym} 820 0 0 1 {name=p40 lab=vdd}
T {triode, sets VSD of the folding sources} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MC4 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=p41 lab=pstack}
C {lab_pin.sym} 820 270 0 1 {name=p42 lab=vbpc}
C {lab_pin.sym} 780 240 0 0 {name=p43 lab=vbpc}
C {lab_pin.sym} 820 240 0 1 {name=p44 lab=vdd}
T {diode at the density of the PMOS cascodes} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MD1 l=1u w=12.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=p45 lab=vbn}
C {lab_pin.sym} 1220 510 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 1180 480 0 0 {name=p47 lab=vbn}
C {lab_pin.sym} 1220 480 0 1 {name=p48 lab=vss}
T {vbn diode, length and density of M3} 1140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MD2 l=1u w=12.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=p49 lab=vbnr}
C {lab_pin.sym} 1620 510 0 1 {name=p50 lab=vss}
C {lab_pin.sym} 1580 480 0 0 {name=p51 lab=vbnr}
C {lab_pin.sym} 1620 480 0 1 {name=p52 lab=vss}
T {vbnr diode, length and density of M3b} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=MC1 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=p53 lab=vbnc}
C {lab_pin.sym} 2020 270 0 1 {name=p54 lab=nstack}
C {lab_pin.sym} 1980 240 0 0 {name=p55 lab=vbnc}
C {lab_pin.sym} 2020 240 0 1 {name=p56 lab=vss}
T {diode at the density of the mirror cascodes} 1940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=MC2 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=p57 lab=nstack}
C {lab_pin.sym} 2020 510 0 1 {name=p58 lab=vss}
C {lab_pin.sym} 1980 480 0 0 {name=p59 lab=vbnc}
C {lab_pin.sym} 2020 480 0 1 {name=p60 lab=vss}
T {triode, sets VDS of the mirror} 1940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=p61 lab=vbn}
C {lab_pin.sym} 0 990 0 1 {name=p62 lab=vss}
T {decoupling, 1.4 pF} -60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 1 {name=p63 lab=vbnr}
C {lab_pin.sym} 400 990 0 1 {name=p64 lab=vss}
T {decoupling, 1.4 pF} 340 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 960 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=p65 lab=vbnc}
C {lab_pin.sym} 800 990 0 1 {name=p66 lab=vss}
T {decoupling, 1.4 pF} 740 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=C4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 1 {name=p67 lab=vbp}
C {lab_pin.sym} 1200 990 0 1 {name=p68 lab=vdd}
T {decoupling, 1.4 pF} 1140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 960 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 930 0 1 {name=p69 lab=vbpc}
C {lab_pin.sym} 1600 990 0 1 {name=p70 lab=vdd}
T {decoupling, 1.4 pF} 1540 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 0 {name=MR4 l=1u w=12.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 1 {name=p72 lab=vbpf}
C {lab_pin.sym} 2420 510 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 2380 480 0 0 {name=p74 lab=iref}
C {lab_pin.sym} 2420 480 0 1 {name=p75 lab=vss}
T {40 uA into the vbpf diode} 2340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MB5 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p76 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=p77 lab=vbpf}
C {lab_pin.sym} 2380 0 0 0 {name=p78 lab=vbpf}
C {lab_pin.sym} 2420 0 0 1 {name=p79 lab=vdd}
T {vbpf diode, length and density of the folding sources} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 960 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 930 0 1 {name=p80 lab=vbpf}
C {lab_pin.sym} 2000 990 0 1 {name=p81 lab=vdd}
T {decoupling, 1.4 pF} 1940 1010 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 1300 0 0 0.4 0.4 {}
T {pd grounds iref as well, or MR2 to MR4 sink 120 uA through the pulls on vbp, vbpc and vbpf.} -60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=Mpdp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=p100 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=p101 lab=pdb}
C {lab_pin.sym} -20 1400 0 0 {name=p102 lab=pd}
C {lab_pin.sym} 20 1400 0 1 {name=p103 lab=vdd}
T {pd inverter, full-rail gate} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=Mpdn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=p104 lab=pdb}
C {lab_pin.sym} 20 1550 0 1 {name=p105 lab=vss}
C {lab_pin.sym} -20 1520 0 0 {name=p106 lab=pd}
C {lab_pin.sym} 20 1520 0 1 {name=p107 lab=vss}
T {pd inverter, full-rail gate} -60 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1520 0 0 {name=Moffi l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1490 0 1 {name=p108 lab=iref}
C {lab_pin.sym} 420 1550 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 380 1520 0 0 {name=p110 lab=pd}
C {lab_pin.sym} 420 1520 0 1 {name=p111 lab=vss}
T {takes the 10 uA reference, iref under 50 mV so MR2 to MR4 are off} 340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1520 0 0 {name=Moffn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1490 0 1 {name=p112 lab=vbn}
C {lab_pin.sym} 820 1550 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 780 1520 0 0 {name=p114 lab=pd}
C {lab_pin.sym} 820 1520 0 1 {name=p115 lab=vss}
T {vbn off, full-rail gate} 740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1520 0 0 {name=Moffnr l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1490 0 1 {name=p116 lab=vbnr}
C {lab_pin.sym} 1220 1550 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 1180 1520 0 0 {name=p118 lab=pd}
C {lab_pin.sym} 1220 1520 0 1 {name=p119 lab=vss}
T {vbnr off, full-rail gate} 1140 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1520 0 0 {name=Moffnc l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1490 0 1 {name=p120 lab=vbnc}
C {lab_pin.sym} 1620 1550 0 1 {name=p121 lab=vss}
C {lab_pin.sym} 1580 1520 0 0 {name=p122 lab=pd}
C {lab_pin.sym} 1620 1520 0 1 {name=p123 lab=vss}
T {vbnc off, full-rail gate} 1540 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=Moffp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=p124 lab=vdd}
C {lab_pin.sym} 820 1430 0 1 {name=p125 lab=vbp}
C {lab_pin.sym} 780 1400 0 0 {name=p126 lab=pdb}
C {lab_pin.sym} 820 1400 0 1 {name=p127 lab=vdd}
T {vbp off, full-rail gate} 740 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=Moffpc l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=p128 lab=vdd}
C {lab_pin.sym} 1220 1430 0 1 {name=p129 lab=vbpc}
C {lab_pin.sym} 1180 1400 0 0 {name=p130 lab=pdb}
C {lab_pin.sym} 1220 1400 0 1 {name=p131 lab=vdd}
T {vbpc off, full-rail gate} 1140 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=Moffpf l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=p132 lab=vdd}
C {lab_pin.sym} 1620 1430 0 1 {name=p133 lab=vbpf}
C {lab_pin.sym} 1580 1400 0 0 {name=p134 lab=pdb}
C {lab_pin.sym} 1620 1400 0 1 {name=p135 lab=vdd}
T {vbpf off, full-rail gate} 1540 1450 0 0 0.2 0.2 {}
