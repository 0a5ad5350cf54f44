v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=d1}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=d2}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vbn}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=vbnr}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=vbp}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M1 l=0.6u w=150u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p11 lab=d1}
C {lab_pin.sym} 20 270 0 1 {name=p12 lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=p13 lab=inp}
C {lab_pin.sym} 20 240 0 1 {name=p14 lab=vss}
T {pair, 1.7 uA/um, gm/ID near 13} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 240 0 0 {name=M2 l=0.6u w=150u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=p15 lab=d2}
C {lab_pin.sym} 420 270 0 1 {name=p16 lab=tail}
C {lab_pin.sym} 380 240 0 0 {name=p17 lab=inn}
C {lab_pin.sym} 420 240 0 1 {name=p18 lab=vss}
T {pair, gate on out in the buffer} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M3 l=1u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=p19 lab=tail}
C {lab_pin.sym} 20 510 0 1 {name=p20 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=p21 lab=vbn}
C {lab_pin.sym} 20 480 0 1 {name=p22 lab=vss}
T {I0 + G*Ib = 1 mA at 3.1 uA/um, VDSAT 0.2 V} -60 530 0 0 0.2 0.2 {}
C {capa.sym} 400 480 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 400 450 0 1 {name=p23 lab=tail}
C {lab_pin.sym} 400 510 0 1 {name=p24 lab=vss}
T {estimated wire load} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=M1b l=0.6u w=37.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=p25 lab=sense}
C {lab_pin.sym} 820 270 0 1 {name=p26 lab=tailr}
C {lab_pin.sym} 780 240 0 0 {name=p27 lab=inp}
C {lab_pin.sym} 820 240 0 1 {name=p28 lab=vss}
T {quarter-scale replica of the pair} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M2b l=0.6u w=37.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=p29 lab=sense}
C {lab_pin.sym} 1220 270 0 1 {name=p30 lab=tailr}
C {lab_pin.sym} 1180 240 0 0 {name=p31 lab=inn}
C {lab_pin.sym} 1220 240 0 1 {name=p32 lab=vss}
T {quarter-scale replica of the pair} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=M3b l=1u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=p33 lab=tailr}
C {lab_pin.sym} 820 510 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 780 480 0 0 {name=p35 lab=vbnr}
C {lab_pin.sym} 820 480 0 1 {name=p36 lab=vss}
T {replica tail, length and density of M3, 1.4 x Ib for HD3} 740 530 0 0 0.2 0.2 {}
C {capa.sym} 1600 480 0 0 {name=C2 value=2.5f m=1}
C {lab_pin.sym} 1600 450 0 1 {name=p37 lab=tailr}
C {lab_pin.sym} 1600 510 0 1 {name=p38 lab=vss}
T {estimated wire load} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=M6b l=0.5u w=18.75u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} 820 -210 0 1 {name=p40 lab=sense6}
C {lab_pin.sym} 780 -240 0 0 {name=p41 lab=sense}
C {lab_pin.sym} 820 -240 0 1 {name=p42 lab=vdd}
T {tail sense, Ib/2 at the density of the folding sources} 740 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M8b l=0.4u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p43 lab=sense6}
C {lab_pin.sym} 820 30 0 1 {name=p44 lab=sense}
C {lab_pin.sym} 780 0 0 0 {name=p45 lab=vbpc}
C {lab_pin.sym} 820 0 0 1 {name=p46 lab=vdd}
T {cascode, sets VSD of M6b equal to M7b} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M7b l=0.5u w=150u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p47 lab=vdd}
C {lab_pin.sym} 20 -210 0 1 {name=p48 lab=inject}
C {lab_pin.sym} -20 -240 0 0 {name=p49 lab=sense}
C {lab_pin.sym} 20 -240 0 1 {name=p50 lab=vdd}
T {injector, G = 8 times M6b} -60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M9b l=0.4u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p51 lab=inject}
C {lab_pin.sym} 20 30 0 1 {name=p52 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=p53 lab=vbpc}
C {lab_pin.sym} 20 0 0 1 {name=p54 lab=vdd}
T {cascode, injected current free of tail swing} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5b l=0.4u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p55 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=p56 lab=tailr}
C {lab_pin.sym} 1180 0 0 0 {name=p57 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=p58 lab=vdd}
T {held off, an eighth of M9b drain on the replica tail} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -240 0 0 {name=M10b l=0.5u w=34u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 1220 -210 0 1 {name=p60 lab=sense}
C {lab_pin.sym} 1180 -240 0 0 {name=p61 lab=vbp}
C {lab_pin.sym} 1220 -240 0 1 {name=p62 lab=vdd}
T {fixed current into sense, leaves M6b only 65 uA} 1140 -190 0 0 0.2 0.2 {}
