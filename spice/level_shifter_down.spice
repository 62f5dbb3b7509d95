.subckt level_shifter_down avdd avss dvdd dvss in out

* thick-oxide inverter on dvdd takes the avdd swing at its gates
* the pull-up sees only dvdd, so it is wide to rise in a few ns at ss, -40 C
xmn1 inb in dvss dvss sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmp1 inb in dvdd dvdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* restoring inverter
xmn2 out inb dvss dvss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmp2 out inb dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u

* wiring
cw1 inb dvss 2f
cw2 out dvss 3f

.ends level_shifter_down
