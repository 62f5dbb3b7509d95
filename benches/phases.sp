phase generator and level shifters at the switch load

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcm_src vcm_pin 0 {vdd/2}
rcm vcm_pin vcm 1k
ccm vcm 0 10p

* 6 MHz clock, 50 ohm
vclk clk_pin 0 pulse(0 {dvdd} 9.5n 1n 1n 82.335n 166.670n)
rclk clk_pin clk 50

* logic controls
vrun run_pin 0 pwl(0.00n 0 181.67n 0 182.67n {dvdd} 1515.03n {dvdd} 1516.03n 0 1681.70n 0 1682.70n {dvdd})
rrun run_pin run 1k
vsamp_in samp_in_pin 0 pwl(0.00n 0 181.67n 0 182.67n {dvdd} 348.34n {dvdd} 349.34n 0 1015.02n 0 1016.02n {dvdd} 1181.69n {dvdd} 1182.69n 0)
rsamp_in samp_in_pin samp_in 1k
vcal cal_pin 0 pwl(0.00n 0 1015.02n 0 1016.02n {dvdd} 1181.69n {dvdd} 1182.69n 0)
rcal cal_pin cal 1k
vamp_a amp_a_pin 0 pwl(0.00n 0 348.34n 0 349.34n {dvdd} 515.01n {dvdd} 516.01n 0 681.68n 0 682.68n {dvdd} 848.35n {dvdd} 849.35n 0 1181.69n 0 1182.69n {dvdd} 1348.36n {dvdd} 1349.36n 0 1515.03n 0 1516.03n {dvdd})
ramp_a amp_a_pin amp_a 1k
vamp_b amp_b_pin 0 pwl(0.00n 0 515.01n 0 516.01n {dvdd} 681.68n {dvdd} 682.68n 0 848.35n 0 849.35n {dvdd} 1015.02n {dvdd} 1016.02n 0 1348.36n 0 1349.36n {dvdd} 1515.03n {dvdd} 1516.03n 0)
ramp_b amp_b_pin amp_b 1k
vforce force_pin 0 pwl(0.00n 0 1181.69n 0 1182.69n {dvdd} 1348.36n {dvdd} 1349.36n 0)
rforce force_pin force 1k
vforce_hi force_hi_pin 0 pwl(0.00n 0 1181.69n 0 1182.69n {dvdd} 1348.36n {dvdd} 1349.36n 0)
rforce_hi force_hi_pin force_hi 1k
vhi hi_pin 0 pwl(0.00n 0 351.34n 0 352.34n {dvdd} 518.01n {dvdd} 519.01n 0 1351.36n 0 1352.36n {dvdd} 1518.03n {dvdd} 1519.03n 0)
rhi hi_pin hi 1k
vlo lo_pin 0 pwl(0.00n 0 518.01n 0 519.01n {dvdd} 851.35n {dvdd} 852.35n 0 1184.69n 0 1185.69n {dvdd} 1351.36n {dvdd} 1352.36n 0)
rlo lo_pin lo 1k
vrst_a rst_a_pin 0 pwl(0.00n 0 98.33n 0 99.33n {dvdd} 265.00n {dvdd} 266.00n 0 431.67n 0 432.67n {dvdd} 598.35n {dvdd} 599.35n 0 765.01n 0 766.01n {dvdd} 1098.36n {dvdd} 1099.36n 0 1265.02n 0 1266.02n {dvdd} 1431.69n {dvdd} 1432.69n 0)
rrst_a rst_a_pin rst_a 1k
vrst_b rst_b_pin 0 pwl(0.00n 0 265.00n 0 266.00n {dvdd} 431.67n {dvdd} 432.67n 0 598.35n 0 599.35n {dvdd} 765.01n {dvdd} 766.01n 0 1098.36n 0 1099.36n {dvdd} 1265.02n {dvdd} 1266.02n 0 1431.69n 0 1432.69n {dvdd} 1765.03n {dvdd} 1766.03n 0)
rrst_b rst_b_pin rst_b 1k

