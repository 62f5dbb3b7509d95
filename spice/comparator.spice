.subckt comparator avdd avss vin_p vin_n vres_p vres_n vrefp vcm out outb ph1 ph1b ph2e ph2eb cin cinb cres cresb

* input capacitors, eight units a side
xcin_p1 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_p2 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_p3 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_p4 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_p5 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_p6 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_p7 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_p8 top_p bot_p cap_cmim w=2.58u l=2.58u
xcin_n1 top_n bot_n cap_cmim w=2.58u l=2.58u
xcin_n2 top_n bot_n cap_cmim w=2.58u l=2.58u
xcin_n3 top_n bot_n cap_cmim w=2.58u l=2.58u
xcin_n4 top_n bot_n cap_cmim w=2.58u l=2.58u
xcin_n5 top_n bot_n cap_cmim w=2.58u l=2.58u
xcin_n6 top_n bot_n cap_cmim w=2.58u l=2.58u
xcin_n7 top_n bot_n cap_cmim w=2.58u l=2.58u
xcin_n8 top_n bot_n cap_cmim w=2.58u l=2.58u

* threshold shift, one unit a side so that 2 vrefp/8 = vrefp/4
xcshift_p top_p shift_p cap_cmim w=2.58u l=2.58u
xcshift_n top_n shift_n cap_cmim w=2.58u l=2.58u

* top plates to vcm
xmn_top_p top_p ph2e vcm avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, injects on the floating plate
xmp_top_p top_p ph2eb vcm avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_top_n top_n ph2e vcm avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_top_n top_n ph2eb vcm avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom plates
xmn_in_p bot_p cin vin_p avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ tracks a mid-rail input at 2.7 V
xmp_in_p bot_p cinb vin_p avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_in_n bot_n cin vin_n avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_in_n bot_n cinb vin_n avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_res_p bot_p cres vres_p avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_res_p bot_p cresb vres_p avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_res_n bot_n cres vres_n avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_res_n bot_n cresb vres_n avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_cm_p bot_p ph1 vcm avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_cm_p bot_p ph1b vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_cm_n bot_n ph1 vcm avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_cm_n bot_n ph1b vcm avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shift plates swap from (avss, vrefp) to (vrefp, avss) at ph1
xmn_shift_p0 shift_p ph1b avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_shift_p1 shift_p ph1 vrefp avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_shift_n0 shift_n ph1b vrefp avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_shift_n1 shift_n ph1 avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch clock
* the bottom and shift plates move on ph1 itself and must settle before the latch fires,
* so the clock passes three long-channel stages first
xmn_ck1 clk_1 ph1 avss avss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ck1 clk_1 ph1 avdd avdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_ck2 clk_2 clk_1 avss avss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ck2 clk_2 clk_1 avdd avdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_ck3 clk_n clk_2 avss avss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_ck3 clk_n clk_2 avdd avdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_ck4 clk clk_n avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_ck4 clk clk_n avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* strongarm
xmn_tail tail clk avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_in_a drain_a top_n tail avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4 um2 a side for offset
xmn_in_b drain_b top_p tail avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4 um2 a side for offset
xmn_x_a latch_a latch_b drain_a avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_x_b latch_b latch_a drain_b avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_x_a latch_a latch_b avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_x_b latch_b latch_a avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_rst_a latch_a clk avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_rst_b latch_b clk avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_rst_da drain_a clk avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_rst_db drain_b clk avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set and reset
xmn_s set latch_a avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_s set latch_a avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_r reset latch_b avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_r reset latch_b avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* sr latch, q = nor(reset, qb), qb = nor(set, q)
xmn_qa q reset avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_qb q qb avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_qa q_mid reset avdd avdd sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmp_qb q qb q_mid avdd sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmn_qba qb set avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn_qbb qb q avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_qba qb_mid set avdd avdd sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmp_qbb qb q qb_mid avdd sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* outputs
xmn_out out qb avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_out out qb avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn_outb outb q avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp_outb outb q avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* wiring, equal on both sides
cw1 top_p avss 3f
cw2 top_n avss 3f
cw3 bot_p avss 3f
cw4 bot_n avss 3f
cw5 shift_p avss 1f
cw6 shift_n avss 1f
cw7 tail avss 2f
cw8 drain_a avss 1f
cw9 drain_b avss 1f
cw10 latch_a avss 2f
cw11 latch_b avss 2f
cw12 clk_n avss 2f
cw13 clk_1 avss 2f
cw14 clk_2 avss 2f
cw15 clk avss 3f
cw16 set avss 1f
cw17 reset avss 1f
cw18 q avss 2f
cw19 qb avss 2f
cw20 out avss 2f
cw21 outb avss 2f

.ends comparator
