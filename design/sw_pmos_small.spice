* sw_pmos_small: four 2 um sg13_lv_pmos fingers in an n+ ring
.subckt sw_pmos_small d g s vdd
XM1 d g s vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends sw_pmos_small
