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
C {opin.sym} -400 -620 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -400 -530 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -400 -500 0 0 {name=p11 lab=vbn}
C {ipin.sym} -400 -470 0 0 {name=p12 lab=vcm}
C {ipin.sym} -400 -440 0 0 {name=p13 lab=p1}
C {ipin.sym} -400 -410 0 0 {name=p14 lab=p1b}
C {ipin.sym} -400 -380 0 0 {name=p15 lab=p2}
C {ipin.sym} -400 -350 0 0 {name=p16 lab=p2b}
C {ipin.sym} -400 -320 0 0 {name=p17 lab=pre}
T {OTA} 0 -860 0 0 0.2 0.2 {}
C {sagwake_ota.sym} 200 -600 0 0 {name=xota}
C {lab_pin.sym} 60 -720 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 60 -700 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 60 -680 0 0 {name=l20 lab=vgp}
C {lab_pin.sym} 60 -660 0 0 {name=l21 lab=vgn}
C {lab_pin.sym} 60 -640 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 60 -620 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 340 -720 0 1 {name=l24 lab=vbp}
C {lab_pin.sym} 340 -700 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 340 -680 0 1 {name=l26 lab=vbnc}
C {lab_pin.sym} 340 -640 0 1 {name=l28 lab=vcmfb}
T {CMFB} 600 -860 0 0 0.2 0.2 {}
C {sagwake_cmfb.sym} 800 -600 0 0 {name=xcmfb}
C {lab_pin.sym} 660 -720 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 660 -700 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 660 -680 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 660 -660 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 660 -640 0 0 {name=l33 lab=vcmfb}
C {lab_pin.sym} 660 -620 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 940 -720 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 940 -700 0 1 {name=l36 lab=p1}
C {lab_pin.sym} 940 -680 0 1 {name=l37 lab=p1b}
C {lab_pin.sym} 940 -660 0 1 {name=l38 lab=p2}
C {lab_pin.sym} 940 -640 0 1 {name=l39 lab=p2b}
C {lab_pin.sym} 940 -620 0 1 {name=l40 lab=pre}
