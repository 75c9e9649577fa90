* pa_core: 1.8 GHz differential cascode class-E stage with its class-D driver
*
* Multi-finger devices are written as m instances of four fingers. The kit's PSP card
* slows the internal gate node of one instance with many fingers (ng = 384 lags by about
* 0.4 ns), which m copies of a few fingers do not, and Magic extracts the fingers apart.
* Sizes are those of design/pa_core.sizing.toml; tests/test_design.py holds them equal.
* No tap devices are written, because signoff's LVS takes ptap1 and ntap1 as wires.

.subckt pa_core in_p in_n out_p out_n drain_p drain_n vdd vcas ct vss

* P half: input coupling and driver chain
XCin_p in_p a1_p cap_cmim w=30u l=30u m=1
XRf1_p a2_p a1_p vss rppd w=1u l=3.5u b=1
XMn1_p a2_p a1_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XMp1_p a2_p a1_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=2
XRf2_p a3_p a2_p vss rppd w=1u l=3.5u b=1
XMn2_p a3_p a2_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=4
XMp2_p a3_p a2_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=6
XRf3_p a4_p a3_p vss rppd w=1u l=3.5u b=1
XMn3_p a4_p a3_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=12
XMp3_p a4_p a3_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=19
XRf4_p g_p a4_p vss rppd w=1u l=3.5u b=1
XMn4_p g_p a4_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=37
XMp4_p g_p a4_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=59

* P half: cascode switch and series tuning capacitor
XMcs_p x_p g_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=50
XMcg_p drain_p vcas_f x_p vss sg13_hv_nmos w=40u l=0.45u ng=4 m=244
XCse_p drain_p out_p cap_cmim w=60u l=60u m=2

* N half: input coupling and driver chain
XCin_n in_n a1_n cap_cmim w=30u l=30u m=1
XRf1_n a2_n a1_n vss rppd w=1u l=3.5u b=1
XMn1_n a2_n a1_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XMp1_n a2_n a1_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=2
XRf2_n a3_n a2_n vss rppd w=1u l=3.5u b=1
XMn2_n a3_n a2_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=4
XMp2_n a3_n a2_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=6
XRf3_n a4_n a3_n vss rppd w=1u l=3.5u b=1
XMn3_n a4_n a3_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=12
XMp3_n a4_n a3_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=19
XRf4_n g_n a4_n vss rppd w=1u l=3.5u b=1
XMn4_n g_n a4_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=37
XMp4_n g_n a4_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=59

* N half: cascode switch and series tuning capacitor
XMcs_n x_n g_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=50
XMcg_n drain_n vcas_f x_n vss sg13_hv_nmos w=40u l=0.45u ng=4 m=244
XCse_n drain_n out_n cap_cmim w=60u l=60u m=2

* cross-coupled inverters between the halves, after stages 1 and 2
* They hold the two chains in antiphase against the bounce of vss at 3.6 GHz, which
* reaches the first stage as a common-mode input and skews its duty. A pair stronger
* than this at a2 latches at small drive.
XMxn2_p a2_n a2_p vss vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XMxp2_p a2_n a2_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=2
XMxn2_n a2_p a2_n vss vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XMxp2_n a2_p a2_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=2
XMxn3_p a3_n a3_p vss vss sg13_lv_nmos w=20u l=0.13u ng=2 m=3
XMxp3_p a3_n a3_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=5
XMxn3_n a3_p a3_n vss vss sg13_lv_nmos w=20u l=0.13u ng=2 m=3
XMxp3_n a3_p a3_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=5

* supply decoupling, cascode bias filter, primary centre-tap capacitor
* The bias filter settles in about 1 ns. The gate charge of the hv devices rises when the
* stage starts switching, and a slower filter left vcas_f 0.4 V low for the whole run.
XCdec vdd vss cap_cmim w=30u l=30u m=75
XRcas vcas vcas_f vss rppd w=10u l=1.8u b=0
XCcas vcas_f vss cap_cmim w=30u l=30u m=15
XCct ct vss cap_cmim w=30u l=30u m=1
.ends pa_core
