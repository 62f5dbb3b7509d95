.subckt adc_logic dvdd dvss clk rst_n hi lo run samp_in cal amp_a amp_b force force_hi rst_a rst_b
+ valid cal_done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_uncal0 code_uncal1
+ code_uncal2 code_uncal3 code_uncal4 code_uncal5 code_uncal6 code_uncal7 code_uncal8 code_uncal9
+ radix0 radix1 radix2 radix3 radix4 radix5 radix6 radix7 radix8 radix9 radix10 radix11 radix12
+ radix13 radix14 radix15 radix16 radix17

* inputs, threshold at mid supply
cin_clk clk dvss 2f
cin_rst_n rst_n dvss 2f
cin_hi hi dvss 2f
cin_lo lo dvss 2f
ain [clk rst_n hi lo] [d_clk d_rst_n d_hi d_lo] input_bridge
.model input_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* Include this file from the deck and keep adc_logic out of [library] cells, because
* signoff puts in the project root for $ROOT in a deck and its includes but not in a cell.
adut [d_clk d_rst_n d_hi d_lo] [d_run d_samp_in d_cal d_amp_a d_amp_b d_force d_force_hi d_rst_a
+ d_rst_b d_valid d_cal_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_code_uncal9 d_code_uncal8 d_code_uncal7 d_code_uncal6 d_code_uncal5 d_code_uncal4
+ d_code_uncal3 d_code_uncal2 d_code_uncal1 d_code_uncal0 d_radix17 d_radix16 d_radix15 d_radix14
+ d_radix13 d_radix12 d_radix11 d_radix10 d_radix9 d_radix8 d_radix7 d_radix6 d_radix5 d_radix4
+ d_radix3 d_radix2 d_radix1 d_radix0] adc_logic_cosim
.model adc_logic_cosim d_cosim simulation="$ROOT/build/adc_logic.so" delay=10p

aout [d_run d_samp_in d_cal d_amp_a d_amp_b d_force d_force_hi d_rst_a d_rst_b d_valid d_cal_done
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_code_uncal9
+ d_code_uncal8 d_code_uncal7 d_code_uncal6 d_code_uncal5 d_code_uncal4 d_code_uncal3 d_code_uncal2
+ d_code_uncal1 d_code_uncal0 d_radix17 d_radix16 d_radix15 d_radix14 d_radix13 d_radix12 d_radix11
+ d_radix10 d_radix9 d_radix8 d_radix7 d_radix6 d_radix5 d_radix4 d_radix3 d_radix2 d_radix1
+ d_radix0] [run samp_in cal amp_a amp_b force force_hi rst_a rst_b valid cal_done code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 code_uncal9 code_uncal8 code_uncal7 code_uncal6
+ code_uncal5 code_uncal4 code_uncal3 code_uncal2 code_uncal1 code_uncal0 radix17 radix16 radix15
+ radix14 radix13 radix12 radix11 radix10 radix9 radix8 radix7 radix6 radix5 radix4 radix3 radix2
+ radix1 radix0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n

* wire loads towards clockgen
cw_run run dvss 3f
cw_samp_in samp_in dvss 3f
cw_cal cal dvss 3f
cw_amp_a amp_a dvss 3f
cw_amp_b amp_b dvss 3f
cw_force force dvss 3f
cw_force_hi force_hi dvss 3f
cw_rst_a rst_a dvss 3f
cw_rst_b rst_b dvss 3f
cw_valid valid dvss 3f
cw_cal_done cal_done dvss 3f
.ends adc_logic
