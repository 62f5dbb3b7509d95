capacitor ratios, summing-node parasitics and ota dc gain of the core, from .op and .ac

.include spice/bias.spice
.include spice/mdac_switches.spice

* supplies, reference and bias current
vavdd avdd 0 {vdd}
vrefsrc vrefsrc 0 1
rref vrefsrc vrefp 25
cref vrefp 0 100n
iib avdd ibias 10u
rib avdd ibias 10meg
xbias avdd 0 ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid bias

* static controls
vctlhi ctlsrc 0 {vdd}
rctlhi ctlsrc hi 50
rctllo lo 0 50

* summing-node common mode of the amplify phase after the dac step to 0.5 v
.param vsum = {vdd*4/11 - 15/37*(vdd/2 - 0.5)}
.param swing = 0

* arrays: every plate on its own source, the top plates at vx and the bottom plates at
* mid supply, the ota held by its summing nodes and outputs. a summing node in amplify is
* the top plates of its array and the ota input wiring together
xcaps avdd 0 c_sump c_sumn c_outp c_outn c_at_p c_at_n c_asb_p c_asb_n c_afb_p c_afb_n
+ c_bt_p c_bt_n c_bsb_p c_bsb_n c_bfb_p c_bfb_n vbp vbpc vbnc vbn vcm vcmbias lo hi hi lo c_cmctl core
vc_sump c_sump 0 {vsum}
vc_sumn c_sumn 0 {vsum}
vc_outp c_outp 0 {vdd/2} ac 0
vc_outn c_outn 0 {vdd/2} ac 0 180
vc_cmctl c_cmctl vcmbias 0
vtop_ap c_at_p 0 1.2
vtop_an c_at_n 0 1.2
vtop_bp c_bt_p 0 1.2
vtop_bn c_bt_n 0 1.2
vasb_p c_asb_p 0 {vdd/2} ac 0
vasb_n c_asb_n 0 {vdd/2} ac 0 180
vafb_p c_afb_p 0 {vdd/2} ac 0
vafb_n c_afb_n 0 {vdd/2} ac 0 180
vbsb_p c_bsb_p 0 {vdd/2} ac 0
vbsb_n c_bsb_n 0 {vdd/2} ac 0 180
vbfb_p c_bfb_p 0 {vdd/2} ac 0
vbfb_n c_bfb_n 0 {vdd/2} ac 0 180

* array a amplifying with d = 0, array b sampling the outputs
xpa avdd 0 pa_sump pa_sumn pa_outp pa_outn pa_at_p pa_at_n pa_asb_p pa_asb_n pa_afb_p pa_afb_n
+ pa_bt_p pa_bt_n pa_bsb_p pa_bsb_n pa_bfb_p pa_bfb_n vbp vbpc vbnc vbn vcm vcmbias lo hi hi lo pa_cmctl core
xswa avdd 0 pa_inp pa_inn vcm vx vrefp vmid pa_sump pa_sumn pa_outp pa_outn
+ pa_at_p pa_at_n pa_asb_p pa_asb_n pa_afb_p pa_afb_n pa_bt_p pa_bt_n pa_bsb_p pa_bsb_n pa_bfb_p pa_bfb_n
+ lo hi lo hi hi lo lo hi lo hi lo hi hi lo lo hi lo hi hi lo
+ hi lo lo hi lo hi hi lo lo hi lo hi lo hi lo hi lo hi mdac_switches
vpa_sump pa_sump 0 {vsum} ac 0
vpa_sumn pa_sumn 0 {vsum} ac 0 180
vpa_outp pa_outp 0 {vdd/2}
vpa_outn pa_outn 0 {vdd/2}
vpa_cmctl pa_cmctl vcmbias 0
vpa_inp pa_inp 0 {vdd/2}
vpa_inn pa_inn 0 {vdd/2}

