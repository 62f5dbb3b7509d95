phase gaps, stuck phases and glitches at the switch gates, from the clock generator through the level shifters into the switch block

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 6 MHz clock, 50 ohm
vclk clk_pin 0 pulse(0 {dvdd} 9.5n 1n 1n 82.333n 166.667n)
rclk clk_pin clk 50

* logic controls, 0.3 ns after the clock edge that moves them
* two warm-up cycles, idle, two calibration conversions (d1 forced low, then high), the tail cycle,
* idle, two conversions and idle again, with every conversion cut to cycles 0 to 3
vrun run_pin 0 pwl(0 {dvdd} 343.53n {dvdd} 343.73n 0 676.87n 0 677.07n {dvdd} 2176.87n {dvdd} 2177.07n 0 2510.20n 0 2510.41n {dvdd} 3843.54n {dvdd} 3843.74n 0)
rrun run_pin run 1k
vsamp_in samp_in_pin 0 pwl(0 0 676.87n 0 677.07n {dvdd} 843.54n {dvdd} 843.74n 0 1343.54n 0 1343.74n {dvdd} 1510.20n {dvdd} 1510.40n 0 2510.20n 0 2510.41n {dvdd} 2676.87n {dvdd} 2677.07n 0 3176.87n 0 3177.07n {dvdd} 3343.54n {dvdd} 3343.74n 0)
rsamp_in samp_in_pin samp_in 1k
vcal cal_pin 0 pwl(0 0 676.87n 0 677.07n {dvdd} 843.54n {dvdd} 843.74n 0 1343.54n 0 1343.74n {dvdd} 1510.20n {dvdd} 1510.40n 0)
rcal cal_pin cal 1k
vamp_a amp_a_pin 0 pwl(0 0 843.54n 0 843.74n {dvdd} 1010.20n {dvdd} 1010.40n 0 1176.87n 0 1177.07n {dvdd} 1343.54n {dvdd} 1343.74n 0 1510.20n 0 1510.40n {dvdd} 1676.87n {dvdd} 1677.07n 0 1843.54n 0 1843.74n {dvdd} 2010.20n {dvdd} 2010.40n 0 2676.87n 0 2677.07n {dvdd} 2843.54n {dvdd} 2843.74n 0 3010.21n 0 3010.41n {dvdd} 3176.87n {dvdd} 3177.07n 0 3343.54n 0 3343.74n {dvdd} 3510.21n {dvdd} 3510.41n 0 3676.87n 0 3677.07n {dvdd} 3843.54n {dvdd} 3843.74n 0)
ramp_a amp_a_pin amp_a 1k
vamp_b amp_b_pin 0 pwl(0 0 1010.20n 0 1010.40n {dvdd} 1176.87n {dvdd} 1177.07n 0 1676.87n 0 1677.07n {dvdd} 1843.54n {dvdd} 1843.74n 0 2843.54n 0 2843.74n {dvdd} 3010.21n {dvdd} 3010.41n 0 3510.21n 0 3510.41n {dvdd} 3676.87n {dvdd} 3677.07n 0)
ramp_b amp_b_pin amp_b 1k
vforce force_pin 0 pwl(0 0 843.54n 0 843.74n {dvdd} 1010.20n {dvdd} 1010.40n 0 1510.20n 0 1510.40n {dvdd} 1676.87n {dvdd} 1677.07n 0)
rforce force_pin force 1k
vforce_hi force_hi_pin 0 pwl(0 0 1510.20n 0 1510.40n {dvdd} 1676.87n {dvdd} 1677.07n 0)
rforce_hi force_hi_pin force_hi 1k
vrst_a rst_a_pin 0 pwl(0 {dvdd} 760.20n {dvdd} 760.40n 0 926.87n 0 927.07n {dvdd} 1093.54n {dvdd} 1093.74n 0 1260.20n 0 1260.40n {dvdd} 1426.87n {dvdd} 1427.07n 0 1593.54n 0 1593.74n {dvdd} 1760.20n {dvdd} 1760.40n 0 1926.87n 0 1927.07n {dvdd} 2593.54n {dvdd} 2593.74n 0 2760.20n 0 2760.41n {dvdd} 2926.87n {dvdd} 2927.07n 0 3093.54n 0 3093.74n {dvdd} 3260.21n {dvdd} 3260.41n 0 3426.87n 0 3427.07n {dvdd} 3593.54n {dvdd} 3593.74n 0 3760.21n 0 3760.41n {dvdd})
rrst_a rst_a_pin rst_a 1k
vrst_b rst_b_pin 0 pwl(0 {dvdd} 926.87n {dvdd} 927.07n 0 1093.54n 0 1093.74n {dvdd} 1593.54n {dvdd} 1593.74n 0 1760.20n 0 1760.40n {dvdd} 1926.87n {dvdd} 1927.07n 0 2093.54n 0 2093.74n {dvdd} 2760.20n {dvdd} 2760.41n 0 2926.87n 0 2927.07n {dvdd} 3426.87n {dvdd} 3427.07n 0 3593.54n 0 3593.74n {dvdd})
rrst_b rst_b_pin rst_b 1k
vhi hi_next 0 pwl(0 0 800.20n 0 800.40n {dvdd} 1133.54n {dvdd} 1133.74n 0 2633.54n 0 2633.74n {dvdd} 2800.20n {dvdd} 2800.41n 0 2966.87n 0 2967.07n {dvdd} 3133.54n {dvdd} 3133.74n 0 3466.87n 0 3467.07n {dvdd} 3633.54n {dvdd} 3633.74n 0)
vlo lo_next 0 pwl(0 0 1133.54n 0 1133.74n {dvdd} 1300.20n {dvdd} 1300.40n 0 1466.87n 0 1467.07n {dvdd} 1633.54n {dvdd} 1633.74n 0 2800.20n 0 2800.41n {dvdd} 2966.87n {dvdd} 2967.07n 0 3300.21n 0 3300.41n {dvdd} 3466.87n {dvdd} 3467.07n 0)

