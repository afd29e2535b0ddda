* sagwake_bias enable step with its wake-up load, shared by bias_start and the model's bias run
* ENABLE STEP
vsup_s sup_s 0 {vdd}
rsup_s sup_s vdda_s 1
ven_s en_s 0 pulse(0 {vdd} 100n 1n 1n 100u 200u)
ren_s en_s pwr_en_s 100
venb_s enb_s 0 pulse({vdd} 0 100n 1n 1n 100u 200u)
renb_s enb_s pwr_enb_s 100
vhigh_s high_s 0 {vdd}
vcm_s cmsrc_s 0 {vdd/2}
rcm_s cmsrc_s vcm_s 100
xload_s vdda_s vdda_s high_s pwr_en_s pwr_enb_s vcm_s ppm_s pnm_s bias_wake_load
vpp_s ppm_s 0 0.6
vpn_s pnm_s 0 0.6
