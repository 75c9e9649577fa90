* pa_core switch peaks: ideal sources with every peak known by hand
.param freq=1.8g period={1/freq}

* The kit's .spiceinit puts its models folder on sourcepath, so the libraries need no path.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include cascode_cell.spice

Xdut drain_p drain_n vss_i pa_core

* vss 0.1 V above ground
Vvss vss_i 0 0.1

* drain_p pulses from 0 to 4.0 V every period from 1 ns, with 0.5 V more from 1.15 to
* 1.6 ns, before the last 4 periods. drain_n stays at vss.
Vdrain_p drain_p bump_p pulse(0 4.0 1n 50p 50p 200p {period})
Vbump_p bump_p vss_i pwl(0 0 1.1n 0 1.15n 0.5 1.6n 0.5 1.65n 0)
Vdrain_n drain_n vss_i 0

.control
set num_threads=1
* 8 periods, the last 4 measured
tran 1p 4.44444n 0 1p
write steady.raw
.endc

.end
