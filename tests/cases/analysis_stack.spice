* One half of pa_core's switch at the chosen sizing, with the isolbox junctions of its wells

.subckt stack drain vcg1 vcg2 vss
XMcs x1 vss vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=15
XMcg1 x2 vcg1 x1 x1 sg13_lv_nmos w=40u l=0.13u ng=4 m=35
XMcg2 drain vcg2 x2 x2 sg13_lv_nmos w=40u l=0.13u ng=4 m=24
Xiso1 x1 vcg1 vss isolbox w=32.91u l=32.91u
Xiso2 x2 drain vss isolbox w=27.94u l=27.94u
.ends stack
