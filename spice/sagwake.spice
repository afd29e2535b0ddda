* sagwake top level

* SWITCH NETWORK
* Flip-around gain of 2 or 4. The inn side caps hang on vgp, so their Cf closes on outn.
* Cx is in the feedback with Cf at gain 2 (p2f) and at vcm with Cs at gain 4 (p2s).
.subckt sagwake_network vdda vss inp inn vgp vgn outp outn vcm p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb
xcaps vgp vgn sp fp xp sn fn xn vss sagwake_caps

* phase 1, OTA inputs to vss
* the first switch to open, so its injection is signal independent
xresetp vgp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xresetn vgn p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* phase 1 delayed, input onto every bottom plate
xsamplesp inn sp p1d p1db vdda vss sagwake_switch
xsamplefp inn fp p1d p1db vdda vss sagwake_switch
xsamplexp inn xp p1d p1db vdda vss sagwake_switch
xsamplesn inp sn p1d p1db vdda vss sagwake_switch
xsamplefn inp fn p1d p1db vdda vss sagwake_switch
xsamplexn inp xn p1d p1db vdda vss sagwake_switch

* phase 1, outputs reset to vcm
xoutresetp outp vcm p1 p1b vdda vss sagwake_switch
xoutresetn outn vcm p1 p1b vdda vss sagwake_switch

* phase 2, Cs to vcm and Cf around the OTA
xcmp sp vcm p2 p2b vdda vss sagwake_switch
xcmn sn vcm p2 p2b vdda vss sagwake_switch
xfeedbackp fp outn p2 p2b vdda vss sagwake_switch
xfeedbackn fn outp p2 p2b vdda vss sagwake_switch

* phase 2, Cx around the OTA at gain 2 and to vcm at gain 4
xflexfp xp outn p2f p2fb vdda vss sagwake_switch
xflexfn xn outp p2f p2fb vdda vss sagwake_switch
xflexsp xp vcm p2s p2sb vdda vss sagwake_switch
xflexsn xn vcm p2s p2sb vdda vss sagwake_switch

* wire load estimates
cwire_vgp vgp vss 5f
cwire_vgn vgn vss 5f
cwire_sp sp vss 5f
cwire_fp fp vss 5f
cwire_xp xp vss 5f
cwire_sn sn vss 5f
cwire_fn fn vss 5f
cwire_xn xn vss 5f
.ends sagwake_network

* ANALOG STAGE
* vgp, vgn and vcmfb are brought out for the frozen amplify-phase testbenches only.
.subckt sagwake_stage vdda vss inp inn outp outn vcm vgp vgn vcmfb p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb pre
+ pwr_en pwr_enb
xnetwork vdda vss inp inn vgp vgn outp outn vcm p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb sagwake_network
xcore vdda vss vgp vgn outp outn vcmfb vbp vbpc vbnc vbn vcm p1 p1b p2 p2b pre sagwake_core
xbias vdda vss pwr_en pwr_enb vbp vbpc vbnc vbn sagwake_bias

* wire load estimates
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_vcm vcm vss 20f
.ends sagwake_stage

* TOP LEVEL
.subckt sagwake vdda vddd vss inp inn outp outn vcm phi1 phi2 en rst_n ready gain4 gain4_out
xseq vddd vss phi1 phi2 en rst_n gain4 pwr_en pwr_enb pre ready g4 gain4_out sagwake_seq
xphase vddd vss phi1 phi2 pre g4 p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb sagwake_phase
xstage vdda vss inp inn outp outn vcm vgp vgn vcmfb p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb pre pwr_en pwr_enb
+ sagwake_stage
.ends sagwake
