* pa_core stack search: kit stacks driven by ideal gate pulses in the stated output network

.param freq=1.8g period={1/freq} twopi=6.283185307
.param edge=40p start=5
.param l_bond=1n r_bond={twopi*freq*l_bond/50}
.param l_half={1.5n/(1+k_half)} k_sec={2.25n/sqrt(12n*l_half)}
.param rise={edge/0.6}

* stack, feed and tuning of one design point, written by gwatta.studies.topologies
.include stack.spice
Xstack drain_p drain_n out_p out_n ct g_p g_n vcas_i pa vss_i bound_stack

* gate drive against the block's vss, 20-80 % edge `edge`, amplitude ramped over `start`
* periods to stand in for the enable's soft start
Vclk_p clk_p 0 pulse(0 1 0 {rise} {rise} {period/2-rise} {period})
Vclk_n clk_n 0 pulse(0 1 {period/2} {rise} {rise} {period/2-rise} {period})
Bg_p g_p vss_i V={vdd*min(time/(start*period),1)*v(clk_p)}
Bg_n g_n vss_i V={vdd*min(time/(start*period),1)*v(clk_n)}

* cascode bias, decoupled on chip
Vcas vcas_i vss_i {vcas_nom*supply_scale}

* power-stage supply; the stack's feed takes it through its own bond wires
Vpa pa 0 {vdd_pa}

* four bond wires on vss to the board ground
Lvss1 vss_i vss_1 {l_bond}
Rvss1 vss_1 0 {r_bond}
Lvss2 vss_i vss_2 {l_bond}
Rvss2 vss_2 0 {r_bond}
Lvss3 vss_i vss_3 {l_bond}
Rvss3 vss_3 0 {r_bond}
Lvss4 vss_i vss_4 {l_bond}
Rvss4 vss_4 0 {r_bond}

* transformer: two coupled primary halves, secondary tuned by c_sec
Lh_p out_p half_p {l_half}
Rh_p half_p ct 1.695
Lh_n ct half_n {l_half}
Rh_n half_n out_n 1.695
Ls sec sec_r 12n
Rs sec_r 0 13.57
Khalf Lh_p Lh_n {k_half}
Ksec_p Lh_p Ls {k_sec}
Ksec_n Lh_n Ls {k_sec}
Csec sec load {c_sec}
Rload load 0 50

* The isolation junctions of the kit's isolbox stopped about one run in ten at "timestep too
* small" with the trapezoidal rule. Gear integration runs them, and on three stacks moved no
* figure by more than 0.01 points of efficiency or 2 mV of peak.
.option abstol=1e-10 method=gear

.control
set num_threads=1
* 5 soft-start periods, 15 to steady state, the last 4 measured
tran 0.5p 11.1111n 0 1p
write bound.raw
.endc

.end
