* room tests: node voltages of pa_core's nets from sources only
.include room_sources.spice

Xdut d_a g 0 pa_core

* d_a peaks 1 mV past the lv drain-source maximum at 1.2 ns; the gate sits at 0.3 V
Vd_a d_a 0 pwl(0 0 1n 0 1.2n 1.501 1.4n 0)
Vg g 0 0.3

.control
set num_threads=1
tran 10p 3n
write room.raw
.endc

.end
