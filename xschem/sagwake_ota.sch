v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=vgp}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=vgn}
C {opin.sym} -400 -680 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -650 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=vcmfb}
T {PORTS} -400 -860 0 0 0.2 0.2 {}
T {TAIL AND INPUT PAIR} 0 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MT l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l12 lab=tsrc}
C {lab_pin.sym} 180 -800 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 220 -830 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 220 -800 0 1 {name=l15 lab=vdda}
T {tail, 12 units, 60 uA} 180 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MTC l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 380 -800 0 0 {name=l17 lab=vbpc}
C {lab_pin.sym} 420 -830 0 1 {name=l18 lab=tsrc}
C {lab_pin.sym} 420 -800 0 1 {name=l19 lab=vdda}
T {tail cascode, tail vds as in the loads} 380 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=M1 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -620 0 1 {name=l20 lab=foldn}
C {lab_pin.sym} -20 -650 0 0 {name=l21 lab=vgp}
C {lab_pin.sym} 20 -680 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 20 -650 0 1 {name=l23 lab=tail}
T {input pair, 30 uA at gm/Id near 17, bulk on tail in its own well} -20 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=M2 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -620 0 1 {name=l24 lab=foldp}
C {lab_pin.sym} 380 -650 0 0 {name=l25 lab=vgn}
C {lab_pin.sym} 420 -680 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 420 -650 0 1 {name=l27 lab=tail}
T {second half of the pair, matches M1} 380 -600 0 0 0.2 0.2 {}
T {PMOS LOADS} 800 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M3 l=1u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -770 0 1 {name=l28 lab=srcn}
C {lab_pin.sym} 780 -800 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 820 -830 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 820 -800 0 1 {name=l31 lab=vdda}
T {load source, 9 units, 45 uA} 780 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=M4 l=1u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -770 0 1 {name=l32 lab=srcp}
C {lab_pin.sym} 1180 -800 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 1220 -830 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1220 -800 0 1 {name=l35 lab=vdda}
T {matches M3} 1180 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -650 0 0 {name=M5 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -620 0 1 {name=l36 lab=outn}
C {lab_pin.sym} 780 -650 0 0 {name=l37 lab=vbpc}
C {lab_pin.sym} 820 -680 0 1 {name=l38 lab=srcn}
C {lab_pin.sym} 820 -650 0 1 {name=l39 lab=vdda}
T {PMOS cascode, 9 units on vbpc} 780 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -650 0 0 {name=M6 l=0.5u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -620 0 1 {name=l40 lab=outp}
C {lab_pin.sym} 1180 -650 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 1220 -680 0 1 {name=l42 lab=srcp}
C {lab_pin.sym} 1220 -650 0 1 {name=l43 lab=vdda}
T {matches M5} 1180 -600 0 0 0.2 0.2 {}
T {NMOS CASCODES AND SINKS} 800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=M7 l=0.5u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l44 lab=outn}
C {lab_pin.sym} 780 -500 0 0 {name=l45 lab=boostn}
C {lab_pin.sym} 820 -470 0 1 {name=l46 lab=foldn}
C {lab_pin.sym} 820 -500 0 1 {name=l47 lab=vss}
T {NMOS cascode, 18 units, low vgs so that the boost pair keeps its vds} 780 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=M8 l=0.5u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 1180 -500 0 0 {name=l49 lab=boostp}
C {lab_pin.sym} 1220 -470 0 1 {name=l50 lab=foldp}
C {lab_pin.sym} 1220 -500 0 1 {name=l51 lab=vss}
T {matches M7} 1180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=M9 l=1.4u w=105u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l52 lab=foldn}
C {lab_pin.sym} 680 -350 0 0 {name=l53 lab=vcmfb}
C {lab_pin.sym} 720 -320 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 720 -350 0 1 {name=l55 lab=vss}
T {sink, 15 units of 7/1.4, 1.25 times the tail so no cascode cuts off, all on vcmfb} 680 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -350 0 0 {name=M11 l=1.4u w=105u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 1 {name=l60 lab=foldp}
C {lab_pin.sym} 1080 -350 0 0 {name=l61 lab=vcmfb}
C {lab_pin.sym} 1120 -320 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1120 -350 0 1 {name=l63 lab=vss}
T {matches M9} 1080 -300 0 0 0.2 0.2 {}
T {CASCODE BOOST} 1600 -575 0 0 0.2 0.2 {}
T {each boost amplifier holds its folding node at fref} 1600 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MB1n l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=l68 lab=btailn}
C {lab_pin.sym} 1680 -500 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 1720 -530 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 1720 -500 0 1 {name=l71 lab=vdda}
T {boost tail, one unit} 1680 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MB2n l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 1 {name=l72 lab=boostn}
C {lab_pin.sym} 1580 -400 0 0 {name=l73 lab=foldn}
C {lab_pin.sym} 1620 -430 0 1 {name=l74 lab=btailn}
C {lab_pin.sym} 1620 -400 0 1 {name=l75 lab=btailn}
T {boost pair, L 1 um for gain} 1580 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MB3n l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=l76 lab=bmirn}
C {lab_pin.sym} 1780 -400 0 0 {name=l77 lab=fref}
C {lab_pin.sym} 1820 -430 0 1 {name=l78 lab=btailn}
C {lab_pin.sym} 1820 -400 0 1 {name=l79 lab=btailn}
T {matches MB2n, gate on fref} 1780 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MB4n l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l80 lab=boostn}
C {lab_pin.sym} 1580 -250 0 0 {name=l81 lab=bmirn}
C {lab_pin.sym} 1620 -220 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1620 -250 0 1 {name=l83 lab=vss}
T {boost mirror, drives the cascode} 1580 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MB5n l=2u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l84 lab=bmirn}
C {lab_pin.sym} 1780 -250 0 0 {name=l85 lab=bmirn}
C {lab_pin.sym} 1820 -220 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1820 -250 0 1 {name=l87 lab=vss}
T {mirror diode, 10 % over MB4n for its lower vds, so the boost has no offset} 1780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MB1p l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l88 lab=btailp}
C {lab_pin.sym} 2080 -500 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 2120 -530 0 1 {name=l90 lab=vdda}
C {lab_pin.sym} 2120 -500 0 1 {name=l91 lab=vdda}
T {boost tail, one unit} 2080 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MB2p l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l92 lab=boostp}
C {lab_pin.sym} 1980 -400 0 0 {name=l93 lab=foldp}
C {lab_pin.sym} 2020 -430 0 1 {name=l94 lab=btailp}
C {lab_pin.sym} 2020 -400 0 1 {name=l95 lab=btailp}
T {boost pair, L 1 um for gain} 1980 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MB3p l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 1 {name=l96 lab=bmirp}
C {lab_pin.sym} 2180 -400 0 0 {name=l97 lab=fref}
C {lab_pin.sym} 2220 -430 0 1 {name=l98 lab=btailp}
C {lab_pin.sym} 2220 -400 0 1 {name=l99 lab=btailp}
T {matches MB2p, gate on fref} 2180 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MB4p l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l100 lab=boostp}
C {lab_pin.sym} 1980 -250 0 0 {name=l101 lab=bmirp}
C {lab_pin.sym} 2020 -220 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2020 -250 0 1 {name=l103 lab=vss}
T {boost mirror, drives the cascode} 1980 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -250 0 0 {name=MB5p l=2u w=5.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l104 lab=bmirp}
C {lab_pin.sym} 2180 -250 0 0 {name=l105 lab=bmirp}
C {lab_pin.sym} 2220 -220 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2220 -250 0 1 {name=l107 lab=vss}
T {mirror diode, as MB5n} 2180 -200 0 0 0.2 0.2 {}
T {FOLDING-NODE REPLICA} 2400 -860 0 0 0.2 0.2 {}
T {copy of the bias replica branch, so the sinks see the drain voltage that set vbn} 2400 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MB8 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=l108 lab=frsrc}
C {lab_pin.sym} 2380 -700 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 2420 -730 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} 2420 -700 0 1 {name=l111 lab=vdda}
T {replica source unit on vbp} 2380 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 0 {name=MB9 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -520 0 1 {name=l112 lab=frgate}
C {lab_pin.sym} 2380 -550 0 0 {name=l113 lab=vbpc}
C {lab_pin.sym} 2420 -580 0 1 {name=l114 lab=frsrc}
C {lab_pin.sym} 2420 -550 0 1 {name=l115 lab=vdda}
T {replica cascode unit on vbpc} 2380 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MB6 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l116 lab=frgate}
C {lab_pin.sym} 2380 -400 0 0 {name=l117 lab=vbnc}
C {lab_pin.sym} 2420 -370 0 1 {name=l118 lab=fref}
C {lab_pin.sym} 2420 -400 0 1 {name=l119 lab=vss}
T {NMOS cascode unit, triode as in the bias} 2380 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MB7 l=1.4u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l120 lab=fref}
C {lab_pin.sym} 2380 -250 0 0 {name=l121 lab=frgate}
C {lab_pin.sym} 2420 -220 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2420 -250 0 1 {name=l123 lab=vss}
T {sink unit, sets fref} 2380 -200 0 0 0.2 0.2 {}