* array b amplifying with d = 0, crossed, array a sampling the outputs
xpb avdd 0 pb_sump pb_sumn pb_outp pb_outn pb_at_p pb_at_n pb_asb_p pb_asb_n pb_afb_p pb_afb_n
+ pb_bt_p pb_bt_n pb_bsb_p pb_bsb_n pb_bfb_p pb_bfb_n vbp vbpc vbnc vbn vcm vcmbias lo hi hi lo pb_cmctl core
xswb avdd 0 pb_inp pb_inn vcm vx vrefp vmid pb_sump pb_sumn pb_outp pb_outn
+ pb_at_p pb_at_n pb_asb_p pb_asb_n pb_afb_p pb_afb_n pb_bt_p pb_bt_n pb_bsb_p pb_bsb_n pb_bfb_p pb_bfb_n
+ lo hi hi lo lo hi lo hi lo hi hi lo hi lo lo hi lo hi lo hi
+ lo hi hi lo lo hi lo hi hi lo lo hi lo hi hi lo lo hi mdac_switches
vpb_sump pb_sump 0 {vsum} ac 0
vpb_sumn pb_sumn 0 {vsum} ac 0 180
vpb_outp pb_outp 0 {vdd/2}
vpb_outn pb_outn 0 {vdd/2}
vpb_cmctl pb_cmctl vcmbias 0
vpb_inp pb_inp 0 {vdd/2}
vpb_inn pb_inn 0 {vdd/2}

* open-loop ota: outputs held at dc through inductors, open at 10 hz, at a differential swing
xg avdd 0 g_sump g_sumn g_outp g_outn g_at_p g_at_n g_asb_p g_asb_n g_afb_p g_afb_n
+ g_bt_p g_bt_n g_bsb_p g_bsb_n g_bfb_p g_bfb_n vbp vbpc vbnc vbn vcm vcmbias lo hi hi lo g_cmctl core
vg_sump g_sump 0 {vsum} ac 0
vg_sumn g_sumn 0 {vsum} ac 0 180
vg_outp g_outdcp 0 {vdd/2+swing/2}
vg_outn g_outdcn 0 {vdd/2-swing/2}
lg_outp g_outp g_outdcp 1g
lg_outn g_outn g_outdcn 1g
lg_cmctl g_cmctl vcmbias 1g
vg_top g_top 0 1.2
vg_bottom g_bottom 0 {vdd/2}
rg_atp g_at_p g_top 1k
rg_atn g_at_n g_top 1k
rg_btp g_bt_p g_top 1k
rg_btn g_bt_n g_top 1k
rg_asbp g_asb_p g_bottom 1k
rg_asbn g_asb_n g_bottom 1k
rg_afbp g_afb_p g_bottom 1k
rg_afbn g_afb_n g_bottom 1k
rg_bsbp g_bsb_p g_bottom 1k
rg_bsbn g_bsb_n g_bottom 1k
rg_bfbp g_bfb_p g_bottom 1k
rg_bfbn g_bfb_n g_bottom 1k

