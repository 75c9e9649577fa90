* cascode_full: 1.0 mm sg13_lv_nmos under 2.0 mm sg13_hv_nmos, 10 um fingers, in a p+ ring
.subckt cascode_full d g_cg x g_cs s vss
XM1 x g_cs s vss sg13_lv_nmos w=1000u l=0.13u ng=100
XM2 d g_cg x vss sg13_hv_nmos w=2000u l=0.45u ng=200
.ends cascode_full
