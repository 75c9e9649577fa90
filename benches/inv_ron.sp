* Inverter on-resistance, extracted against its bare devices
Xdown in_high out_low vdd 0 inv_last
Xup 0 out_high vdd 0 inv_last
Xdown_bare in_high bare_low vdd 0 inverter_bare
Xup_bare 0 bare_high vdd 0 inverter_bare

.subckt inverter_bare in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1200u l=0.13u ng=120
XMp out in vdd vdd sg13_lv_pmos w=1760u l=0.13u ng=176
.ends inverter_bare

Vdd vdd 0 {vdd}
Vin in_high 0 {vdd}
Vlow out_low 0 0.1
Vhigh out_high 0 {vdd - 0.1}
Vlow_bare bare_low 0 0.1
Vhigh_bare bare_high 0 {vdd - 0.1}

.control
op
let ron_n = 0.1 / (-i(Vlow))
let ron_p = 0.1 / i(Vhigh)
let ron_n_bare = 0.1 / (-i(Vlow_bare))
let ron_p_bare = 0.1 / i(Vhigh_bare)
let ratio_n = ron_n / ron_n_bare
let ratio_p = ron_p / ron_p_bare
echo "ron_n_ohm = $&ron_n"
echo "ron_p_ohm = $&ron_p"
echo "ron_n_bare_ohm = $&ron_n_bare"
echo "ron_p_bare_ohm = $&ron_p_bare"
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"
.endc
.end
