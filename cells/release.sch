v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=biasedp}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=biasedn}
C {opin.sym} -400 -500 0 0 {name=p6 lab=ready}
T {Sets ready only while clk is low and clears it as soon as either side is unbiased.} -400 -700 0 0 0.2 0.2 {}
T {Nothing here toggles with clk while a side is unbiased, so a running clock costs no sleep current.} -400 -680 0 0 0.2 0.2 {}
T {SET GATE} -100 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=Mg1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=arm}
C {lab_pin.sym} -20 -400 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 20 -400 0 1 {name=l13 lab=vdd}
T {arm NAND, full-rail gate} 140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mg2p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=arm}
C {lab_pin.sym} -20 -200 0 0 {name=l16 lab=biasedp}
C {lab_pin.sym} 20 -200 0 1 {name=l17 lab=vdd}
T {arm NAND, full-rail gate} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mg3p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=arm}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=biasedn}
C {lab_pin.sym} 20 0 0 1 {name=l21 lab=vdd}
T {arm NAND, full-rail gate} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Mg1n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l22 lab=arm}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=g1}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 20 200 0 1 {name=l25 lab=vss}
T {arm NAND, series stack 3x wide} 140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=Mg2n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l26 lab=g1}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=g2}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=biasedp}
C {lab_pin.sym} 20 400 0 1 {name=l29 lab=vss}
T {arm NAND, series stack 3x wide} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mg3n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l30 lab=g2}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=biasedn}
C {lab_pin.sym} 20 600 0 1 {name=l33 lab=vss}
T {arm NAND, unbiased side at the bottom} 140 590 0 0 0.2 0.2 {}
T {LATCH} 700 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=Ma1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=latch}
C {lab_pin.sym} 780 -400 0 0 {name=l36 lab=biasedp}
C {lab_pin.sym} 820 -400 0 1 {name=l37 lab=vdd}
T {clears, full-rail gate} 940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=Ma2p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l39 lab=latch}
C {lab_pin.sym} 780 -200 0 0 {name=l40 lab=biasedn}
C {lab_pin.sym} 820 -200 0 1 {name=l41 lab=vdd}
T {clears, full-rail gate} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Ma3p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=a1}
C {lab_pin.sym} 780 0 0 0 {name=l44 lab=arm}
C {lab_pin.sym} 820 0 0 1 {name=l45 lab=vdd}
T {holds clear until clk is low, series pair 2x wide} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=Ma4p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l46 lab=a1}
C {lab_pin.sym} 820 230 0 1 {name=l47 lab=latch}
C {lab_pin.sym} 780 200 0 0 {name=l48 lab=ready}
C {lab_pin.sym} 820 200 0 1 {name=l49 lab=vdd}
T {holds clear until clk is low, series pair 2x wide} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=Ma1n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l50 lab=latch}
C {lab_pin.sym} 820 430 0 1 {name=l51 lab=a2}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=biasedp}
C {lab_pin.sym} 820 400 0 1 {name=l53 lab=vss}
T {series stack 2x wide} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=Ma2n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l54 lab=a2}
C {lab_pin.sym} 820 630 0 1 {name=l55 lab=a3}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=biasedn}
C {lab_pin.sym} 820 600 0 1 {name=l57 lab=vss}
T {series stack 2x wide} 940 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=Ma3n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l58 lab=a3}
C {lab_pin.sym} 820 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l60 lab=arm}
C {lab_pin.sym} 820 800 0 1 {name=l61 lab=vss}
T {sets while clk is low} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=Ma4n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l62 lab=a3}
C {lab_pin.sym} 820 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l64 lab=ready}
C {lab_pin.sym} 820 1000 0 1 {name=l65 lab=vss}
T {keeps ready through the track phase} 940 990 0 0 0.2 0.2 {}
T {OUTPUT} 1500 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=Mo1p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 -370 0 1 {name=l67 lab=ready}
C {lab_pin.sym} 1580 -400 0 0 {name=l68 lab=latch}
C {lab_pin.sym} 1620 -400 0 1 {name=l69 lab=vdd}
T {drives both switch cells, full-rail gate} 1740 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=Mo1n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l70 lab=ready}
C {lab_pin.sym} 1620 -170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1580 -200 0 0 {name=l72 lab=latch}
C {lab_pin.sym} 1620 -200 0 1 {name=l73 lab=vss}
T {drives both switch cells, full-rail gate} 1740 -210 0 0 0.2 0.2 {}
