v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=phi1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=phi2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=pre}
C {ipin.sym} -400 0 0 0 {name=p6 lab=g4}
C {opin.sym} -400 40 0 0 {name=p7 lab=p1}
C {opin.sym} -400 80 0 0 {name=p8 lab=p1b}
C {opin.sym} -400 120 0 0 {name=p9 lab=p1d}
C {opin.sym} -400 160 0 0 {name=p10 lab=p1db}
C {opin.sym} -400 200 0 0 {name=p11 lab=p2}
C {opin.sym} -400 240 0 0 {name=p12 lab=p2b}
C {opin.sym} -400 280 0 0 {name=p13 lab=p2f}
C {opin.sym} -400 320 0 0 {name=p14 lab=p2fb}
C {opin.sym} -400 360 0 0 {name=p15 lab=p2s}
C {opin.sym} -400 400 0 0 {name=p16 lab=p2sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=p1_off}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {small internal load} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=p1_off}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=pre}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=vss}
T {small internal load} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l9 lab=p1_off_stack1}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=phi1}
C {lab_pin.sym} 340 -30 0 1 {name=l11 lab=vddd}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=vddd}
T {2 um series, small load} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l13 lab=p1_off}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=pre}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=p1_off_stack1}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=vddd}
T {2 um series, small load} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 lab=p1_set}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=p1_off}
C {lab_pin.sym} 660 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=vss}
T {small internal load} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=p1_set}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
T {small internal load} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l25 lab=p1_set_stack1}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=p1_off}
C {lab_pin.sym} 980 -30 0 1 {name=l27 lab=vddd}
C {lab_pin.sym} 980 0 0 1 {name=l28 lab=vddd}
T {2 um series, small load} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l29 lab=p1_set}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 lab=p1_set_stack1}
C {lab_pin.sym} 1140 0 0 1 {name=l32 lab=vddd}
T {2 um series, small load} 1100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l33 lab=p1_set_inverted}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=p1_set}
C {lab_pin.sym} 1300 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l36 lab=vss}
T {delay as the pass gate} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l37 lab=p1_set_inverted}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=p1_set}
C {lab_pin.sym} 1460 -30 0 1 {name=l39 lab=vddd}
C {lab_pin.sym} 1460 0 0 1 {name=l40 lab=vddd}
T {delay as the pass gate} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l41 lab=p1_set_passed}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=vddd}
C {lab_pin.sym} 1620 30 0 1 {name=l43 lab=p1_set}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=vss}
T {delay as the inverter} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l45 lab=p1_set_passed}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l47 lab=p1_set}
C {lab_pin.sym} 20 200 0 1 {name=l48 lab=vddd}
T {delay as the inverter} -20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 1 {name=l49 lab=p1_set_passed}
C {lab_pin.sym} 140 200 0 0 {name=l50 lab=p1_set_inverted}
C {lab_pin.sym} 180 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 180 200 0 1 {name=l52 lab=vss}
T {weak, aligns the edges} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MP14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l53 lab=p1_set_passed}
C {lab_pin.sym} 300 200 0 0 {name=l54 lab=p1_set_inverted}
C {lab_pin.sym} 340 170 0 1 {name=l55 lab=vddd}
C {lab_pin.sym} 340 200 0 1 {name=l56 lab=vddd}
T {weak, aligns the edges} 300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l57 lab=p1_set_inverted}
C {lab_pin.sym} 460 200 0 0 {name=l58 lab=p1_set_passed}
C {lab_pin.sym} 500 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l60 lab=vss}
T {weak, aligns the edges} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MP16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l61 lab=p1_set_inverted}
C {lab_pin.sym} 620 200 0 0 {name=l62 lab=p1_set_passed}
C {lab_pin.sym} 660 170 0 1 {name=l63 lab=vddd}
C {lab_pin.sym} 660 200 0 1 {name=l64 lab=vddd}
T {weak, aligns the edges} 620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l65 lab=p1}
C {lab_pin.sym} 780 200 0 0 {name=l66 lab=p1_set_inverted}
C {lab_pin.sym} 820 230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l68 lab=vss}
T {150 fF under 1 ns, ss_cold} 780 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MP18 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l69 lab=p1}
C {lab_pin.sym} 940 200 0 0 {name=l70 lab=p1_set_inverted}
C {lab_pin.sym} 980 170 0 1 {name=l71 lab=vddd}
C {lab_pin.sym} 980 200 0 1 {name=l72 lab=vddd}
T {150 fF under 1 ns, ss_cold} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MN19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l73 lab=p1b}
C {lab_pin.sym} 1100 200 0 0 {name=l74 lab=p1_set_passed}
C {lab_pin.sym} 1140 230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1140 200 0 1 {name=l76 lab=vss}
T {150 fF under 1 ns, ss_cold} 1100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MP20 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l77 lab=p1b}
C {lab_pin.sym} 1260 200 0 0 {name=l78 lab=p1_set_passed}
C {lab_pin.sym} 1300 170 0 1 {name=l79 lab=vddd}
C {lab_pin.sym} 1300 200 0 1 {name=l80 lab=vddd}
T {150 fF under 1 ns, ss_cold} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MN21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l81 lab=p1_drop}
C {lab_pin.sym} 1420 200 0 0 {name=l82 lab=p1_set}
C {lab_pin.sym} 1460 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l84 lab=vss}
T {drives R1, wide to add little spread} 1420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l85 lab=p1_drop}
C {lab_pin.sym} 1580 200 0 0 {name=l86 lab=p1_set}
C {lab_pin.sym} 1620 170 0 1 {name=l87 lab=vddd}
C {lab_pin.sym} 1620 200 0 1 {name=l88 lab=vddd}
T {drives R1, wide to add little spread} 1580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=36.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l89 lab=p1_drop}
C {lab_pin.sym} 0 430 0 0 {name=l90 lab=p1_ramp}
T {length centres p1d hold} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 400 0 0 {name=C1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 370 0 0 {name=l91 lab=p1_ramp}
C {lab_pin.sym} 160 430 0 0 {name=l92 lab=vss}
T {100 fF, 1.5 to 4 ns with R1} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l93 lab=p1_late}
C {lab_pin.sym} 300 400 0 0 {name=l94 lab=p1_ramp}
C {lab_pin.sym} 340 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 340 400 0 1 {name=l96 lab=vss}
T {small internal load} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MP24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 430 0 1 {name=l97 lab=p1_late}
C {lab_pin.sym} 460 400 0 0 {name=l98 lab=p1_ramp}
C {lab_pin.sym} 500 370 0 1 {name=l99 lab=vddd}
C {lab_pin.sym} 500 400 0 1 {name=l100 lab=vddd}
T {small internal load} 460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MN25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l101 lab=p1d_set_b}
C {lab_pin.sym} 620 400 0 0 {name=l102 lab=p1_set}
C {lab_pin.sym} 660 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l104 lab=vss}
T {small internal load} 620 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l105 lab=p1d_set_b}
C {lab_pin.sym} 780 400 0 0 {name=l106 lab=p1_late}
C {lab_pin.sym} 820 430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l108 lab=vss}
T {small internal load} 780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MP27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 430 0 1 {name=l109 lab=p1d_set_b_stack1}
C {lab_pin.sym} 940 400 0 0 {name=l110 lab=p1_set}
C {lab_pin.sym} 980 370 0 1 {name=l111 lab=vddd}
C {lab_pin.sym} 980 400 0 1 {name=l112 lab=vddd}
T {2 um series, small load} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=MP28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 1 {name=l113 lab=p1d_set_b}
C {lab_pin.sym} 1100 400 0 0 {name=l114 lab=p1_late}
C {lab_pin.sym} 1140 370 0 1 {name=l115 lab=p1d_set_b_stack1}
C {lab_pin.sym} 1140 400 0 1 {name=l116 lab=vddd}
T {2 um series, small load} 1100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MN29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l117 lab=p1d_set_b_inverted}
C {lab_pin.sym} 1260 400 0 0 {name=l118 lab=p1d_set_b}
C {lab_pin.sym} 1300 430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=l120 lab=vss}
T {delay as the pass gate} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MP30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 430 0 1 {name=l121 lab=p1d_set_b_inverted}
C {lab_pin.sym} 1420 400 0 0 {name=l122 lab=p1d_set_b}
C {lab_pin.sym} 1460 370 0 1 {name=l123 lab=vddd}
C {lab_pin.sym} 1460 400 0 1 {name=l124 lab=vddd}
T {delay as the pass gate} 1420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l125 lab=p1d_set_b_passed}
C {lab_pin.sym} 1580 400 0 0 {name=l126 lab=vddd}
C {lab_pin.sym} 1620 430 0 1 {name=l127 lab=p1d_set_b}
C {lab_pin.sym} 1620 400 0 1 {name=l128 lab=vss}
T {delay as the inverter} 1580 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l129 lab=p1d_set_b_passed}
C {lab_pin.sym} -20 600 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l131 lab=p1d_set_b}
C {lab_pin.sym} 20 600 0 1 {name=l132 lab=vddd}
T {delay as the inverter} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=MN33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 1 {name=l133 lab=p1d_set_b_passed}
C {lab_pin.sym} 140 600 0 0 {name=l134 lab=p1d_set_b_inverted}
C {lab_pin.sym} 180 630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 180 600 0 1 {name=l136 lab=vss}
T {weak, aligns the edges} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MP34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 1 {name=l137 lab=p1d_set_b_passed}
C {lab_pin.sym} 300 600 0 0 {name=l138 lab=p1d_set_b_inverted}
C {lab_pin.sym} 340 570 0 1 {name=l139 lab=vddd}
C {lab_pin.sym} 340 600 0 1 {name=l140 lab=vddd}
T {weak, aligns the edges} 300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MN35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l141 lab=p1d_set_b_inverted}
C {lab_pin.sym} 460 600 0 0 {name=l142 lab=p1d_set_b_passed}
C {lab_pin.sym} 500 630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l144 lab=vss}
T {weak, aligns the edges} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MP36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l145 lab=p1d_set_b_inverted}
C {lab_pin.sym} 620 600 0 0 {name=l146 lab=p1d_set_b_passed}
C {lab_pin.sym} 660 570 0 1 {name=l147 lab=vddd}
C {lab_pin.sym} 660 600 0 1 {name=l148 lab=vddd}
T {weak, aligns the edges} 620 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN37 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l149 lab=p1db}
C {lab_pin.sym} 780 600 0 0 {name=l150 lab=p1d_set_b_inverted}
C {lab_pin.sym} 820 630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l152 lab=vss}
T {225 fF under 1 ns, ss_cold} 780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MP38 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l153 lab=p1db}
C {lab_pin.sym} 940 600 0 0 {name=l154 lab=p1d_set_b_inverted}
C {lab_pin.sym} 980 570 0 1 {name=l155 lab=vddd}
C {lab_pin.sym} 980 600 0 1 {name=l156 lab=vddd}
T {225 fF under 1 ns, ss_cold} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=MN39 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l157 lab=p1d}
C {lab_pin.sym} 1100 600 0 0 {name=l158 lab=p1d_set_b_passed}
C {lab_pin.sym} 1140 630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1140 600 0 1 {name=l160 lab=vss}
T {225 fF under 1 ns, ss_cold} 1100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MP40 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l161 lab=p1d}
C {lab_pin.sym} 1260 600 0 0 {name=l162 lab=p1d_set_b_passed}
C {lab_pin.sym} 1300 570 0 1 {name=l163 lab=vddd}
C {lab_pin.sym} 1300 600 0 1 {name=l164 lab=vddd}
T {225 fF under 1 ns, ss_cold} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MN41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l165 lab=phi2_b}
C {lab_pin.sym} 1420 600 0 0 {name=l166 lab=phi2}
C {lab_pin.sym} 1460 630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l168 lab=vss}
T {small internal load} 1420 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l169 lab=phi2_b}
C {lab_pin.sym} 1580 600 0 0 {name=l170 lab=phi2}
C {lab_pin.sym} 1620 570 0 1 {name=l171 lab=vddd}
C {lab_pin.sym} 1620 600 0 1 {name=l172 lab=vddd}
T {small internal load} 1580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l173 lab=p2_set}
C {lab_pin.sym} -20 800 0 0 {name=l174 lab=phi2_b}
C {lab_pin.sym} 20 830 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l176 lab=vss}
T {small internal load} -20 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 800 0 0 {name=MN44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 770 0 1 {name=l177 lab=p2_set}
C {lab_pin.sym} 140 800 0 0 {name=l178 lab=pre}
C {lab_pin.sym} 180 830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 180 800 0 1 {name=l180 lab=vss}
T {small internal load} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=MN45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l181 lab=p2_set}
C {lab_pin.sym} 300 800 0 0 {name=l182 lab=p1d}
C {lab_pin.sym} 340 830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l184 lab=vss}
T {small internal load} 300 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MP46 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=l185 lab=p2_set_stack1}
C {lab_pin.sym} 460 800 0 0 {name=l186 lab=phi2_b}
C {lab_pin.sym} 500 770 0 1 {name=l187 lab=vddd}
C {lab_pin.sym} 500 800 0 1 {name=l188 lab=vddd}
T {three in series at 1.08 V} 460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 800 0 0 {name=MP47 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 1 {name=l189 lab=p2_set_stack2}
C {lab_pin.sym} 620 800 0 0 {name=l190 lab=pre}
C {lab_pin.sym} 660 770 0 1 {name=l191 lab=p2_set_stack1}
C {lab_pin.sym} 660 800 0 1 {name=l192 lab=vddd}
T {three in series at 1.08 V} 620 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP48 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l193 lab=p2_set}
C {lab_pin.sym} 780 800 0 0 {name=l194 lab=p1d}
C {lab_pin.sym} 820 770 0 1 {name=l195 lab=p2_set_stack2}
C {lab_pin.sym} 820 800 0 1 {name=l196 lab=vddd}
T {three in series at 1.08 V} 780 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MN49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l197 lab=p2_set_inverted}
C {lab_pin.sym} 940 800 0 0 {name=l198 lab=p2_set}
C {lab_pin.sym} 980 830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l200 lab=vss}
T {delay as the pass gate} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 800 0 0 {name=MP50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 830 0 1 {name=l201 lab=p2_set_inverted}
C {lab_pin.sym} 1100 800 0 0 {name=l202 lab=p2_set}
C {lab_pin.sym} 1140 770 0 1 {name=l203 lab=vddd}
C {lab_pin.sym} 1140 800 0 1 {name=l204 lab=vddd}
T {delay as the pass gate} 1100 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 800 0 0 {name=MN51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l205 lab=p2_set_passed}
C {lab_pin.sym} 1260 800 0 0 {name=l206 lab=vddd}
C {lab_pin.sym} 1300 830 0 1 {name=l207 lab=p2_set}
C {lab_pin.sym} 1300 800 0 1 {name=l208 lab=vss}
T {delay as the inverter} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MP52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 830 0 1 {name=l209 lab=p2_set_passed}
C {lab_pin.sym} 1420 800 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1460 770 0 1 {name=l211 lab=p2_set}
C {lab_pin.sym} 1460 800 0 1 {name=l212 lab=vddd}
T {delay as the inverter} 1420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l213 lab=p2_set_passed}
C {lab_pin.sym} 1580 800 0 0 {name=l214 lab=p2_set_inverted}
C {lab_pin.sym} 1620 830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l216 lab=vss}
T {weak, aligns the edges} 1580 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l217 lab=p2_set_passed}
C {lab_pin.sym} -20 1000 0 0 {name=l218 lab=p2_set_inverted}
C {lab_pin.sym} 20 970 0 1 {name=l219 lab=vddd}
C {lab_pin.sym} 20 1000 0 1 {name=l220 lab=vddd}
T {weak, aligns the edges} -20 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=MN55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 1 {name=l221 lab=p2_set_inverted}
C {lab_pin.sym} 140 1000 0 0 {name=l222 lab=p2_set_passed}
C {lab_pin.sym} 180 1030 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 180 1000 0 1 {name=l224 lab=vss}
T {weak, aligns the edges} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MP56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1030 0 1 {name=l225 lab=p2_set_inverted}
C {lab_pin.sym} 300 1000 0 0 {name=l226 lab=p2_set_passed}
C {lab_pin.sym} 340 970 0 1 {name=l227 lab=vddd}
C {lab_pin.sym} 340 1000 0 1 {name=l228 lab=vddd}
T {weak, aligns the edges} 300 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MN57 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l229 lab=p2}
C {lab_pin.sym} 460 1000 0 0 {name=l230 lab=p2_set_inverted}
C {lab_pin.sym} 500 1030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 500 1000 0 1 {name=l232 lab=vss}
T {200 fF under 1 ns, ss_cold} 460 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MP58 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1030 0 1 {name=l233 lab=p2}
C {lab_pin.sym} 620 1000 0 0 {name=l234 lab=p2_set_inverted}
C {lab_pin.sym} 660 970 0 1 {name=l235 lab=vddd}
C {lab_pin.sym} 660 1000 0 1 {name=l236 lab=vddd}
T {200 fF under 1 ns, ss_cold} 620 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN59 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l237 lab=p2b}
C {lab_pin.sym} 780 1000 0 0 {name=l238 lab=p2_set_passed}
C {lab_pin.sym} 820 1030 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l240 lab=vss}
T {200 fF under 1 ns, ss_cold} 780 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MP60 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1030 0 1 {name=l241 lab=p2b}
C {lab_pin.sym} 940 1000 0 0 {name=l242 lab=p2_set_passed}
C {lab_pin.sym} 980 970 0 1 {name=l243 lab=vddd}
C {lab_pin.sym} 980 1000 0 1 {name=l244 lab=vddd}
T {200 fF under 1 ns, ss_cold} 940 1050 0 0 0.2 0.2 {}
T {p2 waits for p1d low and p1 waits for p2 low, so the phases cannot overlap when pre moves} 1120 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l265 lab=g4_b}
C {lab_pin.sym} -20 1600 0 0 {name=l266 lab=g4}
C {lab_pin.sym} 20 1630 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l268 lab=vss}
T {small internal load} -20 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1600 0 0 {name=MP62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1630 0 1 {name=l269 lab=g4_b}
C {lab_pin.sym} 140 1600 0 0 {name=l270 lab=g4}
C {lab_pin.sym} 180 1570 0 1 {name=l271 lab=vddd}
C {lab_pin.sym} 180 1600 0 1 {name=l272 lab=vddd}
T {small internal load} 140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1600 0 0 {name=MN63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l273 lab=p2f_set_b}
C {lab_pin.sym} 300 1600 0 0 {name=l274 lab=p2_set}
C {lab_pin.sym} 340 1630 0 1 {name=l275 lab=p2f_set_b_stack1}
C {lab_pin.sym} 340 1600 0 1 {name=l276 lab=vss}
T {two in series} 300 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1600 0 0 {name=MN64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l277 lab=p2f_set_b_stack1}
C {lab_pin.sym} 460 1600 0 0 {name=l278 lab=g4_b}
C {lab_pin.sym} 500 1630 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 500 1600 0 1 {name=l280 lab=vss}
T {two in series} 460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1600 0 0 {name=MP65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1630 0 1 {name=l281 lab=p2f_set_b}
C {lab_pin.sym} 620 1600 0 0 {name=l282 lab=p2_set}
C {lab_pin.sym} 660 1570 0 1 {name=l283 lab=vddd}
C {lab_pin.sym} 660 1600 0 1 {name=l284 lab=vddd}
T {follows p2 falling} 620 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MP66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l285 lab=p2f_set_b}
C {lab_pin.sym} 780 1600 0 0 {name=l286 lab=g4_b}
C {lab_pin.sym} 820 1570 0 1 {name=l287 lab=vddd}
C {lab_pin.sym} 820 1600 0 1 {name=l288 lab=vddd}
T {static input} 780 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MN67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l289 lab=p2s_set_b}
C {lab_pin.sym} 940 1600 0 0 {name=l290 lab=p2_set}
C {lab_pin.sym} 980 1630 0 1 {name=l291 lab=p2s_set_b_stack1}
C {lab_pin.sym} 980 1600 0 1 {name=l292 lab=vss}
T {two in series} 940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1600 0 0 {name=MN68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l293 lab=p2s_set_b_stack1}
C {lab_pin.sym} 1100 1600 0 0 {name=l294 lab=g4}
C {lab_pin.sym} 1140 1630 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1140 1600 0 1 {name=l296 lab=vss}
T {two in series} 1100 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=MP69 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1630 0 1 {name=l297 lab=p2s_set_b}
C {lab_pin.sym} 1260 1600 0 0 {name=l298 lab=p2_set}
C {lab_pin.sym} 1300 1570 0 1 {name=l299 lab=vddd}
C {lab_pin.sym} 1300 1600 0 1 {name=l300 lab=vddd}
T {follows p2 falling} 1260 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MP70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1630 0 1 {name=l301 lab=p2s_set_b}
C {lab_pin.sym} 1420 1600 0 0 {name=l302 lab=g4}
C {lab_pin.sym} 1460 1570 0 1 {name=l303 lab=vddd}
C {lab_pin.sym} 1460 1600 0 1 {name=l304 lab=vddd}
T {static input} 1420 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MN71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l305 lab=p2f_set_b_inverted}
C {lab_pin.sym} 1580 1600 0 0 {name=l306 lab=p2f_set_b}
C {lab_pin.sym} 1620 1630 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l308 lab=vss}
T {delay as the pass gate} 1580 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l309 lab=p2f_set_b_inverted}
C {lab_pin.sym} -20 1800 0 0 {name=l310 lab=p2f_set_b}
C {lab_pin.sym} 20 1770 0 1 {name=l311 lab=vddd}
C {lab_pin.sym} 20 1800 0 1 {name=l312 lab=vddd}
T {delay as the pass gate} -20 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1800 0 0 {name=MN73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1770 0 1 {name=l313 lab=p2f_set_b_passed}
C {lab_pin.sym} 140 1800 0 0 {name=l314 lab=vddd}
C {lab_pin.sym} 180 1830 0 1 {name=l315 lab=p2f_set_b}
C {lab_pin.sym} 180 1800 0 1 {name=l316 lab=vss}
T {delay as the inverter} 140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MP74 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1830 0 1 {name=l317 lab=p2f_set_b_passed}
C {lab_pin.sym} 300 1800 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 340 1770 0 1 {name=l319 lab=p2f_set_b}
C {lab_pin.sym} 340 1800 0 1 {name=l320 lab=vddd}
T {delay as the inverter} 300 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=MN75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l321 lab=p2f_set_b_passed}
C {lab_pin.sym} 460 1800 0 0 {name=l322 lab=p2f_set_b_inverted}
C {lab_pin.sym} 500 1830 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 500 1800 0 1 {name=l324 lab=vss}
T {weak, aligns the edges} 460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MP76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1830 0 1 {name=l325 lab=p2f_set_b_passed}
C {lab_pin.sym} 620 1800 0 0 {name=l326 lab=p2f_set_b_inverted}
C {lab_pin.sym} 660 1770 0 1 {name=l327 lab=vddd}
C {lab_pin.sym} 660 1800 0 1 {name=l328 lab=vddd}
T {weak, aligns the edges} 620 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MN77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l329 lab=p2f_set_b_inverted}
C {lab_pin.sym} 780 1800 0 0 {name=l330 lab=p2f_set_b_passed}
C {lab_pin.sym} 820 1830 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l332 lab=vss}
T {weak, aligns the edges} 780 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MP78 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1830 0 1 {name=l333 lab=p2f_set_b_inverted}
C {lab_pin.sym} 940 1800 0 0 {name=l334 lab=p2f_set_b_passed}
C {lab_pin.sym} 980 1770 0 1 {name=l335 lab=vddd}
C {lab_pin.sym} 980 1800 0 1 {name=l336 lab=vddd}
T {weak, aligns the edges} 940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1800 0 0 {name=MN79 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 1 {name=l337 lab=p2fb}
C {lab_pin.sym} 1100 1800 0 0 {name=l338 lab=p2f_set_b_inverted}
C {lab_pin.sym} 1140 1830 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1140 1800 0 1 {name=l340 lab=vss}
T {75 fF under 1 ns, ss_cold} 1100 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1800 0 0 {name=MP80 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1830 0 1 {name=l341 lab=p2fb}
C {lab_pin.sym} 1260 1800 0 0 {name=l342 lab=p2f_set_b_inverted}
C {lab_pin.sym} 1300 1770 0 1 {name=l343 lab=vddd}
C {lab_pin.sym} 1300 1800 0 1 {name=l344 lab=vddd}
T {75 fF under 1 ns, ss_cold} 1260 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=MN81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l345 lab=p2f}
C {lab_pin.sym} 1420 1800 0 0 {name=l346 lab=p2f_set_b_passed}
C {lab_pin.sym} 1460 1830 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1460 1800 0 1 {name=l348 lab=vss}
T {75 fF under 1 ns, ss_cold} 1420 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MP82 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l349 lab=p2f}
C {lab_pin.sym} 1580 1800 0 0 {name=l350 lab=p2f_set_b_passed}
C {lab_pin.sym} 1620 1770 0 1 {name=l351 lab=vddd}
C {lab_pin.sym} 1620 1800 0 1 {name=l352 lab=vddd}
T {75 fF under 1 ns, ss_cold} 1580 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l353 lab=p2s_set_b_inverted}
C {lab_pin.sym} -20 2000 0 0 {name=l354 lab=p2s_set_b}
C {lab_pin.sym} 20 2030 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l356 lab=vss}
T {delay as the pass gate} -20 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2000 0 0 {name=MP84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2030 0 1 {name=l357 lab=p2s_set_b_inverted}
C {lab_pin.sym} 140 2000 0 0 {name=l358 lab=p2s_set_b}
C {lab_pin.sym} 180 1970 0 1 {name=l359 lab=vddd}
C {lab_pin.sym} 180 2000 0 1 {name=l360 lab=vddd}
T {delay as the pass gate} 140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2000 0 0 {name=MN85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1970 0 1 {name=l361 lab=p2s_set_b_passed}
C {lab_pin.sym} 300 2000 0 0 {name=l362 lab=vddd}
C {lab_pin.sym} 340 2030 0 1 {name=l363 lab=p2s_set_b}
C {lab_pin.sym} 340 2000 0 1 {name=l364 lab=vss}
T {delay as the inverter} 300 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=MP86 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2030 0 1 {name=l365 lab=p2s_set_b_passed}
C {lab_pin.sym} 460 2000 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 500 1970 0 1 {name=l367 lab=p2s_set_b}
C {lab_pin.sym} 500 2000 0 1 {name=l368 lab=vddd}
T {delay as the inverter} 460 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2000 0 0 {name=MN87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1970 0 1 {name=l369 lab=p2s_set_b_passed}
C {lab_pin.sym} 620 2000 0 0 {name=l370 lab=p2s_set_b_inverted}
C {lab_pin.sym} 660 2030 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 660 2000 0 1 {name=l372 lab=vss}
T {weak, aligns the edges} 620 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MP88 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 1 {name=l373 lab=p2s_set_b_passed}
C {lab_pin.sym} 780 2000 0 0 {name=l374 lab=p2s_set_b_inverted}
C {lab_pin.sym} 820 1970 0 1 {name=l375 lab=vddd}
C {lab_pin.sym} 820 2000 0 1 {name=l376 lab=vddd}
T {weak, aligns the edges} 780 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MN89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l377 lab=p2s_set_b_inverted}
C {lab_pin.sym} 940 2000 0 0 {name=l378 lab=p2s_set_b_passed}
C {lab_pin.sym} 980 2030 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 980 2000 0 1 {name=l380 lab=vss}
T {weak, aligns the edges} 940 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2000 0 0 {name=MP90 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2030 0 1 {name=l381 lab=p2s_set_b_inverted}
C {lab_pin.sym} 1100 2000 0 0 {name=l382 lab=p2s_set_b_passed}
C {lab_pin.sym} 1140 1970 0 1 {name=l383 lab=vddd}
C {lab_pin.sym} 1140 2000 0 1 {name=l384 lab=vddd}
T {weak, aligns the edges} 1100 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2000 0 0 {name=MN91 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l385 lab=p2sb}
C {lab_pin.sym} 1260 2000 0 0 {name=l386 lab=p2s_set_b_inverted}
C {lab_pin.sym} 1300 2030 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 1300 2000 0 1 {name=l388 lab=vss}
T {75 fF under 1 ns, ss_cold} 1260 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2000 0 0 {name=MP92 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2030 0 1 {name=l389 lab=p2sb}
C {lab_pin.sym} 1420 2000 0 0 {name=l390 lab=p2s_set_b_inverted}
C {lab_pin.sym} 1460 1970 0 1 {name=l391 lab=vddd}
C {lab_pin.sym} 1460 2000 0 1 {name=l392 lab=vddd}
T {75 fF under 1 ns, ss_cold} 1420 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MN93 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l393 lab=p2s}
C {lab_pin.sym} 1580 2000 0 0 {name=l394 lab=p2s_set_b_passed}
C {lab_pin.sym} 1620 2030 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 1620 2000 0 1 {name=l396 lab=vss}
T {75 fF under 1 ns, ss_cold} 1580 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MP94 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l397 lab=p2s}
C {lab_pin.sym} -20 2200 0 0 {name=l398 lab=p2s_set_b_passed}
C {lab_pin.sym} 20 2170 0 1 {name=l399 lab=vddd}
C {lab_pin.sym} 20 2200 0 1 {name=l400 lab=vddd}
T {75 fF under 1 ns, ss_cold} -20 2250 0 0 0.2 0.2 {}
T {p2f and p2s fall one gate after p2, and p1 rises three gates after p2, so they stay clear of p1 when pre moves} 320 2200 0 0 0.2 0.2 {}
