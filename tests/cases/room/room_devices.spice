* pa_core for the room tests: MOS on the nets that room_sources.spice drives

.subckt pa_core d_a g vss
XMa d_a g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb d_b g vss vss sg13_lv_pmos w=1u l=0.13u ng=1
XMc d_c g vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMh d_h g vss b_h sg13_hv_nmos w=1u l=0.45u ng=1
.ends pa_core
