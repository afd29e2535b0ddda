.param rsource=500

* SUPPLIES
* Supply lines of 0.5 ohm with their decoupling, ramped up from 0 V over 10 ns. Every transient
* starts there (uic), because the powered-down stage has nodes that reach the rest only through
* capacitors, and its operating point does not converge at every corner.
vdda vdda_ramp 0 pwl(0 0 10n {vdd})
* The supply-step testbenches set supply_step after including this file (the last .param wins):
* the supply steps by supply_step in 10 ns at step_up and back in 10 ns at step_down. The other
* testbenches leave the step at 0.
.param supply_step=0 step_up=1 step_down=2
vstep vdda_src vdda_ramp pwl(0 0 {step_up} 0 {step_up+10n} {supply_step} {step_down} {supply_step}
+ {step_down+10n} 0)
rdda vdda_src vdda 0.5
cdda vdda 0 100p
vddd vddd_src 0 pwl(0 0 10n {vddd})
rddd vddd_src vddd 0.5
cddd vddd 0 100p

* REFERENCE
* 500 ohm reference buffer output with its decoupling
vcm vcm_src 0 pwl(0 0 10n {vdd/2})
rcm vcm_src vcm {rsource}
ccm vcm 0 5p

* INPUT
ein_p inp_src vcm_src vid_src 0 0.5
ein_n inn_src vcm_src vid_src 0 -0.5
rin_p inp_src inp {rsource}
rin_n inn_src inn {rsource}

* CLOCKS
* 2 MHz, 20 ns non-overlap, phi1 rising at 10 ns into each period
vphi1 phi1_src 0 pulse(0 {vddd} 10n 1n 1n 229n 500n)
vphi2 phi2_src 0 pulse(0 {vddd} 260n 1n 1n 229n 500n)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50
