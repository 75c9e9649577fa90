* cascode_full 10-period transient at 1.8 GHz for the run-time budget
* A template, filled in and run by tools/budget.py

.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerMOShv.lib mos_tt
.include @NETLIST@
.options @SOLVER@

Xdut @NODES@ @CELL@

* gate drive, 50 % duty at mid-swing
Vcs g_cs 0 pulse(0 1.2 0 20p 20p 257.8p 555.6p)
Vcg g_cg 0 1.8

* drain feed and load
Vdd vdd 0 1.5
Lfeed vdd d 1n
Cshunt d 0 2p
Cblock d out 100p
Rload out 0 15

.control
* Without this line ngspice 45 evaluates the devices on two OpenMP threads.
set num_threads=1
tran 1p 5556p 0 2p

* report the last period
let last = length(time) - 1
let tend = time[last]
meas tran vd_avg avg v(d) from=5000.4p to=5556p
meas tran vd_max max v(d) from=5000.4p to=5556p
meas tran vd_min min v(d) from=5000.4p to=5556p
echo "budget tend=$&tend points=$&last vd_avg=$&vd_avg vd_max=$&vd_max vd_min=$&vd_min"
.endc

.end
