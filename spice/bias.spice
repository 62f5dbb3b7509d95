.subckt bias_buffer avdd avss in fb out vbp w=5u
xtail tail vbp avdd avdd sg13_hv_pmos w={w} l=1u as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u} pd={2*w+0.68u}
xin mirror in tail tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfb out fb tail tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode mirror mirror avss avss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink out mirror avss avss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwmirror mirror avss 2f
cwtail tail avss 2f
.ends bias_buffer

* each buffer with its decoupling, fb is the inverting input and is tied to out in use
.subckt vcm_buffer avdd avss in fb out vbp
xbuffer avdd avss in fb out vbp bias_buffer w=15u
xdecouple out avss cap_cmim w=73u l=73u
.ends vcm_buffer

.subckt vx_buffer avdd avss in fb out vbp
xbuffer avdd avss in fb out vbp bias_buffer w=10u
xdecouple out avss cap_cmim w=51u l=51u
.ends vx_buffer

.subckt vmid_buffer avdd avss in fb out vbp

* vmid takes about 0.8 pc from the bottom plates at every d = 0 step, so it has a sink stage
* of its own instead of the single-stage buffer, whose sink is limited to its tail current

* input stage, 20 uA tail at the vbp density. the vmid error left 70 ns after the step decays
* with cc/gm1, and with a 10 uA tail it was still 5 mv at slow_hot
xtail tail vbp avdd avdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 10/2 pair for matching, gm about 52 us at 10 uA
xin first in tail tail sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfb mirror fb tail tail sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* w sized so that first sits at the sink's gate voltage, which keeps the offset against vmidref
* within 0.5 mv at every corner
xdiode mirror mirror avss avss sg13_hv_nmos w=66.7u l=0.5u as=22.68p ad=22.68p ps=134.08u pd=134.08u
xload first mirror avss avss sg13_hv_nmos w=66.7u l=0.5u as=22.68p ad=22.68p ps=134.08u pd=134.08u

* output stage
* 30 uA pull-up at the vbp density
xpull out vbp avdd avdd sg13_hv_pmos w=15u l=1u as=5.1p ad=5.1p ps=30.68u pd=30.68u
* 160 um sink in 16 fingers, about 0.73 ms at 30 uA for the second pole and milliamperes while
* first is high after the step. l = 0.5 um keeps its gate load near 0.1 pf
xsink out first avss avss sg13_hv_nmos w=160u l=0.5u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u

* miller compensation, 0.6 pf, loop unity gain at 8 to 14 mhz over the corners.
* the 7.3 kohm rppd in series puts the zero in the left half plane, which gives 69 to 76 degrees
* and speeds the recovery after the step
xzero first zero avss rppd w=1u l=28u
xmiller zero out cap_cmim w=20u l=20u

* decoupling, 2.65 pf
xdecouple out avss cap_cmim w=42u l=42u

cwmirror mirror avss 2f
cwtail tail avss 2f
cwfirst first avss 5f
.ends vmid_buffer

.subckt bias avdd avss ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid

* input branch, wide-swing cascode at the fold sink density (10 uA for 260 uA at w=160u)
xcin ibias vbnc nin avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnin nin vbn avss avss sg13_hv_nmos w=6.15u l=4u as=2.09p ad=2.09p ps=13u pd=13u
xrvbn ibias vbn avss rppd w=1u l=1u

* start-up: the cascode mirror has a zero-current state with vbnc low, so the pin,
* which then rises, pulls vbnc up through this follower, which is off in operation
xstart avdd ibias vbnc avss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbp, tail density
xsinkb nb vbn avss avss sg13_hv_nmos w=6.15u l=4u as=2.09p ad=2.09p ps=13u pd=13u
xcasb vbp vbnc nb avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcaspb vbp vbpc pb avdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpb pb vbp avdd avdd sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* vbpc, cascode replica on 45 kohm, so the loads keep about 0.45 v at every corner
xsinkc nc vbn avss avss sg13_hv_nmos w=6.15u l=4u as=2.09p ad=2.09p ps=13u pd=13u
xcasc vbpc vbnc nc avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiodepc vbpc vbpc rpc avdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrpc avdd rpc avss rppd w=0.5u l=88u

