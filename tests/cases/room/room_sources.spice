* pa_core for the room tests: sources only, on the nets of room_devices.spice

.subckt pa_core d_a g vss

* drains of the lv devices, each a triangle from vss with its own peak and instant
Vd_b d_b vss pwl(0 0 1.5n 0 1.7n 1.45 1.9n 0)
Vd_c d_c vss pwl(0 0 2n 0 2.2n 1.2 2.4n 0)

* hv device: drain peaks at 2.7 ns, bulk held 1.4 V above vss
Vd_h d_h vss pwl(0 0 2.5n 0 2.7n 2.9 2.9n 0)
Vb_h b_h vss 1.4
.ends pa_core
