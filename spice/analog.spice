.include bias.spice
.include core.spice
.include mdac_switches.spice
.include comparator.spice
.include level_shifter.spice
.include level_shifter_hold.spice
.include level_shifter_down.spice
.include clockgen.spice

.subckt analog avdd avss dvdd dvss inp inn vrefp ibias clk
+ run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo

* bias and references
xbias avdd avss ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid bias

* ota, cmfb and arrays
xcore avdd avss sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ vbp vbpc vbnc vbn vcm vcmbias ph1 ph1b ph2 ph2b cmctl core

xswitch avdd avss inp inn vcm vx vrefp vmid sump sumn outp outn
+ at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ ph1 ph1b a_top a_topb a_sum a_sumb a_in a_inb a_vcm a_vcmb a_res a_resb a_fb a_fbb
+ a_dp a_dpb a_dn a_dnb a_dz a_dzb b_top b_topb b_sum b_sumb b_vcm b_vcmb b_res b_resb
+ b_fb b_fbb b_dp b_dpb b_dn b_dnb b_dz b_dzb cin cinb mdac_switches

* sub-adc, the low comparator has its inputs swapped
xhigh avdd avss inp inn outp outn vrefp vcm hi_a hi_ab ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xlow avdd avss inn inp outn outp vrefp vcm lo_a lo_ab ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xdown_hi avdd avss dvdd dvss hi_a hi level_shifter_down
xdown_lo avdd avss dvdd dvss lo_a lo level_shifter_down

* phases
xclock dvdd dvss clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo
+ ph1_l ph2_l ph2e_l cin_l cres_l a_top_l a_sum_l a_in_l a_vcm_l a_res_l a_fb_l a_dp_l a_dn_l a_dz_l
+ b_top_l b_sum_l b_vcm_l b_res_l b_fb_l b_dp_l b_dn_l b_dz_l clockgen

* level shifters to avdd
xshift_hold avdd avss dvdd dvdd_low level_shifter_hold
xshift_ph1 dvdd dvss avdd avss ph1_l ph1 ph1b dvdd_low level_shifter
xshift_ph2 dvdd dvss avdd avss ph2_l ph2 ph2b dvdd_low level_shifter
xshift_ph2e dvdd dvss avdd avss ph2e_l ph2e ph2eb dvdd_low level_shifter
xshift_cin dvdd dvss avdd avss cin_l cin cinb dvdd_low level_shifter
xshift_cres dvdd dvss avdd avss cres_l cres cresb dvdd_low level_shifter
xshift_a_top dvdd dvss avdd avss a_top_l a_top a_topb dvdd_low level_shifter
xshift_a_sum dvdd dvss avdd avss a_sum_l a_sum a_sumb dvdd_low level_shifter
xshift_a_in dvdd dvss avdd avss a_in_l a_in a_inb dvdd_low level_shifter
xshift_a_vcm dvdd dvss avdd avss a_vcm_l a_vcm a_vcmb dvdd_low level_shifter
xshift_a_res dvdd dvss avdd avss a_res_l a_res a_resb dvdd_low level_shifter
xshift_a_fb dvdd dvss avdd avss a_fb_l a_fb a_fbb dvdd_low level_shifter
xshift_a_dp dvdd dvss avdd avss a_dp_l a_dp a_dpb dvdd_low level_shifter
xshift_a_dn dvdd dvss avdd avss a_dn_l a_dn a_dnb dvdd_low level_shifter
xshift_a_dz dvdd dvss avdd avss a_dz_l a_dz a_dzb dvdd_low level_shifter
xshift_b_top dvdd dvss avdd avss b_top_l b_top b_topb dvdd_low level_shifter
xshift_b_sum dvdd dvss avdd avss b_sum_l b_sum b_sumb dvdd_low level_shifter
xshift_b_vcm dvdd dvss avdd avss b_vcm_l b_vcm b_vcmb dvdd_low level_shifter
xshift_b_res dvdd dvss avdd avss b_res_l b_res b_resb dvdd_low level_shifter
xshift_b_fb dvdd dvss avdd avss b_fb_l b_fb b_fbb dvdd_low level_shifter
xshift_b_dp dvdd dvss avdd avss b_dp_l b_dp b_dpb dvdd_low level_shifter
xshift_b_dn dvdd dvss avdd avss b_dn_l b_dn b_dnb dvdd_low level_shifter
xshift_b_dz dvdd dvss avdd avss b_dz_l b_dz b_dzb dvdd_low level_shifter
.ends analog
