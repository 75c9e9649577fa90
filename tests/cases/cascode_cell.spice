* pa_core for the switch-peak tests: kit devices on nets that ideal sources drive

.subckt pa_core drain_p drain_n vss

* Cascode nodes against vss: x_p reaches 1.55 V in the first period, then holds 1.2 V,
* and x_n holds 1.3 V. The switch gates sit at 0 (p) and 1.0 V (n).
Vx_p x_p vss pwl(0 0 0.3n 1.55 0.5n 1.55 0.6n 1.2)
Vx_n x_n vss 1.3
Vg_p g_p vss 0
Vg_n g_n vss 1.0
Vcas vcas_f vss 1.8

* The driver device sets 1.9 V of lv vgd, above every switch figure.
Va4_p a4_p vss 1.9

XMn4_p g_p a4_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcs_p x_p g_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcg_p drain_p vcas_f x_p vss sg13_hv_nmos w=1u l=0.45u ng=1
XMcs_n x_n g_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcg_n drain_n vcas_f x_n vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends pa_core
