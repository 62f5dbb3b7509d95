adc_logic in d_cosim: start-up sequence and first conversions with every decision +1

.param period=166.667n

vdvdd dvdd 0 {dvdd}
vclk clk_source 0 pulse(0 {dvdd} 100n 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 400n 0 401n {dvdd})
rrst rst_source rst_n 50

.include ../../spice/adc_logic.spice

* hi held high makes every Dd zero, so the search ends at its upper bound (radix 146800),
* and then code is 779 and code_uncal 808; swapped hi and lo would give 245 and 216
rhi dvdd hi 1k
rlo lo 0 1k

xlogic dvdd 0 clk rst_n hi lo run samp_in cal amp_a amp_b force force_hi rst_a rst_b valid cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code_uncal0 code_uncal1 code_uncal2 code_uncal3 code_uncal4 code_uncal5 code_uncal6 code_uncal7
+ code_uncal8 code_uncal9
+ radix0 radix1 radix2 radix3 radix4 radix5 radix6 radix7 radix8 radix9 radix10 radix11 radix12
+ radix13 radix14 radix15 radix16 radix17 adc_logic

* clockgen input load
crun run 0 5f
csamp samp_in 0 5f
ccal cal 0 5f
campa amp_a 0 5f
campb amp_b 0 5f
cforce force 0 5f
cforcehi force_hi 0 5f
crsta rst_a 0 5f
crstb rst_b 0 5f

.tran 0.2n {400*period}

* sequence in clock cycles from the first rising edge of run
.meas tran warm_time trig v(run) val={dvdd/2} rise=1 targ v(run) val={dvdd/2} fall=1
.meas tran cal_time trig v(run) val={dvdd/2} rise=1 targ v(cal) val={dvdd/2} rise=1
.meas tran force_hi_time trig v(run) val={dvdd/2} rise=1 targ v(force_hi) val={dvdd/2} rise=1
.meas tran done_time trig v(run) val={dvdd/2} rise=1 targ v(cal_done) val={dvdd/2} rise=1
.meas tran valid_time trig v(valid) val={dvdd/2} rise=1 targ v(valid) val={dvdd/2} rise=2
.meas tran warm_cycles param='warm_time/period'
.meas tran cal_start_cycle param='cal_time/period'
.meas tran force_hi_cycle param='force_hi_time/period'
.meas tran cal_done_cycle param='done_time/period'
.meas tran valid_period_cycles param='valid_time/period'

* control edges in the first calibration conversion
.meas tran amp_a_time trig v(amp_a) val={dvdd/2} rise=1 targ v(amp_a) val={dvdd/2} fall=1
.meas tran rst_b_time trig v(clk) val={dvdd/2} fall=1 td=16.633u targ v(rst_b) val={dvdd/2} fall=1 td=16.633u
.meas tran amp_a_rise_time trig v(clk) val={dvdd/2} rise=1 td=16.833u targ v(amp_a) val={dvdd/2} rise=1 td=16.833u
.meas tran edge_time trig v(amp_a) val={0.1*dvdd} rise=1 targ v(amp_a) val={0.9*dvdd} rise=1
.meas tran amp_a_width_ns param='amp_a_time*1e9'
.meas tran rst_b_after_clk_fall_ns param='rst_b_time*1e9'
.meas tran amp_a_after_clk_rise_ns param='amp_a_rise_time*1e9'
.meas tran output_rise_ns param='edge_time*1e9'

* code and radix at the end
.meas tran code0_level find v(code0) at={399*period}
.meas tran code1_level find v(code1) at={399*period}
.meas tran code2_level find v(code2) at={399*period}
.meas tran code3_level find v(code3) at={399*period}
.meas tran code4_level find v(code4) at={399*period}
.meas tran code5_level find v(code5) at={399*period}
.meas tran code6_level find v(code6) at={399*period}
.meas tran code7_level find v(code7) at={399*period}
.meas tran code8_level find v(code8) at={399*period}
.meas tran code9_level find v(code9) at={399*period}
.meas tran code_uncal0_level find v(code_uncal0) at={399*period}
.meas tran code_uncal1_level find v(code_uncal1) at={399*period}
.meas tran code_uncal2_level find v(code_uncal2) at={399*period}
.meas tran code_uncal3_level find v(code_uncal3) at={399*period}
.meas tran code_uncal4_level find v(code_uncal4) at={399*period}
.meas tran code_uncal5_level find v(code_uncal5) at={399*period}
.meas tran code_uncal6_level find v(code_uncal6) at={399*period}
.meas tran code_uncal7_level find v(code_uncal7) at={399*period}
.meas tran code_uncal8_level find v(code_uncal8) at={399*period}
.meas tran code_uncal9_level find v(code_uncal9) at={399*period}
.meas tran radix0_level find v(radix0) at={399*period}
.meas tran radix1_level find v(radix1) at={399*period}
.meas tran radix2_level find v(radix2) at={399*period}
.meas tran radix3_level find v(radix3) at={399*period}
.meas tran radix4_level find v(radix4) at={399*period}
.meas tran radix5_level find v(radix5) at={399*period}
.meas tran radix6_level find v(radix6) at={399*period}
.meas tran radix7_level find v(radix7) at={399*period}
.meas tran radix8_level find v(radix8) at={399*period}
.meas tran radix9_level find v(radix9) at={399*period}
.meas tran radix10_level find v(radix10) at={399*period}
.meas tran radix11_level find v(radix11) at={399*period}
.meas tran radix12_level find v(radix12) at={399*period}
.meas tran radix13_level find v(radix13) at={399*period}
.meas tran radix14_level find v(radix14) at={399*period}
.meas tran radix15_level find v(radix15) at={399*period}
.meas tran radix16_level find v(radix16) at={399*period}
.meas tran radix17_level find v(radix17) at={399*period}
.meas tran code param='(code0_level*1 + code1_level*2 + code2_level*4 + code3_level*8 +
+ code4_level*16 + code5_level*32 + code6_level*64 + code7_level*128 + code8_level*256 +
+ code9_level*512)/dvdd'
.meas tran radix param='(radix0_level*1 + radix1_level*2 + radix2_level*4 + radix3_level*8 +
+ radix4_level*16 + radix5_level*32 + radix6_level*64 + radix7_level*128 + radix8_level*256 +
+ radix9_level*512 + radix10_level*1024 + radix11_level*2048 + radix12_level*4096 +
+ radix13_level*8192 + radix14_level*16384 + radix15_level*32768 + radix16_level*65536 +
+ radix17_level*131072)/dvdd'
.meas tran code_uncal param='(code_uncal0_level*1 + code_uncal1_level*2 + code_uncal2_level*4 +
+ code_uncal3_level*8 + code_uncal4_level*16 + code_uncal5_level*32 + code_uncal6_level*64 +
+ code_uncal7_level*128 + code_uncal8_level*256 + code_uncal9_level*512)/dvdd'
.end
