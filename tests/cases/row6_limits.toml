# Lower limits without the PAE row

[[spec]]
name = "pout"
figure = "steady.pout_dbm"
min = 14

[[spec]]
name = "drain_eff"
figure = "steady.drain_eff_pct"
min = 40

[[spec]]
name = "vds_hv"
figure = "steady.vds_hv_peak_v"
max = 3.0
