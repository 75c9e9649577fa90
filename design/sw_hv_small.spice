* sw_hv_small: four 2 um sg13_hv_nmos fingers in a p+ ring
.subckt sw_hv_small d g s vss
XM1 d g s vss sg13_hv_nmos w=8u l=0.45u ng=4
.ends sw_hv_small
