* sagwake_phase fixture: supply, clocks, pre, g4, the phase drivers and their loads.
* The deck that includes it sets the parameter supply with .csparam.

* SUPPLY
* The logic supply is fed from vdd, which it equals at every corner, so that a supply sweep moves it.
vddd vddd 0 {vdd}

* CLOCKS, PRE AND G4
* 2 MHz, 20 ns non-overlap, phi1 rising 20 ns into each period
vphi1 phi1_src 0 pulse(0 {vdd} 20n 1n 1n 229n 500n)
vphi2 phi2_src 0 pulse(0 {vdd} 270n 1n 1n 229n 500n)
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100

* pre rises in phi2, falls on a phi1 rising edge, rises in phi1, falls in phi2, rises in phi2 and
* falls in phi2 again, so that each gain setting sees a pre edge on either side of its phase 2
vpre pre_src 0 pwl(0 0 1400n 0 1401n {vdd} 2020n {vdd} 2021n 0
+ 2600n 0 2601n {vdd} 2800n {vdd} 2801n 0
+ 3400n 0 3401n {vdd} 3800n {vdd} 3801n 0)
rpre pre_src pre 100

* g4 moves just after phi1 rising, as the sequencer's flop does: low, high from 1.02 us, low from
* 2.52 us and high from 3.52 us
vg4 g4_src 0 pwl(0 0 1022n 0 1023n {vdd} 2522n {vdd} 2523n 0 3522n 0 3523n {vdd})
rg4 g4_src g4 100

* PHASE DRIVERS AND LOADS
* p1d and the gain phases carry 37.5 fF for each transmission gate they drive
xdut vddd 0 phi1 phi2 pre g4 p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb sagwake_phase
cp1 p1 0 150f
cp1b p1b 0 150f
cp1d p1d 0 225f
cp1db p1db 0 225f
cp2 p2 0 200f
cp2b p2b 0 200f
cp2f p2f 0 75f
cp2fb p2fb 0 75f
cp2s p2s 0 75f
cp2sb p2sb 0 75f
