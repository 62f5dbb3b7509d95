loop gain and phase margin of the vcm, vx and vmid buffers with their decoupling and switch load

* supplies, reference and bias current
vavdd avdd 0 {vdd}
vrefsrc vrefsrc 0 1
rref vrefsrc vrefp 25
cref vrefp 0 100n
iib avdd ibias 10u
rib avdd ibias 10meg
xbias avdd 0 ibias vrefp vbp vbpc vbnc vbn vcmbias vcm_ref vx_ref vmid_ref bias

.include $ROOT/spice/mdac_caps.spice

* buffers under test, each following the bias block's own copy of its net, with
* the loop broken between out and the inverting input by a middlebrook probe
xvcm avdd 0 vcm_ref vcm_fb vcm vbp vcm_buffer
xvx avdd 0 vx_ref vx_fb vx vbp vx_buffer
xvmid avdd 0 vmid_ref vmid_fb vmid vbp vmid_buffer
vprobe_vcm vcm vcm_fb dc 0 ac 0
vprobe_vx vx vx_fb dc 0 ac 0
vprobe_vmid vmid vmid_fb dc 0 ac 0
iprobe_vcm 0 vcm dc 0 ac 0
iprobe_vx 0 vx dc 0 ac 0
iprobe_vmid 0 vmid dc 0 ac 0

* static controls
vctlhi ctlsrc 0 {vdd}
rctlhi ctlsrc hi 50
rctllo lo 0 50

* switch load, phase 1 with array a in reset (top plates to vx, bottom plates to vcm),
* array b's top plates on vx and its sampling plates on vmid as in a d = 0 amplify phase
xsw avdd 0 inp inn vcm vx vrefp vmid sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n
+ bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ hi lo hi lo lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi hi lo lo hi mdac_switches
xcaps 0 at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n mdac_caps
vin insrc 0 {vdd/2}
rinp insrc inp 100
rinn insrc inn 100

* nodes that only off switches touch get a dc path, open at every analysed frequency
vmidrail midrail 0 {vdd/2}
routp outp midrail 1g
routn outn midrail 1g
rbfbp bfb_p midrail 1g
rbfbn bfb_n midrail 1g

.control
op
let settled_vcm = v(vcm)
let settled_vx = v(vx)
let settled_vmid = v(vmid)
echo "vcm_v = $&settled_vcm"
echo "vx_v = $&settled_vx"
echo "vmid_v = $&settled_vmid"

* voltage then current injection, one buffer at a time
foreach node vcm vx vmid
  alter vprobe_$node acmag = 1
  ac dec 20 10 1g
  let injected_v = v($node)
  let injected_i = i(vprobe_$node)
  alter vprobe_$node acmag = 0
  alter iprobe_$node acmag = 1
  ac dec 20 10 1g
  let injected_v = v($node)
  let injected_i = i(vprobe_$node)
  alter iprobe_$node acmag = 0
end

* return ratios from each pair of runs
let tvcm = -1 / (1 - 1 / (2 * (ac1.injected_i * ac2.injected_v - ac1.injected_v * ac2.injected_i) + ac1.injected_v + ac2.injected_i))
let tvx = -1 / (1 - 1 / (2 * (ac3.injected_i * ac4.injected_v - ac3.injected_v * ac4.injected_i) + ac3.injected_v + ac4.injected_i))
let tvmid = -1 / (1 - 1 / (2 * (ac5.injected_i * ac6.injected_v - ac5.injected_v * ac6.injected_i) + ac5.injected_v + ac6.injected_i))
let vcm_magnitude = abs(tvcm)
let vx_magnitude = abs(tvx)
let vmid_magnitude = abs(tvmid)
let vcm_phase = 180 + 180 / pi * cph(tvcm)
let vx_phase = 180 + 180 / pi * cph(tvx)
let vmid_phase = 180 + 180 / pi * cph(tvmid)
let vcm_db = db(tvcm)
let vx_db = db(tvx)
let vmid_db = db(tvmid)
meas ac vcm_dc_gain_db find vcm_db at=10
meas ac vx_dc_gain_db find vx_db at=10
meas ac vmid_dc_gain_db find vmid_db at=10
meas ac vcm_ugf_hz when vcm_magnitude=1 fall=1
meas ac vx_ugf_hz when vx_magnitude=1 fall=1
meas ac vmid_ugf_hz when vmid_magnitude=1 fall=1
meas ac vcm_pm_deg find vcm_phase when vcm_magnitude=1 fall=1
meas ac vx_pm_deg find vx_phase when vx_magnitude=1 fall=1
meas ac vmid_pm_deg find vmid_phase when vmid_magnitude=1 fall=1

* smallest of the three
let pm_min_deg = vcm_pm_deg
if vx_pm_deg < pm_min_deg
  let pm_min_deg = vx_pm_deg
end
if vmid_pm_deg < pm_min_deg
  let pm_min_deg = vmid_pm_deg
end
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
