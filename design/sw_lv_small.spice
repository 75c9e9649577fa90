* sw_lv_small: four 2 um sg13_lv_nmos fingers in a p+ ring
.subckt sw_lv_small d g s vss
XM1 d g s vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends sw_lv_small
