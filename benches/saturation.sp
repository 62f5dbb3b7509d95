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
* A 1 Tohm shunt on every node. Without it the fast_cold run stopped at 0.45 us on vrefp once the
* vmid buffer had its zero resistor; it adds about 17 uV to a summing node over 10 us.
.options klu rshunt=1e12

* time points for the idle window
* the maximum step is 500 ns, so nothing else places a point in the last 50 ns of the wait
vidle_points idle_points 0 pwl(0 0 {t0-60n} 0 {t0-50n} 0 {t0-40n} 0 {t0-30n} 0 {t0-20n} 0 {t0-10n} 0 {t0-1n} 0)
ridle_points idle_points 0 1k

* ota replica
* the extracted core renumbers its devices, so vsat (vds - vdsat) is read from a second ota,
* whose ports and inner nets are driven by sources that follow the stage's own nets. The
* replica loads no net of the stage.
xreplica copy_avdd 0 copy_inp copy_inn copy_outp copy_outn copy_cmctl
+ copy_vbp copy_vbpc copy_vbnc copy_vbn ota

* the core's sumn drives the ota's inp
ecopy_avdd copy_avdd 0 avdd 0 1
ecopy_inp copy_inp 0 xanalog.sumn 0 1
ecopy_inn copy_inn 0 xanalog.sump 0 1
ecopy_outp copy_outp 0 xanalog.outp 0 1
ecopy_outn copy_outn 0 xanalog.outn 0 1
ecopy_cmctl copy_cmctl 0 xanalog.cmctl 0 1
ecopy_vbp copy_vbp 0 xanalog.vbp 0 1
ecopy_vbpc copy_vbpc 0 xanalog.vbpc 0 1
ecopy_vbnc copy_vbnc 0 xanalog.vbnc 0 1
ecopy_vbn copy_vbn 0 xanalog.vbn 0 1

* inner nets, xota_tail in the extracted core and xota.tail in the schematic one.
* The name that the netlist lacks becomes a bench node held at 0 V by its resistor, so
* each sum follows the name that exists. The post step checks that exactly one does.
rabsent_tail_extracted xanalog.xcore.xota_tail 0 1t
rabsent_tail_schematic xanalog.xcore.xota.tail 0 1t
rabsent_foldp_extracted xanalog.xcore.xota_foldp 0 1t
rabsent_foldp_schematic xanalog.xcore.xota.foldp 0 1t
rabsent_foldn_extracted xanalog.xcore.xota_foldn 0 1t
rabsent_foldn_schematic xanalog.xcore.xota.foldn 0 1t
rabsent_srcp_extracted xanalog.xcore.xota_srcp 0 1t
rabsent_srcp_schematic xanalog.xcore.xota.srcp 0 1t
rabsent_srcn_extracted xanalog.xcore.xota_srcn 0 1t
rabsent_srcn_schematic xanalog.xcore.xota.srcn 0 1t
bcopy_tail xreplica.tail 0 v = v(xanalog.xcore.xota_tail) + v(xanalog.xcore.xota.tail)
bcopy_foldp xreplica.foldp 0 v = v(xanalog.xcore.xota_foldp) + v(xanalog.xcore.xota.foldp)
bcopy_foldn xreplica.foldn 0 v = v(xanalog.xcore.xota_foldn) + v(xanalog.xcore.xota.foldn)
bcopy_srcp xreplica.srcp 0 v = v(xanalog.xcore.xota_srcp) + v(xanalog.xcore.xota.srcp)
bcopy_srcn xreplica.srcn 0 v = v(xanalog.xcore.xota_srcn) + v(xanalog.xcore.xota.srcn)

.save v(xanalog.a_sum) v(xanalog.outp) v(xanalog.outn) v(xanalog.sump) v(xanalog.sumn)
.save v(xanalog.xcore.xota_tail) v(xanalog.xcore.xota.tail)
.save v(xanalog.xcore.xota_foldp) v(xanalog.xcore.xota.foldp)
.save v(xanalog.xcore.xota_foldn) v(xanalog.xcore.xota.foldn)
.save v(xanalog.xcore.xota_srcp) v(xanalog.xcore.xota.srcp)
.save v(xanalog.xcore.xota_srcn) v(xanalog.xcore.xota.srcn)
.save @n.xreplica.xtail.nsg13_hv_pmos[vsat]
.save @n.xreplica.xinp.nsg13_hv_pmos[vsat]
.save @n.xreplica.xinn.nsg13_hv_pmos[vsat]
.save @n.xreplica.xsinkp.nsg13_hv_nmos[vsat]
.save @n.xreplica.xsinkn.nsg13_hv_nmos[vsat]
.save @n.xreplica.xcasnp.nsg13_hv_nmos[vsat]
.save @n.xreplica.xcasnn.nsg13_hv_nmos[vsat]
.save @n.xreplica.xcaspp.nsg13_hv_pmos[vsat]
.save @n.xreplica.xcaspn.nsg13_hv_pmos[vsat]
.save @n.xreplica.xloadp.nsg13_hv_pmos[vsat]
.save @n.xreplica.xloadn.nsg13_hv_pmos[vsat]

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
  * the 500 ns maximum step serves the idle wait and the power-up hold, where nothing switches.
  * Around the clock edges, which are source breakpoints, the truncation-error test sets the step.
  tran 0.5n $&tend 0 500n

  * largest level of each inner net under either name
  foreach net tail foldp foldn srcp srcn
    let extracted = vecmax(abs(v(xanalog.xcore.xota_$net)))
    let schematic = vecmax(abs(v(xanalog.xcore.xota.$net)))
    echo "result_net $name $net $&extracted $&schematic"
  end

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
    foreach vector @n.xreplica.xtail.nsg13_hv_pmos[vsat] @n.xreplica.xinp.nsg13_hv_pmos[vsat] @n.xreplica.xinn.nsg13_hv_pmos[vsat] @n.xreplica.xsinkp.nsg13_hv_nmos[vsat] @n.xreplica.xsinkn.nsg13_hv_nmos[vsat] @n.xreplica.xcasnp.nsg13_hv_nmos[vsat] @n.xreplica.xcasnn.nsg13_hv_nmos[vsat] @n.xreplica.xcaspp.nsg13_hv_pmos[vsat] @n.xreplica.xcaspn.nsg13_hv_pmos[vsat] @n.xreplica.xloadp.nsg13_hv_pmos[vsat] @n.xreplica.xloadn.nsg13_hv_pmos[vsat]
      let margin = vecmin($vector * $window + 10 * (1 - $window))
      echo "result_margin $name $window $vector $&margin"
    end
  end
end
.endc
.end
