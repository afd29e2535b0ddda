v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=gp}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=gn}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=sp}
C {iopin.sym} -300 0 0 0 {name=p4 lab=fp}
C {iopin.sym} -300 40 0 0 {name=p5 lab=xp}
C {iopin.sym} -300 80 0 0 {name=p6 lab=sn}
C {iopin.sym} -300 120 0 0 {name=p7 lab=fn}
C {iopin.sym} -300 160 0 0 {name=p8 lab=xn}
C {iopin.sym} -300 200 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sp}
T {Cs+ unit, 1 of 4} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CSP2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=sp}
T {Cs+ unit, 2 of 4} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSP3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=sp}
T {Cs+ unit, 3 of 4} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSP4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=sp}
T {Cs+ unit, 4 of 4} 280 50 0 0 0.2 0.2 {}
T {csp: gp to sp, 4 units of 100 fF} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CFP1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 0 180 0 0 {name=l10 lab=fp}
T {Cf+ unit, 1 of 2} -20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 150 0 0 {name=CFP2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l11 lab=gp}
C {lab_pin.sym} 100 180 0 0 {name=l12 lab=fp}
T {Cf+ unit, 2 of 2} 80 200 0 0 0.2 0.2 {}
T {cfp: gp to fp, 2 units of 100 fF} 420 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CXP1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=xp}
T {Cx+ unit, 1 of 2} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CXP2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 100 330 0 0 {name=l16 lab=xp}
T {Cx+ unit, 2 of 2} 80 350 0 0 0.2 0.2 {}
T {cxp: gp to xp, 2 units of 100 fF} 420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=CSN1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 0 480 0 0 {name=l18 lab=sn}
T {Cs- unit, 1 of 4} -20 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 450 0 0 {name=CSN2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 100 480 0 0 {name=l20 lab=sn}
T {Cs- unit, 2 of 4} 80 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 450 0 0 {name=CSN3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 420 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 200 480 0 0 {name=l22 lab=sn}
T {Cs- unit, 3 of 4} 180 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 450 0 0 {name=CSN4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 420 0 0 {name=l23 lab=gn}
C {lab_pin.sym} 300 480 0 0 {name=l24 lab=sn}
T {Cs- unit, 4 of 4} 280 500 0 0 0.2 0.2 {}
T {csn: gn to sn, 4 units of 100 fF} 420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CFN1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=gn}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=fn}
T {Cf- unit, 1 of 2} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CFN2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l27 lab=gn}
C {lab_pin.sym} 100 630 0 0 {name=l28 lab=fn}
T {Cf- unit, 2 of 2} 80 650 0 0 0.2 0.2 {}
T {cfn: gn to fn, 2 units of 100 fF} 420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CXN1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 0 780 0 0 {name=l30 lab=xn}
T {Cx- unit, 1 of 2} -20 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 750 0 0 {name=CXN2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 720 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 100 780 0 0 {name=l32 lab=xn}
T {Cx- unit, 2 of 2} 80 800 0 0 0.2 0.2 {}
T {cxn: gn to xn, 2 units of 100 fF} 420 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CD1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 0 930 0 0 {name=l34 lab=vss}
T {ring dummy} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 900 0 0 {name=CD2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 100 930 0 0 {name=l36 lab=vss}
T {ring dummy} 80 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CD3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 200 930 0 0 {name=l38 lab=vss}
T {ring dummy} 180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CD4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 300 930 0 0 {name=l40 lab=vss}
T {ring dummy} 280 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CD5 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 400 930 0 0 {name=l42 lab=vss}
T {ring dummy} 380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=CD6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 500 930 0 0 {name=l44 lab=vss}
T {ring dummy} 480 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CD7 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 600 930 0 0 {name=l46 lab=vss}
T {ring dummy} 580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CD8 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 700 930 0 0 {name=l48 lab=vss}
T {ring dummy} 680 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CD9 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 800 930 0 0 {name=l50 lab=vss}
T {ring dummy} 780 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CD10 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 900 930 0 0 {name=l52 lab=vss}
T {ring dummy} 880 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1050 0 0 {name=CD11 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 0 1080 0 0 {name=l54 lab=vss}
T {ring dummy} -20 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1050 0 0 {name=CD12 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1020 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 100 1080 0 0 {name=l56 lab=vss}
T {ring dummy} 80 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1050 0 0 {name=CD13 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1020 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 200 1080 0 0 {name=l58 lab=vss}
T {ring dummy} 180 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1050 0 0 {name=CD14 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1020 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 300 1080 0 0 {name=l60 lab=vss}
T {ring dummy} 280 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1050 0 0 {name=CD15 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1020 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 400 1080 0 0 {name=l62 lab=vss}
T {ring dummy} 380 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1050 0 0 {name=CD16 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1020 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 500 1080 0 0 {name=l64 lab=vss}
T {ring dummy} 480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1050 0 0 {name=CD17 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1020 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 600 1080 0 0 {name=l66 lab=vss}
T {ring dummy} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1050 0 0 {name=CD18 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1020 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 700 1080 0 0 {name=l68 lab=vss}
T {ring dummy} 680 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1050 0 0 {name=CD19 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1020 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 800 1080 0 0 {name=l70 lab=vss}
T {ring dummy} 780 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1050 0 0 {name=CD20 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1020 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 900 1080 0 0 {name=l72 lab=vss}
T {ring dummy} 880 1100 0 0 0.2 0.2 {}
T {dummies, both plates on vss} 1020 890 0 0 0.2 0.2 {}
T {Unit map for layout (A = Cs+, B = Cf+, E = Cx+, C = Cs-, D = Cf-, F = Cx-, X = dummy)} 100 1200 0 0 0.2 0.2 {}
T {X X X X X X} 100 1230 0 0 0.2 0.2 {}
T {X A B D C X} 100 1260 0 0 0.2 0.2 {}
T {X E A C F X} 100 1290 0 0 0.2 0.2 {}
T {X F C A E X} 100 1320 0 0 0.2 0.2 {}
T {X C D B A X} 100 1350 0 0 0.2 0.2 {}
T {X X X X X X} 100 1380 0 0 0.2 0.2 {}
T {typed out by xschem/caps_sheet.py} -300 -200 0 0 0.2 0.2 {}
