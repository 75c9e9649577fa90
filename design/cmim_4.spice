* cmim_4: four 10 x 10 um cap_cmim units in 2 columns and 2 rows
.subckt cmim_4 top bottom
XC1 top bottom cap_cmim w=10u l=10u
XC2 top bottom cap_cmim w=10u l=10u
XC3 top bottom cap_cmim w=10u l=10u
XC4 top bottom cap_cmim w=10u l=10u
.ends cmim_4