xclockgen dvdd 0 clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo
+ ph1 ph2 ph2e cin cres a_top a_sum a_in a_vcm a_res a_fb a_dp a_dn a_dz
+ b_top b_sum b_vcm b_res b_fb b_dp b_dn b_dz clockgen

* one shifter a phase, each with eight transmission gates of the switch block
xls_ph1 dvdd 0 avdd 0 ph1 ph1_h ph1_hb level_shifter
xtgn_ph1 vcm ph1_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_ph1 vcm ph1_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_ph1 ph1_h 0 10f
cwb_ph1 ph1_hb 0 10f
xls_ph2 dvdd 0 avdd 0 ph2 ph2_h ph2_hb level_shifter
xtgn_ph2 vcm ph2_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_ph2 vcm ph2_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_ph2 ph2_h 0 10f
cwb_ph2 ph2_hb 0 10f
xls_ph2e dvdd 0 avdd 0 ph2e ph2e_h ph2e_hb level_shifter
xtgn_ph2e vcm ph2e_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_ph2e vcm ph2e_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_ph2e ph2e_h 0 10f
cwb_ph2e ph2e_hb 0 10f
xls_cin dvdd 0 avdd 0 cin cin_h cin_hb level_shifter
xtgn_cin vcm cin_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_cin vcm cin_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_cin cin_h 0 10f
cwb_cin cin_hb 0 10f
xls_cres dvdd 0 avdd 0 cres cres_h cres_hb level_shifter
xtgn_cres vcm cres_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_cres vcm cres_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_cres cres_h 0 10f
cwb_cres cres_hb 0 10f
xls_a_top dvdd 0 avdd 0 a_top a_top_h a_top_hb level_shifter
xtgn_a_top vcm a_top_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_top vcm a_top_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_top a_top_h 0 10f
cwb_a_top a_top_hb 0 10f
xls_a_sum dvdd 0 avdd 0 a_sum a_sum_h a_sum_hb level_shifter
xtgn_a_sum vcm a_sum_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_sum vcm a_sum_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_sum a_sum_h 0 10f
cwb_a_sum a_sum_hb 0 10f
xls_a_in dvdd 0 avdd 0 a_in a_in_h a_in_hb level_shifter
xtgn_a_in vcm a_in_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_in vcm a_in_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_in a_in_h 0 10f
cwb_a_in a_in_hb 0 10f
xls_a_vcm dvdd 0 avdd 0 a_vcm a_vcm_h a_vcm_hb level_shifter
xtgn_a_vcm vcm a_vcm_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_vcm vcm a_vcm_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_vcm a_vcm_h 0 10f
cwb_a_vcm a_vcm_hb 0 10f
xls_a_res dvdd 0 avdd 0 a_res a_res_h a_res_hb level_shifter
xtgn_a_res vcm a_res_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_res vcm a_res_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_res a_res_h 0 10f
cwb_a_res a_res_hb 0 10f
xls_a_fb dvdd 0 avdd 0 a_fb a_fb_h a_fb_hb level_shifter
xtgn_a_fb vcm a_fb_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_fb vcm a_fb_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_fb a_fb_h 0 10f
cwb_a_fb a_fb_hb 0 10f
xls_a_dp dvdd 0 avdd 0 a_dp a_dp_h a_dp_hb level_shifter
xtgn_a_dp vcm a_dp_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_dp vcm a_dp_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_dp a_dp_h 0 10f
cwb_a_dp a_dp_hb 0 10f
xls_a_dn dvdd 0 avdd 0 a_dn a_dn_h a_dn_hb level_shifter
xtgn_a_dn vcm a_dn_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_dn vcm a_dn_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_dn a_dn_h 0 10f
cwb_a_dn a_dn_hb 0 10f
xls_a_dz dvdd 0 avdd 0 a_dz a_dz_h a_dz_hb level_shifter
xtgn_a_dz vcm a_dz_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_a_dz vcm a_dz_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_a_dz a_dz_h 0 10f
cwb_a_dz a_dz_hb 0 10f
xls_b_top dvdd 0 avdd 0 b_top b_top_h b_top_hb level_shifter
xtgn_b_top vcm b_top_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_top vcm b_top_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_top b_top_h 0 10f
cwb_b_top b_top_hb 0 10f
xls_b_sum dvdd 0 avdd 0 b_sum b_sum_h b_sum_hb level_shifter
xtgn_b_sum vcm b_sum_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_sum vcm b_sum_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_sum b_sum_h 0 10f
cwb_b_sum b_sum_hb 0 10f
xls_b_vcm dvdd 0 avdd 0 b_vcm b_vcm_h b_vcm_hb level_shifter
xtgn_b_vcm vcm b_vcm_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_vcm vcm b_vcm_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_vcm b_vcm_h 0 10f
cwb_b_vcm b_vcm_hb 0 10f
xls_b_res dvdd 0 avdd 0 b_res b_res_h b_res_hb level_shifter
xtgn_b_res vcm b_res_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_res vcm b_res_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_res b_res_h 0 10f
cwb_b_res b_res_hb 0 10f
xls_b_fb dvdd 0 avdd 0 b_fb b_fb_h b_fb_hb level_shifter
xtgn_b_fb vcm b_fb_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_fb vcm b_fb_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_fb b_fb_h 0 10f
cwb_b_fb b_fb_hb 0 10f
xls_b_dp dvdd 0 avdd 0 b_dp b_dp_h b_dp_hb level_shifter
xtgn_b_dp vcm b_dp_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_dp vcm b_dp_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_dp b_dp_h 0 10f
cwb_b_dp b_dp_hb 0 10f
xls_b_dn dvdd 0 avdd 0 b_dn b_dn_h b_dn_hb level_shifter
xtgn_b_dn vcm b_dn_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_dn vcm b_dn_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_dn b_dn_h 0 10f
cwb_b_dn b_dn_hb 0 10f
xls_b_dz dvdd 0 avdd 0 b_dz b_dz_h b_dz_hb level_shifter
xtgn_b_dz vcm b_dz_h vcm 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=8
xtgp_b_dz vcm b_dz_hb vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=8
cw_b_dz b_dz_h 0 10f
cwb_b_dz b_dz_hb 0 10f

