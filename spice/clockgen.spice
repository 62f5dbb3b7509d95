.subckt clockgen dvdd dvss clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo
+ ph1 ph2 ph2e cin cres a_top a_sum a_in a_vcm a_res a_fb a_dp a_dn a_dz
+ b_top b_sum b_vcm b_res b_fb b_dp b_dn b_dz

* clock held high while run is low
* run changes only while clk is high, so clk_run cannot glitch
xclkb clkb clk dvdd dvss sg13g2_inv_1
xclkrun clk_run clkb run dvdd dvss sg13g2_nand2_1
xclkrunb clk_runb clk_run dvdd dvss sg13g2_inv_1

* non-overlap loop
xp1 p1 clk_runb p2_late dvdd dvss sg13g2_nor2_1
xp2early p2_early clk_run p1_late dvdd dvss sg13g2_nor2_1
xgap1a p1_d1 p1 dvdd dvss sg13g2_dlygate4sd3_1
xgap1b p1_d2 p1_d1 dvdd dvss sg13g2_dlygate4sd3_1
xgap1c p1_d3 p1_d2 dvdd dvss sg13g2_dlygate4sd3_1
xgap1d p1_d4 p1_d3 dvdd dvss sg13g2_dlygate4sd3_1
xgap1e p1_late p1_d4 dvdd dvss sg13g2_dlygate4sd3_1
xgap2a p2_d1 p2 dvdd dvss sg13g2_dlygate4sd3_1
xgap2b p2_d2 p2_d1 dvdd dvss sg13g2_dlygate4sd3_1
xgap2c p2_d3 p2_d2 dvdd dvss sg13g2_dlygate4sd3_1
xgap2d p2_d4 p2_d3 dvdd dvss sg13g2_dlygate4sd3_1
xgap2e p2_late p2_d4 dvdd dvss sg13g2_dlygate4sd3_1

* p2 falls one delay after p2_early and rises with it
* the lead is set by fast_cold, where it must still exceed 1 ns at the shifter outputs
xleada p2_e1 p2_early dvdd dvss sg13g2_dlygate4sd3_1
xleadb p2_e2 p2_e1 dvdd dvss sg13g2_dlygate4sd3_1
xleadc p2_e3 p2_e2 dvdd dvss sg13g2_dlygate4sd3_1
xleadd p2_e4 p2_e3 dvdd dvss sg13g2_dlygate4sd3_1
xleade p2_e5 p2_e4 dvdd dvss sg13g2_dlygate4sd1_1
xleadf p2_lead p2_e5 dvdd dvss sg13g2_dlygate4sd1_1
xp2n p2n p2_early p2_lead dvdd dvss sg13g2_nor2_1
xp2 p2 p2n dvdd dvss sg13g2_inv_4
xp2e p2e p2_early p2 dvdd dvss sg13g2_and2_1

* decisions for the dac
xforcehib force_hib force_hi dvdd dvss sg13g2_inv_1
xdpos dpos hi force_hi force dvdd dvss sg13g2_mux2_1
xdneg dneg lo force_hib force dvdd dvss sg13g2_mux2_1
xdzero dzero dpos dneg dvdd dvss sg13g2_nor2_1

* static gating terms
xsampb samp_inb samp_in dvdd dvss sg13g2_inv_1
xcalb calb cal dvdd dvss sg13g2_inv_1
xampab amp_any amp_a amp_b dvdd dvss sg13g2_or2_1
xtopa top_a samp_in amp_b dvdd dvss sg13g2_or2_1
xcalin cal_in samp_in cal dvdd dvss sg13g2_and2_1

* phase outputs
xph1 ph1 p1 dvdd dvss sg13g2_buf_1
xph2 ph2 p2 dvdd dvss sg13g2_buf_1
xph2e ph2e p2e dvdd dvss sg13g2_buf_1
xcin cin p2 samp_in dvdd dvss sg13g2_and2_1
xcres cres p2 samp_inb dvdd dvss sg13g2_and2_1

xatopn a_topn p2e top_a p1 rst_a dvdd dvss sg13g2_a22oi_1
xatop a_top a_topn dvdd dvss sg13g2_inv_1
xasum a_sum p2 amp_a dvdd dvss sg13g2_and2_1
xain a_in p2 samp_in calb dvdd dvss sg13g2_and3_1
xavcmn a_vcmn p2 cal_in p1 rst_a dvdd dvss sg13g2_a22oi_1
xavcm a_vcm a_vcmn dvdd dvss sg13g2_inv_1
xares a_res p2 amp_b dvdd dvss sg13g2_and2_1
xafb a_fb p2 amp_any dvdd dvss sg13g2_and2_1
xadp a_dp p2 amp_a dpos dvdd dvss sg13g2_and3_1
xadn a_dn p2 amp_a dneg dvdd dvss sg13g2_and3_1
xadz a_dz p2 amp_a dzero dvdd dvss sg13g2_and3_1

xbtopn b_topn p2e amp_a p1 rst_b dvdd dvss sg13g2_a22oi_1
xbtop b_top b_topn dvdd dvss sg13g2_inv_1
xbsum b_sum p2 amp_b dvdd dvss sg13g2_and2_1
xbvcm b_vcm p1 rst_b dvdd dvss sg13g2_and2_1
xbres b_res p2 amp_a dvdd dvss sg13g2_and2_1
xbfb b_fb p2 amp_b dvdd dvss sg13g2_and2_1
xbdp b_dp p2 amp_b dpos dvdd dvss sg13g2_and3_1
xbdn b_dn p2 amp_b dneg dvdd dvss sg13g2_and3_1
xbdz b_dz p2 amp_b dzero dvdd dvss sg13g2_and3_1

* wiring
cw1 clk_run dvss 2f
cw2 clk_runb dvss 2f
cw3 p1 dvss 8f
cw4 p2 dvss 15f
cw5 p2e dvss 5f
cw6 p2_early dvss 3f
cw7 p2_lead dvss 2f
cw8 p1_late dvss 2f
cw9 p2_late dvss 2f
cw10 dpos dvss 4f
cw11 dneg dvss 4f

.ends clockgen
