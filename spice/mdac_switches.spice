.subckt mdac_tgate a b on off avdd avss wn=8u wp=16u
xn a on b avss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp a off b avdd sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends mdac_tgate

.subckt mdac_switches avdd avss inp inn vcm vx vrefp vmid sump sumn outp outn
+ at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n
+ ph1 ph1b a_top a_topb a_sum a_sumb a_in a_inb a_vcm a_vcmb a_res a_resb a_fb a_fbb
+ a_dp a_dpb a_dn a_dnb a_dz a_dzb b_top b_topb b_sum b_sumb b_vcm b_vcmb b_res b_resb
+ b_fb b_fbb b_dp b_dpb b_dn b_dnb b_dz b_dzb cin cinb

* phase 1 rest state
* output short is narrow: the amplify phase starts from zero anyway, it only has to win over the cmfb
xshort outp outn ph1 ph1b avdd avss mdac_tgate wn=4u wp=8u
xsump sump vx ph1 ph1b avdd avss mdac_tgate wn=2u wp=4u
xsumn sumn vx ph1 ph1b avdd avss mdac_tgate wn=2u wp=4u

* cycle 0 phase 2 holds the same state, because no array is in feedback then
xshort0 outp outn cin cinb avdd avss mdac_tgate wn=4u wp=8u
xsump0 sump vx cin cinb avdd avss mdac_tgate wn=2u wp=4u
xsumn0 sumn vx cin cinb avdd avss mdac_tgate wn=2u wp=4u

* array a top plates
* summing, feedback and residue switches sit inside the amplify loop: 12u/24u keeps them near 600 ohm at slow_hot
xatvp at_p vx a_top a_topb avdd avss mdac_tgate
xatvn at_n vx a_top a_topb avdd avss mdac_tgate
xatsp at_p sump a_sum a_sumb avdd avss mdac_tgate wn=12u wp=24u
xatsn at_n sumn a_sum a_sumb avdd avss mdac_tgate wn=12u wp=24u

* array a input and calibration short
xasip asb_p inp a_in a_inb avdd avss mdac_tgate
xafip afb_p inp a_in a_inb avdd avss mdac_tgate
xasin asb_n inn a_in a_inb avdd avss mdac_tgate
xafin afb_n inn a_in a_inb avdd avss mdac_tgate
xascp asb_p vcm a_vcm a_vcmb avdd avss mdac_tgate wn=4u wp=8u
xafcp afb_p vcm a_vcm a_vcmb avdd avss mdac_tgate wn=4u wp=8u
xascn asb_n vcm a_vcm a_vcmb avdd avss mdac_tgate wn=4u wp=8u
xafcn afb_n vcm a_vcm a_vcmb avdd avss mdac_tgate wn=4u wp=8u

* array a residue sampling and feedback
xasop asb_p outp a_res a_resb avdd avss mdac_tgate wn=12u wp=24u
xason asb_n outn a_res a_resb avdd avss mdac_tgate wn=12u wp=24u
xafop afb_p outp a_fb a_fbb avdd avss mdac_tgate wn=12u wp=24u
xafon afb_n outn a_fb a_fbb avdd avss mdac_tgate wn=12u wp=24u

* array a dac
xadpp asb_p vrefp a_dp a_dpb avdd avss mdac_tgate
xadpn asb_n avss a_dp a_dpb avdd avss mdac_tgate
xadnp asb_p avss a_dn a_dnb avdd avss mdac_tgate
xadnn asb_n vrefp a_dn a_dnb avdd avss mdac_tgate
xadzp asb_p vmid a_dz a_dzb avdd avss mdac_tgate
xadzn asb_n vmid a_dz a_dzb avdd avss mdac_tgate

* array b top plates, crossed in amplify
xbtvp bt_p vx b_top b_topb avdd avss mdac_tgate
xbtvn bt_n vx b_top b_topb avdd avss mdac_tgate
xbtsp bt_p sumn b_sum b_sumb avdd avss mdac_tgate wn=12u wp=24u
xbtsn bt_n sump b_sum b_sumb avdd avss mdac_tgate wn=12u wp=24u

* array b reset
xbscp bsb_p vcm b_vcm b_vcmb avdd avss mdac_tgate wn=4u wp=8u
xbfcp bfb_p vcm b_vcm b_vcmb avdd avss mdac_tgate wn=4u wp=8u
xbscn bsb_n vcm b_vcm b_vcmb avdd avss mdac_tgate wn=4u wp=8u
xbfcn bfb_n vcm b_vcm b_vcmb avdd avss mdac_tgate wn=4u wp=8u

* array b residue sampling, straight
xbsop bsb_p outp b_res b_resb avdd avss mdac_tgate wn=12u wp=24u
xbfop bfb_p outp b_res b_resb avdd avss mdac_tgate wn=12u wp=24u
xbson bsb_n outn b_res b_resb avdd avss mdac_tgate wn=12u wp=24u
xbfon bfb_n outn b_res b_resb avdd avss mdac_tgate wn=12u wp=24u

* array b feedback, crossed
xbfxp bfb_p outn b_fb b_fbb avdd avss mdac_tgate wn=12u wp=24u
xbfxn bfb_n outp b_fb b_fbb avdd avss mdac_tgate wn=12u wp=24u

* array b dac, in the frame that b sampled
xbdpp bsb_p vrefp b_dp b_dpb avdd avss mdac_tgate
xbdpn bsb_n avss b_dp b_dpb avdd avss mdac_tgate
xbdnp bsb_p avss b_dn b_dnb avdd avss mdac_tgate
xbdnn bsb_n vrefp b_dn b_dnb avdd avss mdac_tgate
xbdzp bsb_p vmid b_dz b_dzb avdd avss mdac_tgate
xbdzn bsb_n vmid b_dz b_dzb avdd avss mdac_tgate

* wire loads
cwsp sump avss 5f
cwsn sumn avss 5f
cwop outp avss 15f
cwon outn avss 15f
cwvx vx avss 20f
cwvcm vcm avss 20f
cwvmid vmid avss 20f
cwvref vrefp avss 20f
.ends mdac_switches
