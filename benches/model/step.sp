stage residue for a schedule of inputs and decisions, with a held full-scale step at its end

.include spice/bias.spice
.include spice/mdac_switches.spice
.include spice/comparator.spice
.include benches/model/stage.spice

* gear integration is kept here, because trapezoidal moves the settling error at 12 mhz from
* 1.4e-3 to 2.5e-3. reltol 1e-5 because at 1e-4 the 6 mhz error at slow_hot read 1.8e-5 against
* 5.4e-5.
.options klu rshunt=1e12 reltol=1e-5
.save v(outp) v(outn)

.control
tran 0.5n $&tend 0 5n
let residue = v(outp) - v(outn)
wrdata step.txt residue
echo "result_end $&tend"
.endc
.end
