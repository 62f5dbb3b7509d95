saturation margin of the ota devices after the idle wait, in phase 1 and in the first amplify phase

.include spice/analog.spice

.include benches/stage_fixture.spice

* the idle wait is the radix search of 16 evaluations, 192 cycles with the analog held in phase 1
.param idle_wait=32u
.param vin=1.0 common_shift=0.2 force_enable=1 force_level=1
.param thold={tclk/2}

.csparam threshold={vdd/2}
.csparam cycle0={t0}
.csparam cycle1={t0+tclk}
.csparam half={tclk/2}
.csparam tend={t0+2*tclk-3n}
.options klu
.save v(xanalog.a_sum) v(xanalog.outp) v(xanalog.outn) v(xanalog.sump) v(xanalog.sumn)
.save @n.xanalog.xcore.xota.xtail.nsg13_hv_pmos[vsat]
.save @n.xanalog.xcore.xota.xinp.nsg13_hv_pmos[vsat]
.save @n.xanalog.xcore.xota.xinn.nsg13_hv_pmos[vsat]
.save @n.xanalog.xcore.xota.xsinkp.nsg13_hv_nmos[vsat]
.save @n.xanalog.xcore.xota.xsinkn.nsg13_hv_nmos[vsat]
.save @n.xanalog.xcore.xota.xcasnp.nsg13_hv_nmos[vsat]
.save @n.xanalog.xcore.xota.xcasnn.nsg13_hv_nmos[vsat]
.save @n.xanalog.xcore.xota.xcaspp.nsg13_hv_pmos[vsat]
.save @n.xanalog.xcore.xota.xcaspn.nsg13_hv_pmos[vsat]
.save @n.xanalog.xcore.xota.xloadp.nsg13_hv_pmos[vsat]
.save @n.xanalog.xcore.xota.xloadn.nsg13_hv_pmos[vsat]

.control
* cases: common mode 0.2 v high with d = +1 and -1 at full-scale residue, 0.2 v low with d = 0
set case_names = ( high_plus high_minus low_zero )
set case_vin = ( 1.0 -1.0 0.2 )
set case_shift = ( 0.2 0.2 -0.2 )
set case_force = ( 1 1 0 )
set case_level = ( 1 0 0 )
set case_decision = ( 1 -1 0 )
let index = 0
foreach name $case_names
  let index = index + 1
  set position = "$&index"
  alterparam vin = $case_vin[$position]
  alterparam common_shift = $case_shift[$position]
  alterparam force_enable = $case_force[$position]
  alterparam force_level = $case_level[$position]
  reset
  tran 0.5n $&tend 0 20n

  * windows: end of the idle wait, cycle 0 phase 2 (outputs shorted), cycle 1 phase 1,
  * and the amplify phase from 10 ns on
  meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&cycle1
  let t70 = tamp + 70n
  let residue = v(xanalog.outp) - v(xanalog.outn)
  meas tran residue_at_70ns find residue at=$&t70
  let idle = (time ge cycle0 - 50n) * (time le cycle0 - 1n)
  let sampling = (time ge cycle0 + half + 10n) * (time le cycle1 - 3n)
  let resetting = (time ge cycle1 + 10n) * (time le cycle1 + half - 3n)
  let amplifying = (time ge tamp + 10n) * (time le tamp + 75n)
  let summing = (v(xanalog.sump) + v(xanalog.sumn)) / 2
  let summing_low = vecmin(summing * amplifying + 10 * (1 - amplifying))
  let summing_high = vecmax(summing * amplifying - 10 * (1 - amplifying))
  echo "result_case $name $case_vin[$position] $case_decision[$position] $&residue_at_70ns $&summing_low $&summing_high"
  foreach window idle sampling resetting amplifying
    foreach vector @n.xanalog.xcore.xota.xtail.nsg13_hv_pmos[vsat] @n.xanalog.xcore.xota.xinp.nsg13_hv_pmos[vsat] @n.xanalog.xcore.xota.xinn.nsg13_hv_pmos[vsat] @n.xanalog.xcore.xota.xsinkp.nsg13_hv_nmos[vsat] @n.xanalog.xcore.xota.xsinkn.nsg13_hv_nmos[vsat] @n.xanalog.xcore.xota.xcasnp.nsg13_hv_nmos[vsat] @n.xanalog.xcore.xota.xcasnn.nsg13_hv_nmos[vsat] @n.xanalog.xcore.xota.xcaspp.nsg13_hv_pmos[vsat] @n.xanalog.xcore.xota.xcaspn.nsg13_hv_pmos[vsat] @n.xanalog.xcore.xota.xloadp.nsg13_hv_pmos[vsat] @n.xanalog.xcore.xota.xloadn.nsg13_hv_pmos[vsat]
      let margin = vecmin($vector * $window + 10 * (1 - $window))
      echo "result_margin $name $window $vector $&margin"
    end
  end
end
.endc
.end
