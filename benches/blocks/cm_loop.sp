cm_loop: sagwake continuous-time common-mode loop of the amplify phase, broken at vcmfb

* SUPPLY AND REFERENCE
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
cdda vdda 0 100p
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 500
ccm vcm 0 5p

* BIAS
vhigh high 0 {vddd}
ren high pwr_en 100
renb pwr_enb 0 100
xbias vdda 0 pwr_en pwr_enb vbp vbpc vbnc vbn sagwake_bias

* OTA, INPUTS NEAR VSS
rgp vgp 0 100
rgn vgn 0 100
xota vdda 0 vgp vgn outp outn vbp vbpc vbnc vcmfb sagwake_ota

* AMPLIFY-PHASE LOAD
* Cc and Cs of sagwake_cmfb in parallel from each output onto the return node, and the rest
* of each side's load (1 pF, the OTA's drains and the feedback network) to ground
xccp outp ret cap_cmim w=9u l=9u m=1
xcsp outp ret cap_cmim w=6.5u l=6.5u m=1
xccn outn ret cap_cmim w=9u l=9u m=1
xcsn outn ret cap_cmim w=6.5u l=6.5u m=1
cloadp outp 0 1.45p
cloadn outn 0 1.45p

* COPY OF THE CMFB SINK GATES
* M9 and M11 with their drains held at the OTA's folding-node level, set from the operating point
xsinkp sink_drain ret 0 0 sg13_lv_nmos w=105u l=1.4u ng=15 m=1
xsinkn sink_drain ret 0 0 sg13_lv_nmos w=105u l=1.4u ng=15 m=1
vsink sink_drain 0 0.15

* CHARGE ON CC
* In the amplify phase Cc holds vcm - vbn, so the return node sits at vbn plus the output
* common-mode error. A 1 GH inductor gives it that DC and leaves it free at every frequency of the sweep.
bhold hold 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vbn)
lhold hold ret 1G

* LOOP BREAK
* vcmfb takes its DC from the return node through 1 GH with 1 F to ground, and vtest adds the test signal.
lbreak ret break 1G
cbreak break 0 1
vtest vcmfb break dc 0 ac 1

* CAPACITOR PROBES
* one Cc and one Cs of sagwake_cmfb on their own, read at 1 MHz
vprobe_cc probe_cc 0 dc 0 ac 1
xprobe_cc probe_cc 0 cap_cmim w=9u l=9u m=1
vprobe_cs probe_cs 0 dc 0 ac 1
xprobe_cs probe_cs 0 cap_cmim w=6.5u l=6.5u m=1

* BIAS START
* The bias also has a zero-current state, so the operating point starts near the running one.
.nodeset v(vbp)={vdd - 0.45} v(vbpc)={vdd - 0.63} v(vbnc)=0.49 v(vbn)=0.26

.control
save v(vdda) v(outp) v(outn) v(vcm) v(vcmfb) v(vbn) v(vbp) v(ret) v(xota.foldp) v(xota.foldn)
+ i(vprobe_cc) i(vprobe_cs)

* OPERATING POINT
* refused where the bias did not start or the outputs are off vcm
op
let bias_on = v(vdda) - v(vbp)
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let out_dm = v(outp) - v(outn)
let balance = v(vcmfb) - v(vbn)
let fold = (v(xota.foldp) + v(xota.foldn))/2
if bias_on < 0.3 | abs(out_cm) > 0.05 | abs(out_dm) > 0.05
  echo "error: cm_loop operating point is off (bias $&bias_on V, output common mode $&out_cm V)"
  quit 1
end
let balance_mv = balance*1e3
let out_cm_mv = out_cm*1e3
echo "vcmfb_balance_mv = $&balance_mv"
echo "out_cm_mv = $&out_cm_mv"
alter vsink dc = $&fold

* LOOP GAIN
ac dec 20 1k 1G
let loop_gain = -v(ret)/v(vcmfb)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let gain_1k = -1000
let fc = -1
let phase_fc = 1000
meas ac gain_1k find loop_db at=1k
meas ac fc when loop_db=0
meas ac phase_fc find loop_phase at=fc
let cc_admittance = mag(i(vprobe_cc))
let cs_admittance = mag(i(vprobe_cs))
let cc = -1
let cs = -1
meas ac cc find cc_admittance at=1meg
meas ac cs find cs_admittance at=1meg

if gain_1k > -1000 & fc > 0 & phase_fc < 1000 & cc > 0 & cs > 0
  let cc_ff = cc/(2*pi*1e6)*1e15
  let cs_ff = cs/(2*pi*1e6)*1e15
  let cm_fc_mhz = fc/1e6
  let cm_pm_deg = 180 + phase_fc
  echo "cm_loop_db = $&gain_1k"
  echo "cm_fc_mhz = $&cm_fc_mhz"
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cc_ff = $&cc_ff"
  echo "cs_ff = $&cs_ff"
else
  echo "error: cm_loop measure missed its event"
end
.endc
.end
