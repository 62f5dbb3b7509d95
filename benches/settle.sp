residue settling of the largest step, 70 ns into the amplify phase

.include spice/analog.spice

.include benches/stage_fixture.spice

* full-scale input with d = +1 gives the largest residue, +1 V
.param vin=1.0 common_shift=0 force_enable=1 force_level=1

.csparam tend={t0+12.5*tclk+thold}
.csparam threshold={vdd/2}
.csparam tcycle1={t0+12*tclk}
.options klu
.tran 0.5n {t0+12.5*tclk+thold} 0 20n
.save v(xanalog.outp) v(xanalog.outn) v(xanalog.a_sum)

.control
run
meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
let t70 = tamp + 70n
let tfinal = tend - 20n
let residue = v(xanalog.outp) - v(xanalog.outn)
meas tran v70 find residue at=$&t70
meas tran vfinal find residue at=$&tfinal
echo "result_residue $&v70 $&vfinal"
.endc
.end
