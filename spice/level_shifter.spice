.subckt level_shifter dvdd dvss avdd avss in out outb

* input inverter
xmn0 inb in dvss dvss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmp0 inb in dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u

* latch
* pull-downs 3x the pull-ups at ss, -40 C, dvdd 1.08 V against avdd 3.6 V
xmn1 x in avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 y inb avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp1 x y avdd avdd sg13_hv_pmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xmp2 y x avdd avdd sg13_hv_pmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* both outputs from y
* y falls fast and rises late, so taking out and outb from y alone delays every turn-on
* and keeps every turn-off fast, and the non-overlap gap can only grow
xmn3 y1 y avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp3 y1 y avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmn4 out y1 avss avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4 out y1 avdd avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmn5 y2 y avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp5 y2 y avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmn6 y3 y2 avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp6 y3 y2 avdd avdd sg13_hv_pmos w=1.2u l=0.4u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmn7 outb y3 avss avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp7 outb y3 avdd avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* balances the latch against the two inverters on y
cx x avss 3f

* wiring
cw1 inb dvss 2f
cw2 x avss 2f
cw3 y avss 2f
cw4 y1 avss 2f
cw5 y2 avss 2f
cw6 y3 avss 2f
cw7 out avss 4f
cw8 outb avss 4f

.ends level_shifter
