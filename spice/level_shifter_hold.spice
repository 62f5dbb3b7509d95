.subckt level_shifter_hold avdd avss dvdd dvdd_low

* dvdd sensed by a thick-oxide nmos against a weak pull-up of about 1 uA
* the pull-up is too weak to follow a fast avdd ramp below 1.3 V, so the mim cap carries sense up with avdd
xmn1 sense dvdd avss avss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 sense avss avdd avdd sg13_hv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcup avdd sense cap_cmim w=6u l=6u

* buffer to the 22 hold gates
xmn2 senseb sense avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp2 senseb sense avdd avdd sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmn3 dvdd_low senseb avss avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 dvdd_low senseb avdd avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wiring
cw1 sense avss 2f
cw2 dvdd_low avss 40f

.ends level_shifter_hold
