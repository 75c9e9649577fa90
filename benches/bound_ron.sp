* pa_core stack search: on-resistance of the stack with its gates at their on levels

.param l_bond=1n r_bond=0.226

.include stack.spice
Xstack drain_p drain_n out_p out_n ct g_p g_n vcas_i pa vss_i bound_stack

* P half on, N half off, every bias at its DC value, 0.1 V on the P drain
* The supply node is left open, so no feed path runs from the drain to ground.
Vg_p g_p 0 {vdd}
Vg_n g_n 0 0
Vcas vcas_i 0 {vcas_nom*supply_scale}
Rpa pa 0 1g
Vvss vss_i 0 0
Vprobe drain_p 0 0.1
Rout_p out_p 0 1g
Rout_n out_n 0 1g
Rct ct 0 1g

.control
set num_threads=1
* A sweep from 0 V finds the on-state solution that a plain operating point can miss.
dc vprobe 0 0.1 0.02
print i(vprobe)[5] i(vvss)[5]
.endc

.end
