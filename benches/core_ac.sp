drawn core: differential loop gain in the amplify phase of array a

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

.include $ROOT/spice/bias.spice
.include $ROOT/spice/mdac_switches.spice
.include $ROOT/spice/core.spice

xcore avdd 0 sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ vbp vbpc vbnc vbn vcm vcmbias lo hi hi lo cmctl core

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

* loop probes at the summing nodes
vprbp swp sump dc 0 ac 0
vprbn swn sumn dc 0 ac 0
iprbp 0 swp dc 0 ac 0
iprbn 0 swn dc 0 ac 0

* dc operating point
* the summing nodes, the outputs and cmctl hold charge only, so they are set at dc through
* inductors that are open at every analysed frequency
.param vsum = {vdd*4/11 - 15/37*(vdd/2 - 0.5)}
vsumdc sumdc 0 {vsum}
voutdc outdc 0 {vdd/2}
lsump sump sumdc 1g
lsumn sumn sumdc 1g
loutp outp outdc 1g
loutn outn outdc 1g
lcmctl cmctl vcmbias 1g

.control
op

* voltage then current injection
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

* return ratio from both injections
let td = -1 / (1 - 1 / (2 * (ac1.di1 * ac2.dv2 - ac1.dv1 * ac2.di2) + ac1.dv1 + ac2.di2))
let tdmag = abs(td)
let tdph = 180 + 180 / pi * cph(td)
let aoldb = db(ac1.aol)
meas ac dc_gain_db find aoldb at=10
meas ac diff_ugf_hz when tdmag=1 fall=1
meas ac diff_pm_deg find tdph when tdmag=1 fall=1
.endc
.end
