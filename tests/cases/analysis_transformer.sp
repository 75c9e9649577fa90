* Lumped centre-tapped transformer, primary driven differentially
.include params.sp
.csparam frequency={frequency}

* differential drive, 1 V end to end
Vp dp 0 dc 0 ac 0.5 0
Vn dn 0 dc 0 ac 0.5 180

* primary halves
Rhalfp dp half_p {r_half}
Lhalfp half_p ct {l_half}
Lhalfn ct half_n {l_half}
Rhalfn half_n dn {r_half}

* secondary loop
Lsec 0 secondary {l_secondary}
Rsec secondary load {r_secondary}
Rload load tuning {r_load}
Csec tuning 0 {c_secondary}

* couplings
Khalf Lhalfp Lhalfn {k_half}
Kp Lhalfp Lsec {k_half_secondary}
Kn Lhalfn Lsec {k_half_secondary}

.control
set num_threads=1
ac lin 1 $&frequency $&frequency
write out.raw v(dp) v(dn) v(ct) i(vp) i(vn) i(lsec)
.endc

.end
