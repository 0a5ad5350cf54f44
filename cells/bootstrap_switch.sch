v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Placed and wired by cells/drawing/draw_switch.py from the grid schematic of commit 5f923e8, and edited by hand since.} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=in}
C {opin.sym} -400 -520 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=ready}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=dummy}
C {opin.sym} -400 -400 0 0 {name=p11 lab=biased}

T {CLOCK INPUT AND NON-OVERLAP} -200 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mi1p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 0 0 0 {name=Mi1q l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=Mi1n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mi1m l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 180 60 0 0 {name=l8 lab=clkb}
C {lab_pin.sym} -100 60 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 140 0 0 0 {name=l10 lab=ready}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=ready}
C {lab_wire.sym} 20 180 0 0 {name=l12 lab=nand}
T {input NAND, full-rail gate} -60 -100 0 0 0.2 0.2 {}
T {input NAND, holds clkb high until ready} 120 -130 0 0 0.2 0.2 {}
T {input NAND, series pair 2x wide} 90 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=Mnor1p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=Mnor1q l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=Mnor1n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 240 0 0 {name=Mnor1m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 120 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 240 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 620 -60 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l19 lab=vss}
C {lab_wire.sym} 620 60 0 0 {name=l20 lab=nor1}
C {lab_wire.sym} 860 180 0 0 {name=l21 lab=track}
T {track NOR, series pair 2x wide} 690 50 0 0 0.2 0.2 {}
T {track NOR pull-down} 560 330 0 0 0.2 0.2 {}
T {track NOR, waits for dummy off} 720 330 0 0 0.2 0.2 {}
T {TRACK PHASE DRIVERS} 940 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=Mi3p l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=Mi3n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1020 120 0 1 {name=l25 lab=vss}
T {drives Mdischarge, Ckick and the cancellation chain} 940 210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1120 60 0 0 {name=l26 lab=ckb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=Mi4p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 120 0 0 {name=Mi4n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1300 180 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1300 120 0 1 {name=l30 lab=vss}
T {drives Mstart} 1220 210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 60 0 0 {name=l31 lab=ck}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=Mi5p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 120 0 0 {name=Mi5n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -60 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1580 180 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1580 120 0 1 {name=l35 lab=vss}
T {delay, long L} 1500 210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1680 60 0 0 {name=l36 lab=ckd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 0 0 0 {name=Mi6p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 120 0 0 {name=Mi6n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -60 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1860 180 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1860 0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1860 120 0 1 {name=l40 lab=vss}
T {delay, long L} 1780 210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1940 60 0 0 {name=l41 lab=trackd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 900 0 0 {name=Mi2p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1020 0 0 {name=Mi2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 840 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 1080 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 380 900 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 380 1020 0 1 {name=l45 lab=vss}
T {buffers clk, full-rail gate} 300 1110 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 960 0 0 {name=l46 lab=clka}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=Mnor2p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1020 0 0 {name=Mnor2q l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1140 0 0 {name=Mnor2m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1140 0 0 {name=Mnor2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 900 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 620 1020 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 780 1140 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 1140 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l53 lab=vss}
C {lab_wire.sym} 620 960 0 0 {name=l54 lab=nor2}
C {lab_wire.sym} 860 1080 0 0 {name=l55 lab=hold}
T {dummy NOR, series pair 2x wide} 690 950 0 0 0.2 0.2 {}
T {dummy NOR, waits for switch off} 520 1270 0 0 0.2 0.2 {}
T {dummy NOR pull-down} 740 1270 0 0 0.2 0.2 {}
T {DUMMY PHASE DRIVERS} 1140 720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=Mi7p l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1020 0 0 {name=Mi7n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 840 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1020 1080 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1020 1020 0 1 {name=l59 lab=vss}
C {lab_wire.sym} 1120 960 0 0 {name=l60 lab=holdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 900 0 0 {name=Mi8p l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1020 0 0 {name=Mi8n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 840 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1300 1080 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1300 900 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1300 1020 0 1 {name=l64 lab=vss}
C {lab_wire.sym} 1400 960 0 0 {name=l65 lab=holdc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 900 0 0 {name=Mi9p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1020 0 0 {name=Mi9n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 840 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1580 1080 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1580 900 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1580 1020 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 1680 960 0 0 {name=l70 lab=holdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 900 0 0 {name=Mi10p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1020 0 0 {name=Mi10n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 840 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1860 1080 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1860 900 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1860 1020 0 1 {name=l74 lab=vss}
T {drives Mdummyp gate} 960 800 0 0 0.2 0.2 {}
T {drives Mi8} 960 1110 0 0 0.2 0.2 {}
T {drives Mground and Mfloorreset} 1240 1110 0 0 0.2 0.2 {}
T {delay, long L} 1520 1110 0 0 0.2 0.2 {}
T {delay, long L} 1800 1110 0 0 0.2 0.2 {}
C {lab_wire.sym} 2000 960 0 0 {name=l75 lab=dummyd}
N 20 -30 20 -60 {lab=vdd}
N 180 -30 180 -60 {lab=vdd}
N 20 270 20 300 {lab=vss}
N 20 30 20 60 {lab=clkb}
N 180 30 180 60 {lab=clkb}
N 20 60 180 60 {lab=clkb}
N -100 60 -60 60 {lab=clk}
N -60 0 -60 60 {lab=clk}
N -60 0 -20 0 {lab=clk}
N -60 120 -20 120 {lab=clk}
N 20 150 20 180 {lab=nand}
N 620 -30 620 -60 {lab=vdd}
N 620 270 620 300 {lab=vss}
N 780 270 780 300 {lab=vss}
N 620 30 620 60 {lab=nor1}
N 620 150 620 180 {lab=track}
N 620 180 780 180 {lab=track}
N 940 180 940 120 {lab=track}
N 780 210 780 180 {lab=track}
N 300 60 540 60 {lab=clkb}
N 540 0 540 60 {lab=clkb}
N 540 0 580 0 {lab=clkb}
N 540 240 580 240 {lab=clkb}
N 500 520 500 120 {lab=dummyd}
N 500 120 580 120 {lab=dummyd}
N 700 520 700 240 {lab=dummyd}
N 700 240 740 240 {lab=dummyd}
N 1020 -30 1020 -60 {lab=vdd}
N 1020 150 1020 180 {lab=vss}
N 1020 30 1020 60 {lab=ckb}
N 940 0 940 120 {lab=track}
N 940 0 980 0 {lab=track}
N 940 120 980 120 {lab=track}
N 1020 60 1120 60 {lab=ckb}
N 1300 -30 1300 -60 {lab=vdd}
N 1300 150 1300 180 {lab=vss}
N 1300 30 1300 60 {lab=ck}
N 1220 0 1220 60 {lab=ckb}
N 1220 0 1260 0 {lab=ckb}
N 1220 120 1260 120 {lab=ckb}
N 1300 60 1400 60 {lab=ck}
N 1580 -30 1580 -60 {lab=vdd}
N 1580 150 1580 180 {lab=vss}
N 1580 30 1580 60 {lab=ckd}
N 1500 0 1500 60 {lab=ck}
N 1500 0 1540 0 {lab=ck}
N 1500 120 1540 120 {lab=ck}
N 1580 60 1680 60 {lab=ckd}
N 1860 -30 1860 -60 {lab=vdd}
N 1860 150 1860 180 {lab=vss}
N 1860 30 1860 60 {lab=trackd}
N 1780 0 1780 60 {lab=ckd}
N 1780 0 1820 0 {lab=ckd}
N 1780 120 1820 120 {lab=ckd}
N 1860 60 1940 60 {lab=trackd}
N 1940 60 1940 560 {lab=trackd}
N 1940 560 480 560 {lab=trackd}
N 300 60 300 900 {lab=clkb}
N 380 870 380 840 {lab=vdd}
N 380 1050 380 1080 {lab=vss}
N 380 930 380 960 {lab=clka}
N 300 900 340 900 {lab=clkb}
N 300 1020 340 1020 {lab=clkb}
N 380 960 460 960 {lab=clka}
N 620 870 620 840 {lab=vdd}
N 780 1170 780 1200 {lab=vss}
N 620 1170 620 1200 {lab=vss}
N 620 930 620 960 {lab=nor2}
N 620 1050 620 1080 {lab=hold}
N 620 1080 780 1080 {lab=hold}
N 940 1080 940 1020 {lab=hold}
N 780 1110 780 1080 {lab=hold}
N 460 960 460 900 {lab=clka}
N 460 900 580 900 {lab=clka}
N 460 960 460 1240 {lab=clka}
N 460 1240 700 1240 {lab=clka}
N 700 1240 700 1140 {lab=clka}
N 700 1140 740 1140 {lab=clka}
N 480 560 480 1080 {lab=trackd}
N 480 1080 540 1080 {lab=trackd}
N 540 1020 540 1080 {lab=trackd}
N 540 1020 580 1020 {lab=trackd}
N 540 1140 580 1140 {lab=trackd}
N 1020 870 1020 840 {lab=vdd}
N 1020 1050 1020 1080 {lab=vss}
N 1020 930 1020 960 {lab=holdb}
N 940 900 940 1020 {lab=hold}
N 940 900 980 900 {lab=hold}
N 940 1020 980 1020 {lab=hold}
N 1020 960 1120 960 {lab=holdb}
N 1300 870 1300 840 {lab=vdd}
N 1300 1050 1300 1080 {lab=vss}
N 1300 930 1300 960 {lab=holdc}
N 1220 900 1220 960 {lab=holdb}
N 1220 900 1260 900 {lab=holdb}
N 1220 1020 1260 1020 {lab=holdb}
N 1300 960 1400 960 {lab=holdc}
N 1580 870 1580 840 {lab=vdd}
N 1580 1050 1580 1080 {lab=vss}
N 1580 930 1580 960 {lab=holdd}
N 1500 900 1500 960 {lab=holdc}
N 1500 900 1540 900 {lab=holdc}
N 1500 1020 1540 1020 {lab=holdc}
N 1580 960 1680 960 {lab=holdd}
N 1860 870 1860 840 {lab=vdd}
N 1860 1050 1860 1080 {lab=vss}
N 1860 930 1860 960 {lab=dummyd}
N 1780 900 1780 960 {lab=holdd}
N 1780 900 1820 900 {lab=holdd}
N 1780 1020 1820 1020 {lab=holdd}
N 1860 960 2000 960 {lab=dummyd}
N 2000 960 2000 520 {lab=dummyd}
N 20 60 20 90 {lab=clkb}
N 180 60 300 60 {lab=clkb}
N -60 60 -60 120 {lab=clk}
N 20 180 20 210 {lab=nand}
N 620 60 620 90 {lab=nor1}
N 620 180 620 210 {lab=track}
N 860 180 940 180 {lab=track}
N 780 180 860 180 {lab=track}
N 540 60 540 240 {lab=clkb}
N 1020 60 1020 90 {lab=ckb}
N 1120 60 1220 60 {lab=ckb}
N 1300 60 1300 90 {lab=ck}
N 1220 60 1220 120 {lab=ckb}
N 1400 60 1500 60 {lab=ck}
N 1580 60 1580 90 {lab=ckd}
N 1500 60 1500 120 {lab=ck}
N 1680 60 1780 60 {lab=ckd}
N 1860 60 1860 90 {lab=trackd}
N 1780 60 1780 120 {lab=ckd}
N 300 900 300 1020 {lab=clkb}
N 380 960 380 990 {lab=clka}
N 620 960 620 990 {lab=nor2}
N 620 1080 620 1110 {lab=hold}
N 860 1080 940 1080 {lab=hold}
N 780 1080 860 1080 {lab=hold}
N 540 1080 540 1140 {lab=trackd}
N 1020 960 1020 990 {lab=holdb}
N 1120 960 1220 960 {lab=holdb}
N 1300 960 1300 990 {lab=holdc}
N 1220 960 1220 1020 {lab=holdb}
N 1400 960 1500 960 {lab=holdc}
N 1580 960 1580 990 {lab=holdd}
N 1500 960 1500 1020 {lab=holdc}
N 1680 960 1780 960 {lab=holdd}
N 1860 960 1860 990 {lab=dummyd}
N 1780 960 1780 1020 {lab=holdd}

N 1400 60 1400 440 {lab=ck}
N 1400 440 3560 440 {lab=ck}
N 1120 60 1120 480 {lab=ckb}
N 1120 480 3500 480 {lab=ckb}
N 1120 960 1120 640 {lab=holdb}
N 1120 640 5240 640 {lab=holdb}
N 1400 960 1400 600 {lab=holdc}
N 1400 600 4540 600 {lab=holdc}
N 500 520 700 520 {lab=dummyd}
N 2000 520 2640 520 {lab=dummyd}
N 3500 480 4960 480 {lab=ckb}
N 5240 640 5440 640 {lab=holdb}
N 4540 600 5160 600 {lab=holdc}
N 700 520 2000 520 {lab=dummyd}
N 4960 480 5940 480 {lab=ckb}

T {BOOTSTRAP} 2600 -800 0 0 0.4 0.4 {}
T {Top stays at the input plus the boost until Mground acts, so the gate must not fall to vss before then.} 2600 -760 0 0 0.2 0.2 {}
T {Cfloor takes the gate charge and stops the gate near 1.1 V, well below the opening of Ms, which keeps Mpass and Mlock within the supply.} 2600 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -560 0 0 {name=Mcharge l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -620 0 0 {name=l76 lab=vdd}
T {charges Cboost in hold, well on top, gate on charge_gate so top stays put while Ms opens} 2990 -575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -440 0 0 {name=Mchargelock l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds Mcharge off in track, gate on pgate like Mpass, 1 um to load top little} 2990 -455 0 0 0.2 0.2 {}
C {lab_wire.sym} 2920 -390 0 0 {name=l77 lab=charge_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -360 0 0 {name=Mchargeprotect l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -360 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2680 -360 0 0 {name=l79 lab=vdd}
T {keeps Mchargeon below VDD} 2790 -350 0 0 0.2 0.2 {}
C {lab_wire.sym} 2720 -300 0 0 {name=l80 lab=charge_pull}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -240 0 0 {name=Mchargeon l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -240 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2720 -180 0 0 {name=l82 lab=vss}
T {turns Mcharge on once Mground has brought top back near VDD, small on the slow dummyd line} 2790 -235 0 0 0.2 0.2 {}
C {lab_wire.sym} 3120 -360 0 0 {name=l83 lab=pgate}
C {sg13g2_pr/cap_cmim.sym} 3500 -280 0 0 {name=Ckick model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {lifts pgate to top at track end so Mpass opens first} 3420 -305 0 1 0.2 0.2 {}
T {8 um, so that pgate is within a threshold of top before the gate falls. At 5 um Mpass let top follow the gate down.} 3420 -285 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 -240 0 0 {name=Mstartc l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -240 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3600 -240 0 0 {name=l85 lab=vdd}
T {keeps Mstart below VDD when Ckick lifts pgate} 3710 -245 0 0 0.2 0.2 {}
C {lab_wire.sym} 3640 -180 0 0 {name=l86 lab=pst}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 -120 0 0 {name=Mstart l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 -120 0 1 {name=l87 lab=vss}
T {pulls Mpass gate to bot in track, wider costs boost} 3710 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4100 -200 0 0 {name=Cboost model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
T {boost capacitor, 3.2 V peak VGS at 3.6 V} 4200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4220 -440 0 0 {name=Mpass l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top plate to switch gate in track} 4200 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4380 -440 0 0 {name=Mlock l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds Mpass off in hold, weak vs Mstart} 4490 -455 0 0 0.2 0.2 {}
C {lab_wire.sym} 4400 -300 0 0 {name=l88 lab=boost}
C {lab_wire.sym} 3200 -500 0 0 {name=l89 lab=top}
C {lab_wire.sym} 3900 -40 0 0 {name=l90 lab=bot}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -120 0 0 {name=Mfollow l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -120 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 4620 -180 0 1 {name=l92 lab=in}
T {input to bottom plate in track, 2 um so that its channel charge drags the buffer less at turn-off} 4690 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 40 0 0 {name=Mground l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 40 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 4620 100 0 0 {name=l94 lab=vss}
T {grounds bot in hold, after switch off} 4690 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -220 0 0 {name=Mprotect l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -220 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4980 -220 0 0 {name=l96 lab=vdd}
T {keeps Mdischarge below VDD, as wide as Mdischarge} 5090 -225 0 0 0.2 0.2 {}
C {lab_wire.sym} 5020 -120 0 0 {name=l97 lab=dis}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 60 0 0 {name=Mdischarge l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 60 0 1 {name=l98 lab=vss}
T {gate discharge into Cfloor, 5 um keeps the opening near 0.85 ns with floor rising} 5090 55 0 0 0.2 0.2 {}
C {lab_wire.sym} 5140 120 0 0 {name=l99 lab=floor}
C {sg13g2_pr/cap_cmim.sym} 5020 180 0 0 {name=Cfloor model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5020 240 0 0 {name=l100 lab=vss}
T {about 220 fF, gate stops at 1.0 to 1.4 V over the corners} 4930 175 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5220 180 0 0 {name=Mfloorreset l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5240 180 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 5240 240 0 0 {name=l102 lab=vss}
T {empties Cfloor and the gate, 1 um so that top falls with Mground before the gate does} 5310 175 0 0 0.2 0.2 {}
N 2920 -590 2920 -620 {lab=vdd}
N 2920 -560 2920 -530 {lab=top}
N 2920 -530 2920 -500 {lab=top}
N 2920 -500 2920 -470 {lab=top}
N 2920 -440 2920 -470 {lab=top}
N 2920 -410 2920 -390 {lab=charge_gate}
N 2920 -390 2840 -390 {lab=charge_gate}
N 2840 -390 2840 -560 {lab=charge_gate}
N 2840 -560 2880 -560 {lab=charge_gate}
N 2720 -330 2720 -300 {lab=charge_pull}
N 2720 -210 2720 -180 {lab=vss}
N 2640 520 2640 -240 {lab=dummyd}
N 2640 -240 2680 -240 {lab=dummyd}
N 2860 -360 2860 -440 {lab=pgate}
N 2860 -440 2880 -440 {lab=pgate}
N 2860 -360 3120 -360 {lab=pgate}
N 3500 -360 3500 -310 {lab=pgate}
N 3500 -250 3500 480 {lab=ckb}
N 3640 -360 3640 -270 {lab=pgate}
N 3640 -210 3640 -180 {lab=pst}
N 3560 440 3560 -120 {lab=ck}
N 3560 -120 3600 -120 {lab=ck}
N 4100 -500 4100 -230 {lab=top}
N 4240 -470 4240 -500 {lab=top}
N 4240 -440 4240 -470 {lab=top}
N 4180 -360 4180 -440 {lab=pgate}
N 4180 -440 4200 -440 {lab=pgate}
N 4400 -470 4400 -500 {lab=top}
N 4400 -440 4400 -470 {lab=top}
N 4400 -410 4400 -360 {lab=pgate}
N 4240 -410 4240 -390 {lab=boost}
N 4240 -390 4320 -390 {lab=boost}
N 4320 -390 4320 -440 {lab=boost}
N 4320 -440 4360 -440 {lab=boost}
N 4240 -390 4240 -300 {lab=boost}
N 4240 -300 4400 -300 {lab=boost}
N 2920 -500 3200 -500 {lab=top}
N 3640 -90 3640 -40 {lab=bot}
N 3640 -40 3900 -40 {lab=bot}
N 4100 -170 4100 -40 {lab=bot}
N 4620 -150 4620 -180 {lab=in}
N 4560 -300 4560 -120 {lab=boost}
N 4560 -120 4580 -120 {lab=boost}
N 4620 -90 4620 -40 {lab=bot}
N 4620 70 4620 100 {lab=vss}
N 4620 -40 4620 10 {lab=bot}
N 4540 600 4540 40 {lab=holdc}
N 4540 40 4580 40 {lab=holdc}
N 5020 -300 5020 -250 {lab=boost}
N 5020 -190 5020 -120 {lab=dis}
N 5020 -120 5020 30 {lab=dis}
N 4960 480 4960 60 {lab=ckb}
N 4960 60 4980 60 {lab=ckb}
N 5020 90 5020 120 {lab=floor}
N 5020 120 5140 120 {lab=floor}
N 5240 120 5240 150 {lab=floor}
N 5020 120 5020 150 {lab=floor}
N 5020 210 5020 240 {lab=vss}
N 5240 210 5240 240 {lab=vss}
N 5160 600 5160 180 {lab=holdc}
N 5160 180 5200 180 {lab=holdc}
N 2840 -390 2720 -390 {lab=charge_gate}
N 2720 -300 2720 -270 {lab=charge_pull}
N 3120 -360 3500 -360 {lab=pgate}
N 3640 -180 3640 -150 {lab=pst}
N 4400 -300 4560 -300 {lab=boost}
N 3200 -500 4100 -500 {lab=top}
N 3900 -40 4100 -40 {lab=bot}
N 5140 120 5240 120 {lab=floor}
N 3500 -360 3640 -360 {lab=pgate}
N 5500 -300 5620 -300 {lab=boost}
N 4560 -300 5020 -300 {lab=boost}
N 4100 -500 4240 -500 {lab=top}
N 4100 -40 4620 -40 {lab=bot}
N 3640 -360 4180 -360 {lab=pgate}
N 5020 -300 5500 -300 {lab=boost}
N 4240 -500 4400 -500 {lab=top}
N 4620 -40 5800 -40 {lab=bot}
N 4180 -360 4400 -360 {lab=pgate}
N 4400 -500 5800 -500 {lab=top}

T {SWITCH AND DUMMY LOAD} 5400 -800 0 0 0.4 0.4 {}
C {capa.sym} 5500 -270 0 0 {name=Cwboost m=1 value=10f}
C {lab_pin.sym} 5500 -210 0 0 {name=l103 lab=vss}
T {estimated wire load on boost} 5440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5640 -300 0 0 {name=Ms l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5660 -300 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 5660 -360 0 1 {name=l105 lab=in}
C {lab_pin.sym} 5660 -240 0 1 {name=l106 lab=out}
T {sampling switch, L at the gate rating} 5730 -305 0 0 0.2 0.2 {}
C {capa.sym} 5800 -470 0 0 {name=Cwtop m=1 value=20f}
C {lab_pin.sym} 5800 -410 0 0 {name=l107 lab=vss}
T {estimated wire load on top} 5860 -475 0 0 0.2 0.2 {}
C {capa.sym} 5800 -10 0 0 {name=Cwbot m=1 value=10f}
C {lab_pin.sym} 5800 50 0 0 {name=l108 lab=vss}
T {estimated wire load on bot} 5860 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 300 0 0 {name=Mdummyp l=0.5u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 300 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 5520 240 0 1 {name=l110 lab=in}
C {lab_pin.sym} 5520 360 0 1 {name=l111 lab=dummy}
T {dummy switch, high inputs, L at the rating} 5590 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5950 300 0 0 {name=Mdummyn l=0.6u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5970 300 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 5970 240 0 1 {name=l113 lab=in}
C {lab_pin.sym} 5970 360 0 1 {name=l114 lab=dummy}
T {dummy switch, low inputs, L at the rating} 6040 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6400 330 0 0 {name=Cdummy model=cap_cmim w=28.25e-6 l=28.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 270 0 1 {name=l115 lab=dummy}
C {lab_pin.sym} 6400 390 0 0 {name=l116 lab=vss}
T {dummy load, 1 pF hold plus 0.2 pF ADC} 6540 325 0 0 0.2 0.2 {}
N 5500 -240 5500 -210 {lab=vss}
N 5660 -330 5660 -360 {lab=in}
N 5660 -270 5660 -240 {lab=out}
N 5800 -440 5800 -410 {lab=vss}
N 5800 20 5800 50 {lab=vss}
N 5520 270 5520 240 {lab=in}
N 5520 330 5520 360 {lab=dummy}
N 5440 640 5440 300 {lab=holdb}
N 5440 300 5480 300 {lab=holdb}
N 5970 270 5970 240 {lab=in}
N 5970 330 5970 360 {lab=dummy}
N 5890 680 5890 300 {lab=holdn}
N 5890 300 5930 300 {lab=holdn}
N 6400 300 6400 270 {lab=dummy}
N 6400 360 6400 390 {lab=vss}

T {POWER-UP HOLD} 2400 760 0 0 0.4 0.4 {}
T {Keeps the cell in hold and the buffer output near one threshold above ground until vbn is near its final value.} 2400 800 0 0 0.2 0.2 {}
T {Cwait lifts wait with the supply before the bias lines carry current.} 2400 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 960 0 0 {name=Mw2p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 960 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2680 960 0 0 {name=l118 lab=ready}
C {lab_pin.sym} 2720 900 0 0 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1080 0 0 {name=Mw2q l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1080 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 2680 1080 0 0 {name=l121 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1200 0 0 {name=Mw2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1200 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2680 1200 0 0 {name=l123 lab=ready}
C {lab_pin.sym} 2720 1260 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 1200 0 0 {name=Mw2m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1200 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2840 1200 0 0 {name=l126 lab=pd}
C {lab_pin.sym} 2880 1260 0 0 {name=l127 lab=vss}
T {clamp NOR, series pair 2x wide} 2790 1025 0 0 0.2 0.2 {}
T {clamp NOR pull-down} 2640 1290 0 0 0.2 0.2 {}
T {clamp NOR, opens Mclamp and Mpreset in power-down} 2800 1310 0 0 0.2 0.2 {}
C {lab_wire.sym} 2720 1020 0 0 {name=l128 lab=clampq}
C {lab_wire.sym} 3000 1140 0 0 {name=l129 lab=clamp}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1080 0 0 {name=Mpreset l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1080 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 3220 1020 0 1 {name=l131 lab=in}
C {lab_pin.sym} 3220 1140 0 1 {name=l132 lab=out}
T {brings out to in before release, small to keep hold leakage low} 3290 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1260 0 0 {name=Mclamp l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1260 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l134 lab=in}
T {connects Msink, drops under 0.2 V at 0.5 mA} 3290 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1380 0 0 {name=Msink l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1380 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3220 1440 0 0 {name=l136 lab=vss}
T {diode, takes a railing buffer's 0.5 mA well below 3.3 V} 3290 1375 0 0 0.2 0.2 {}
C {lab_wire.sym} 3220 1320 0 0 {name=l137 lab=sink}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 1080 0 0 {name=Mliftoff l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1080 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 3780 1080 0 0 {name=l139 lab=pd}
C {lab_pin.sym} 3820 1020 0 0 {name=l140 lab=vdd}
T {cuts Mlift in power-down, 2x Mlift so it costs no lift} 3890 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 1200 0 0 {name=Mlift l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1200 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 3780 1200 0 0 {name=l142 lab=ready}
C {lab_pin.sym} 3820 1260 0 1 {name=l143 lab=in}
T {weak, lifts an idle in onto Msink} 3890 1195 0 0 0.2 0.2 {}
C {lab_wire.sym} 3820 1140 0 0 {name=l144 lab=lift}
C {sg13g2_pr/cap_cmim.sym} 2540 1550 0 0 {name=Cwait model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2540 1490 0 0 {name=l145 lab=vdd}
T {about 40 fF, several times the wait node} 2400 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1520 0 0 {name=Mwaitp l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1520 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2680 1520 0 0 {name=l147 lab=vbp}
C {lab_pin.sym} 2720 1460 0 0 {name=l148 lab=vdd}
T {1/8 of the vbp diode, 5 uA} 2790 1515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1640 0 0 {name=Mwaitn l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1640 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2680 1640 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 2720 1700 0 0 {name=l151 lab=vss}
T {1/4 of the vbn diode, flips at half its final current} 2790 1635 0 0 0.2 0.2 {}
C {lab_wire.sym} 2640 1580 0 0 {name=l152 lab=wait}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1700 0 0 {name=Mw1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1820 0 0 {name=Mw1n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1640 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3220 1880 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 3220 1700 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3220 1820 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 3300 1760 0 1 {name=l157 lab=biased}
T {squares up wait, full-rail gate} 3140 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 840 0 0 {name=Mi12p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 960 0 0 {name=Mi12n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 780 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 4920 1020 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 4920 840 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 4920 960 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 4840 900 0 0 {name=l162 lab=ready}
T {ready inverter, full-rail gate} 4840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 900 0 0 {name=Mnor3p l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 900 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 5320 840 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 1020 0 0 {name=Mnor3q l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 1020 0 1 {name=l165 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 1140 0 0 {name=Mnor3n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 1140 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 5320 1200 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 1140 0 0 {name=Mnor3m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 1140 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 5480 1200 0 0 {name=l169 lab=vss}
T {Mdummyn gate NOR, series pair 2x Mi8p} 5390 955 0 0 0.2 0.2 {}
T {Mdummyn gate NOR, as Mi8n} 5260 1265 0 0 0.2 0.2 {}
T {opens Mdummyn until release} 5430 1285 0 0 0.2 0.2 {}
C {lab_wire.sym} 5040 900 0 0 {name=l170 lab=readyb}
C {lab_wire.sym} 5320 960 0 0 {name=l171 lab=nor3}
C {lab_wire.sym} 5640 1080 0 0 {name=l172 lab=holdn}
N 2720 930 2720 900 {lab=vdd}
N 2720 1230 2720 1260 {lab=vss}
N 2880 1230 2880 1260 {lab=vss}
N 2720 990 2720 1020 {lab=clampq}
N 2720 1110 2720 1140 {lab=clamp}
N 2720 1140 2880 1140 {lab=clamp}
N 2880 1170 2880 1140 {lab=clamp}
N 3220 1050 3220 1020 {lab=in}
N 3220 1110 3220 1140 {lab=out}
N 3220 1230 3220 1200 {lab=in}
N 3220 1410 3220 1440 {lab=vss}
N 3140 1080 3140 1140 {lab=clamp}
N 3140 1080 3180 1080 {lab=clamp}
N 3140 1260 3180 1260 {lab=clamp}
N 3220 1290 3220 1320 {lab=sink}
N 3220 1320 3160 1320 {lab=sink}
N 3160 1320 3160 1380 {lab=sink}
N 3160 1380 3180 1380 {lab=sink}
N 3820 1050 3820 1020 {lab=vdd}
N 3820 1230 3820 1260 {lab=in}
N 3820 1110 3820 1140 {lab=lift}
N 2540 1520 2540 1490 {lab=vdd}
N 2720 1490 2720 1460 {lab=vdd}
N 2720 1670 2720 1700 {lab=vss}
N 2720 1550 2720 1580 {lab=wait}
N 2720 1580 2720 1610 {lab=wait}
N 2540 1580 2640 1580 {lab=wait}
N 3220 1670 3220 1640 {lab=vdd}
N 3220 1850 3220 1880 {lab=vss}
N 3220 1730 3220 1760 {lab=biased}
N 3140 1700 3140 1820 {lab=wait}
N 3140 1700 3180 1700 {lab=wait}
N 3140 1820 3180 1820 {lab=wait}
N 3140 1580 3140 1700 {lab=wait}
N 3220 1760 3300 1760 {lab=biased}
N 4920 810 4920 780 {lab=vdd}
N 4920 990 4920 1020 {lab=vss}
N 4920 870 4920 900 {lab=readyb}
N 4840 840 4840 900 {lab=ready}
N 4840 840 4880 840 {lab=ready}
N 4840 960 4880 960 {lab=ready}
N 5320 870 5320 840 {lab=vdd}
N 5320 1170 5320 1200 {lab=vss}
N 5480 1170 5480 1200 {lab=vss}
N 4920 900 5040 900 {lab=readyb}
N 5140 900 5140 1240 {lab=readyb}
N 5140 1240 5400 1240 {lab=readyb}
N 5400 1240 5400 1140 {lab=readyb}
N 5400 1140 5440 1140 {lab=readyb}
N 5320 930 5320 960 {lab=nor3}
N 5320 1050 5320 1080 {lab=holdn}
N 5320 1080 5480 1080 {lab=holdn}
N 5640 1080 5640 680 {lab=holdn}
N 5640 680 5890 680 {lab=holdn}
N 5480 1110 5480 1080 {lab=holdn}
N 5240 640 5240 1020 {lab=holdb}
N 5240 1020 5280 1020 {lab=holdb}
N 5240 1020 5240 1140 {lab=holdb}
N 5240 1140 5280 1140 {lab=holdb}
N 2720 1020 2720 1050 {lab=clampq}
N 2720 1140 2720 1170 {lab=clamp}
N 3000 1140 3140 1140 {lab=clamp}
N 2880 1140 3000 1140 {lab=clamp}
N 3140 1140 3140 1260 {lab=clamp}
N 3220 1320 3220 1350 {lab=sink}
N 3820 1140 3820 1170 {lab=lift}
N 2640 1580 2720 1580 {lab=wait}
N 3220 1760 3220 1790 {lab=biased}
N 4920 900 4920 930 {lab=readyb}
N 4840 900 4840 960 {lab=ready}
N 5040 900 5140 900 {lab=readyb}
N 5320 960 5320 990 {lab=nor3}
N 5320 1080 5320 1110 {lab=holdn}
N 5480 1080 5640 1080 {lab=holdn}
N 2720 1580 3140 1580 {lab=wait}
N 5140 900 5280 900 {lab=readyb}
N 3140 1580 7420 1580 {lab=wait}

T {CHARGE CANCELLATION} 5960 760 0 0 0.4 0.4 {}
T {Ccancel puts back on the hold node most of the charge that the gate of Ms takes from it while Ms opens.} 5960 800 0 0 0.2 0.2 {}
T {Two inverters after ckb, the first one slow, put its edge just after Ms has opened, so that all of its charge stays on the hold node and none goes through Ms to the buffer.} 5960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 1000 0 0 {name=Mcancel1p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 1120 0 0 {name=Mcancel1n l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 940 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 6020 1180 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 6020 1000 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 6020 1120 0 1 {name=l176 lab=vss}
T {delays ckb by one stage, weak and long so that Ccancel steps just after Ms has opened} 5940 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6280 1000 0 0 {name=Mcancel2p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6280 1120 0 0 {name=Mcancel2n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6300 940 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 6300 1180 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 6300 1000 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 6300 1120 0 1 {name=l180 lab=vss}
T {drives Ccancel, full-rail gate} 6220 1210 0 0 0.2 0.2 {}
C {lab_wire.sym} 6120 1060 0 0 {name=l181 lab=cancel_b}
C {sg13g2_pr/cap_cmim.sym} 6520 1030 0 0 {name=Ccancel model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6520 970 0 1 {name=l182 lab=out}
C {lab_wire.sym} 6420 1060 0 0 {name=l183 lab=cancel}
T {19 fF, one VDD step returns about the charge that Ms takes from the hold node} 6620 1025 0 0 0.2 0.2 {}
N 6020 970 6020 940 {lab=vdd}
N 6020 1150 6020 1180 {lab=vss}
N 6020 1030 6020 1060 {lab=cancel_b}
N 5940 1000 5940 1120 {lab=ckb}
N 5940 1000 5980 1000 {lab=ckb}
N 5940 1120 5980 1120 {lab=ckb}
N 5940 480 5940 1000 {lab=ckb}
N 6300 970 6300 940 {lab=vdd}
N 6300 1150 6300 1180 {lab=vss}
N 6300 1030 6300 1060 {lab=cancel}
N 6220 1000 6220 1060 {lab=cancel_b}
N 6220 1000 6260 1000 {lab=cancel_b}
N 6220 1120 6260 1120 {lab=cancel_b}
N 6020 1060 6120 1060 {lab=cancel_b}
N 6520 1000 6520 970 {lab=out}
N 6300 1060 6420 1060 {lab=cancel}
N 6020 1060 6020 1090 {lab=cancel_b}
N 6300 1060 6300 1090 {lab=cancel}
N 6220 1060 6220 1120 {lab=cancel_b}
N 6120 1060 6220 1060 {lab=cancel_b}
N 6420 1060 6520 1060 {lab=cancel}

T {POWER-DOWN} 7200 760 0 0 0.4 0.4 {}
T {pd re-arms the power-up hold, so wake-up follows the power-up path.} 7200 800 0 0 0.2 0.2 {}
T {The NMOS dummy switch stays open until release, because in power-down and at wake-up its channel sits at vss while its gate would be at vdd.} 7200 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 960 0 0 {name=Mpdin l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 960 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 7380 960 0 0 {name=l185 lab=pd}
C {lab_pin.sym} 7420 900 0 1 {name=l186 lab=in}
C {lab_pin.sym} 7420 1020 0 0 {name=l187 lab=vss}
T {grounds the buffer output, long so it falls only after the dummy switch is in hold} 7490 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 1120 0 0 {name=Mpdout l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 1120 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 7380 1120 0 0 {name=l189 lab=pd}
C {lab_pin.sym} 7420 1060 0 1 {name=l190 lab=out}
C {lab_pin.sym} 7420 1180 0 0 {name=l191 lab=vss}
T {grounds the hold node, long for the same reason, small for hold leakage} 7490 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 1280 0 0 {name=Mpddummy l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 1280 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 7380 1280 0 0 {name=l193 lab=pd}
C {lab_pin.sym} 7420 1220 0 1 {name=l194 lab=dummy}
C {lab_pin.sym} 7420 1340 0 0 {name=l195 lab=vss}
T {grounds the dummy load, long for the same reason} 7490 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7400 1520 0 0 {name=Mrearm l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 1520 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 7420 1460 0 0 {name=l197 lab=vdd}
T {forces wait high, beats Mwaitn while vbn decays} 7490 1515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7900 1520 0 0 {name=Mi11p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7900 1640 0 0 {name=Mi11n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7920 1460 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 7920 1700 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 7920 1520 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 7920 1640 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 7840 1580 0 0 {name=l202 lab=pd}
T {pd inverter, full-rail gate} 7840 1730 0 0 0.2 0.2 {}
C {lab_wire.sym} 8000 1580 0 0 {name=l203 lab=pdb}
N 7420 930 7420 900 {lab=in}
N 7420 990 7420 1020 {lab=vss}
N 7420 1090 7420 1060 {lab=out}
N 7420 1150 7420 1180 {lab=vss}
N 7420 1250 7420 1220 {lab=dummy}
N 7420 1310 7420 1340 {lab=vss}
N 7420 1490 7420 1460 {lab=vdd}
N 7420 1550 7420 1580 {lab=wait}
N 7920 1490 7920 1460 {lab=vdd}
N 7920 1670 7920 1700 {lab=vss}
N 7920 1550 7920 1580 {lab=pdb}
N 7840 1520 7840 1580 {lab=pd}
N 7840 1520 7880 1520 {lab=pd}
N 7840 1640 7880 1640 {lab=pd}
N 7920 1580 8000 1580 {lab=pdb}
N 8000 1580 8000 1400 {lab=pdb}
N 8000 1400 7340 1400 {lab=pdb}
N 7340 1400 7340 1520 {lab=pdb}
N 7340 1520 7380 1520 {lab=pdb}
N 7920 1580 7920 1610 {lab=pdb}
N 7840 1580 7840 1640 {lab=pd}
C {sg13g2_pr/cap_cmim.sym} 6200 -300 0 0 {name=Cload model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
N 6200 -380 6200 -330 {lab=in}
C {lab_pin.sym} 6200 -380 0 0 {name=l204 lab=in}
N 6200 -270 6200 -220 {lab=vss}
C {lab_pin.sym} 6200 -220 0 0 {name=l205 lab=vss}
T {1.5 pF fixed load on the buffer output, cuts the turn-off kick to under a third} 6260 -310 0 0 0.2 0.2 {}