* comparator decisions, taken when ph1 rises and held through phase 2
rhi hi_next hi_in 1k
rlo lo_next lo_in 1k
xdecide_hi hi hi_in ph1_l dvdd 0 sg13g2_dlhq_1
xdecide_lo lo lo_in ph1_l dvdd 0 sg13g2_dlhq_1

xclockgen dvdd 0 clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo
+ ph1_l ph2_l ph2e_l cin_l cres_l a_top_l a_sum_l a_in_l a_vcm_l a_res_l a_fb_l a_dp_l a_dn_l a_dz_l b_top_l b_sum_l b_vcm_l b_res_l b_fb_l b_dp_l b_dn_l b_dz_l clockgen

* one shifter a phase, sharing the dvdd monitor
xhold avdd 0 dvdd dvdd_low level_shifter_hold
xshift_ph1 dvdd 0 avdd 0 ph1_l ph1_h ph1_hb dvdd_low level_shifter
xshift_ph2 dvdd 0 avdd 0 ph2_l ph2_h ph2_hb dvdd_low level_shifter
xshift_ph2e dvdd 0 avdd 0 ph2e_l ph2e_h ph2e_hb dvdd_low level_shifter
xshift_cin dvdd 0 avdd 0 cin_l cin_h cin_hb dvdd_low level_shifter
xshift_cres dvdd 0 avdd 0 cres_l cres_h cres_hb dvdd_low level_shifter
xshift_a_top dvdd 0 avdd 0 a_top_l a_top_h a_top_hb dvdd_low level_shifter
xshift_a_sum dvdd 0 avdd 0 a_sum_l a_sum_h a_sum_hb dvdd_low level_shifter
xshift_a_in dvdd 0 avdd 0 a_in_l a_in_h a_in_hb dvdd_low level_shifter
xshift_a_vcm dvdd 0 avdd 0 a_vcm_l a_vcm_h a_vcm_hb dvdd_low level_shifter
xshift_a_res dvdd 0 avdd 0 a_res_l a_res_h a_res_hb dvdd_low level_shifter
xshift_a_fb dvdd 0 avdd 0 a_fb_l a_fb_h a_fb_hb dvdd_low level_shifter
xshift_a_dp dvdd 0 avdd 0 a_dp_l a_dp_h a_dp_hb dvdd_low level_shifter
xshift_a_dn dvdd 0 avdd 0 a_dn_l a_dn_h a_dn_hb dvdd_low level_shifter
xshift_a_dz dvdd 0 avdd 0 a_dz_l a_dz_h a_dz_hb dvdd_low level_shifter
xshift_b_top dvdd 0 avdd 0 b_top_l b_top_h b_top_hb dvdd_low level_shifter
xshift_b_sum dvdd 0 avdd 0 b_sum_l b_sum_h b_sum_hb dvdd_low level_shifter
xshift_b_vcm dvdd 0 avdd 0 b_vcm_l b_vcm_h b_vcm_hb dvdd_low level_shifter
xshift_b_res dvdd 0 avdd 0 b_res_l b_res_h b_res_hb dvdd_low level_shifter
xshift_b_fb dvdd 0 avdd 0 b_fb_l b_fb_h b_fb_hb dvdd_low level_shifter
xshift_b_dp dvdd 0 avdd 0 b_dp_l b_dp_h b_dp_hb dvdd_low level_shifter
xshift_b_dn dvdd 0 avdd 0 b_dn_l b_dn_h b_dn_hb dvdd_low level_shifter
xshift_b_dz dvdd 0 avdd 0 b_dz_l b_dz_h b_dz_hb dvdd_low level_shifter

