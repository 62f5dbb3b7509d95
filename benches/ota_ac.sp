ota differential and common-mode loop gain in the amplify phase of array a

* supplies, reference and bias current
vavdd avdd 0 {vdd}
vrefsrc vrefsrc 0 1
rref vrefsrc vrefp 25
cref vrefp 0 100n
iib avdd ibias 10u
rib avdd ibias 10meg
xbias avdd 0 ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid bias

* static controls for array a amplifying with d = 0
vctlhi ctlsrc 0 {vdd}
rctlhi ctlsrc hi 50
rctllo lo 0 50

.include $ROOT/spice/core.spice

* the cells of core, wired as in core but with cmctl brought out, because the
* common-mode loop closes inside core and can only be broken at cmctl
xota avdd 0 sumn sump outp outn cmota vbp vbpc vbnc vbn ota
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

* switches in the amplify-a state, array b sampling the outputs
xsw avdd 0 inp inn vcm vx vrefp vmid swp swn outp outn at_p at_n asb_p asb_n afb_p afb_n
+ bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi hi lo
+ hi lo lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi mdac_switches
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}

* comparator inputs
xcmpp outp 0 cap_cmim w=8.1u l=8.1u
xcmpn outn 0 cap_cmim w=8.1u l=8.1u

* loop probes
vprbp swp sump dc 0 ac 0
vprbn swn sumn dc 0 ac 0
iprbp 0 swp dc 0 ac 0
iprbn 0 swn dc 0 ac 0
vprbc cmctl cmota dc 0 ac 0
iprbc 0 cmctl dc 0 ac 0

* dc operating point
* the summing nodes, the outputs and cmctl hold charge only, so they are set at dc through
* inductors that are open at every analysed frequency. the summing-node common mode is that
* of the amplify phase after the dac step to 0.5 v.
.param vsum = {vdd*4/11 - 15/37*(vdd/2 - 0.5)}
vsumdc sumdc 0 {vsum}
voutdc outdc 0 {vdd/2}
lsump sump sumdc 1g
lsumn sumn sumdc 1g
loutp outp outdc 1g
loutn outn outdc 1g
lcmctl cmota vcmbias 1g

.control
op

* differential, voltage then current injection
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = -0.5
ac dec 20 10 10g
let dv1 = v(swp) - v(swn)
let di1 = i(vprbp) - i(vprbn)
let aol = (v(outp) - v(outn)) / (v(sumn) - v(sump))
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = -0.5
ac dec 20 10 10g
let dv2 = v(swp) - v(swn)
let di2 = i(vprbp) - i(vprbn)
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0

* common mode, voltage then current injection
alter @vprbc[acmag] = 1
ac dec 20 10 10g
let cv1 = v(cmctl)
let ci1 = i(vprbc)
alter @vprbc[acmag] = 0
alter @iprbc[acmag] = 1
ac dec 20 10 10g
let cv2 = v(cmctl)
let ci2 = i(vprbc)

* return ratios from both injections
let td = -1 / (1 - 1 / (2 * (ac1.di1 * ac2.dv2 - ac1.dv1 * ac2.di2) + ac1.dv1 + ac2.di2))
let tc = -1 / (1 - 1 / (2 * (ac3.ci1 * cv2 - ac3.cv1 * ci2) + ac3.cv1 + ci2))
let tdmag = abs(td)
let tcmag = abs(tc)
let tdph = 180 + 180 / pi * cph(td)
let tcph = 180 + 180 / pi * cph(tc)
let aoldb = db(ac1.aol)
meas ac dc_gain_db find aoldb at=10
meas ac diff_ugf_hz when tdmag=1 fall=1
meas ac diff_pm_deg find tdph when tdmag=1 fall=1
meas ac cm_ugf_hz when tcmag=1 fall=1
meas ac cm_pm_deg find tcph when tcmag=1 fall=1
.endc
.end
