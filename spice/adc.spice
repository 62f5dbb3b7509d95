.include analog.spice
.include adc_logic.spice

.subckt adc avdd avss dvdd dvss inp inn vrefp ibias clk rst_n
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid cal_done

xanalog avdd avss dvdd dvss inp inn vrefp ibias clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo analog

* sequencer, calibration and correction
xlogic dvdd dvss clk rst_n hi lo run samp_in cal amp_a amp_b force force_hi rst_a rst_b valid cal_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code_uncal0 code_uncal1 code_uncal2 code_uncal3 code_uncal4 code_uncal5 code_uncal6 code_uncal7 code_uncal8 code_uncal9
+ radix0 radix1 radix2 radix3 radix4 radix5 radix6 radix7 radix8 radix9 radix10 radix11 radix12 radix13 radix14 radix15 radix16 radix17
+ adc_logic

.ends adc