.control
* each array's sampling plates, then every net that follows the outputs while it amplifies
* (its own feedback plates, the other array and the output wiring), driven +/-0.5 v at 1 mhz.
* array b amplifies crossed, so its p side sums on sumn and feeds back from outn
alter @vasb_p[acmag] = 0.5
alter @vasb_n[acmag] = 0.5
ac lin 1 1meg 1meg
let hz = real(frequency)
let ap = imag(vtop_ap#branch) + imag(vc_sump#branch)
let an = imag(vtop_an#branch) + imag(vc_sumn#branch)
let bp = imag(vtop_bp#branch) + imag(vc_sumn#branch)
let bn = imag(vtop_bn#branch) + imag(vc_sump#branch)
echo "result_plate a_sample $&hz $&ap $&an $&bp $&bn"
alter @vasb_p[acmag] = 0
alter @vasb_n[acmag] = 0

alter @vafb_p[acmag] = 0.5
alter @vbsb_p[acmag] = 0.5
alter @vbfb_p[acmag] = 0.5
alter @vc_outp[acmag] = 0.5
alter @vafb_n[acmag] = 0.5
alter @vbsb_n[acmag] = 0.5
alter @vbfb_n[acmag] = 0.5
alter @vc_outn[acmag] = 0.5
ac lin 1 1meg 1meg
let hz = real(frequency)
let ap = imag(vtop_ap#branch) + imag(vc_sump#branch)
let an = imag(vtop_an#branch) + imag(vc_sumn#branch)
let bp = imag(vtop_bp#branch) + imag(vc_sumn#branch)
let bn = imag(vtop_bn#branch) + imag(vc_sump#branch)
echo "result_plate a_feedback $&hz $&ap $&an $&bp $&bn"
alter @vafb_p[acmag] = 0
alter @vbsb_p[acmag] = 0
alter @vbfb_p[acmag] = 0
alter @vc_outp[acmag] = 0
alter @vafb_n[acmag] = 0
alter @vbsb_n[acmag] = 0
alter @vbfb_n[acmag] = 0
alter @vc_outn[acmag] = 0

alter @vbsb_p[acmag] = 0.5
alter @vbsb_n[acmag] = 0.5
ac lin 1 1meg 1meg
let hz = real(frequency)
let ap = imag(vtop_ap#branch) + imag(vc_sump#branch)
let an = imag(vtop_an#branch) + imag(vc_sumn#branch)
let bp = imag(vtop_bp#branch) + imag(vc_sumn#branch)
let bn = imag(vtop_bn#branch) + imag(vc_sump#branch)
echo "result_plate b_sample $&hz $&ap $&an $&bp $&bn"
alter @vbsb_p[acmag] = 0
alter @vbsb_n[acmag] = 0

alter @vbfb_p[acphase] = 180
alter @vbfb_n[acphase] = 0
alter @vc_outp[acmag] = 0.5
alter @vasb_p[acmag] = 0.5
alter @vafb_p[acmag] = 0.5
alter @vbfb_n[acmag] = 0.5
alter @vc_outn[acmag] = 0.5
alter @vasb_n[acmag] = 0.5
alter @vafb_n[acmag] = 0.5
alter @vbfb_p[acmag] = 0.5
ac lin 1 1meg 1meg
let hz = real(frequency)
let ap = imag(vtop_ap#branch) + imag(vc_sump#branch)
let an = imag(vtop_an#branch) + imag(vc_sumn#branch)
let bp = imag(vtop_bp#branch) + imag(vc_sumn#branch)
let bn = imag(vtop_bn#branch) + imag(vc_sump#branch)
echo "result_plate b_feedback $&hz $&ap $&an $&bp $&bn"
alter @vc_outp[acmag] = 0
alter @vasb_p[acmag] = 0
alter @vafb_p[acmag] = 0
alter @vbfb_n[acmag] = 0
alter @vc_outn[acmag] = 0
alter @vasb_n[acmag] = 0
alter @vafb_n[acmag] = 0
alter @vbfb_p[acmag] = 0

* summing nodes in both amplify states
alter @vpa_sump[acmag] = 0.5
alter @vpa_sumn[acmag] = 0.5
alter @vpb_sump[acmag] = 0.5
alter @vpb_sumn[acmag] = 0.5
ac lin 1 1meg 1meg
let hz = real(frequency)
let ap = imag(vpa_sump#branch)
let an = imag(vpa_sumn#branch)
let bp = imag(vpb_sump#branch)
let bn = imag(vpb_sumn#branch)
echo "result_summing $&hz $&ap $&an $&bp $&bn"

* dc gain over the output swing, sumn is the non-inverting input
foreach value -1 -0.5 0 0.5 1
  alterparam swing = $value
  reset
  alter @vg_sump[acmag] = 0.5
  alter @vg_sumn[acmag] = 0.5
  ac lin 1 10 10
  let gain = real((v(g_outp) - v(g_outn)) / (v(g_sumn) - v(g_sump)))
  echo "result_gain $value $&gain"
end
.endc
.end
