summing-node common mode in amplify for d = +1, 0 and -1, second of two rounds

.include spice/analog.spice

.param tclk={1/6meg}
* cycle 0 starts once the reference pin has crept to within 0.1 mv of 1 v (25 ohm into 100 nf),
* because d = +/-1 take the reference pin and d = 0 takes vmid, and a pin still charging
* between the three amplify phases would show up in the spread
.param t0=24u

* supplies, reference and bias, dvdd up first as in the other stage benches
vsupply avdd 0 pwl(0 0 0.25u 0 0.75u {vdd})
vlogic dvdd 0 pwl(0 0 0.25u {dvdd})
vref reference 0 pwl(0 0 0.25u 0 0.75u 1.0)
rref reference vrefp 25
cref vrefp 0 100n
ibias avdd ibias pwl(0 0 0.25u 0 0.75u 10u)
rbias avdd ibias 10meg

* clock, two warm-up cycles and then cycles 0 to 11, the amplify phase of cycle 11 held to the end
vclock clock 0 pwl(0 {dvdd}
+ {t0-1.5*tclk} {dvdd} {t0-1.5*tclk+1n} 0 {t0-1*tclk} 0 {t0-1*tclk+1n} {dvdd}
+ {t0-0.5*tclk} {dvdd} {t0-0.5*tclk+1n} 0 {t0} 0 {t0+1n} {dvdd}
+ {t0+0.5*tclk} {dvdd} {t0+0.5*tclk+1n} 0 {t0+1*tclk} 0 {t0+1*tclk+1n} {dvdd}
+ {t0+1.5*tclk} {dvdd} {t0+1.5*tclk+1n} 0 {t0+2*tclk} 0 {t0+2*tclk+1n} {dvdd}
+ {t0+2.5*tclk} {dvdd} {t0+2.5*tclk+1n} 0 {t0+3*tclk} 0 {t0+3*tclk+1n} {dvdd}
+ {t0+3.5*tclk} {dvdd} {t0+3.5*tclk+1n} 0 {t0+4*tclk} 0 {t0+4*tclk+1n} {dvdd}
+ {t0+4.5*tclk} {dvdd} {t0+4.5*tclk+1n} 0 {t0+5*tclk} 0 {t0+5*tclk+1n} {dvdd}
+ {t0+5.5*tclk} {dvdd} {t0+5.5*tclk+1n} 0 {t0+6*tclk} 0 {t0+6*tclk+1n} {dvdd}
+ {t0+6.5*tclk} {dvdd} {t0+6.5*tclk+1n} 0 {t0+7*tclk} 0 {t0+7*tclk+1n} {dvdd}
+ {t0+7.5*tclk} {dvdd} {t0+7.5*tclk+1n} 0 {t0+8*tclk} 0 {t0+8*tclk+1n} {dvdd}
+ {t0+8.5*tclk} {dvdd} {t0+8.5*tclk+1n} 0 {t0+9*tclk} 0 {t0+9*tclk+1n} {dvdd}
+ {t0+9.5*tclk} {dvdd} {t0+9.5*tclk+1n} 0 {t0+10*tclk} 0 {t0+10*tclk+1n} {dvdd}
+ {t0+10.5*tclk} {dvdd} {t0+10.5*tclk+1n} 0 {t0+11*tclk} 0 {t0+11*tclk+1n} {dvdd}
+ {t0+11.5*tclk} {dvdd} {t0+11.5*tclk+1n} 0)
rclock clock clk 50

