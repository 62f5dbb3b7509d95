.param tclk={1/6meg}
* the clock starts once the reference pin has settled (25 ohm into 100 nF)
.param t0=22u
.param thold=1u

* supplies, reference and bias
vsupply avdd 0 pwl(0 0 0.5u {vdd})
vlogic dvdd 0 pwl(0 0 0.5u {dvdd})
vref reference 0 pwl(0 0 0.5u 1.0)
rref reference vrefp 25
cref vrefp 0 100n
ibias avdd ibias pwl(0 0 0.5u 10u)
rbias avdd ibias 10meg

* clock held high (phase 1) while the reference settles, eleven idle cycles, cycle 0,
* then cycle 1 with its amplify phase held for thold
vpulses pulses 0 pulse(0 {dvdd} {t0} 1n 1n {tclk/2-1n} {tclk} 13)
vhold held pulses pwl(0 {dvdd} {t0} {dvdd} {t0+1n} 0)
vlast clock held pwl(0 0 {t0+12.5*tclk+thold} 0 {t0+12.5*tclk+thold+1n} {dvdd})
rclock clock clk 50

* logic controls, a few ns after the clock edges that move them
.param tcycle0={t0+11*tclk+3n}
.param tcycle1={t0+12*tclk+3n}
vrun run 0 {dvdd}
vsample sample 0 pwl(0 0 {tcycle0} 0 {tcycle0+0.2n} {dvdd} {tcycle1} {dvdd} {tcycle1+0.2n} 0)
vamp amplify 0 pwl(0 0 {tcycle1} 0 {tcycle1+0.2n} {dvdd})
vreset_a reset_a 0 pwl(0 {dvdd} {tcycle0+tclk/2} {dvdd} {tcycle0+tclk/2+0.2n} 0)
rsample sample samp_in 1k
ramp amplify amp_a 1k
bforce force_source 0 v = v(amplify)*force_enable
bforce_hi force_hi_source 0 v = v(amplify)*force_level
rforce force_source force 1k
rforce_hi force_hi_source force_hi 1k
rreset_a reset_a rst_a 1k
rcal 0 cal 1k
ramp_b 0 amp_b 1k
rreset_b dvdd rst_b 1k

* stage input
vinp inp_source 0 {vdd/2+common_shift+vin/2}
vinn inn_source 0 {vdd/2+common_shift-vin/2}
rinp inp_source inp 100
rinn inn_source inn 100

xanalog avdd 0 dvdd 0 inp inn vrefp ibias clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo analog

