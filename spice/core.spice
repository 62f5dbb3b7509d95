.include ota.spice
.include cmfb.spice
.include mdac_caps.spice

.subckt core avdd avss sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n
+ bt_p bt_n bsb_p bsb_n bfb_p bfb_n vbp vbpc vbnc vbn vcm vcmbias ph1 ph1b ph2 ph2b cmctl

* sump takes the inverting input, so array a closes a negative loop from outp
xota avdd avss sumn sump outp outn cmctl vbp vbpc vbnc vbn ota
xcmfb avdd avss outp outn cmctl vcm vcmbias ph1 ph1b ph2 ph2b cmfb
xcaps avss at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n mdac_caps

.ends core