* switch block with its arrays
xswitch avdd 0 inp inn vcm vx vrefp vmid sump sumn outp outn
+ at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ ph1_h ph1_hb a_top_h a_top_hb a_sum_h a_sum_hb a_in_h a_in_hb a_vcm_h a_vcm_hb a_res_h a_res_hb a_fb_h a_fb_hb a_dp_h a_dp_hb a_dn_h a_dn_hb a_dz_h a_dz_hb b_top_h b_top_hb b_sum_h b_sum_hb b_vcm_h b_vcm_hb b_res_h b_res_hb b_fb_h b_fb_hb b_dp_h b_dp_hb b_dn_h b_dn_hb b_dz_h b_dz_hb cin_h cin_hb mdac_switches
xcasp at_p asb_p cap_cmim w=19.95u l=19.95u
xcafp at_p afb_p cap_cmim w=20.6u l=20.6u
xcasn at_n asb_n cap_cmim w=19.95u l=19.95u
xcafn at_n afb_n cap_cmim w=20.6u l=20.6u
xcbsp bt_p bsb_p cap_cmim w=19.95u l=19.95u
xcbfp bt_p bfb_p cap_cmim w=20.6u l=20.6u
xcbsn bt_n bsb_n cap_cmim w=19.95u l=19.95u
xcbfn bt_n bfb_n cap_cmim w=20.6u l=20.6u

* gate loads of the cmfb and both comparators on the phases that the switch block does not take
xload_ph1 vcm ph1_h vcm 0 sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xload_ph1b vcm ph1_hb vcm avdd sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xload_ph1bn vrefp ph1_hb vrefp 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ph1c vcm ph1_h vcm 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_ph1cp vcm ph1_h vcm avdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_ph2 vcm ph2_h vcm 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ph2b vcm ph2_hb vcm avdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_ph2e vcm ph2e_h vcm 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_ph2eb vcm ph2e_hb vcm avdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_cin inp cin_h inp 0 sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_cinb inp cin_hb inp avdd sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xload_cres outp cres_h outp 0 sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_cresb outp cres_hb outp avdd sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* gate wiring
cw_ph1 ph1_h 0 10f
cwb_ph1 ph1_hb 0 10f
cw_ph2 ph2_h 0 10f
cwb_ph2 ph2_hb 0 10f
cw_ph2e ph2e_h 0 10f
cwb_ph2e ph2e_hb 0 10f
cw_cin cin_h 0 10f
cwb_cin cin_hb 0 10f
cw_cres cres_h 0 10f
cwb_cres cres_hb 0 10f
cw_a_top a_top_h 0 10f
cwb_a_top a_top_hb 0 10f
cw_a_sum a_sum_h 0 10f
cwb_a_sum a_sum_hb 0 10f
cw_a_in a_in_h 0 10f
cwb_a_in a_in_hb 0 10f
cw_a_vcm a_vcm_h 0 10f
cwb_a_vcm a_vcm_hb 0 10f
cw_a_res a_res_h 0 10f
cwb_a_res a_res_hb 0 10f
cw_a_fb a_fb_h 0 10f
cwb_a_fb a_fb_hb 0 10f
cw_a_dp a_dp_h 0 10f
cwb_a_dp a_dp_hb 0 10f
cw_a_dn a_dn_h 0 10f
cwb_a_dn a_dn_hb 0 10f
cw_a_dz a_dz_h 0 10f
cwb_a_dz a_dz_hb 0 10f
cw_b_top b_top_h 0 10f
cwb_b_top b_top_hb 0 10f
cw_b_sum b_sum_h 0 10f
cwb_b_sum b_sum_hb 0 10f
cw_b_vcm b_vcm_h 0 10f
cwb_b_vcm b_vcm_hb 0 10f
cw_b_res b_res_h 0 10f
cwb_b_res b_res_hb 0 10f
cw_b_fb b_fb_h 0 10f
cwb_b_fb b_fb_hb 0 10f
cw_b_dp b_dp_h 0 10f
cwb_b_dp b_dp_hb 0 10f
cw_b_dn b_dn_h 0 10f
cwb_b_dn b_dn_hb 0 10f
cw_b_dz b_dz_h 0 10f
cwb_b_dz b_dz_hb 0 10f

