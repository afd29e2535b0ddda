v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 20 120 20 {}
L 4 -120 -140 -120 20 {}
L 4 120 -140 120 20 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 125 -165 0 0 0.2 0.2 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vdda dir=inout}
T {vdda} -115 -126 0 0 0.15 0.15 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vss dir=inout}
T {vss} -115 -106 0 0 0.15 0.15 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=outp dir=in}
T {outp} -115 -86 0 0 0.15 0.15 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=outn dir=in}
T {outn} -115 -66 0 0 0.15 0.15 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vcmfb dir=out}
T {vcmfb} -115 -46 0 0 0.15 0.15 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vcm dir=in}
T {vcm} -115 -26 0 0 0.15 0.15 {}
L 7 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=vbn dir=in}
T {vbn} 115 -126 0 1 0.15 0.15 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=p1 dir=in}
T {p1} 115 -106 0 1 0.15 0.15 {}
L 7 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=p1b dir=in}
T {p1b} 115 -86 0 1 0.15 0.15 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=p2 dir=in}
T {p2} 115 -66 0 1 0.15 0.15 {}
L 7 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=p2b dir=in}
T {p2b} 115 -46 0 1 0.15 0.15 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=pre dir=in}
T {pre} 115 -26 0 1 0.15 0.15 {}
