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
L 4 -120 -40 120 -40 {}
L 4 -120 -140 -120 -40 {}
L 4 120 -140 120 -40 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 125 -165 0 0 0.2 0.2 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vdda dir=inout}
T {vdda} -115 -126 0 0 0.15 0.15 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vss dir=inout}
T {vss} -115 -106 0 0 0.15 0.15 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=pwr_en dir=in}
T {pwr_en} -115 -86 0 0 0.15 0.15 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=pwr_enb dir=in}
T {pwr_enb} -115 -66 0 0 0.15 0.15 {}
L 7 140 -120 120 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=vbp dir=out}
T {vbp} 115 -126 0 1 0.15 0.15 {}
L 7 140 -100 120 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=vbpc dir=out}
T {vbpc} 115 -106 0 1 0.15 0.15 {}
L 7 140 -80 120 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=vbnc dir=out}
T {vbnc} 115 -86 0 1 0.15 0.15 {}
L 7 140 -60 120 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=vbn dir=out}
T {vbn} 115 -66 0 1 0.15 0.15 {}
