* pa_core gate figures: trapezoid gates on a vss held 0.1 V above ground
.param vdd=1.2
.param vdd_pa=1.5
.param supply_scale=0.9
.param k_half=0.0
.param freq=1.8g period={1/freq}
.param vcas_nom=2.0 p_in=3m
.param t_rise=30p t_fall=45p duty=0.4
.param t_fall_n={t_rise} t_rise_n={t_fall}

* The kit's .spiceinit puts its models folder on sourcepath, so the libraries need no path.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include figures_cell.spice

Xdut in_p in_n out_p out_n drain_p drain_n vdd_i vcas_i ct vss_i pa_core

Vss vss_i 0 0.1

* g_p high for duty of the period at half height, g_n low for as long
Vin_p in_p vss_i pulse(0 {vdd} 50p {t_rise} {t_fall} {duty*period-(t_rise+t_fall)/2} {period})
Vin_n in_n vss_i pulse({vdd} 0 50p {t_fall_n} {t_rise_n} {duty*period-(t_fall_n+t_rise_n)/2} {period})

* other ports held near vss
Rout_p out_p vss_i 1k
Rout_n out_n vss_i 1k
Rdrain_p drain_p vss_i 1k
Rdrain_n drain_n vss_i 1k
Rct ct vss_i 1k
Rvdd vdd_i vss_i 1k
Rvcas vcas_i vss_i 1k

.control
set num_threads=1
* 8 periods, the last 4 measured
tran 1p 4.44444n 0 1p
write gate.raw
.endc

.end
