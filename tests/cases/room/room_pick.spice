* MOS picks: kit devices, an M element, a nested subcircuit and parts that are no MOS

.subckt stage in out vdd vss
XMn out in tail vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp out in vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XRt tail vss vss rppd w=1u l=3.5u b=0
.ends stage

.subckt pa_core in out vdd vss
Xfirst in mid vdd vss stage
XMs out mid vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
Mlone out mid vss vss sg13g2_lv_nmos_psp w=1u l=0.13u
XCc mid vss cap_cmim w=10u l=10u m=1
Xiso mid vdd vss isolbox w=10u l=10u
.ends pa_core
