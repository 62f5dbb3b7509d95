.subckt level_shifter dvdd dvss avdd avss in out outb dvdd_low

* input inverter
xmn0 inb in dvss dvss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmp0 inb in dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u

* latch
* pull-downs 3x the pull-ups at ss, -40 C, dvdd 1.08 V against avdd 3.6 V
xmn1 x in avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 y inb avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp1 x y avdd avdd sg13_hv_pmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u
xmp2 y x avdd avdd sg13_hv_pmos w=0.4u l=1u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* switch held open while dvdd is low
xmn3 y dvdd_low avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs
* y falls fast and rises late on the weak pull-up, so every turn-off is quick and every turn-on late
* outb rises on a wide pmos and out falls on a wide nmos for the same reason
xmn4 outb y avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 outb y avdd avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn5 out outb avss avss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp5 out outb avdd avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wiring
cw1 inb dvss 2f
cw2 x avss 2f
cw3 y avss 2f
cw4 out avss 4f
cw5 outb avss 4f

.ends level_shifter
