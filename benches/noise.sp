input-referred noise of the mdac over a conversion, estimate from .noise

* ngspice has no periodic noise analysis, so each phase is frozen in its switch state and the
* integrated noise of the sampled capacitor voltage stands for the variance of the sample.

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

.include $ROOT/spice/core.spice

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

* array a amplifies with d = 0 and array b samples the residue (odd cycles),
* with the cells of core wired as in core so that cmctl can be set at dc
xota avdd 0 sumn sump outp outn cmctl vbp vbpc vbnc vbn ota
xcmfb avdd 0 outp outn cmctl vcm vcmbias lo hi hi lo cmfb
xcaps 0 at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n mdac_caps
* wire loads of the drawn core, from its extraction (build/signoff/core), lumped to ground
cwsump sump 0 33f
cwsumn sumn 0 33f
cwoutp outp 0 38f
cwoutn outn 0 37f
cwcmctl cmctl 0 85f
cwatp at_p 0 71f
cwatn at_n 0 82f
cwbtp bt_p 0 82f
cwbtn bt_n 0 63f
cwasbp asb_p 0 102f
cwasbn asb_n 0 108f
cwafbp afb_p 0 108f
cwafbn afb_n 0 114f
cwbsbp bsb_p 0 108f
cwbsbn bsb_n 0 108f
cwbfbp bfb_p 0 113f
cwbfbn bfb_n 0 109f
cwfoldp xota.foldp 0 49f
cwfoldn xota.foldn 0 49f
cwtail xota.tail 0 81f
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

* rppd noise check, driven by a noiseless current source
irtest 0 rtest 10u
xrtest rtest 0 0 rppd w=0.5u l=20u
bkelvin kelvin 0 v = temper + 273.15

.control
op
let rtest_ohm = v(rtest) / 10u
let kelvin = v(kelvin)

noise v(sample) vin dec 20 100 100g
setplot noise2
let sample_v = onoise_total

* the residue band below 100 khz is correlated over one 2 us conversion and adds like offset.
* at 125 c it is mostly junction leakage noise integrated on cf, which the real circuit resets
* every cycle, so the figure is pessimistic there.
noise v(residue) vin dec 20 100 100k
setplot noise4
let slow_v = onoise_total
noise v(residue) vin dec 20 100k 100g
setplot noise6
let fast_v = onoise_total

noise v(rtest) vin lin 1 1meg 1meg
setplot noise7
let rtest_psd = onoise_spectrum^2
let rppd_noise_ratio = rtest_psd / (4 * 1.380649e-23 * op1.kelvin * op1.rtest_ohm)

* cycle k is referred to the input by (31/16)^k over eleven residue cycles, and the
* offset-like band keeps the residue signs of the crossed array b
let gain = 31 / 16
let sign = vector(11)
let sign[0] = 1
let sign[1] = -1
let sign[2] = -1
let sign[3] = 1
let sign[4] = 1
let sign[5] = -1
let sign[6] = -1
let sign[7] = 1
let sign[8] = 1
let sign[9] = -1
let sign[10] = -1
let independent = 0
let correlated = 0
let k = 1
while k <= 11
  let independent = independent + gain^(-2 * k)
  let correlated = correlated + sign[k - 1] * gain^(-k)
  let k = k + 1
end
let sample_uvrms = noise2.sample_v * 1e6
let residue_slow_uvrms = noise4.slow_v * 1e6
let residue_fast_uvrms = noise6.fast_v * 1e6
let input_uvrms = sqrt(sample_uvrms^2 + residue_fast_uvrms^2 * independent + (residue_slow_uvrms * correlated)^2)
let input_uncorrelated_uvrms = sqrt(sample_uvrms^2 + (residue_fast_uvrms^2 + residue_slow_uvrms^2) * independent)
print sample_uvrms residue_slow_uvrms residue_fast_uvrms input_uvrms input_uncorrelated_uvrms rppd_noise_ratio
.endc
.end
