v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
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
T {CLOCK INPUT AND NON-OVERLAP} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Mi1p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=clkb}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l9 lab=clk}
T {input NAND, full-rail gate} 140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=Mi1n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l10 lab=clkb}
C {lab_pin.sym} 20 -350 0 1 {name=l11 lab=nand}
C {lab_pin.sym} 20 -380 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -20 -380 0 0 {name=l13 lab=clk}
T {input NAND, series pair 2x wide} 140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -380 0 0 {name=Mi1m l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -410 0 1 {name=l174 lab=nand}
C {lab_pin.sym} -280 -350 0 1 {name=l175 lab=vss}
C {lab_pin.sym} -280 -380 0 1 {name=l176 lab=vss}
C {lab_pin.sym} -320 -380 0 0 {name=l177 lab=ready}
T {input NAND, series pair 2x wide} -420 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -250 0 0 {name=Mi1q l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} -280 -220 0 1 {name=l179 lab=clkb}
C {lab_pin.sym} -280 -250 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} -320 -250 0 0 {name=l181 lab=ready}
T {input NAND, holds clkb high until ready} -420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mi2p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=clka}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l17 lab=clkb}
T {buffers clk, full-rail gate} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=Mi2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l18 lab=clka}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=l21 lab=clkb}
T {buffers clk, full-rail gate} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=Mnor1p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l23 lab=nor1}
C {lab_pin.sym} 20 150 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l25 lab=clkb}
T {track NOR, series pair 2x wide} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 270 0 0 {name=Mnor1q l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 240 0 1 {name=l26 lab=nor1}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=track}
C {lab_pin.sym} 20 270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -20 270 0 0 {name=l29 lab=dummyd}
T {track NOR, series pair 2x wide} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 390 0 0 {name=Mnor1n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 1 {name=l30 lab=track}
C {lab_pin.sym} 20 420 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -20 390 0 0 {name=l33 lab=clkb}
T {track NOR pull-down} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 510 0 0 {name=Mnor1m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l34 lab=track}
C {lab_pin.sym} 20 540 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -20 510 0 0 {name=l37 lab=dummyd}
T {track NOR, waits for dummy off} 140 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=Mnor2p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l39 lab=nor2}
C {lab_pin.sym} 20 750 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l41 lab=clka}
T {dummy NOR, series pair 2x wide} 140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 870 0 0 {name=Mnor2q l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 840 0 1 {name=l42 lab=nor2}
C {lab_pin.sym} 20 900 0 1 {name=l43 lab=hold}
C {lab_pin.sym} 20 870 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -20 870 0 0 {name=l45 lab=trackd}
T {dummy NOR, series pair 2x wide} 140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 990 0 0 {name=Mnor2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l46 lab=hold}
C {lab_pin.sym} 20 1020 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 990 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -20 990 0 0 {name=l49 lab=clka}
T {dummy NOR pull-down} 140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1110 0 0 {name=Mnor2m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l50 lab=hold}
C {lab_pin.sym} 20 1140 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1110 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -20 1110 0 0 {name=l53 lab=trackd}
T {dummy NOR, waits for switch off} 140 1100 0 0 0.2 0.2 {}
T {TRACK PHASE DRIVERS} 700 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=Mi3p l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 820 -470 0 1 {name=l55 lab=ckb}
C {lab_pin.sym} 820 -500 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 780 -500 0 0 {name=l57 lab=track}
T {drives Mdischarge} 940 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -380 0 0 {name=Mi3n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l58 lab=ckb}
C {lab_pin.sym} 820 -350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 -380 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 780 -380 0 0 {name=l61 lab=track}
T {drives Mdischarge} 940 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=Mi4p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l63 lab=ck}
C {lab_pin.sym} 820 -200 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l65 lab=ckb}
T {drives Mstart} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=Mi4n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l66 lab=ck}
C {lab_pin.sym} 820 -50 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 -80 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 780 -80 0 0 {name=l69 lab=ckb}
T {drives Mstart} 940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=Mi5p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=l71 lab=ckd}
C {lab_pin.sym} 820 100 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l73 lab=ck}
T {delay, long L} 940 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=Mi5n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l74 lab=ckd}
C {lab_pin.sym} 820 250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 780 220 0 0 {name=l77 lab=ck}
T {delay, long L} 940 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=Mi6p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l79 lab=trackd}
C {lab_pin.sym} 820 400 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l81 lab=ckd}
T {delay, long L} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=Mi6n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l82 lab=trackd}
C {lab_pin.sym} 820 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 780 520 0 0 {name=l85 lab=ckd}
T {delay, long L} 940 510 0 0 0.2 0.2 {}
T {DUMMY PHASE DRIVERS} 1500 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=Mi7p l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 -470 0 1 {name=l87 lab=holdb}
C {lab_pin.sym} 1620 -500 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l89 lab=hold}
T {drives Mdummyp gate} 1740 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -380 0 0 {name=Mi7n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -410 0 1 {name=l90 lab=holdb}
C {lab_pin.sym} 1620 -350 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 -380 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1580 -380 0 0 {name=l93 lab=hold}
T {drives i8} 1740 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=Mi8p l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l95 lab=holdc}
C {lab_pin.sym} 1620 -200 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l97 lab=holdb}
T {drives Mdummyn and Mground} 1740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -80 0 0 {name=Mi8n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l98 lab=holdc}
C {lab_pin.sym} 1620 -50 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1620 -80 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1580 -80 0 0 {name=l101 lab=holdb}
T {drives Mdummyn and Mground} 1740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=Mi9p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1620 130 0 1 {name=l103 lab=holdd}
C {lab_pin.sym} 1620 100 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l105 lab=holdc}
T {delay, long L} 1740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 220 0 0 {name=Mi9n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l106 lab=holdd}
C {lab_pin.sym} 1620 250 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 220 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l109 lab=holdc}
T {delay, long L} 1740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=Mi10p l=1.0u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l111 lab=dummyd}
C {lab_pin.sym} 1620 400 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l113 lab=holdd}
T {delay, long L} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=Mi10n l=1.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l114 lab=dummyd}
C {lab_pin.sym} 1620 550 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l117 lab=holdd}
T {delay, long L} 1740 510 0 0 0.2 0.2 {}
T {BOOTSTRAP} 2300 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -500 0 0 {name=Mcharge l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2420 -470 0 1 {name=l119 lab=top}
C {lab_pin.sym} 2420 -500 0 1 {name=l120 lab=top}
C {lab_pin.sym} 2380 -500 0 0 {name=l121 lab=charge_gate}
T {charges Cboost in hold, well on top, gate on charge_gate so top stays put while Ms opens} 2540 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=Mpass l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l122 lab=top}
C {lab_pin.sym} 2420 -270 0 1 {name=l123 lab=boost}
C {lab_pin.sym} 2420 -300 0 1 {name=l124 lab=top}
C {lab_pin.sym} 2380 -300 0 0 {name=l125 lab=pgate}
T {top plate to switch gate in track} 2540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=Mlock l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l126 lab=top}
C {lab_pin.sym} 2420 -70 0 1 {name=l127 lab=pgate}
C {lab_pin.sym} 2420 -100 0 1 {name=l128 lab=top}
C {lab_pin.sym} 2380 -100 0 0 {name=l129 lab=boost}
T {holds Mpass off in hold, weak vs Mstart} 2540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=Mstart l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l130 lab=pst}
C {lab_pin.sym} 2420 130 0 1 {name=l131 lab=bot}
C {lab_pin.sym} 2420 100 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l133 lab=ck}
T {pulls Mpass gate to bot in track, wider costs boost} 2540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=Mstartc l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l224 lab=pgate}
C {lab_pin.sym} 1920 130 0 1 {name=l225 lab=pst}
C {lab_pin.sym} 1920 100 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l227 lab=vdd}
T {keeps Mstart below VDD when Ckick lifts pgate} 1700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=Mfollow l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l134 lab=in}
C {lab_pin.sym} 2420 330 0 1 {name=l135 lab=bot}
C {lab_pin.sym} 2420 300 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l137 lab=boost}
T {input to bottom plate in track} 2540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=Mground l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l138 lab=bot}
C {lab_pin.sym} 2420 530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l141 lab=holdc}
T {grounds bot in hold, after switch off} 2540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 700 0 0 {name=Mprotect l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l142 lab=boost}
C {lab_pin.sym} 2420 730 0 1 {name=l143 lab=dis}
C {lab_pin.sym} 2420 700 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2380 700 0 0 {name=l145 lab=vdd}
T {keeps Mdischarge below VDD, as wide as Mdischarge} 2540 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=Mdischarge l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l146 lab=dis}
C {lab_pin.sym} 2420 930 0 1 {name=l147 lab=floor}
C {lab_pin.sym} 2420 900 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2380 900 0 0 {name=l149 lab=ckb}
T {gate discharge into Cfloor, 5 um keeps the opening near 0.85 ns with floor rising} 2540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1150 0 0 {name=Cboost model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1120 0 1 {name=l150 lab=top}
C {lab_pin.sym} 2400 1180 0 1 {name=l151 lab=bot}
T {boost capacitor, 3.2 V peak VGS at 3.6 V} 2540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1400 0 0 {name=Ckick model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l152 lab=pgate}
C {lab_pin.sym} 2400 1430 0 1 {name=l153 lab=ckb}
T {lifts pgate to top at track end so Mpass opens first} 2540 1390 0 0 0.2 0.2 {}
T {SWITCH AND DUMMY LOAD} 3100 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -500 0 0 {name=Ms l=0.6u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -530 0 1 {name=l154 lab=in}
C {lab_pin.sym} 3220 -470 0 1 {name=l155 lab=out}
C {lab_pin.sym} 3220 -500 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 3180 -500 0 0 {name=l157 lab=boost}
T {sampling switch, L at the gate rating} 3340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -250 0 0 {name=Mdummyn l=0.6u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 1 {name=l158 lab=in}
C {lab_pin.sym} 3220 -220 0 1 {name=l159 lab=dummy}
C {lab_pin.sym} 3220 -250 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 3180 -250 0 0 {name=l161 lab=holdn}
T {dummy switch, low inputs, L at the rating} 3340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -50 0 0 {name=Mdummyp l=0.5u w=75u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -80 0 1 {name=l162 lab=in}
C {lab_pin.sym} 3220 -20 0 1 {name=l163 lab=dummy}
C {lab_pin.sym} 3220 -50 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 3180 -50 0 0 {name=l165 lab=holdb}
T {dummy switch, high inputs, L at the rating} 3340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 200 0 0 {name=Cdummy model=cap_cmim w=28.25e-6 l=28.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 170 0 1 {name=l166 lab=dummy}
C {lab_pin.sym} 3200 230 0 1 {name=l167 lab=vss}
T {dummy load, 1 pF hold plus 0.2 pF ADC} 3340 190 0 0 0.2 0.2 {}
C {capa.sym} 3200 450 0 0 {name=Cwboost m=1 value=10f}
C {lab_pin.sym} 3200 420 0 1 {name=l168 lab=boost}
C {lab_pin.sym} 3200 480 0 1 {name=l169 lab=vss}
T {estimated wire load on boost} 3340 440 0 0 0.2 0.2 {}
C {capa.sym} 3200 650 0 0 {name=Cwtop m=1 value=20f}
C {lab_pin.sym} 3200 620 0 1 {name=l170 lab=top}
C {lab_pin.sym} 3200 680 0 1 {name=l171 lab=vss}
T {estimated wire load on top} 3340 640 0 0 0.2 0.2 {}
C {capa.sym} 3200 850 0 0 {name=Cwbot m=1 value=10f}
C {lab_pin.sym} 3200 820 0 1 {name=l172 lab=bot}
C {lab_pin.sym} 3200 880 0 1 {name=l173 lab=vss}
T {estimated wire load on bot} 3340 840 0 0 0.2 0.2 {}
T {POWER-UP HOLD} 3900 -700 0 0 0.4 0.4 {}
T {Keeps the cell in hold and the buffer output near one threshold above ground until vbn is near its final value.} 3900 -650 0 0 0.2 0.2 {}
T {Cwait lifts wait with the supply before the bias lines carry current.} 3900 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -500 0 0 {name=Mwaitp l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -530 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 4020 -470 0 1 {name=l183 lab=wait}
C {lab_pin.sym} 4020 -500 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 3980 -500 0 0 {name=l185 lab=vbp}
T {1/8 of the vbp diode, 5 uA} 4140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -380 0 0 {name=Mwaitn l=1u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -410 0 1 {name=l186 lab=wait}
C {lab_pin.sym} 4020 -350 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4020 -380 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 3980 -380 0 0 {name=l189 lab=vbn}
T {1/4 of the vbn diode, flips at half its final current} 4140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -250 0 0 {name=Cwait model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -280 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 4000 -220 0 1 {name=l191 lab=wait}
T {about 40 fF, several times the wait node} 4140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -100 0 0 {name=Mw1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 4020 -70 0 1 {name=l193 lab=biased}
C {lab_pin.sym} 4020 -100 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 3980 -100 0 0 {name=l195 lab=wait}
T {squares up wait, full-rail gate} 4140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 20 0 0 {name=Mw1n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -10 0 1 {name=l196 lab=biased}
C {lab_pin.sym} 4020 50 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 4020 20 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 3980 20 0 0 {name=l199 lab=wait}
T {squares up wait, full-rail gate} 4140 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 200 0 0 {name=Mw2p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 4020 230 0 1 {name=l201 lab=clampq}
C {lab_pin.sym} 4020 200 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 3980 200 0 0 {name=l203 lab=ready}
T {clamp NOR, series pair 2x wide} 4140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 320 0 0 {name=Mw2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 290 0 1 {name=l204 lab=clamp}
C {lab_pin.sym} 4020 350 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 4020 320 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 3980 320 0 0 {name=l207 lab=ready}
T {clamp NOR pull-down} 4140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 500 0 0 {name=Mclamp l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 1 {name=l208 lab=in}
C {lab_pin.sym} 4020 530 0 1 {name=l209 lab=sink}
C {lab_pin.sym} 4020 500 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 3980 500 0 0 {name=l211 lab=clamp}
T {connects Msink, drops under 0.2 V at 0.5 mA} 4140 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 700 0 0 {name=Msink l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l212 lab=sink}
C {lab_pin.sym} 4020 730 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 4020 700 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 3980 700 0 0 {name=l215 lab=sink}
T {diode, takes a railing buffer's 0.5 mA well below 3.3 V} 4140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 900 0 0 {name=Mlift l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 870 0 1 {name=l216 lab=lift}
C {lab_pin.sym} 4020 930 0 1 {name=l217 lab=in}
C {lab_pin.sym} 4020 900 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 3980 900 0 0 {name=l219 lab=ready}
T {weak, lifts an idle in onto Msink} 4140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1100 0 0 {name=Mpreset l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1070 0 1 {name=l220 lab=in}
C {lab_pin.sym} 4020 1130 0 1 {name=l221 lab=out}
C {lab_pin.sym} 4020 1100 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 3980 1100 0 0 {name=l223 lab=clamp}
T {brings out to in before release, small to keep hold leakage low} 4140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 200 0 0 {name=Mw2q l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 170 0 1 {name=l228 lab=clampq}
C {lab_pin.sym} 4620 230 0 1 {name=l229 lab=clamp}
C {lab_pin.sym} 4620 200 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 4580 200 0 0 {name=l231 lab=pd}
T {clamp NOR, series pair 2x wide} 4740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 320 0 0 {name=Mw2m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 290 0 1 {name=l232 lab=clamp}
C {lab_pin.sym} 4620 350 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 4620 320 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 4580 320 0 0 {name=l235 lab=pd}
T {clamp NOR, opens Mclamp and Mpreset in power-down} 4740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 900 0 0 {name=Mliftoff l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 870 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 4620 930 0 1 {name=l237 lab=lift}
C {lab_pin.sym} 4620 900 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 4580 900 0 0 {name=l239 lab=pd}
T {cuts Mlift in power-down, 2x Mlift so it costs no lift} 4740 890 0 0 0.2 0.2 {}
T {POWER-DOWN} 5200 -700 0 0 0.4 0.4 {}
T {pd re-arms the power-up hold, so wake-up follows the power-up path.} 5200 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -500 0 0 {name=Mi11p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -530 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 5320 -470 0 1 {name=l241 lab=pdb}
C {lab_pin.sym} 5320 -500 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 5280 -500 0 0 {name=l243 lab=pd}
T {pd inverter, full-rail gate} 5440 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -380 0 0 {name=Mi11n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -410 0 1 {name=l244 lab=pdb}
C {lab_pin.sym} 5320 -350 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 5320 -380 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 5280 -380 0 0 {name=l247 lab=pd}
T {pd inverter, full-rail gate} 5440 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -200 0 0 {name=Mrearm l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -230 0 1 {name=l248 lab=vdd}
C {lab_pin.sym} 5320 -170 0 1 {name=l249 lab=wait}
C {lab_pin.sym} 5320 -200 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 5280 -200 0 0 {name=l251 lab=pdb}
T {forces wait high, beats Mwaitn while vbn decays} 5440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 0 0 0 {name=Mpdin l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 1 {name=l252 lab=in}
C {lab_pin.sym} 5320 30 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 5320 0 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 5280 0 0 0 {name=l255 lab=pd}
T {grounds the buffer output, long so it falls only after the dummy switch is in hold} 5440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 200 0 0 {name=Mpdout l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 170 0 1 {name=l256 lab=out}
C {lab_pin.sym} 5320 230 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 5320 200 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 5280 200 0 0 {name=l259 lab=pd}
T {grounds the hold node, long for the same reason, small for hold leakage} 5440 190 0 0 0.2 0.2 {}
T {The NMOS dummy switch stays open until release, because in power-down and at wake-up its channel sits at vss while its gate would be at vdd.} 5200 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 400 0 0 {name=Mpddummy l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 370 0 1 {name=l260 lab=dummy}
C {lab_pin.sym} 5320 430 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 5280 400 0 0 {name=l262 lab=pd}
C {lab_pin.sym} 5320 400 0 1 {name=l263 lab=vss}
T {grounds the dummy load, long for the same reason} 5440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 -500 0 0 {name=Mi12p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 -530 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 5920 -470 0 1 {name=l265 lab=readyb}
C {lab_pin.sym} 5880 -500 0 0 {name=l266 lab=ready}
C {lab_pin.sym} 5920 -500 0 1 {name=l267 lab=vdd}
T {ready inverter, full-rail gate} 6040 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 -380 0 0 {name=Mi12n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 -410 0 1 {name=l268 lab=readyb}
C {lab_pin.sym} 5920 -350 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 5880 -380 0 0 {name=l270 lab=ready}
C {lab_pin.sym} 5920 -380 0 1 {name=l271 lab=vss}
T {ready inverter, full-rail gate} 6040 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 -200 0 0 {name=Mnor3p l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 -230 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 5920 -170 0 1 {name=l273 lab=nor3}
C {lab_pin.sym} 5880 -200 0 0 {name=l274 lab=readyb}
C {lab_pin.sym} 5920 -200 0 1 {name=l275 lab=vdd}
T {Mdummyn gate NOR, series pair 2x Mi8p} 6040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 -80 0 0 {name=Mnor3q l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 -110 0 1 {name=l276 lab=nor3}
C {lab_pin.sym} 5920 -50 0 1 {name=l277 lab=holdn}
C {lab_pin.sym} 5880 -80 0 0 {name=l278 lab=holdb}
C {lab_pin.sym} 5920 -80 0 1 {name=l279 lab=vdd}
T {Mdummyn gate NOR, series pair 2x Mi8p} 6040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 40 0 0 {name=Mnor3n l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 10 0 1 {name=l280 lab=holdn}
C {lab_pin.sym} 5920 70 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 5880 40 0 0 {name=l282 lab=holdb}
C {lab_pin.sym} 5920 40 0 1 {name=l283 lab=vss}
T {Mdummyn gate NOR, as Mi8n} 6040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 160 0 0 {name=Mnor3m l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 130 0 1 {name=l284 lab=holdn}
C {lab_pin.sym} 5920 190 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 5880 160 0 0 {name=l286 lab=readyb}
C {lab_pin.sym} 5920 160 0 1 {name=l287 lab=vss}
T {opens Mdummyn until release} 6040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1650 0 0 {name=Mchargelock l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1620 0 1 {name=l300 lab=top}
C {lab_pin.sym} 2420 1680 0 1 {name=l301 lab=charge_gate}
C {lab_pin.sym} 2420 1650 0 1 {name=l302 lab=top}
C {lab_pin.sym} 2380 1650 0 0 {name=l303 lab=pgate}
T {holds Mcharge off in track, gate on pgate like Mpass, 1 um to load top little} 2540 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1850 0 0 {name=Mchargeprotect l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1820 0 1 {name=l304 lab=charge_gate}
C {lab_pin.sym} 2420 1880 0 1 {name=l305 lab=charge_pull}
C {lab_pin.sym} 2420 1850 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 2380 1850 0 0 {name=l307 lab=vdd}
T {keeps Mchargeon below VDD} 2540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2050 0 0 {name=Mchargeon l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2020 0 1 {name=l308 lab=charge_pull}
C {lab_pin.sym} 2420 2080 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 2420 2050 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 2380 2050 0 0 {name=l311 lab=dummyd}
T {turns Mcharge on once Mground has brought top back near VDD, small on the slow dummyd line} 2540 2040 0 0 0.2 0.2 {}
T {CHARGE CANCELLATION} 3100 1000 0 0 0.4 0.4 {}
T {Ccancel puts back on the hold node most of the charge that the gate of Ms takes from it while Ms opens.} 3100 1050 0 0 0.2 0.2 {}
T {Two inverters after ckb time its edge with the gate fall. Without it the 2 pF mode loses about 10 dB of HD3, because the plate behind hold_extra's gate lags the kick.} 3100 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1200 0 0 {name=Mcancel1p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 3220 1230 0 1 {name=l313 lab=cancel_b}
C {lab_pin.sym} 3220 1200 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 3180 1200 0 0 {name=l315 lab=ckb}
T {delays ckb by one stage, full-rail gate} 3340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1320 0 0 {name=Mcancel1n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1290 0 1 {name=l316 lab=cancel_b}
C {lab_pin.sym} 3220 1350 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 3220 1320 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 3180 1320 0 0 {name=l319 lab=ckb}
T {delays ckb by one stage, full-rail gate} 3340 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1500 0 0 {name=Mcancel2p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 3220 1530 0 1 {name=l321 lab=cancel}
C {lab_pin.sym} 3220 1500 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 3180 1500 0 0 {name=l323 lab=cancel_b}
T {drives Ccancel, full-rail gate} 3340 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1620 0 0 {name=Mcancel2n l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1590 0 1 {name=l324 lab=cancel}
C {lab_pin.sym} 3220 1650 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 3220 1620 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 3180 1620 0 0 {name=l327 lab=cancel_b}
T {drives Ccancel, full-rail gate} 3340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1850 0 0 {name=Ccancel model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1820 0 1 {name=l328 lab=out}
C {lab_pin.sym} 3200 1880 0 1 {name=l329 lab=cancel}
T {19 fF, one VDD step returns about the charge that Ms takes from the hold node} 3340 1840 0 0 0.2 0.2 {}
T {Top stays at the input plus the boost until Mground acts, so the gate must not fall to vss before then.} 2300 2250 0 0 0.2 0.2 {}
T {Cfloor takes the gate charge and stops the gate near 1.1 V, well below the opening of Ms, which keeps Mpass and Mlock within the supply.} 2300 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2450 0 0 {name=Cfloor model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2420 0 1 {name=l330 lab=floor}
C {lab_pin.sym} 2400 2480 0 1 {name=l331 lab=vss}
T {about 220 fF, gate stops at 1.0 to 1.4 V over the corners} 2540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2650 0 0 {name=Mfloorreset l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2620 0 1 {name=l332 lab=floor}
C {lab_pin.sym} 2420 2680 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 2420 2650 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 2380 2650 0 0 {name=l335 lab=holdc}
T {empties Cfloor and the gate, 1 um so that top falls with Mground before the gate does} 2540 2640 0 0 0.2 0.2 {}
T {8 um, so that pgate is within a threshold of top before the gate falls. At 5 um Mpass let top follow the gate down.} 2540 1410 0 0 0.2 0.2 {}
