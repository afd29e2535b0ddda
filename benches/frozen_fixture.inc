* Frozen amplify-phase fixture for the ota_ac, loop, noise, psrr and boost_loop testbenches.
* Copy a is the real stage, clocked, whose transient gives the operating point. Copy b is the
* same stage held in phase 2 and built from its leaf cells, so that the OTA outputs can take
* the loop probes, and the deck that includes it places copy b's OTA (xota_b). Copy b's
* floating nodes get their DC from copy a through 1 GH inductors, which are open at every
* frequency of interest. Copy b stays unpowered through the transient, because the inductors
* would otherwise carry whatever current its first operating point gave them, and is switched
* on by the control section afterwards.
.include $ROOT/spice/sagwake.spice
.include $ROOT/build/xschem/sagwake_core.spice

.param rsource=500
.param vpin_gp=0 vpin_gn=0 vpin_cmfb=0 vpin_outp=0 vpin_outn=0

* The deck that includes it sets frozen_gain4, the gain setting of both copies (0 for gain 2,
* 1 for gain 4).

* SUPPLIES AND REFERENCE OF COPY B
* copies of copy a's sources, at gain 0 until the transient is over
edda vdda_src 0 a_vdda_src 0 0
* supply ripple, raised by the psrr testbenches only
vripple vdda_src vdda_ripple dc 0 ac 0
rdda vdda_ripple vdda 0.5
eddd vddd_src 0 a_vddd_src 0 0
rddd vddd_src vddd 0.5
ecm vcm_src 0 a_vcm_src 0 0
rcm vcm_src vcm {rsource}
ccm vcm 0 5p

* COPY A, CLOCKED
* Its own supplies and reference keep its noise and switching out of copy b. It precharges
* for the first period, then runs the 2 MHz phases with its inputs at vcm.
va_dda a_vdda_src 0 {vdd}
ra_dda a_vdda_src a_vdda 0.5
va_ddd a_vddd_src 0 {vddd}
ra_ddd a_vddd_src a_vddd 0.5
va_cm a_vcm_src 0 {vdd/2}
ra_cm a_vcm_src a_vcm {rsource}
ca_cm a_vcm 0 5p
vphi1 a_phi1_src 0 pulse(0 {vddd} 10n 1n 1n 229n 500n)
vphi2 a_phi2_src 0 pulse(0 {vddd} 260n 1n 1n 229n 500n)
rphi1 a_phi1_src a_phi1 50
rphi2 a_phi2_src a_phi2 50
vpre a_pre_src 0 pwl(0 {vddd} 500n {vddd} 501n 0)
rpre a_pre_src a_pre 50
ea_g4 a_g4 0 a_vddd 0 {frozen_gain4}
xphase_a a_vddd 0 a_phi1 a_phi2 a_pre a_g4 a_p1 a_p1b a_p1d a_p1db a_p2 a_p2b a_p2f a_p2fb a_p2s a_p2sb
+ sagwake_phase
xstage_a a_vdda 0 a_vcm a_vcm a_outp a_outn a_vcm a_vgp a_vgn a_vcmfb a_p1 a_p1b a_p1d a_p1db
+ a_p2 a_p2b a_p2f a_p2fb a_p2s a_p2sb a_pre a_vddd 0 sagwake_stage
ca_loadp a_outp 0 1p
ca_loadn a_outn 0 1p

* COPY B, HELD IN PHASE 2
ehigh high_src 0 a_vddd_src 0 0
rhigh high_src high 50
eflex_f b_p2f 0 high 0 {1 - frozen_gain4}
eflex_fb b_p2fb 0 high 0 {frozen_gain4}
eflex_s b_p2s 0 high 0 {frozen_gain4}
eflex_sb b_p2sb 0 high 0 {1 - frozen_gain4}
xnetwork_b vdda 0 vcm vcm b_vgp b_vgn b_outp b_outn vcm 0 high 0 high high 0 b_p2f b_p2fb b_p2s b_p2sb
+ sagwake_network
xcmfb_b vdda 0 b_outp b_outn b_vcmfb vcm b_vbn 0 high high 0 0 sagwake_cmfb
xbias_b vdda 0 high 0 b_vbp b_vbpc b_vbnc b_vbn sagwake_bias
cb_loadp b_outp 0 1p
cb_loadn b_outn 0 1p
cb_wirep b_outp 0 20f
cb_wiren b_outn 0 20f

* loop probes, series voltage and shunt current at each OTA output
vprobe_p b_otap b_outp dc 0 ac 0
vprobe_n b_otan b_outn dc 0 ac 0
iprobe_p 0 b_otap dc 0 ac 0
iprobe_n 0 b_otan dc 0 ac 0

* DC from copy a
vgp_pin gp_pin 0 dc {vpin_gp} ac 0
vgn_pin gn_pin 0 {vpin_gn}
vcmfb_pin cmfb_pin 0 {vpin_cmfb}
voutp_pin outp_pin 0 {vpin_outp}
voutn_pin outn_pin 0 {vpin_outn}
lgp_pin gp_pin b_vgp 1G
lgn_pin gn_pin b_vgn 1G
lcmfb_pin cmfb_pin b_vcmfb 1G
loutp_pin outp_pin b_outp 1G
loutn_pin outn_pin b_outn 1G
