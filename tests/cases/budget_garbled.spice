* a bipolar card that the budget script must refuse
.subckt flat d g s vss
X0 d g s vss sg13_lv_nmos w=10u l=0.13u
Q1 d g s npn13G2
.ends
