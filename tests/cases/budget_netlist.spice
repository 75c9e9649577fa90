* two-finger extracted stack with its wiring, for the budget script's parser
.subckt flat d g s vss
X0 d g n1 vss sg13_hv_nmos w=10u l=0.45u
X1 n1 g2 s vss sg13_lv_nmos w=10u
+ l=0.13u ng=2
R0 d d.t1 0.5
R1 s s.t1 0.25 $ a comment
R2 n1 n1.t1 1
C0 d vss 1.5f
.ends