* logic controls, 0.3 ns after the clock edges that move them
* array a samples in the even cycles and amplifies in the odd ones: d = +1 in cycles 1 and 7,
* d = 0 (no comparator fires at 0 v in) in 3 and 9, d = -1 in 5 and 11
.param tw={t0-2*tclk+0.3n}
.param tk={t0+0.3n}
vrun run 0 {dvdd}
vsample sample 0 pwl(0 0 {tw} 0 {tw+0.2n} {dvdd}
+ {tk+1*tclk} {dvdd} {tk+1*tclk+0.2n} 0 {tk+2*tclk} 0 {tk+2*tclk+0.2n} {dvdd}
+ {tk+3*tclk} {dvdd} {tk+3*tclk+0.2n} 0 {tk+4*tclk} 0 {tk+4*tclk+0.2n} {dvdd}
+ {tk+5*tclk} {dvdd} {tk+5*tclk+0.2n} 0 {tk+6*tclk} 0 {tk+6*tclk+0.2n} {dvdd}
+ {tk+7*tclk} {dvdd} {tk+7*tclk+0.2n} 0 {tk+8*tclk} 0 {tk+8*tclk+0.2n} {dvdd}
+ {tk+9*tclk} {dvdd} {tk+9*tclk+0.2n} 0 {tk+10*tclk} 0 {tk+10*tclk+0.2n} {dvdd}
+ {tk+11*tclk} {dvdd} {tk+11*tclk+0.2n} 0)
vamp amplify 0 pwl(0 0
+ {tk+1*tclk} 0 {tk+1*tclk+0.2n} {dvdd} {tk+2*tclk} {dvdd} {tk+2*tclk+0.2n} 0
+ {tk+3*tclk} 0 {tk+3*tclk+0.2n} {dvdd} {tk+4*tclk} {dvdd} {tk+4*tclk+0.2n} 0
+ {tk+5*tclk} 0 {tk+5*tclk+0.2n} {dvdd} {tk+6*tclk} {dvdd} {tk+6*tclk+0.2n} 0
+ {tk+7*tclk} 0 {tk+7*tclk+0.2n} {dvdd} {tk+8*tclk} {dvdd} {tk+8*tclk+0.2n} 0
+ {tk+9*tclk} 0 {tk+9*tclk+0.2n} {dvdd} {tk+10*tclk} {dvdd} {tk+10*tclk+0.2n} 0
+ {tk+11*tclk} 0 {tk+11*tclk+0.2n} {dvdd})
vforce force_source 0 pwl(0 0
+ {tk+1*tclk} 0 {tk+1*tclk+0.2n} {dvdd} {tk+2*tclk} {dvdd} {tk+2*tclk+0.2n} 0
+ {tk+5*tclk} 0 {tk+5*tclk+0.2n} {dvdd} {tk+6*tclk} {dvdd} {tk+6*tclk+0.2n} 0
+ {tk+7*tclk} 0 {tk+7*tclk+0.2n} {dvdd} {tk+8*tclk} {dvdd} {tk+8*tclk+0.2n} 0
+ {tk+11*tclk} 0 {tk+11*tclk+0.2n} {dvdd})
vforce_hi force_hi_source 0 pwl(0 0
+ {tk+1*tclk} 0 {tk+1*tclk+0.2n} {dvdd} {tk+2*tclk} {dvdd} {tk+2*tclk+0.2n} 0
+ {tk+7*tclk} 0 {tk+7*tclk+0.2n} {dvdd} {tk+8*tclk} {dvdd} {tk+8*tclk+0.2n} 0)
vreset_a reset_a 0 pwl(0 {dvdd}
+ {tk+0.5*tclk} {dvdd} {tk+0.5*tclk+0.2n} 0 {tk+1.5*tclk} 0 {tk+1.5*tclk+0.2n} {dvdd}
+ {tk+2.5*tclk} {dvdd} {tk+2.5*tclk+0.2n} 0 {tk+3.5*tclk} 0 {tk+3.5*tclk+0.2n} {dvdd}
+ {tk+4.5*tclk} {dvdd} {tk+4.5*tclk+0.2n} 0 {tk+5.5*tclk} 0 {tk+5.5*tclk+0.2n} {dvdd}
+ {tk+6.5*tclk} {dvdd} {tk+6.5*tclk+0.2n} 0 {tk+7.5*tclk} 0 {tk+7.5*tclk+0.2n} {dvdd}
+ {tk+8.5*tclk} {dvdd} {tk+8.5*tclk+0.2n} 0 {tk+9.5*tclk} 0 {tk+9.5*tclk+0.2n} {dvdd}
+ {tk+10.5*tclk} {dvdd} {tk+10.5*tclk+0.2n} 0)
rsample sample samp_in 1k
ramp amplify amp_a 1k
rforce force_source force 1k
rforce_hi force_hi_source force_hi 1k
rreset_a reset_a rst_a 1k
rcal 0 cal 1k
ramp_b 0 amp_b 1k
rreset_b dvdd rst_b 1k

