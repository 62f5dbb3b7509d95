.subckt ota avdd avss inp inn outp outn cmctl vbp vbpc vbnc vbn

* sigma(vos) 0.92 mv at tt from the kit's hv mismatch coefficients (delvto 7.0 mv um nmos,
* 4.5 mv um pmos): input pair 0.65, fold sinks 0.49, loads 0.41 mv, current factors about 0.1 mv

* tail, 320 uA for gm at slow_hot with the 0.38 feedback factor
xtail tail vbp avdd avdd sg13_hv_pmos w=160u l=1u ng=8 as=54.4p ad=54.4p ps=321u pd=321u

* input pair, 96 um2 a device for sigma(vos)
* bulk tied to the tail to keep the tail in saturation at 2.7 v with the summing nodes at 1.1 v
xinp foldn inp tail tail sg13_hv_pmos w=120u l=0.8u ng=8 as=40.8p ad=40.8p ps=241u pd=241u
xinn foldp inn tail tail sg13_hv_pmos w=120u l=0.8u ng=8 as=40.8p ad=40.8p ps=241u pd=241u

* fold sinks, 260 uA, long l because their vt mismatch adds to vos at nearly the input pair gm
xsinkp foldp vbn avss avss sg13_hv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=321u pd=321u
xsinkn foldn vbn avss avss sg13_hv_nmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=321u pd=321u

* nmos cascodes
xcasnp outp vbnc foldp avss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=81u pd=81u
xcasnn outn vbnc foldn avss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=81u pd=81u

* pmos cascodes
xcaspp outp vbpc srcp avdd sg13_hv_pmos w=80u l=0.5u ng=4 as=27.2p ad=27.2p ps=161u pd=161u
xcaspn outn vbpc srcn avdd sg13_hv_pmos w=80u l=0.5u ng=4 as=27.2p ad=27.2p ps=161u pd=161u

* loads, 100 uA, gates driven by the cmfb
xloadp srcp cmctl avdd avdd sg13_hv_pmos w=80u l=1u ng=4 as=27.2p ad=27.2p ps=161u pd=161u
xloadn srcn cmctl avdd avdd sg13_hv_pmos w=80u l=1u ng=4 as=27.2p ad=27.2p ps=161u pd=161u

.ends ota
