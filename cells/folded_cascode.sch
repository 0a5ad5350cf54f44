v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=d1}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=d2}
C {opin.sym} -600 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vbpf}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=vbnc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=150u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=vbpf}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=vdd}
T {folding source, I0/2 + Ic = 0.5 mA, 1 um for its share of the offset} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=1u w=150u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=p14 lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=p15 lab=vbpf}
C {lab_pin.sym} 420 0 0 1 {name=p16 lab=vdd}
T {folding source, I0/2 + Ic = 0.5 mA, 1 um for its share of the offset} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MP3 l=0.4u w=50u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p17 lab=d1}
C {lab_pin.sym} 20 270 0 1 {name=p18 lab=mirror}
C {lab_pin.sym} -20 240 0 0 {name=p19 lab=vbpc}
C {lab_pin.sym} 20 240 0 1 {name=p20 lab=vdd}
T {cascode, Ic = 0.25 mA, short for the folding pole} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=MP4 l=0.4u w=50u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=p21 lab=d2}
C {lab_pin.sym} 420 270 0 1 {name=p22 lab=out}
C {lab_pin.sym} 380 240 0 0 {name=p23 lab=vbpc}
C {lab_pin.sym} 420 240 0 1 {name=p24 lab=vdd}
T {cascode, Ic = 0.25 mA, short for the folding pole} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MN3 l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=p25 lab=mirror}
C {lab_pin.sym} 20 510 0 1 {name=p26 lab=nc1}
C {lab_pin.sym} -20 480 0 0 {name=p27 lab=vbnc}
C {lab_pin.sym} 20 480 0 1 {name=p28 lab=vss}
T {mirror cascode, Ic at 8 uA/um} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MN4 l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=p29 lab=out}
C {lab_pin.sym} 420 510 0 1 {name=p30 lab=nc2}
C {lab_pin.sym} 380 480 0 0 {name=p31 lab=vbnc}
C {lab_pin.sym} 420 480 0 1 {name=p32 lab=vss}
T {mirror cascode, Ic at 8 uA/um} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MN1 l=0.8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=p33 lab=nc1}
C {lab_pin.sym} 20 750 0 1 {name=p34 lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=p35 lab=mirror}
C {lab_pin.sym} 20 720 0 1 {name=p36 lab=vss}
T {mirror, Ic at 8 uA/um, 0.8 um for its share of the offset and the mirror pole} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MN2 l=0.8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=p37 lab=nc2}
C {lab_pin.sym} 420 750 0 1 {name=p38 lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=p39 lab=mirror}
C {lab_pin.sym} 420 720 0 1 {name=p40 lab=vss}
T {mirror, Ic at 8 uA/um, 0.8 um for its share of the offset and the mirror pole} 340 770 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 800 -30 0 1 {name=p41 lab=d1}
C {lab_pin.sym} 800 30 0 1 {name=p42 lab=vss}
T {estimated wire load} 740 50 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C2 value=20f m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=p43 lab=d2}
C {lab_pin.sym} 1200 30 0 1 {name=p44 lab=vss}
T {estimated wire load} 1140 50 0 0 0.2 0.2 {}
C {capa.sym} 800 480 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 800 450 0 1 {name=p45 lab=mirror}
C {lab_pin.sym} 800 510 0 1 {name=p46 lab=vss}
T {estimated wire load} 740 530 0 0 0.2 0.2 {}
C {capa.sym} 1200 480 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 1200 450 0 1 {name=p47 lab=out}
C {lab_pin.sym} 1200 510 0 1 {name=p48 lab=vss}
T {estimated wire load} 1140 530 0 0 0.2 0.2 {}
