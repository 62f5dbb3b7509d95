noise of one sampling phase and one amplify phase of the stage, estimate from .noise

* ngspice has no periodic noise analysis, so each phase is frozen in its switch state and the
* integrated noise of the sampled capacitor voltage stands for the variance of the sample

.include spice/bias.spice
.include spice/mdac_switches.spice
.include spice/mdac_caps.spice

* A 1 Tohm shunt on every node. Without it the operating point failed at slow_cold, with a singular
* matrix at the vmid buffer's zero-resistor node, and so did the transient fallback.
.options rshunt=1e12

* supplies, reference, bias current and input
vavdd avdd 0 {vdd}
vrefsrc vrefsrc 0 1
rref vrefsrc vrefp 25
cref vrefp 0 100n
iib avdd ibias 10u
rib avdd ibias 10meg
xbias avdd 0 ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid bias
vin insrc 0 dc {vdd/2} ac 1
rinp insrc inp 100
rinn insrc inn 100

* static controls
vctlhi ctlsrc 0 {vdd}
rctlhi ctlsrc hi 50
rctllo lo 0 50

* array a samples the input (cycle 0)
xcaps1 0 at_p1 at_n1 asb_p1 asb_n1 afb_p1 afb_n1 bt_p1 bt_n1 bsb_p1 bsb_n1 bfb_p1 bfb_n1 mdac_caps
xsw1 avdd 0 inp inn vcm vx vrefp vmid sump1 sumn1 outp1 outn1 at_p1 at_n1 asb_p1 asb_n1 afb_p1 afb_n1
+ bt_p1 bt_n1 bsb_p1 bsb_n1 bfb_p1 bfb_n1
+ lo hi hi lo lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo mdac_switches
rsum1p sump1 vx 1meg
rsum1n sumn1 vx 1meg
rout1p outp1 vcm 1meg
rout1n outn1 vcm 1meg

* core with array a amplifying at d = 0 and array b sampling the residue
xcore avdd 0 sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ vbp vbpc vbnc vbn vcm vcmbias lo hi hi lo cmctl core
xsw avdd 0 inp inn vcm vx vrefp vmid sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n
+ bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi hi lo
+ hi lo lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi mdac_switches
xcmpp outp 0 cap_cmim w=8.1u l=8.1u
xcmpn outn 0 cap_cmim w=8.1u l=8.1u

* dc operating point through inductors, open over the integrated band (from 100 hz)
.param vsum = {vdd*4/11 - 15/37*(vdd/2 - 0.5)}
vsumdc sumdc 0 {vsum}
voutdc outdc 0 {vdd/2}
lsump sump sumdc 1g
lsumn sumn sumdc 1g
loutp outp outdc 1g
loutn outn outdc 1g
lcmctl cmctl vcmbias 1g

* sampled differential charge over the array capacitance, as a voltage
bsample sample 0 v = v(at_p1) - (15*v(asb_p1) + 16*v(afb_p1))/31 - v(at_n1) + (15*v(asb_n1) + 16*v(afb_n1))/31
bresidue residue 0 v = v(bt_p) - (15*v(bsb_p) + 16*v(bfb_p))/31 - v(bt_n) + (15*v(bsb_n) + 16*v(bfb_n))/31

.control
noise v(sample) vin dec 20 100 100g
setplot noise2
let sample_v = onoise_total
noise v(residue) vin dec 20 100 100g
setplot noise4
let residue_v = onoise_total
echo "result_noise $&noise2.sample_v $&noise4.residue_v"
.endc
.end
