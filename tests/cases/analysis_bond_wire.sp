* Bond-wire model, inductance with its series loss
.include params.sp
.csparam frequency={frequency}

Vin in 0 dc 0 ac 1
Rbond in wire {r_bond}
Lbond wire 0 {l_bond}

.control
set num_threads=1
ac lin 1 $&frequency $&frequency
write out.raw v(in) i(vin)
.endc

.end
