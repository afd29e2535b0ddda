* sagwake top level

* SWITCH NETWORK
* Flip-around gain of 2. The inn side caps hang on vgp, so their Cf closes on outn.
.subckt sagwake_network vdda vss inp inn vgp vgn outp outn vcm p1 p1b p1d p1db p2 p2b
xcaps vgp vgn sp fp sn fn vss sagwake_caps

* phase 1, OTA inputs to vss
* the first switch to open, so its injection is signal independent
xresetp vgp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xresetn vgn p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* phase 1 delayed, input onto Cs and Cf bottom plates
xsamplesp inn sp p1d p1db vdda vss sagwake_switch
xsamplefp inn fp p1d p1db vdda vss sagwake_switch
xsamplesn inp sn p1d p1db vdda vss sagwake_switch
xsamplefn inp fn p1d p1db vdda vss sagwake_switch

* phase 1, outputs reset to vcm
xoutresetp outp vcm p1 p1b vdda vss sagwake_switch
xoutresetn outn vcm p1 p1b vdda vss sagwake_switch

* phase 2, Cs to vcm and Cf around the OTA
xcmp sp vcm p2 p2b vdda vss sagwake_switch
xcmn sn vcm p2 p2b vdda vss sagwake_switch
xfeedbackp fp outn p2 p2b vdda vss sagwake_switch
xfeedbackn fn outp p2 p2b vdda vss sagwake_switch

* wire load estimates
cwire_vgp vgp vss 5f
cwire_vgn vgn vss 5f
cwire_sp sp vss 5f
cwire_fp fp vss 5f
cwire_sn sn vss 5f
cwire_fn fn vss 5f
.ends sagwake_network

* ANALOG STAGE
* vgp, vgn and vcmfb are brought out for the frozen amplify-phase testbenches only.
.subckt sagwake_stage vdda vss inp inn outp outn vcm vgp vgn vcmfb p1 p1b p1d p1db p2 p2b pre pwr_en pwr_enb
xnetwork vdda vss inp inn vgp vgn outp outn vcm p1 p1b p1d p1db p2 p2b sagwake_network
xcore vdda vss vgp vgn outp outn vcmfb vbp vbpc vbnc vbn vcm p1 p1b p2 p2b pre sagwake_core
xbias vdda vss pwr_en pwr_enb vbp vbpc vbnc vbn sagwake_bias

* wire load estimates
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_vcm vcm vss 20f
.ends sagwake_stage

* TOP LEVEL
.subckt sagwake vdda vddd vss inp inn outp outn vcm phi1 phi2 en rst_n ready
xseq vddd vss phi1 phi2 en rst_n pwr_en pwr_enb pre ready sagwake_seq
xphase vddd vss phi1 phi2 pre p1 p1b p1d p1db p2 p2b sagwake_phase
xstage vdda vss inp inn outp outn vcm vgp vgn vcmfb p1 p1b p1d p1db p2 p2b pre pwr_en pwr_enb sagwake_stage
.ends sagwake
