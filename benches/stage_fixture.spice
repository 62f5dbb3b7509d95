.param tclk={1/6meg}
* cycle 0 starts once the reference pin has settled to 0.2 uV (25 ohm into 100 nF, 15.7 time
* constants), so the residue does not follow a creeping reference during a long amplify phase
.param t0=40u
.param idle_wait=0

* supplies, reference and bias
* dvdd is up before avdd ramps, because with both ramping together the 22 level shifters
* resolve at once when their hold releases and the run stops at fast_cold; the power-up
* order itself is the whole-converter run's case
vsupply avdd 0 pwl(0 0 0.25u 0 0.75u {vdd})
vlogic dvdd 0 pwl(0 0 0.25u {dvdd})
vref reference 0 pwl(0 0 0.25u 0 0.75u 1.0)
rref reference vrefp 25
cref vrefp 0 100n
ibias avdd ibias pwl(0 0 0.25u 0 0.75u 10u)
rbias avdd ibias 10meg

* clock high (phase 1) except in the low halves of 8 warm-up cycles, which end idle_wait
* before cycle 0, of cycle 0, and of cycle 1, whose amplify phase lasts thold.
* the warm-up is written out, because a periodic pulse source delayed by some microseconds
* stopped the run with 'timestep too small' at its second period in every variant tried.
.param warmup={t0-idle_wait-8*tclk}
vclock_high clock_high 0 {dvdd}
vwarmup clock_warm clock_high pwl(0 0
+ {warmup+0.5*tclk} 0 {warmup+0.5*tclk+1n} {-dvdd} {warmup+1*tclk} {-dvdd} {warmup+1*tclk+1n} 0
+ {warmup+1.5*tclk} 0 {warmup+1.5*tclk+1n} {-dvdd} {warmup+2*tclk} {-dvdd} {warmup+2*tclk+1n} 0
+ {warmup+2.5*tclk} 0 {warmup+2.5*tclk+1n} {-dvdd} {warmup+3*tclk} {-dvdd} {warmup+3*tclk+1n} 0
+ {warmup+3.5*tclk} 0 {warmup+3.5*tclk+1n} {-dvdd} {warmup+4*tclk} {-dvdd} {warmup+4*tclk+1n} 0
+ {warmup+4.5*tclk} 0 {warmup+4.5*tclk+1n} {-dvdd} {warmup+5*tclk} {-dvdd} {warmup+5*tclk+1n} 0
+ {warmup+5.5*tclk} 0 {warmup+5.5*tclk+1n} {-dvdd} {warmup+6*tclk} {-dvdd} {warmup+6*tclk+1n} 0
+ {warmup+6.5*tclk} 0 {warmup+6.5*tclk+1n} {-dvdd} {warmup+7*tclk} {-dvdd} {warmup+7*tclk+1n} 0
+ {warmup+7.5*tclk} 0 {warmup+7.5*tclk+1n} {-dvdd} {warmup+8*tclk} {-dvdd} {warmup+8*tclk+1n} 0)
vcycle0 clock_zero clock_warm pulse(0 {-dvdd} {t0+tclk/2} 1n 1n {tclk/2-1n} {tclk} 1)
vcycle1 clock clock_zero pulse(0 {-dvdd} {t0+1.5*tclk} 1n 1n {thold-1n} {thold+tclk} 1)
rclock clock clk 50

* logic controls, 0.3 ns after the clock edges that move them, as the logic's bridges do.
* samp_in is high in the warm-up as well, so the ota outputs stay shorted there.
.param tcycle0={t0+0.3n}
.param tcycle1={t0+tclk+0.3n}
.param twarmup={warmup+0.3n}
vrun run 0 {dvdd}
vsample sample 0 pwl(0 0 {twarmup} 0 {twarmup+0.2n} {dvdd} {tcycle1} {dvdd} {tcycle1+0.2n} 0)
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

* stage input, ramped with avdd so that no pin sits above a supply that is still low
vinp inp_source 0 pwl(0 0 0.25u 0 0.75u {vdd/2+common_shift+vin/2})
vinn inn_source 0 pwl(0 0 0.25u 0 0.75u {vdd/2+common_shift-vin/2})
rinp inp_source inp 100
rinn inn_source inn 100

xanalog avdd 0 dvdd 0 inp inn vrefp ibias clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo analog

