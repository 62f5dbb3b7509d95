.subckt cmfb_tgate a b on off avdd avss
xn a on b avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp a off b avdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cmfb_tgate

.subckt cmfb avdd avss outp outn cmctl vcm vcmbias ph1 ph1b ph2 ph2b

* sense capacitors, about 70 ff a side, small because they load the outputs in amplify
xcsp cmctl outp cap_cmim w=6.8u l=6.8u
xcsn cmctl outn cap_cmim w=6.8u l=6.8u

* refresh capacitors 1.5 times the sense capacitors, so an error falls by a factor of 2.5 every cycle
xcrp rtp rbp cap_cmim w=8.3u l=8.3u
xcrn rtn rbn cap_cmim w=8.3u l=8.3u

* phase 1: refresh to vcm and vcmbias
xs1p rbp vcm ph1 ph1b avdd avss cmfb_tgate
xs1n rbn vcm ph1 ph1b avdd avss cmfb_tgate
xs2p rtp vcmbias ph1 ph1b avdd avss cmfb_tgate
xs2n rtn vcmbias ph1 ph1b avdd avss cmfb_tgate

* phase 2: in parallel with the sense capacitors
xs3p rbp outp ph2 ph2b avdd avss cmfb_tgate
xs3n rbn outn ph2 ph2b avdd avss cmfb_tgate
xs4p rtp cmctl ph2 ph2b avdd avss cmfb_tgate
xs4n rtn cmctl ph2 ph2b avdd avss cmfb_tgate

.ends cmfb
