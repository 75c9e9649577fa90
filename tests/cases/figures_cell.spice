* pa_core for the figure tests: kit devices on nets that the deck drives

.subckt pa_core in_p in_n out_p out_n drain_p drain_n vdd vcas ct vss

* gates follow the inputs, well 1 V above vss
Vg_p g_p in_p 0
Vg_n g_n in_n 0
Vwell well vss 1.0

* Device currents flow through the deck's ideal sources only, never through Vvdd, Vcas or Vpa.
XMa out_p g_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb out_n g_n ct well sg13_lv_pmos w=1u l=0.13u ng=1
XMc drain_p out_n out_p vss sg13_hv_nmos w=1u l=0.45u ng=1
XMd drain_n out_n out_p vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends pa_core
