.subckt mdac_caps avss at_p at_n asb_p asb_n afb_p afb_n bt_p bt_n bsb_p bsb_n bfb_p bfb_n

* array a, p side, 15 sampling and 16 feedback units
xcasp0 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp1 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp2 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp3 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp4 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp5 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp6 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp7 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp8 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp9 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp10 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp11 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp12 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp13 at_p asb_p cap_cmim w=5.15u l=5.15u
xcasp14 at_p asb_p cap_cmim w=5.15u l=5.15u
xcafp0 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp1 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp2 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp3 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp4 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp5 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp6 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp7 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp8 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp9 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp10 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp11 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp12 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp13 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp14 at_p afb_p cap_cmim w=5.15u l=5.15u
xcafp15 at_p afb_p cap_cmim w=5.15u l=5.15u

* array a, n side, 15 sampling and 16 feedback units
xcasn0 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn1 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn2 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn3 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn4 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn5 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn6 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn7 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn8 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn9 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn10 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn11 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn12 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn13 at_n asb_n cap_cmim w=5.15u l=5.15u
xcasn14 at_n asb_n cap_cmim w=5.15u l=5.15u
xcafn0 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn1 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn2 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn3 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn4 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn5 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn6 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn7 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn8 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn9 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn10 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn11 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn12 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn13 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn14 at_n afb_n cap_cmim w=5.15u l=5.15u
xcafn15 at_n afb_n cap_cmim w=5.15u l=5.15u

* array b, p side, 15 sampling and 16 feedback units
xcbsp0 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp1 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp2 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp3 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp4 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp5 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp6 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp7 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp8 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp9 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp10 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp11 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp12 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp13 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbsp14 bt_p bsb_p cap_cmim w=5.15u l=5.15u
xcbfp0 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp1 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp2 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp3 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp4 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp5 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp6 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp7 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp8 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp9 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp10 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp11 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp12 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp13 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp14 bt_p bfb_p cap_cmim w=5.15u l=5.15u
xcbfp15 bt_p bfb_p cap_cmim w=5.15u l=5.15u

* array b, n side, 15 sampling and 16 feedback units
xcbsn0 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn1 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn2 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn3 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn4 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn5 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn6 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn7 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn8 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn9 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn10 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn11 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn12 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn13 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbsn14 bt_n bsb_n cap_cmim w=5.15u l=5.15u
xcbfn0 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn1 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn2 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn3 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn4 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn5 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn6 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn7 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn8 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn9 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn10 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn11 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn12 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn13 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn14 bt_n bfb_n cap_cmim w=5.15u l=5.15u
xcbfn15 bt_n bfb_n cap_cmim w=5.15u l=5.15u

.ends mdac_caps
