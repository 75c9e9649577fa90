* inv_small: 2 x 2 um sg13_lv_nmos in a p+ ring beside 3 x 2 um sg13_lv_pmos in an n+ ring, drawn P/N 1.5
.subckt inv_small in out vdd vss
XMn out in vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMp out in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
.ends inv_small
