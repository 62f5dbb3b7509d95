residue settling of the largest step, 70 ns into the amplify phase, against a held amplify phase

.include spice/analog.spice

.include benches/stage_fixture.spice

* full-scale input with d = +1 gives the largest residue, +1 V
.param vin=1.0 common_shift=0 force_enable=1 force_level=1
.param thold={tclk/2}

.csparam threshold={vdd/2}
.csparam tcycle1={t0+tclk}
.csparam tend_clocked={t0+1.5*tclk+100n}
.csparam tend_held={t0+1.5*tclk+1.5u}
* The error read is a few parts in 1e4 of the step, about what reltol 1e-4 lets the integration
* drift, so this bench runs ten times tighter. The reading still follows the steps that ngspice
* takes through the phase, by about 0.09 mV at slow_hot, so its figure is good to about 0.1 mV only.
.options klu reltol=1e-5
.save v(xanalog.outp) v(xanalog.outn) v(xanalog.a_sum)

.control
* clocked run, the next phase 1 follows at the usual time
tran 0.5n $&tend_clocked 0 20n
meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
let t70 = tamp + 70n
let residue = v(xanalog.outp) - v(xanalog.outn)
meas tran v70 find residue at=$&t70
set clocked_value = "$&v70"

* same deck with the amplify phase held for 1.5 us, whose end gives the final value
alterparam thold = 1.5u
reset
tran 0.5n $&tend_held 0 20n
meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
let t70 = tamp + 70n
let tfinal = tend_held - 10n
let residue = v(xanalog.outp) - v(xanalog.outn)
meas tran v70 find residue at=$&t70
meas tran vfinal find residue at=$&tfinal
echo "result_residue $clocked_value $&v70 $&vfinal"
.endc
.end
