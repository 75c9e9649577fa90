* Single-ended class-E stage with an ideal switch and a series R-L-C load
.include params.sp
.csparam stop={periods / frequency}

* supply and feed
Vdd supply 0 {vdd}
Rfeed supply feed {r_feed}
Lfeed feed d {l_feed} ic={i_feed}

* drain and switch
Cshunt d 0 {c_shunt} ic={v_drain}
Vsense d switch_d 0
Sdrain switch_d 0 gate 0 switch
.model switch sw vt=0.5 vh=0 ron={r_on} roff=1e9

* The gate starts high and crosses 0.5 V exactly at duty and at the end of each period.
Vgate gate 0 pulse(1 0 {duty / frequency - 0.5p} 1p 1p {(1 - duty) / frequency - 1p} {1 / frequency})

* load
Lload d load_l {l_load} ic={i_load}
Cload load_l load_c {c_load} ic={v_load}
Rload load_c 0 {r_load}

.control
set num_threads=1
tran 0.05p $&stop 0 0.25p uic
write out.raw v(d) i(lfeed) i(lload) i(vsense)
.endc

.end
