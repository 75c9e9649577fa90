* Cascode stack on-resistance, extracted against its bare devices
Xdut d g_cg x g_cs 0 0 cascode_full
Xref dr g_cg xr g_cs 0 0 cascode_reference

.subckt cascode_reference d g_cg x g_cs s vss
XM1 x g_cs s vss sg13_lv_nmos w=1000u l=0.13u ng=100
XM2 d g_cg x vss sg13_hv_nmos w=2000u l=0.45u ng=200
.ends cascode_reference

Vd d 0 0.1
Vdr dr 0 0.1
Vcs g_cs 0 {vdd}
Vcg g_cg 0 {1.5*vdd}

.control
op
let ron = 0.1 / (-i(Vd))
let ron_lv = v(x) / (-i(Vd))
let ron_bare = 0.1 / (-i(Vdr))
let ratio = ron / ron_bare
echo "ron_ohm = $&ron"
echo "ron_lv_ohm = $&ron_lv"
echo "ron_bare_ohm = $&ron_bare"
echo "ron_ratio = $&ratio"
.endc
.end
