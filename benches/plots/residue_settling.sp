residue of the largest step through one clocked and one held amplify phase, waveforms for the datasheet

.include spice/analog.spice

.include benches/stage_fixture.spice

* full-scale input with d = +1 gives the largest residue, +1 V
.param vin=1.0 common_shift=0 force_enable=1 force_level=1
.param thold={tclk/2}

.csparam threshold={vdd/2}
.csparam tcycle1={t0+tclk}
.csparam tend_clocked={t0+1.5*tclk+100n}
.csparam tend_held={t0+1.5*tclk+1.5u}
* the same tolerance as the settle bench, whose error is a few parts in 1e4 of the step
.options klu reltol=1e-5
.save v(xanalog.outp) v(xanalog.outn) v(xanalog.a_sum)

.control
set wr_singlescale
set wr_vecnames

* clocked run
tran 0.5n $&tend_clocked 0 20n
meas tran tamp when v(xanalog.a_sum)=$&threshold rise=1 td=$&tcycle1
let t70 = tamp + 70n
let residue = v(xanalog.outp) - v(xanalog.outn)
meas tran residue_70ns_v find residue at=$&t70
wrdata residue_clocked.txt residue v(xanalog.a_sum)

* amplify phase held for 1.5 us, whose end gives the final value
alterparam thold = 1.5u
reset
tran 0.5n $&tend_held 0 20n
let residue = v(xanalog.outp) - v(xanalog.outn)
wrdata residue_held.txt residue v(xanalog.a_sum)
.endc
.end
