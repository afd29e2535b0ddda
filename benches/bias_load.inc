* sagwake_bias with its wake-up load, and one cascoded source unit and one cascoded sink unit
* whose drains (probe_p, probe_n) the testbench holds and meters, as the OTA sees the bias.
* The load is sagwake_core with pre and p1 high, p2 low, the outputs reset to vcm through rppd
* and the OTA inputs at vss. vdda_bias feeds the bias alone, so that it can be metered.
.include $ROOT/build/xschem/sagwake_core.spice

.subckt bias_wake_load vdda vdda_bias high pwr_en pwr_enb vcm probe_p probe_n

* PHASE 1 AND PRECHARGE
rpre high pre 100
rp1 high p1 100
rp2b high p2b 100
rp1b p1b 0 100
rp2 p2 0 100

* OTA INPUTS AT VSS, OUTPUTS RESET TO VCM
rgp vgp 0 100
rgn vgn 0 100
xrop outp vcm 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
xron outn vcm 0 rppd w=0.5e-6 l=10e-6 m=1 b=0

xbias vdda_bias 0 pwr_en pwr_enb vbp vbpc vbnc vbn sagwake_bias
xcore vdda 0 vgp vgn outp outn vcmfb vbp vbpc vbnc vbn vcm p1 p1b p2 p2b pre sagwake_core

* CURRENT PROBES
xpps pps vbp vdda vdda sg13_lv_pmos w=10u l=1u ng=1 m=1
xppc ppd vbpc pps vdda sg13_lv_pmos w=10u l=0.5u ng=1 m=1
rpp ppd probe_p 100
xpns pns vbn 0 0 sg13_lv_nmos w=7u l=1.4u ng=1 m=1
xpnc pnd vbnc pns 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
rpn probe_n pnd 100
.ends
