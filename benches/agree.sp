stage residue over a dc sweep of the input, at each decision whose residue stays in range

.include spice/bias.spice
.include spice/mdac_switches.spice
.include spice/comparator.spice
.include spice/level_shifter_down.spice
.include benches/model/stage.spice

.options klu rshunt=1e12
.save v(outp) v(outn)

.control
tran 0.5n $&tend 0 5n
let residue = v(outp) - v(outn)
wrdata agree.txt residue
echo "result_end $&tend"
.endc
.end
