* supplies, reference and bias, at their final values from the operating point.
* the reference pin carries 10 nf, not the board's 100 nf: the operating point fails at
* slow_hot, and the transient one leaves the pin about 18 mv short, which 10 nf recovers
* within the warm-up (250 ns); a cycle's dac charge moves it by under 0.1 mv
vsupply avdd 0 {vdd}
vref reference 0 1.0
rref reference vrefp 25
cref vrefp 0 10n
ibias avdd ibias 10u
rbias avdd ibias 10meg
xbias avdd 0 ibias vrefp vbp vbpc vbnc vbn vcmbias vcm vx vmid bias

* stage input, 100 ohm a side from the sources of the schedule
rinp inp_source inp 100
rinn inn_source inn 100

* ota, cmfb and arrays
xcore avdd 0 sump sumn outp outn at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ vbp vbpc vbnc vbn vcm vcmbias ph1 ph1b ph2 ph2b cmctl core

* dc path for the cmfb node, which only capacitors reach, so that the operating point
* converges at every corner; 1 gohm moves its charge by under 1 fc in a cycle
rcmctl cmctl vcmbias 1g

xswitch avdd 0 inp inn vcm vx vrefp vmid sump sumn outp outn
+ at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ ph1 ph1b a_top a_topb a_sum a_sumb a_in a_inb a_vcm a_vcmb a_res a_resb a_fb a_fbb
+ a_dp a_dpb a_dn a_dnb a_dz a_dzb b_top b_topb b_sum b_sumb b_vcm b_vcmb b_res b_resb
+ b_fb b_fbb b_dp b_dpb b_dn b_dnb b_dz b_dzb cin cinb mdac_switches

* sub-adc as the stage's load, the low comparator with its inputs swapped. the schedule
* drives the dac switches, so the level shifters behind the comparators are left out. they
* load only the comparator outputs and took a tenth of the run time
xhigh avdd 0 inp inn outp outn vrefp vcm hi_a hi_ab ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
xlow avdd 0 inn inp outn outp vrefp vcm lo_a lo_ab ph1 ph1b ph2e ph2eb cin cinb cres cresb comparator