* analog nets from sources through their impedance
vcm_src vcm_pin 0 {vdd/2}
rcm vcm_pin vcm 1k
ccm vcm 0 10p
vx_src vx_pin 0 1.2
rx vx_pin vx 1k
cx vx 0 10p
vref_src vrefp_pin 0 1.0
rref vrefp_pin vrefp 25
cref vrefp 0 100n
vmid_src vmid_pin 0 0.5
rmid vmid_pin vmid 1k
cmid vmid 0 10p
vinp_src inp_pin 0 {vdd/2+0.2}
rinp inp_pin inp 100
vinn_src inn_pin 0 {vdd/2-0.2}
rinn inn_pin inn 100
vout_src out_pin 0 {vdd/2}
routp out_pin outp 500
routn out_pin outn 500
coutp outp 0 0.5p
coutn outn 0 0.5p
vsum_src sum_pin 0 0.8
rsump sum_pin sump 100k
rsumn sum_pin sumn 100k
csump sump 0 0.2p
csumn sumn 0 0.2p

* cold corners find no operating point without a shunt on every node
.option rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
option numdgt=7
save avdd dvdd clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo ph1_h ph1_hb ph2_h ph2_hb ph2e_h ph2e_hb cin_h cin_hb cres_h cres_hb a_top_h a_top_hb a_sum_h a_sum_hb a_in_h a_in_hb a_vcm_h a_vcm_hb a_res_h a_res_hb a_fb_h a_fb_hb a_dp_h a_dp_hb a_dn_h a_dn_hb a_dz_h a_dz_hb b_top_h b_top_hb b_sum_h b_sum_hb b_vcm_h b_vcm_hb b_res_h b_res_hb b_fb_h b_fb_hb b_dp_h b_dp_hb b_dn_h b_dn_hb b_dz_h b_dz_hb
* the trapezoidal rule takes about a third less cpu than gear here, and the edges set the
* step, so a 10 ns maximum step only thins the flat stretches
option method=trap klu
tran 0.1n 3883.3n 0 10n
wrdata phases.txt v(avdd) v(dvdd) v(clk) v(run) v(samp_in) v(cal) v(amp_a) v(amp_b) v(force) v(force_hi) v(rst_a) v(rst_b) v(hi) v(lo) v(ph1_h) v(ph1_hb) v(ph2_h) v(ph2_hb) v(ph2e_h) v(ph2e_hb) v(cin_h) v(cin_hb) v(cres_h) v(cres_hb) v(a_top_h) v(a_top_hb) v(a_sum_h) v(a_sum_hb) v(a_in_h) v(a_in_hb) v(a_vcm_h) v(a_vcm_hb) v(a_res_h) v(a_res_hb) v(a_fb_h) v(a_fb_hb) v(a_dp_h) v(a_dp_hb) v(a_dn_h) v(a_dn_hb) v(a_dz_h) v(a_dz_hb) v(b_top_h) v(b_top_hb) v(b_sum_h) v(b_sum_hb) v(b_vcm_h) v(b_vcm_hb) v(b_res_h) v(b_res_hb) v(b_fb_h) v(b_fb_hb) v(b_dp_h) v(b_dp_hb) v(b_dn_h) v(b_dn_hb) v(b_dz_h) v(b_dz_hb)
.endc

.end
