* sagwake_caps testbench: unit and array capacitance at 1 MHz, and the ratios of both settings

* BIAS
* bottom plates at vcm and top plates at vss, where they sit in phase 2
vcm vcm 0 {vdd/2}

* UNIT
vunit unit 0 {vdd/2} ac 1
xunit 0 unit cap_cmim w=8.1e-6 l=8.1e-6 m=1

* ARRAY
* one copy for each capacitor, its bottom plate driven and every other port at AC ground
vsp sp_drive 0 {vdd/2} ac 1
xcsp 0 0 sp_drive vcm vcm vcm vcm vcm 0 sagwake_caps
vfp fp_drive 0 {vdd/2} ac 1
xcfp 0 0 vcm fp_drive vcm vcm vcm vcm 0 sagwake_caps
vxp xp_drive 0 {vdd/2} ac 1
xcxp 0 0 vcm vcm xp_drive vcm vcm vcm 0 sagwake_caps
vsn sn_drive 0 {vdd/2} ac 1
xcsn 0 0 vcm vcm vcm sn_drive vcm vcm 0 sagwake_caps
vfn fn_drive 0 {vdd/2} ac 1
xcfn 0 0 vcm vcm vcm vcm fn_drive vcm 0 sagwake_caps
vxn xn_drive 0 {vdd/2} ac 1
xcxn 0 0 vcm vcm vcm vcm vcm xn_drive 0 sagwake_caps

.control
save i(vunit) i(vsp) i(vfp) i(vxp) i(vsn) i(vfn) i(vxn)
ac lin 1 1meg 1meg
let farad = -1/(2*pi*1meg)
let unit_ff = imag(i(vunit))*farad*1e15
let csp_ff = imag(i(vsp))*farad*1e15
let cfp_ff = imag(i(vfp))*farad*1e15
let cxp_ff = imag(i(vxp))*farad*1e15
let csn_ff = imag(i(vsn))*farad*1e15
let cfn_ff = imag(i(vfn))*farad*1e15
let cxn_ff = imag(i(vxn))*farad*1e15

* ideal gains, (Cs + Cf + Cx) over the feedback capacitor of each setting
let gain2_p = (csp_ff + cfp_ff + cxp_ff)/(cfp_ff + cxp_ff)
let gain2_n = (csn_ff + cfn_ff + cxn_ff)/(cfn_ff + cxn_ff)
let gain4_p = (csp_ff + cfp_ff + cxp_ff)/cfp_ff
let gain4_n = (csn_ff + cfn_ff + cxn_ff)/cfn_ff
echo "unit_ff = $&unit_ff"
echo "csp_ff = $&csp_ff"
echo "cfp_ff = $&cfp_ff"
echo "cxp_ff = $&cxp_ff"
echo "csn_ff = $&csn_ff"
echo "cfn_ff = $&cfn_ff"
echo "cxn_ff = $&cxn_ff"
echo "gain2_p = $&gain2_p"
echo "gain2_n = $&gain2_n"
echo "gain4_p = $&gain4_p"
echo "gain4_n = $&gain4_n"
.endc
.end
