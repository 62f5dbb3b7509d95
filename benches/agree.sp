stage residue over a dc sweep of the input, at each decision whose residue stays in range

.include spice/bias.spice
.include spice/mdac_switches.spice
.include spice/comparator.spice
.include benches/model/stage.spice

* trapezoidal integration runs this deck in about three quarters of the time that gear takes,
* and moves the residues at the end of amplify by under 0.04 mV
.options klu rshunt=1e12 method=trap
.save v(outp) v(outn)

.control
tran 0.5n $&tend 0 5n
let residue = v(outp) - v(outn)
wrdata agree.txt residue
echo "result_end $&tend"
.endc
.end
