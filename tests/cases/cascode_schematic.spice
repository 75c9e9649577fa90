* pa_core for the cascode transform tests: one driver stage and the switch of each half

.subckt pa_core in_p in_n out_p out_n drain_p drain_n vdd vcas ct en vss

XMn4_p g_p in_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=37
XMcs_p x_p g_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=50
XMcg_p drain_p vcas_f x_p vss sg13_hv_nmos w=40u l=0.45u ng=4 m=244
XCse_p drain_p out_p cap_cmim w=60u l=60u m=2

XMn4_n g_n in_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=37
XMcs_n x_n g_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=50
XMcg_n drain_n vcas_f x_n vss sg13_hv_nmos w=40u l=0.45u ng=4 m=244
XCse_n drain_n out_n cap_cmim w=60u l=60u m=2

XRcas vcas vcas_f vss rppd w=10u l=1.8u b=0
XCcas vcas_f vss cap_cmim w=30u l=30u m=15
.ends pa_core
