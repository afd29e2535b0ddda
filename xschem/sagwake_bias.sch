v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=pwr_en}
C {ipin.sym} -200 120 0 0 {name=p4 lab=pwr_enb}
C {opin.sym} -200 160 0 0 {name=p5 lab=vbp}
C {opin.sym} -200 200 0 0 {name=p6 lab=vbpc}
C {opin.sym} -200 240 0 0 {name=p7 lab=vbnc}
C {opin.sym} -200 280 0 0 {name=p8 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference diode, three source units at 3 Iu} 180 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units at Iu, a quarter of the current density of M1, well on its source} 440 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 30 0 1 {name=l5 sig_type=std_logic lab=nd}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1[3:0] w=0.5e-6 l=7.795e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets Iu in the M2 branch, 16.6 kohm in four segments shortened for their heads} 700 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=vdda,r1_1,r1_2,r1_3}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=r1_1,r1_2,r1_3,nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M3 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of the three units against M4, under the cascode M28} 960 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 1 {name=l11 sig_type=std_logic lab=m3d}
C {lab_pin.sym} 960 0 0 0 {name=l12 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1000 30 0 1 {name=l13 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1000 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M4 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, one unit of M3} 1220 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -30 0 1 {name=l15 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1260 30 0 1 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1260 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common-source enable, 4/1 um for leakage} 1480 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=pwr_en}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=M26 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second off device under M2} 1740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -30 0 1 {name=l23 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1740 0 0 0 {name=l24 sig_type=std_logic lab=pwr_en}
C {lab_pin.sym} 1780 30 0 1 {name=l25 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1780 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2020 0 0 0 {name=R3[9:0] w=0.5e-6 l=7.255e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Iu R3 about 0.19 V at tt, 38.7 kohm in ten segments} 2000 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l27 sig_type=std_logic lab=vdda,r3_1,r3_2,r3_3,r3_4,r3_5,r3_6,r3_7,r3_8,r3_9}
C {lab_pin.sym} 2020 30 0 0 {name=l28 sig_type=std_logic lab=r3_1,r3_2,r3_3,r3_4,r3_5,r3_6,r3_7,r3_8,r3_9,pc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M6 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode unit, sets vbpc} 180 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 290 0 1 {name=l29 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 180 260 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 230 0 1 {name=l31 sig_type=std_logic lab=pc}
C {lab_pin.sym} 220 260 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M7 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vbpc branch sink, carries Iu} 440 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 230 0 1 {name=l33 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 260 0 0 {name=l34 sig_type=std_logic lab=vn}
C {lab_pin.sym} 480 290 0 1 {name=l35 sig_type=std_logic lab=ns}
C {lab_pin.sym} 480 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbnc branch source unit at Iu} 700 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 290 0 1 {name=l37 sig_type=std_logic lab=d8}
C {lab_pin.sym} 700 260 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 230 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 260 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=M9 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbnc branch cascode unit} 960 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 290 0 1 {name=l41 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 960 260 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1000 230 0 1 {name=l43 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1000 260 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 260 0 0 {name=M10 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode unit, sets vbnc} 1220 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 230 0 1 {name=l45 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 260 0 0 {name=l46 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1260 290 0 1 {name=l47 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1260 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R2[9:0] w=0.5e-6 l=6.755e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Iu R2 under M10, 36.1 kohm in ten segments} 1480 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 230 0 0 {name=l49 sig_type=std_logic lab=nc,r2_1,r2_2,r2_3,r2_4,r2_5,r2_6,r2_7,r2_8,r2_9}
C {lab_pin.sym} 1500 290 0 0 {name=l50 sig_type=std_logic lab=r2_1,r2_2,r2_3,r2_4,r2_5,r2_6,r2_7,r2_8,r2_9,vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 260 0 0 {name=M11 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 units, 40 uA at tt, for the replica sink area that sets the first output common mode} 1740 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 290 0 1 {name=l51 sig_type=std_logic lab=d11}
C {lab_pin.sym} 1740 260 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 230 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 260 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 260 0 0 {name=M12 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbn branch cascode, 8 units} 2000 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 290 0 1 {name=l55 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 260 0 0 {name=l56 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2040 230 0 1 {name=l57 sig_type=std_logic lab=d11}
C {lab_pin.sym} 2040 260 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M13 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica cascode on vbnc, 8 units} 180 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 490 0 1 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 520 0 0 {name=l60 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 550 0 1 {name=l61 sig_type=std_logic lab=fold}
C {lab_pin.sym} 220 520 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 520 0 0 {name=M14 l=1.4u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink, 7/1.4 um fingers as in the OTA} 440 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 490 0 1 {name=l63 sig_type=std_logic lab=fold}
C {lab_pin.sym} 440 520 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 550 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 520 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/0.5 um, carries only the start-up kick} 700 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 550 0 1 {name=l67 sig_type=std_logic lab=st1}
C {lab_pin.sym} 700 520 0 0 {name=l68 sig_type=std_logic lab=pwr_enb}
C {lab_pin.sym} 740 490 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 520 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 520 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M15, second series off device} 960 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 550 0 1 {name=l71 sig_type=std_logic lab=st2}
C {lab_pin.sym} 960 520 0 0 {name=l72 sig_type=std_logic lab=pwr_enb}
C {lab_pin.sym} 1000 490 0 1 {name=l73 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1000 520 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 520 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/0.5 um kick into vn, three times that on vbp through M3} 1220 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 550 0 1 {name=l75 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 520 0 0 {name=l76 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1260 490 0 1 {name=l77 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1260 520 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/0.5 um, off device of the sense branch} 1480 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 550 0 1 {name=l79 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1480 520 0 0 {name=l80 sig_type=std_logic lab=pwr_enb}
C {lab_pin.sym} 1520 490 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 520 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 520 0 0 {name=M19 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2/1 um, weak copy of the vbp source} 1740 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 550 0 1 {name=l83 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1740 520 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 490 0 1 {name=l85 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1780 520 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 520 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/0.5 um, only clears kick when off} 2000 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 490 0 1 {name=l87 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2000 520 0 0 {name=l88 sig_type=std_logic lab=pwr_enb}
C {lab_pin.sym} 2040 550 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 520 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {holds kick near vss on a supply ramp} 180 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 750 0 0 {name=l91 sig_type=std_logic lab=kick}
C {lab_pin.sym} 200 810 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 780 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/0.5 um clamp, no current when running} 440 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 810 0 1 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 780 0 0 {name=l94 sig_type=std_logic lab=pwr_en}
C {lab_pin.sym} 480 750 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 780 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/0.5 um clamp of vbpc, as M21} 700 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 810 0 1 {name=l97 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 700 780 0 0 {name=l98 sig_type=std_logic lab=pwr_en}
C {lab_pin.sym} 740 750 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 780 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 780 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/0.5 um, ties vn to ns, not vss} 960 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 750 0 1 {name=l101 sig_type=std_logic lab=vn}
C {lab_pin.sym} 960 780 0 0 {name=l102 sig_type=std_logic lab=pwr_enb}
C {lab_pin.sym} 1000 810 0 1 {name=l103 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1000 780 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 780 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/0.5 um clamp of vbnc to vss when off} 1220 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 750 0 1 {name=l105 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 780 0 0 {name=l106 sig_type=std_logic lab=pwr_enb}
C {lab_pin.sym} 1260 810 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 780 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M25 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2/0.5 um, discharges the vbn load when off} 1480 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 750 0 1 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 780 0 0 {name=l110 sig_type=std_logic lab=pwr_enb}
C {lab_pin.sym} 1520 810 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 780 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=M28 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode of M3 on vbnc, halves how much Iu follows the supply} 700 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1010 0 1 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 1040 0 0 {name=l122 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 740 1070 0 1 {name=l123 sig_type=std_logic lab=m3d}
C {lab_pin.sym} 740 1040 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1040 0 0 {name=M3b l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two units of M3 without the cascode, whose drain conductance damps the start-up} 960 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1010 0 1 {name=l125 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 1040 0 0 {name=l126 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1000 1070 0 1 {name=l127 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1000 1040 0 1 {name=l128 sig_type=std_logic lab=vss}
