v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=on}
C {ipin.sym} -300 0 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 80 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one wide finger, lowest threshold} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdda}
T {6 um fingers, lower threshold} 180 50 0 0 0.2 0.2 {}
T {NMOS kept as one wide finger, since narrow NMOS fingers have a higher threshold in this kit} -60 80 0 0 0.2 0.2 {}
T {PMOS split into 6u fingers, since one wide PMOS finger has a higher threshold} -60 100 0 0 0.2 0.2 {}
