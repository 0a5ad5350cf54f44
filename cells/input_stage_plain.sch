v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 300 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 620 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 200 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 200 0 0 {name=p4 lab=inn}
C {iopin.sym} 20 80 3 0 {name=p5 lab=d1}
C {iopin.sym} 420 80 3 0 {name=p6 lab=d2}
C {ipin.sym} 100 460 0 0 {name=p7 lab=vbn}
C {ipin.sym} 860 460 0 0 {name=p8 lab=vbnr}
C {ipin.sym} 1000 -420 0 0 {name=p9 lab=vbp}
C {ipin.sym} 650 -280 1 0 {name=p10 lab=vbpc}
N 300 -560 480 -560 {}
N 480 -560 820 -560 {}
N -100 620 220 620 {}
N 220 620 980 620 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=0.6u w=150u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=p11 lab=vss}
T {pair, 1.7 uA/um, gm/ID near 13} -180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M2 l=0.6u w=150u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 200 0 1 {name=p12 lab=vss}
T {pair, gate on out in the buffer} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=M3 l=1u w=160u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I0 alone at the same density as M3, 8 um fingers as M3b} 60 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 460 0 1 {name=p13 lab=vss}
N -100 200 -20 200 {}
N 300 200 380 200 {}
N 20 170 20 80 {}
N 420 170 420 80 {}
N 20 230 20 320 {}
N 420 230 420 320 {}
N 20 320 220 320 {}
N 220 320 420 320 {}
N 220 320 220 430 {}
C {lab_wire.sym} 220 320 0 0 {name=p14 lab=tail}
N 220 490 220 620 {}
N 100 460 180 460 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M1b l=0.6u w=37.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 200 0 1 {name=p15 lab=vss}
T {quarter-scale replica of the pair} 700 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M2b l=0.6u w=37.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 1 {name=p16 lab=vss}
T {quarter-scale replica of the pair} 1020 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 460 0 0 {name=M3b l=1u w=56u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 460 0 1 {name=p17 lab=vss}
T {replica tail, length and density of M3, 1.4 x Ib for HD3} 820 520 0 0 0.2 0.2 {}
N 700 200 780 200 {}
C {lab_pin.sym} 700 200 0 0 {name=p18 lab=inp}
N 1000 200 1080 200 {}
C {lab_pin.sym} 1000 200 0 0 {name=p19 lab=inn}
N 820 230 820 320 {}
N 1120 230 1120 320 {}
N 820 320 980 320 {}
N 980 320 1120 320 {}
N 980 320 980 430 {}
C {lab_wire.sym} 980 320 0 0 {name=p20 lab=tailr}
N 980 490 980 620 {}
N 860 460 940 460 {}
N 820 170 820 80 {}
N 1120 170 1120 80 {}
N 820 80 1120 80 {}
C {lab_wire.sym} 820 80 0 0 {name=p21 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -420 0 1 {name=M7b l=0.5u w=150u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -420 0 0 {name=p22 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -420 0 0 {name=M6b l=0.5u w=18.75u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -420 0 1 {name=p23 lab=vdd}
T {tail sense, Ib/2 at the density of the folding sources} 840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 1 {name=M9b l=0.4u w=100u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=p24 lab=vdd}
T {cascode, injected current free of tail swing, fingers of M8b} 120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M8b l=0.4u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -200 0 1 {name=p25 lab=vdd}
T {cascode, sets VSD of M6b equal to M7b} 840 -150 0 0 0.2 0.2 {}
N 480 -450 480 -560 {}
N 820 -450 820 -560 {}
N 480 -390 480 -310 {}
N 480 -310 480 -230 {}
C {lab_wire.sym} 480 -310 0 0 {name=p26 lab=inject}
N 820 -390 820 -310 {}
N 820 -310 820 -230 {}
C {lab_wire.sym} 820 -310 0 0 {name=p27 lab=sense6}
N 480 -170 480 -100 {}
C {lab_pin.sym} 480 -100 0 0 {name=p28 lab=tail}
N 820 -170 820 80 {}
T {held off, keeps the tail capacitance of the compensated stage} 120 -480 0 0 0.2 0.2 {}
N 520 -420 580 -420 {}
C {lab_pin.sym} 580 -420 0 1 {name=p29 lab=vdd}
N 700 -420 780 -420 {}
N 700 -420 700 -340 {}
C {lab_pin.sym} 700 -340 0 0 {name=p30 lab=sense}
N 520 -200 650 -200 {}
N 650 -200 780 -200 {}
N 650 -280 650 -200 {}
