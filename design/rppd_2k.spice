* rppd_2k: 2 kOhm rppd feedback resistor of the driver chain, 2 um wide in three legs
.subckt rppd_2k plus minus vss
XR1 plus minus vss rppd w=2u l=3.355u b=2 ps=0.4u
.ends rppd_2k
