* pa_core gate testbench: the steady network, 6 periods after the RF ramp
*
* The supply enters at the centre tap. The kit's isolbox junctions of the two isolated p-wells
* a half, which neither extraction carries, stand outside the block. vcas_nom, c_sec and the
* sizes of the isolbox junctions are written by gwatta size from design/pa_core.sizing.toml.

.param freq=1.8g period={1/freq} twopi=6.283185307
.param vcas_nom=1.992 c_sec=0.692p p_in=3m ramp=10 en_at=0.001
.param v_src={sqrt(8*100*p_in)/2}
.param l_bond=1n r_bond={twopi*freq*l_bond/50}
.param l_half={1.5n/(1+k_half)} k_sec={2.25n/sqrt(12n*l_half)}

Xdut in_p in_n drain_p drain_n vdd_i vcas_i ct en vss_i pa_core

* driver supply and cascode bias, each through one bond wire
Vvdd vdd 0 {vdd}
Lvdd vdd vdd_w {l_bond}
Rvdd vdd_w vdd_i {r_bond}
Vcas vcas 0 {vcas_nom*supply_scale}
Lcas vcas vcas_w {l_bond}
Rcas vcas_w vcas_i {r_bond}

* enable, raised `en_at` periods into the drive ramp: at its first instant, so that the soft start
* is all but over when the measured periods begin at 6.67 ns (en_s reaches 0.9 vdd at 6.35 ns at
* ff_cold_high, 6.57 ns at tt and 7.65 ns at ss_hot_low)
Ven en 0 pwl(0 0 {en_at*period} 0 {en_at*period+50p} {vdd})

* power-stage supply, one bond wire to the centre tap
Vpa pa 0 {vdd_pa}
Lpa pa pa_c {l_bond}
Rpa pa_c ct {r_bond}

* isolation junctions of the wells (well, n-side, substrate), each the area of its device rows
* with the rim of its rings; not part of the block
Xiso1_p xdut.x1_p xdut.vcg1 vss_i isolbox w=32.91u l=32.91u
Xiso2_p xdut.x2_p drain_p vss_i isolbox w=27.94u l=27.94u
Xiso1_n xdut.x1_n xdut.vcg1 vss_i isolbox w=32.91u l=32.91u
Xiso2_n xdut.x2_n drain_n vss_i isolbox w=27.94u l=27.94u

* four bond wires on vss to the board ground
Lvss1 vss_i vss_1 {l_bond}
Rvss1 vss_1 0 {r_bond}
Lvss2 vss_i vss_2 {l_bond}
Rvss2 vss_2 0 {r_bond}
Lvss3 vss_i vss_3 {l_bond}
Rvss3 vss_3 0 {r_bond}
Lvss4 vss_i vss_4 {l_bond}
Rvss4 vss_4 0 {r_bond}

* 100 ohm differential source, amplitude ramped over `ramp` periods
Bsrc_p src_p 0 V={v_src*min(time/(ramp*period),1)*sin(twopi*freq*time)}
Bsrc_n src_n 0 V={-v_src*min(time/(ramp*period),1)*sin(twopi*freq*time)}
Rsrc_p src_p in_p 50
Rsrc_n src_n in_n 50

* transformer: two coupled primary halves, secondary tuned by c_sec
Lh_p drain_p half_p {l_half}
Rh_p half_p ct 1.695
Lh_n ct half_n {l_half}
Rh_n half_n drain_n 1.695
Ls sec sec_r 12n
Rs sec_r 0 13.57
Khalf Lh_p Lh_n {k_half}
Ksec_p Lh_p Ls {k_sec}
Ksec_n Lh_n Ls {k_sec}
Csec sec load {c_sec}
Rload load 0 50


* About one ss_hot_low start in 60 to 100 stopped at the first step (timestep too small on
* in_p) with the default abstol; 1e-10 A moved no figure by more than 0.001 points or 1 mV.
* At 80 C and above the isolbox can settle on an operating point that breaks Kirchhoff's
* current law, with the well volts below its n-side (doc/row6_study.md, section "The isolation
* junction in ngspice"), so each well gets a first guess and the run integrates with Gear's rule.
* At ff_cold_high the same happened on the n-side of the lower wells, vcg1, which settled near
* 10 V on its divider, so vcg1 gets a first guess too.
.option abstol=1e-10 method=gear
.nodeset v(xdut.x1_p)=0.5 v(xdut.x2_p)=0.5 v(xdut.x1_n)=0.5 v(xdut.x2_n)=0.5 v(xdut.vcg1)=1.1

.control
set num_threads=1
* 10 ramp periods, 6 after it
tran 0.5p 8.8889n 0 1p
write gate.raw
.endc

.end