* stage input, +0.5, 0 and -0.5 v differential a round, stepped in phase 1 of each sampling
* cycle while the input switches are open, and ramped with avdd at power-up
.param vhi={vdd/2+0.25}
.param vlo={vdd/2-0.25}
.param vmd={vdd/2}
.param ts={t0+0.25*tclk}
vinp inp_source 0 pwl(0 0 0.25u 0 0.75u {vhi}
+ {ts+2*tclk} {vhi} {ts+2*tclk+1n} {vmd} {ts+4*tclk} {vmd} {ts+4*tclk+1n} {vlo}
+ {ts+6*tclk} {vlo} {ts+6*tclk+1n} {vhi} {ts+8*tclk} {vhi} {ts+8*tclk+1n} {vmd}
+ {ts+10*tclk} {vmd} {ts+10*tclk+1n} {vlo})
vinn inn_source 0 pwl(0 0 0.25u 0 0.75u {vlo}
+ {ts+2*tclk} {vlo} {ts+2*tclk+1n} {vmd} {ts+4*tclk} {vmd} {ts+4*tclk+1n} {vhi}
+ {ts+6*tclk} {vhi} {ts+6*tclk+1n} {vlo} {ts+8*tclk} {vlo} {ts+8*tclk+1n} {vmd}
+ {ts+10*tclk} {vmd} {ts+10*tclk+1n} {vhi})
rinp inp_source inp 100
rinn inn_source inn 100

xanalog avdd 0 dvdd 0 inp inn vrefp ibias clk run samp_in cal amp_a amp_b force force_hi rst_a rst_b hi lo analog

.csparam tend={t0+11.5*tclk+100n}
.csparam threshold={vdd/2}
.csparam tplus={t0+7*tclk}
.csparam tzero={t0+9*tclk}
.csparam tminus={t0+11*tclk}
.options klu
.save v(xanalog.sump) v(xanalog.sumn) v(xanalog.outp) v(xanalog.outn) v(xanalog.a_sum) v(xanalog.vmid) v(vrefp)

.control
tran 0.5n $&tend 0 20n

let summing_cm = (v(xanalog.sump) + v(xanalog.sumn))/2
let residue = v(xanalog.outp) - v(xanalog.outn)
let vmid_error = v(xanalog.vmid) - v(vrefp)/2

* round two, 70 ns into each amplify phase
meas tran tamp_plus when v(xanalog.a_sum)=$&threshold rise=1 td=$&tplus
meas tran tamp_zero when v(xanalog.a_sum)=$&threshold rise=1 td=$&tzero
meas tran tamp_minus when v(xanalog.a_sum)=$&threshold rise=1 td=$&tminus
let t70_plus = tamp_plus + 70n
let t70_zero = tamp_zero + 70n
let t70_minus = tamp_minus + 70n
meas tran sum_cm_plus_v find summing_cm at=$&t70_plus
meas tran sum_cm_zero_v find summing_cm at=$&t70_zero
meas tran sum_cm_minus_v find summing_cm at=$&t70_minus
meas tran residue_zero find residue at=$&t70_zero
meas tran vmid_zero find vmid_error at=$&t70_zero
meas tran vmid_peak max vmid_error from=$&tamp_zero to=$&t70_zero

* spread of the three
let highest = sum_cm_plus_v
let lowest = sum_cm_plus_v
foreach value $&sum_cm_zero_v $&sum_cm_minus_v
  if $value > highest
    let highest = $value
  end
  if $value < lowest
    let lowest = $value
  end
end
let cm_spread_mv = (highest - lowest)*1e3
let residue_zero_mv = residue_zero*1e3
let vmid_deviation_mv = vmid_zero*1e3
let vmid_peak_mv = vmid_peak*1e3
echo "residue_zero_mv = $&residue_zero_mv"
echo "vmid_deviation_mv = $&vmid_deviation_mv"
echo "vmid_peak_mv = $&vmid_peak_mv"
echo "cm_spread_mv = $&cm_spread_mv"
.endc
.end
