.subckt clockgen dvdd dvss clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo
+ ph1 ph2 ph2e cin cres a_top a_sum a_in a_vcm a_res a_fb a_dp a_dn a_dz
+ b_top b_sum b_vcm b_res b_fb b_dp b_dn b_dz

* clock held high while run is low
* run changes only while clk is high, so clk_run cannot glitch
xclkb clkb clk dvdd dvss sg13g2_inv_1
xclkrun clk_run clkb run dvdd dvss sg13g2_nand2_1
xclkrunb clk_runb clk_run dvdd dvss sg13g2_inv_1

* non-overlap loop
* ph2 rises with ph2e and falls one lead delay after it
xp1 ph1 clk_runb p2_late dvdd dvss sg13g2_nor2_2
xp2e ph2e clk_run p1_late dvdd dvss sg13g2_nor2_2
xp2n p2n ph2e p2_lead dvdd dvss sg13g2_nor2_2
xp2 ph2 p2n dvdd dvss sg13g2_inv_4

* gap and lead delays
* rppd into mim, because an rc delay moves far less over the corners than a chain of gate delays
xrgap1 ph1 p1_late dvss rppd w=0.5u l=50u
xcgap1 p1_late dvss cap_cmim w=6.8u l=6.8u
xrgap2 ph2 p2_late dvss rppd w=0.5u l=50u
xcgap2 p2_late dvss cap_cmim w=6.8u l=6.8u
xrlead ph2e p2_lead dvss rppd w=0.5u l=50u
xclead p2_lead dvss cap_cmim w=6.8u l=6.8u

* phase-2 controls, latched while ph1 is high
* the logic moves them at the rising clock edge, while ph2 is still high for a lead delay
xlsamp samp samp_in ph1 dvdd dvss sg13g2_dlhq_1
xlcal cal_l cal ph1 dvdd dvss sg13g2_dlhq_1
xlampa amp_a_l amp_a ph1 dvdd dvss sg13g2_dlhq_1
xlampb amp_b_l amp_b ph1 dvdd dvss sg13g2_dlhq_1
xlforce force_l force ph1 dvdd dvss sg13g2_dlhq_1
xlforcehi force_hi_l force_hi ph1 dvdd dvss sg13g2_dlhq_1

* phase-1 controls, latched while ph2 is high
* they move at the falling clock edge, while ph1 is still high for a few gate delays
* through an idle stretch they keep the value of the last ph2
xlrsta rst_a_l rst_a ph2 dvdd dvss sg13g2_dlhq_1
xlrstb rst_b_l rst_b ph2 dvdd dvss sg13g2_dlhq_1

* complements
xsampb samp_b samp dvdd dvss sg13g2_inv_1
xampab amp_a_b amp_a_l dvdd dvss sg13g2_inv_1
xampbb amp_b_b amp_b_l dvdd dvss sg13g2_inv_1
xforceb force_b force_l dvdd dvss sg13g2_inv_1
xforcehib force_hi_b force_hi_l dvdd dvss sg13g2_inv_1

* decisions for the dac, active low
* hi and lo move only in phase 1, after the comparators fire
xdposb dposb force_l force_hi_l force_b hi dvdd dvss sg13g2_a22oi_1
xdnegb dnegb force_l force_hi_b force_b lo dvdd dvss sg13g2_a22oi_1
xdzerob dzerob dposb dnegb dvdd dvss sg13g2_nand2_1

* comparator phases
xcin cin p2n samp_b dvdd dvss sg13g2_nor2_1
xcres cres p2n samp dvdd dvss sg13g2_nor2_1

* array a
xtopa top_a samp_b amp_b_b dvdd dvss sg13g2_nand2_1
xatopn a_topn ph2e top_a ph1 rst_a_l dvdd dvss sg13g2_a22oi_1
xatop a_top a_topn dvdd dvss sg13g2_inv_1
xasum a_sum p2n amp_a_b dvdd dvss sg13g2_nor2_1
xain a_in p2n samp_b cal_l dvdd dvss sg13g2_nor3_1
* cal is only high together with samp_in
xavcmn a_vcmn ph2 cal_l ph1 rst_a_l dvdd dvss sg13g2_a22oi_1
xavcm a_vcm a_vcmn dvdd dvss sg13g2_inv_1
xares a_res p2n amp_b_b dvdd dvss sg13g2_nor2_1
xampnone amp_none amp_a_l amp_b_l dvdd dvss sg13g2_nor2_1
xafb a_fb p2n amp_none dvdd dvss sg13g2_nor2_1
xadp a_dp p2n amp_a_b dposb dvdd dvss sg13g2_nor3_1
xadn a_dn p2n amp_a_b dnegb dvdd dvss sg13g2_nor3_1
xadz a_dz p2n amp_a_b dzerob dvdd dvss sg13g2_nor3_1

* array b
xbtopn b_topn ph2e amp_a_l ph1 rst_b_l dvdd dvss sg13g2_a22oi_1
xbtop b_top b_topn dvdd dvss sg13g2_inv_1
xbsum b_sum p2n amp_b_b dvdd dvss sg13g2_nor2_1
xbvcm b_vcm ph1 rst_b_l dvdd dvss sg13g2_and2_1
xbres b_res p2n amp_a_b dvdd dvss sg13g2_nor2_1
xbfb b_fb p2n amp_b_b dvdd dvss sg13g2_nor2_1
xbdp b_dp p2n amp_b_b dposb dvdd dvss sg13g2_nor3_1
xbdn b_dn p2n amp_b_b dnegb dvdd dvss sg13g2_nor3_1
xbdz b_dz p2n amp_b_b dzerob dvdd dvss sg13g2_nor3_1

* wiring
cw1 clk_run dvss 2f
cw2 clk_runb dvss 2f
cw3 ph1 dvss 10f
cw4 p2n dvss 15f
cw5 ph2 dvss 5f
cw6 ph2e dvss 5f
cw7 dposb dvss 4f
cw8 dnegb dvss 4f
cw9 amp_a_b dvss 4f
cw10 amp_b_b dvss 4f

.ends clockgen
