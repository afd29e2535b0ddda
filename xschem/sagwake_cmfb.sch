v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=outn}
C {opin.sym} -400 -680 0 0 {name=p5 lab=vcmfb}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=vcm}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=p1b}
C {ipin.sym} -400 -530 0 0 {name=p10 lab=p2}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=p2b}
C {ipin.sym} -400 -470 0 0 {name=p12 lab=pre}
T {OUTPUT SENSE CAPACITORS} 0 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -750 0 0 {name=C1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -780 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 0 -720 0 1 {name=l14 lab=vcmfb}
T {Cc, 123 fF at tt, holds vcm - vbn, small since it loads the output in p2} -20 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -750 0 0 {name=C2 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -780 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 200 -720 0 1 {name=l16 lab=vcmfb}
T {Cc on outn, matches C1} 180 -700 0 0 0.2 0.2 {}
T {REFRESH CAPACITOR P} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=C3 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l17 lab=topp}
C {lab_pin.sym} 0 -470 0 1 {name=l18 lab=botp}
T {Cs, 64 fF at tt, refreshed in p1} -20 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -400 0 0 {name=MAp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -430 0 1 {name=l19 lab=topp}
C {lab_pin.sym} 130 -400 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 170 -370 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 170 -400 0 1 {name=l22 lab=vss}
T {vcm TG, minimum length, Cs is small} 130 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MBp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l23 lab=topp}
C {lab_pin.sym} 280 -400 0 0 {name=l24 lab=p1b}
C {lab_pin.sym} 320 -430 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 320 -400 0 1 {name=l26 lab=vdda}
T {vcm TG, PMOS twice the NMOS width} 280 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -250 0 0 {name=MCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -280 0 1 {name=l27 lab=topp}
C {lab_pin.sym} 130 -250 0 0 {name=l28 lab=p2}
C {lab_pin.sym} 170 -220 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 170 -250 0 1 {name=l30 lab=vss}
T {outp TG, minimum length, Cs is small} 130 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MDp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -220 0 1 {name=l31 lab=topp}
C {lab_pin.sym} 280 -250 0 0 {name=l32 lab=p2b}
C {lab_pin.sym} 320 -280 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 320 -250 0 1 {name=l34 lab=vdda}
T {outp TG, PMOS twice the NMOS width} 280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -400 0 0 {name=MEp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -430 0 1 {name=l35 lab=botp}
C {lab_pin.sym} 430 -400 0 0 {name=l36 lab=p1}
C {lab_pin.sym} 470 -370 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 470 -400 0 1 {name=l38 lab=vss}
T {0.5 um NMOS alone, plate near vbn} 430 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -250 0 0 {name=MFp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -280 0 1 {name=l39 lab=botp}
C {lab_pin.sym} 430 -250 0 0 {name=l40 lab=p2}
C {lab_pin.sym} 470 -220 0 1 {name=l41 lab=vcmfb}
C {lab_pin.sym} 470 -250 0 1 {name=l42 lab=vss}
T {0.5 um, low injection on vcmfb} 430 -200 0 0 0.2 0.2 {}
T {REFRESH CAPACITOR N} 700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=C4 model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l43 lab=topn}
C {lab_pin.sym} 700 -470 0 1 {name=l44 lab=botn}
T {Cs on outn, matches C3} 680 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -400 0 0 {name=MAn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -430 0 1 {name=l45 lab=topn}
C {lab_pin.sym} 830 -400 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 870 -370 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 870 -400 0 1 {name=l48 lab=vss}
T {vcm TG, minimum length, Cs is small} 830 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MBn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l49 lab=topn}
C {lab_pin.sym} 980 -400 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} 1020 -430 0 1 {name=l51 lab=vcm}
C {lab_pin.sym} 1020 -400 0 1 {name=l52 lab=vdda}
T {vcm TG, PMOS twice the NMOS width} 980 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -250 0 0 {name=MCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -280 0 1 {name=l53 lab=topn}
C {lab_pin.sym} 830 -250 0 0 {name=l54 lab=p2}
C {lab_pin.sym} 870 -220 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 870 -250 0 1 {name=l56 lab=vss}
T {outn TG, minimum length, Cs is small} 830 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MDn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 1 {name=l57 lab=topn}
C {lab_pin.sym} 980 -250 0 0 {name=l58 lab=p2b}
C {lab_pin.sym} 1020 -280 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1020 -250 0 1 {name=l60 lab=vdda}
T {outn TG, PMOS twice the NMOS width} 980 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -400 0 0 {name=MEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -430 0 1 {name=l61 lab=botn}
C {lab_pin.sym} 1130 -400 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 1170 -370 0 1 {name=l63 lab=vbn}
C {lab_pin.sym} 1170 -400 0 1 {name=l64 lab=vss}
T {0.5 um NMOS alone, plate near vbn} 1130 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -250 0 0 {name=MFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -280 0 1 {name=l65 lab=botn}
C {lab_pin.sym} 1130 -250 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1170 -220 0 1 {name=l67 lab=vcmfb}
C {lab_pin.sym} 1170 -250 0 1 {name=l68 lab=vss}
T {0.5 um, low injection on vcmfb} 1130 -200 0 0 0.2 0.2 {}
T {PRECHARGE} 1400 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -400 0 0 {name=MP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -430 0 1 {name=l69 lab=vcmfb}
C {lab_pin.sym} 1430 -400 0 0 {name=l70 lab=pre}
C {lab_pin.sym} 1470 -370 0 1 {name=l71 lab=vbn}
C {lab_pin.sym} 1470 -400 0 1 {name=l72 lab=vss}
T {vcmfb to vbn, 0.5 um for low injection} 1430 -350 0 0 0.2 0.2 {}
