* Push-pull class-E stage on the centre-tapped transformer, drain feed
.include params.sp
.csparam stop={periods / frequency}

* supply and bond wires
Vdd supply 0 {vdd}
Rfeedp supply feed_p {r_bond}
Lfeedp feed_p dp {l_bond} ic={i_feed_p}
Rfeedn supply feed_n {r_bond}
Lfeedn feed_n dn {l_bond} ic={i_feed_n}

* drains and switches
Cshuntp dp 0 {c_shunt} ic={v_dp}
Cshuntn dn 0 {c_shunt} ic={v_dn}
Sp dp 0 gate_p 0 switch
Sn dn 0 gate_n 0 switch
.model switch sw vt=0.5 vh=0 ron={r_on} roff=1e9

* gates in antiphase, each crossing 0.5 V exactly at its switching instants
Vgatep gate_p 0 pulse(1 0 {duty / frequency - 0.5p} 1p 1p {(1 - duty) / frequency - 1p} {1 / frequency})
Vgaten gate_n 0 pulse(0 1 {0.5 / frequency - 0.5p} 1p 1p {duty / frequency - 1p} {1 / frequency})

* primary halves with their series capacitors
Cseriesp dp series_p {c_series} ic={v_series}
Rhalfp series_p half_p {r_half}
Lhalfp half_p ct {l_half} ic={i_half_p}
Lhalfn ct half_n {l_half} ic={i_half_n}
Rhalfn half_n series_n {r_half}
Cseriesn series_n dn {c_series} ic={v_series}

* secondary loop
Lsec 0 secondary {l_secondary} ic={i_secondary}
Rsec secondary load {r_secondary}
Rload load tuning {r_load}
Csec tuning 0 {c_secondary} ic={v_secondary}

* couplings
Khalf Lhalfp Lhalfn {k_half}
Kp Lhalfp Lsec {k_half_secondary}
Kn Lhalfn Lsec {k_half_secondary}

.control
set num_threads=1
tran 0.05p $&stop 0 0.25p uic
write out.raw v(dp) v(dn) i(lfeedp) i(lfeedn) i(lsec)
.endc

.end
