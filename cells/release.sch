v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=biasedp}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=biasedn}
C {opin.sym} 1840 -100 0 0 {name=p6 lab=ready}
T {Sets ready only while clk is low and clears it as soon as either side is unbiased.} -400 -720 0 0 0.3 0.3 {}
T {Nothing here toggles with clk while a side is unbiased, so a running clock costs no sleep current.} -400 -690 0 0 0.3 0.3 {}

T {SET GATE} -100 -480 0 0 0.4 0.4 {}
T {arm NAND. The pull-ups see the full rail at the gate, so they keep the rated length.} -100 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mg1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=Mg2p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=Mg3p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 220 -200 0 0 {name=l2 lab=biasedp}
C {lab_pin.sym} 460 -200 0 0 {name=l3 lab=biasedn}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 260 -200 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 500 -200 0 1 {name=l6 lab=vdd}
N 20 -280 20 -230 {lab=vdd}
N 260 -280 260 -230 {lab=vdd}
N 500 -280 500 -230 {lab=vdd}
N 20 -280 260 -280 {lab=vdd}
N 260 -280 500 -280 {lab=vdd}
C {lab_pin.sym} 20 -280 0 0 {name=l7 lab=vdd}
N 20 -170 20 -120 {lab=arm}
N 260 -170 260 -120 {lab=arm}
N 500 -170 500 -120 {lab=arm}
N 20 -120 260 -120 {lab=arm}
N 260 -120 500 -120 {lab=arm}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mg1n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=Mg2n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mg3n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stack of three, 3x wide} 60 110 0 0 0.2 0.2 {}
T {unbiased side at the bottom} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=biasedp}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=biasedn}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l13 lab=vss}
N 20 -120 20 -30 {lab=arm}
N 20 30 20 90 {lab=g1}
N 20 150 20 210 {lab=g2}
N 20 270 20 320 {lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l14 lab=vss}

T {LATCH} 900 -560 0 0 0.4 0.4 {}
T {Ma1p and Ma2p clear it while either side is unbiased, with the full rail at the gate.} 900 -520 0 0 0.2 0.2 {}
T {Ma3p and Ma4p hold it clear until clk is low, a series pair 2x wide.} 900 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=Ma1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -200 0 0 {name=Ma2p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -320 0 0 {name=Ma3p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -200 0 0 {name=Ma4p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l15 lab=biasedp}
C {lab_pin.sym} 1120 -200 0 0 {name=l16 lab=biasedn}
C {lab_pin.sym} 1360 -200 0 0 {name=l17 lab=ready}
C {lab_pin.sym} 920 -200 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1160 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1400 -320 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1400 -200 0 1 {name=l21 lab=vdd}
N 920 -400 920 -230 {lab=vdd}
N 1160 -400 1160 -230 {lab=vdd}
N 1400 -400 1400 -350 {lab=vdd}
N 920 -400 1160 -400 {lab=vdd}
N 1160 -400 1400 -400 {lab=vdd}
C {lab_pin.sym} 920 -400 0 0 {name=l22 lab=vdd}
N 1400 -290 1400 -230 {lab=a1}
N 920 -170 920 -120 {lab=latch}
N 1160 -170 1160 -120 {lab=latch}
N 1400 -170 1400 -120 {lab=latch}
N 920 -120 1160 -120 {lab=latch}
N 1160 -120 1400 -120 {lab=latch}
T {Ma1n to Ma3n set it while clk is low and both sides are biased, a stack 2x wide.} 1460 60 0 0 0.2 0.2 {}
T {Ma4n keeps it set through the track phase.} 1460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 0 {name=Ma1n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 120 0 0 {name=Ma2n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 240 0 0 {name=Ma3n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 240 0 0 {name=Ma4n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l23 lab=biasedp}
C {lab_pin.sym} 1120 120 0 0 {name=l24 lab=biasedn}
C {lab_pin.sym} 1360 240 0 0 {name=l25 lab=ready}
C {lab_pin.sym} 1160 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1160 120 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1160 240 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1400 240 0 1 {name=l29 lab=vss}
N 1160 -120 1160 -30 {lab=latch}
N 1160 30 1160 90 {lab=a2}
N 1160 150 1160 180 {lab=a3}
N 1160 180 1160 210 {lab=a3}
N 1160 180 1400 180 {lab=a3}
N 1400 180 1400 210 {lab=a3}
N 1160 270 1160 320 {lab=vss}
N 1400 270 1400 320 {lab=vss}
N 1160 320 1400 320 {lab=vss}
C {lab_pin.sym} 1160 320 0 0 {name=l30 lab=vss}
N 500 -120 700 -120 {lab=arm}
N 700 -320 700 -120 {lab=arm}
N 700 -320 1360 -320 {lab=arm}
N 700 -120 700 240 {lab=arm}
N 700 240 1120 240 {lab=arm}

T {OUTPUT} 1680 -480 0 0 0.4 0.4 {}
T {drives both switch cells, full-rail gates} 1680 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=Mo1p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=Mo1n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l32 lab=vss}
N 1720 -260 1720 -230 {lab=vdd}
C {lab_pin.sym} 1720 -260 0 0 {name=l33 lab=vdd}
N 1720 30 1720 60 {lab=vss}
C {lab_pin.sym} 1720 60 0 0 {name=l34 lab=vss}
N 1720 -170 1720 -100 {lab=ready}
N 1720 -100 1720 -30 {lab=ready}
N 1720 -100 1840 -100 {lab=ready}
N 1400 -120 1600 -120 {lab=latch}
N 1600 -200 1600 -120 {lab=latch}
N 1600 -200 1680 -200 {lab=latch}
N 1600 -120 1600 0 {lab=latch}
N 1600 0 1680 0 {lab=latch}
C {lab_wire.sym} 260 -120 0 0 {name=l35 lab=arm}
C {lab_wire.sym} 20 60 0 0 {name=l36 lab=g1}
C {lab_wire.sym} 20 180 0 0 {name=l37 lab=g2}
C {lab_wire.sym} 1160 -120 0 0 {name=l38 lab=latch}
C {lab_wire.sym} 1400 -260 0 0 {name=l39 lab=a1}
C {lab_wire.sym} 1160 60 0 0 {name=l40 lab=a2}
C {lab_wire.sym} 1160 180 0 0 {name=l41 lab=a3}
