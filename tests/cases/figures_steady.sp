* pa_core steady figures: ideal sources with every figure known by hand
.param vdd=1.2
.param vdd_pa=1.5
.param supply_scale=0.9
.param k_half=0.0
.param freq=1.8g period={1/freq}
.param vcas_nom=2.0 p_in=3m

* The kit's .spiceinit puts its models folder on sourcepath, so the libraries need no path.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include figures_cell.spice

Xdut in_p in_n out_p out_n drain_p drain_n vdd_i vcas_i ct vss_i pa_core

* load: 2 V at 1.8 GHz, 0.1 V at 3.6 GHz
Vfund load harm sin(0 2 1.8g)
Vharm harm 0 sin(0 0.1 3.6g 0 0 30)
Rload load 0 50

* driver supply 20 mA, cascode bias 15 mA with a ripple
Vvdd vdd_i 0 {vdd}
Rvdd vdd_i 0 60
Vcas vcas_i 0 {vcas_nom*supply_scale}
Rcas vcas_i 0 120
Icas vcas_i 0 sin(0 5m 3.6g)

* stage supply: 15 mA idle, 40 mA from 1.2 ns with a ripple
Vpa pa 0 {vdd_pa}
Rpa pa 0 100
Ipa pa 0 pwl(0 0 1n 0 1.2n 25m)
Ipa_ac pa 0 sin(0 10m 1.8g)

* vss: 40 mV sine, lifted 150 mV early in the run
Vbounce vss_i lift sin(0 40m 1.8g)
Vlift lift 0 pwl(0 0 0.2n 0 0.3n 150m 0.5n 150m 0.6n 0)

* gates from period 4, crossing 0.6 V at 100 ps (p) and 377.8 ps (n) into every period
Vin_p in_p vss_i pulse(0 {vdd} {4*period+80p} 40p 40p {period/2-40p} {period})
Vin_n in_n vss_i pulse(0 {vdd} {4*period+80p+period/2} 40p 40p {period/2-40p} {period})

* Drains fall from 1.5 V to 0 over 100 ps, starting 80 ps before the gate crossing. drain_p
* carries 0.5 V more before the last 4 periods, drain_n 0.12 V more in period 9.
Vdrain_p drain_p bump_p pulse(0 1.5 {4*period+220p} 100p 100p {period-300p} {period})
Vbump_p bump_p vss_i pwl(0 0 2.5n 0 2.6n 0.5 4.2n 0.5 4.3n 0)
Vdrain_n drain_n bump_n pulse(0 1.5 {4*period+220p+period/2} 100p 100p {period-300p} {period})
Vbump_n bump_n vss_i pwl(0 0 5.2n 0 5.25n 0.12 5.5n 0.12 5.55n 0)

* device nets against vss
Vout_p out_p vss_i -0.4
Vout_n out_n vss_i pwl(0 0 1n 0 1.1n -0.8 1.3n -0.8 1.4n 0.5)
Vct ct vss_i -0.3

.control
set num_threads=1
* 12 periods, the last 4 measured
tran 1p 6.66667n 0 1p
write steady.raw
.endc

.end
