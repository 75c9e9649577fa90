* Inverters switching into gate loads
Xsmall in out_small vdd 0 inv_small
Xlast in out_last vdd 0 inv_last
Cload_small out_small 0 20f
Cload_last out_last 0 2p

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 100p 20p 20p 980p 2n)

.control
tran 0.5p 2.1n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 9 / 10
meas tran fall_last trig v(in) val=$&half rise=1 targ v(out_last) val=$&half fall=1
meas tran rise_last trig v(in) val=$&half fall=1 targ v(out_last) val=$&half rise=1
meas tran edge_fall_last trig v(out_last) val=$&high fall=1 targ v(out_last) val=$&low fall=1
meas tran edge_rise_last trig v(out_last) val=$&low rise=1 targ v(out_last) val=$&high rise=1
meas tran fall_small trig v(in) val=$&half rise=1 targ v(out_small) val=$&half fall=1
meas tran rise_small trig v(in) val=$&half fall=1 targ v(out_small) val=$&half rise=1
meas tran vol_last find v(out_last) at=1.05n
meas tran voh_last find v(out_last) at=2.05n
meas tran vol_small find v(out_small) at=1.05n
meas tran voh_small find v(out_small) at=2.05n
let tphl_last = fall_last * 1e12
let tplh_last = rise_last * 1e12
let tf_last = edge_fall_last * 1e12
let tr_last = edge_rise_last * 1e12
let tphl_small = fall_small * 1e12
let tplh_small = rise_small * 1e12
let drop_last = v(vdd)[0] - voh_last
let drop_small = v(vdd)[0] - voh_small
echo "tphl_last_ps = $&tphl_last"
echo "tplh_last_ps = $&tplh_last"
echo "tf_last_ps = $&tf_last"
echo "tr_last_ps = $&tr_last"
echo "tphl_small_ps = $&tphl_small"
echo "tplh_small_ps = $&tplh_small"
echo "vol_last_v = $&vol_last"
echo "voh_drop_last_v = $&drop_last"
echo "vol_small_v = $&vol_small"
echo "voh_drop_small_v = $&drop_small"
.endc
.end
