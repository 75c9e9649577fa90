* inv_last: the last driver stage of pa_core, 120 x 10 um sg13_lv_nmos beside 176 x 10 um sg13_lv_pmos in 4 rows each
.subckt inv_last in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1200u l=0.13u ng=120
XMp out in vdd vdd sg13_lv_pmos w=1760u l=0.13u ng=176
.ends inv_last
