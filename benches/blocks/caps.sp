* sagwake_caps testbench: unit and array capacitance at 1 MHz and the ratios of both settings, each
* capacitance taken into its own top plate, so that the bottom plates' wiring to vss stays out

* BIAS
* bottom plates at vcm and top plates at vss, where they sit in phase 2
vcm vcm 0 {vdd/2}

* UNIT
vunit unit 0 {vdd/2} ac 1
xunit 0 unit cap_cmim w=8.1e-6 l=8.1e-6 m=1

* ARRAY
* One copy for each capacitor: its bottom plate is driven, both top plates are held at 0 V by
* sources whose current is read, and every other bottom plate is at AC ground.
vsp sp_drive 0 {vdd/2} ac 1
vsp_gp sp_gp 0 0
vsp_gn sp_gn 0 0
xcsp sp_gp sp_gn sp_drive vcm vcm vcm vcm vcm 0 sagwake_caps
vfp fp_drive 0 {vdd/2} ac 1
vfp_gp fp_gp 0 0
vfp_gn fp_gn 0 0
xcfp fp_gp fp_gn vcm fp_drive vcm vcm vcm vcm 0 sagwake_caps
vxp xp_drive 0 {vdd/2} ac 1
vxp_gp xp_gp 0 0
vxp_gn xp_gn 0 0
xcxp xp_gp xp_gn vcm vcm xp_drive vcm vcm vcm 0 sagwake_caps
vsn sn_drive 0 {vdd/2} ac 1
vsn_gp sn_gp 0 0
vsn_gn sn_gn 0 0
xcsn sn_gp sn_gn vcm vcm vcm sn_drive vcm vcm 0 sagwake_caps
vfn fn_drive 0 {vdd/2} ac 1
vfn_gp fn_gp 0 0
vfn_gn fn_gn 0 0
xcfn fn_gp fn_gn vcm vcm vcm vcm fn_drive vcm 0 sagwake_caps
vxn xn_drive 0 {vdd/2} ac 1
vxn_gp xn_gp 0 0
vxn_gn xn_gn 0 0
xcxn xn_gp xn_gn vcm vcm vcm vcm vcm xn_drive 0 sagwake_caps

.control
save i(vunit) i(vsp_gp) i(vfp_gp) i(vxp_gp) i(vsn_gn) i(vfn_gn) i(vxn_gn)
ac lin 1 1meg 1meg
let farad = 1/(2*pi*1meg)
let unit_ff = -imag(i(vunit))*farad*1e15
let csp_ff = imag(i(vsp_gp))*farad*1e15
let cfp_ff = imag(i(vfp_gp))*farad*1e15
let cxp_ff = imag(i(vxp_gp))*farad*1e15
let csn_ff = imag(i(vsn_gn))*farad*1e15
let cfn_ff = imag(i(vfn_gn))*farad*1e15
let cxn_ff = imag(i(vxn_gn))*farad*1e15
echo "unit_ff = $&unit_ff"
echo "csp_ff = $&csp_ff"
echo "cfp_ff = $&cfp_ff"
echo "cxp_ff = $&cxp_ff"
echo "csn_ff = $&csn_ff"
echo "cfn_ff = $&cfn_ff"
echo "cxn_ff = $&cxn_ff"

* (Cs + Cf)/Cf of each setting: Cs = sp and Cf = fp + xp at gain 2, Cs = sp + xp and Cf = fp at gain 4
* A capacitance that comes out zero or negative (a plate that lost its top plate) prints no ratio.
let smallest = min(min(min(csp_ff, cfp_ff), min(cxp_ff, csn_ff)), min(cfn_ff, cxn_ff))
if smallest > 0
  let gain2_p = (csp_ff + cfp_ff + cxp_ff)/(cfp_ff + cxp_ff)
  let gain2_n = (csn_ff + cfn_ff + cxn_ff)/(cfn_ff + cxn_ff)
  let gain4_p = (csp_ff + cfp_ff + cxp_ff)/cfp_ff
  let gain4_n = (csn_ff + cfn_ff + cxn_ff)/cfn_ff
  let ratio_error_pct = 100*max(max(abs(gain2_p/2 - 1), abs(gain2_n/2 - 1)), max(abs(gain4_p/4 - 1), abs(gain4_n/4 - 1)))
  echo "gain2_p = $&gain2_p"
  echo "gain2_n = $&gain2_n"
  echo "gain4_p = $&gain4_p"
  echo "gain4_n = $&gain4_n"
  echo "ratio_error_pct = $&ratio_error_pct"
end
.endc
.end
