stage residue for a schedule of inputs and decisions, with a held full-scale step at its end

.include spice/bias.spice
.include spice/mdac_switches.spice
.include spice/comparator.spice
.include benches/model/stage.spice

* reltol 1e-5, because at 1e-4 the settling error read low: 1.4e-3 at 12 mhz at tt and 1.8e-5 at
* 6 mhz at slow_hot, against 2.55e-3 and 5.4e-5
.options klu rshunt=1e12 reltol=1e-5
.save v(outp) v(outn)

.control
tran 0.5n $&tend 0 5n
let residue = v(outp) - v(outn)
wrdata step.txt residue
echo "result_end $&tend"
.endc
.end
