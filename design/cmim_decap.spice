* cmim_decap: fifteen 75 x 75 um cap_cmim units in 5 columns and 3 rows, about 127 pF
.subckt cmim_decap top bottom
XC1 top bottom cap_cmim w=75u l=75u
XC2 top bottom cap_cmim w=75u l=75u
XC3 top bottom cap_cmim w=75u l=75u
XC4 top bottom cap_cmim w=75u l=75u
XC5 top bottom cap_cmim w=75u l=75u
XC6 top bottom cap_cmim w=75u l=75u
XC7 top bottom cap_cmim w=75u l=75u
XC8 top bottom cap_cmim w=75u l=75u
XC9 top bottom cap_cmim w=75u l=75u
XC10 top bottom cap_cmim w=75u l=75u
XC11 top bottom cap_cmim w=75u l=75u
XC12 top bottom cap_cmim w=75u l=75u
XC13 top bottom cap_cmim w=75u l=75u
XC14 top bottom cap_cmim w=75u l=75u
XC15 top bottom cap_cmim w=75u l=75u
.ends cmim_decap
