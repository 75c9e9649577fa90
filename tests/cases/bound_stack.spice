* bound_stack for the figure tests: kit devices on nets that ideal sources drive

.subckt bound_stack drain_p drain_n out_p out_n ct g_p g_n vcas pa vss

* P drain swings 0.4 to 3.0 V with 0.6 V more in the first 2 ns, N drain sits at 1.0 V
Bd_p drain_p vss V={1.7+1.3*sin(6.283185307*1.8g*time)+(time<2n ? 0.6 : 0)}
Vd_n drain_n vss 1.0
Vx_p x1_p vss 1.2
Vx_n x1_n vss 0.5

* isolation junctions as resistors to vcas, r_junction on the P well
Viso1_p x1_p iso1_p 0
Rjunction_p iso1_p vcas {r_junction}
Viso1_n x1_n iso1_n 0
Rjunction_n iso1_n vcas 1meg

* Device currents flow through the ideal sources only.
XMcs_p x1_p g_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcs_n x1_n g_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcg1_p drain_p vcas x1_p x1_p sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMcg1_n drain_n vcas x1_n x1_n sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends bound_stack
