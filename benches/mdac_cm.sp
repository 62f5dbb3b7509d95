summing-node common mode in amplify for d = -1, 0 and +1

.include spice/analog.spice

.include benches/stage_fixture.spice

.param vin=0.5 common_shift=0 force_enable=1 force_level=1
.param thold={tclk/2}

.csparam tend={t0+1.5*tclk+80n}
.csparam threshold={vdd/2}
.csparam tcycle1={t0+tclk}
.options klu
.save v(xanalog.sump) v(xanalog.sumn) v(xanalog.outp) v(xanalog.outn) v(xanalog.a_sum) v(xanalog.vmid)

.control
* d = +1 and -1 forced at +/-0.5 V in, d = 0 decided by the comparators at 0 V in
alterparam vin = 0.5
alterparam force_enable = 1
alterparam force_level = 1
reset
tran 0.5n $&tend 0 20n
meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
let t70 = tamp + 70n
let summing_cm = (v(xanalog.sump) + v(xanalog.sumn))/2
meas tran cm_plus find summing_cm at=$&t70
set plus_value = "$&cm_plus"

alterparam vin = 0
alterparam force_enable = 0
alterparam force_level = 0
reset
tran 0.5n $&tend 0 20n
meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
let t70 = tamp + 70n
let summing_cm = (v(xanalog.sump) + v(xanalog.sumn))/2
let residue_now = v(xanalog.outp) - v(xanalog.outn)
meas tran cm_zero find summing_cm at=$&t70
meas tran residue_zero find residue_now at=$&t70
meas tran vmid_zero_v find v(xanalog.vmid) at=$&t70
set zero_value = "$&cm_zero"
set residue_value = "$&residue_zero"

alterparam vin = -0.5
alterparam force_enable = 1
alterparam force_level = 0
reset
tran 0.5n $&tend 0 20n
meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
let t70 = tamp + 70n
let summing_cm = (v(xanalog.sump) + v(xanalog.sumn))/2
meas tran cm_minus find summing_cm at=$&t70
set minus_value = "$&cm_minus"

* each run has its own plot, so the three values travel as shell variables
let plus = $plus_value
let zero = $zero_value
let minus = $minus_value
let highest = plus
let lowest = plus
if zero > highest
  let highest = zero
end
if minus > highest
  let highest = minus
end
if zero < lowest
  let lowest = zero
end
if minus < lowest
  let lowest = minus
end
let cm_spread_mv = (highest - lowest)*1e3
let residue_zero_mv = $residue_value*1e3
echo "sum_cm_plus_v = $plus_value"
echo "sum_cm_zero_v = $zero_value"
echo "sum_cm_minus_v = $minus_value"
echo "residue_zero_mv = $&residue_zero_mv"
echo "cm_spread_mv = $&cm_spread_mv"
.endc
.end
