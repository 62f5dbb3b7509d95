summing-node common mode in amplify for d = -1, 0 and +1

.include spice/analog.spice

.include benches/stage_fixture.spice

.param vin=0.5 common_shift=0 force_enable=1 force_level=1

.csparam tend={t0+12.5*tclk+thold}
.csparam threshold={vdd/2}
.csparam tcycle1={t0+12*tclk}
.options klu
.tran 0.5n {t0+12.5*tclk+thold} 0 20n
.save v(xanalog.sump) v(xanalog.sumn) v(xanalog.outp) v(xanalog.outn) v(xanalog.a_sum)

.control
* d = +1 and -1 forced at +/-0.5 V in, d = 0 decided by the comparators at 0 V in
let sum_cm = vector(3)
let residue = vector(3)
let case = 0
while case < 3
  if case = 0
    alterparam vin = 0.5
    alterparam force_enable = 1
    alterparam force_level = 1
  end
  if case = 1
    alterparam vin = 0
    alterparam force_enable = 0
    alterparam force_level = 0
  end
  if case = 2
    alterparam vin = -0.5
    alterparam force_enable = 1
    alterparam force_level = 0
  end
  reset
  run
  meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
  let t70 = tamp + 70n
  let summing_cm = (v(xanalog.sump) + v(xanalog.sumn))/2
  let residue_now = v(xanalog.outp) - v(xanalog.outn)
  meas tran cm find summing_cm at=$&t70
  meas tran r find residue_now at=$&t70
  let sum_cm[case] = cm
  let residue[case] = r
  destroy all
  let case = case + 1
end
let cm_plus = sum_cm[0]
let cm_zero = sum_cm[1]
let cm_minus = sum_cm[2]
let cm_spread_mv = (max(sum_cm) - min(sum_cm))*1e3
let residue_zero_mv = residue[1]*1e3
echo "sum_cm_plus_v = $&cm_plus"
echo "sum_cm_zero_v = $&cm_zero"
echo "sum_cm_minus_v = $&cm_minus"
echo "residue_zero_mv = $&residue_zero_mv"
echo "cm_spread_mv = $&cm_spread_mv"
.endc
.end
