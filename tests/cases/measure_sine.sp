* Sine of 1 V at 1.8 GHz with 0.1 V at 3.6 GHz across 50 ohm, for the measurement tests

Vfund out harm sin(0 1 1.8g)
Vharm harm 0 sin(0 0.1 3.6g)
Rload out 0 50

.control
set num_threads=1

* Take the raw file name and format from the environment. The variable names are
* lower case because ngspice lowercases a $name reference in most control commands.
set filetype=$raw_format

* run 14 periods, write the load
tran 1p 7.7778n 0 1p
write $raw_name v(out) i(vfund)
.endc

.end