* vbnc, cascode replica on 48 kohm, so the fold sinks keep about 0.48 v at every corner
xpd pd vbp avdd avdd sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcaspd vbnc vbpc pd avdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdiodenc vbnc vbnc rnc avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnc rnc avss avss rppd w=0.5u l=94u

* vcmbias, replica of one ota load at a tenth of its current
xsinke ne vbn avss avss sg13_hv_nmos w=6.15u l=4u as=2.09p ad=2.09p ps=13u pd=13u
xcase vcmbias vbnc ne avss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcaspe vcmbias vbpc pe avdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloade pe vcmbias avdd avdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vcm reference, 4 uA
xrcm1 avdd rcm1 avss rppd w=0.5u l=200u
xrcm2 rcm1 rcm2 avss rppd w=0.5u l=200u
xrcm3 rcm2 rcm3 avss rppd w=0.5u l=200u
xrcm4 rcm3 vcmref avss rppd w=0.5u l=200u
xrcm5 vcmref rcm5 avss rppd w=0.5u l=200u
xrcm6 rcm5 rcm6 avss rppd w=0.5u l=200u
xrcm7 rcm6 rcm7 avss rppd w=0.5u l=200u
xrcm8 rcm7 avss avss rppd w=0.5u l=200u
xccmref vcmref avss cap_cmim w=18u l=18u

* vx reference, 4/11 of avdd (1.2 v at 3.3 v)
xrx1 avdd rx1 avss rppd w=0.5u l=200u
xrx2 rx1 rx2 avss rppd w=0.5u l=200u
xrx3 rx2 rx3 avss rppd w=0.5u l=200u
xrx4 rx3 rx4 avss rppd w=0.5u l=200u
xrx5 rx4 rx5 avss rppd w=0.5u l=200u
xrx6 rx5 rx6 avss rppd w=0.5u l=200u
xrx7 rx6 vxref avss rppd w=0.5u l=200u
xrx8 vxref rx8 avss rppd w=0.5u l=200u
xrx9 rx8 rx9 avss rppd w=0.5u l=200u
xrx10 rx9 rx10 avss rppd w=0.5u l=200u
xrx11 rx10 avss avss rppd w=0.5u l=200u
xcxref vxref avss cap_cmim w=18u l=18u

* vmid reference, 2.5 uA from vrefp
xrm1 vrefp rm1 avss rppd w=0.5u l=200u
xrm2 rm1 rm2 avss rppd w=0.5u l=200u
xrm3 rm2 rm3 avss rppd w=0.5u l=200u
xrm4 rm3 vmidref avss rppd w=0.5u l=200u
xrm5 vmidref rm5 avss rppd w=0.5u l=200u
xrm6 rm5 rm6 avss rppd w=0.5u l=200u
xrm7 rm6 rm7 avss rppd w=0.5u l=200u
xrm8 rm7 avss avss rppd w=0.5u l=200u
xcmref vmidref avss cap_cmim w=18u l=18u

* vcm, vx and vmid buffers
* the arrays are reset to or switched onto each of these nets every cycle and move about 1 pc
* a cycle on each, which a divider drawing a few uA cannot supply
xbufcm avdd avss vcmref vcm vcm vbp vcm_buffer
xbufx avdd avss vxref vx vx vbp vx_buffer
xbufm avdd avss vmidref vmid vmid vbp vmid_buffer

* wire loads
cwvbp vbp avss 10f
cwvbpc vbpc avss 10f
cwvbnc vbnc avss 10f
cwvbn vbn avss 10f
cwvcmbias vcmbias avss 5f
cwnin nin avss 2f
cwnb nb avss 2f
cwnc nc avss 2f
cwne ne avss 2f
cwpb pb avss 2f
cwpd pd avss 2f
cwpe pe avss 2f
cwrpc rpc avss 2f
cwrnc rnc avss 2f
.ends bias
