* pa_core stack bound figures: ideal sources with every figure known by hand
.param vdd=1.2
.param vdd_pa=1.5
.param freq=1.8g period={1/freq}
.param i_idle=0 r_junction=1meg

* The kit's .spiceinit puts its models folder on sourcepath, so the libraries need no path.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include bound_stack.spice

Xstack drain_p drain_n out_p out_n ct g_p g_n vcas_i pa vss_i bound_stack

* lv gates: P pulses 0 to 1.2 V, N held at 0
Vg_p g_p vss_i pulse(0 1.2 0 20p 20p 250p 555.6p)
Vg_n g_n vss_i 0
Vcas vcas_i vss_i 1.8
Vvss vss_i 0 0

* load: 2 V at 1.8 GHz into 50 ohm; stage supply: i_idle before 1 ns, then 100 mA at 1.5 V
Vload load 0 sin(0 2 1.8g)
Rload load 0 50
Vpa pa 0 {vdd_pa}
Ipa pa 0 pwl(0 {i_idle} 1n {i_idle} 1.01n 0.1)
Rout_p out_p 0 1k
Rout_n out_n 0 1k
Rct ct 0 1k

.control
set num_threads=1
tran 1p 11.1111n 0 1p
write bound.raw
.endc
.end