* cold corners find no operating point without a shunt on every node
.option rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
save avdd ph1_h ph1_hb ph2_h ph2_hb ph2e_h ph2e_hb cin_h cin_hb cres_h cres_hb a_top_h a_top_hb a_sum_h a_sum_hb a_in_h a_in_hb a_vcm_h a_vcm_hb a_res_h a_res_hb a_fb_h a_fb_hb a_dp_h a_dp_hb a_dn_h a_dn_hb a_dz_h a_dz_hb b_top_h b_top_hb b_sum_h b_sum_hb b_vcm_h b_vcm_hb b_res_h b_res_hb b_fb_h b_fb_hb b_dp_h b_dp_hb b_dn_h b_dn_hb b_dz_h b_dz_hb
tran 0.2n 1863n
wrdata phases.txt v(avdd) v(ph1_h) v(ph1_hb) v(ph2_h) v(ph2_hb) v(ph2e_h) v(ph2e_hb) v(cin_h) v(cin_hb) v(cres_h) v(cres_hb) v(a_top_h) v(a_top_hb) v(a_sum_h) v(a_sum_hb) v(a_in_h) v(a_in_hb) v(a_vcm_h) v(a_vcm_hb) v(a_res_h) v(a_res_hb) v(a_fb_h) v(a_fb_hb) v(a_dp_h) v(a_dp_hb) v(a_dn_h) v(a_dn_hb) v(a_dz_h) v(a_dz_hb) v(b_top_h) v(b_top_hb) v(b_sum_h) v(b_sum_hb) v(b_vcm_h) v(b_vcm_hb) v(b_res_h) v(b_res_hb) v(b_fb_h) v(b_fb_hb) v(b_dp_h) v(b_dp_hb) v(b_dn_h) v(b_dn_hb) v(b_dz_h) v(b_dz_hb)
.endc

.end
