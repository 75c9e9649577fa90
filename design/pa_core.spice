* pa_core: 1.8 GHz differential class-E stage with its class-D driver
*
* Each half switches a stack of three sg13_lv_nmos: the common-source device XMcs on vss, and
* above it XMcg1 and XMcg2, each in its own isolated p-well (nBuLay under a hole in NWell, with
* an NWell ring) with its bulk on its own source. The n-side of the lower well is on vcg1, of
* the upper well on the device's own drain. No isolbox is written here, because signoff's LVS
* refuses one and the kit's LVS takes the well as a wire; the benches add the junctions.
* The power-stage supply enters at the primary's centre tap, so the drains drive the primary
* directly. No tap devices are written, because signoff's LVS takes ptap1 and ntap1 as wires.
*
* Multi-finger devices are written as m instances of four fingers. The kit's PSP card slows
* the internal gate node of one instance with many fingers, which m copies of a few fingers
* do not, and Magic extracts the fingers apart.
* Sizes are written by gwatta size from design/pa_core.sizing.toml; tests/test_design.py holds
* them equal.

.subckt pa_core in_p in_n drain_p drain_n vdd vcas ct en vss

* P half: input coupling and driver chain
XCin_p in_p a1_p cap_cmim w=30u l=30u m=1
XRf1_p a2_p a1_p vss rppd w=1u l=3.5u b=1
XMn1_p a2_p a1_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XMp1_p a2_p a1_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=2
XRf2_p a3_p a2_p vss rppd w=1u l=3.5u b=1
XMn2_p a3_p a2_p s12 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=3
XMp2_p a3_p a2_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=4
XRf3_p a4_p a3_p vss rppd w=1u l=3.5u b=1
XMn3_p a4_p a3_p s3 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=4
XMpe3_p a4_p en_s vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=1
XMp3_p a4_p a3_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=5
XRf4_p g_p a4_p vss rppd w=1u l=3.5u b=1
XMn4_p g_p a4_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=9
XMp4_p g_p a4_p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=13

* P half: stack of three lv devices, the upper two in isolated p-wells
* The top gate follows its drain through XCft over XCfb. Its DC bias divides between vcas_f
* (XRcg2) and the centre tap (XRfl), so it stays within the gate maxima whichever of vcas and
* the power-stage supply is up first.
XMcs_p x1_p g_p vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=15
XMcg1_p x2_p vcg1 x1_p x1_p sg13_lv_nmos w=40u l=0.13u ng=4 m=35
XMcg2_p drain_p vcg2_p x2_p x2_p sg13_lv_nmos w=40u l=0.13u ng=4 m=24
XCft_p drain_p vcg2_p cap_cmim w=31.805u l=31.805u m=1
XCfb_p vcg2_p vss cap_cmim w=28.06u l=28.06u m=7
XRcg2_p vcas_f vcg2_p vss rppd w=1u l=2.51u b=0
XRfl_p ct vcg2_p vss rppd w=1u l=6.215u b=0

* N half: input coupling and driver chain
XCin_n in_n a1_n cap_cmim w=30u l=30u m=1
XRf1_n a2_n a1_n vss rppd w=1u l=3.5u b=1
XMn1_n a2_n a1_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=1
XMp1_n a2_n a1_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=2
XRf2_n a3_n a2_n vss rppd w=1u l=3.5u b=1
XMn2_n a3_n a2_n s12 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=3
XMp2_n a3_n a2_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=4
XRf3_n a4_n a3_n vss rppd w=1u l=3.5u b=1
XMn3_n a4_n a3_n s3 vss sg13_lv_nmos w=40u l=0.13u ng=4 m=4
XMpe3_n a4_n en_s vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=1
XMp3_n a4_n a3_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=5
XRf4_n g_n a4_n vss rppd w=1u l=3.5u b=1
XMn4_n g_n a4_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=9
XMp4_n g_n a4_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=13

* N half: stack of three lv devices, the upper two in isolated p-wells
* The top gate follows its drain through XCft over XCfb. Its DC bias divides between vcas_f
* (XRcg2) and the centre tap (XRfl), so it stays within the gate maxima whichever of vcas and
* the power-stage supply is up first.
XMcs_n x1_n g_n vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=15
XMcg1_n x2_n vcg1 x1_n x1_n sg13_lv_nmos w=40u l=0.13u ng=4 m=35
XMcg2_n drain_n vcg2_n x2_n x2_n sg13_lv_nmos w=40u l=0.13u ng=4 m=24
XCft_n drain_n vcg2_n cap_cmim w=31.805u l=31.805u m=1
XCfb_n vcg2_n vss cap_cmim w=28.06u l=28.06u m=7
XRcg2_n vcas_f vcg2_n vss rppd w=1u l=2.51u b=0
XRfl_n ct vcg2_n vss rppd w=1u l=6.215u b=0

* cross-coupled inverters between the halves, after stages 1 and 2
* They hold the two chains in antiphase against the bounce of vss at 3.6 GHz, which
* reaches the first stage as a common-mode input and skews its duty. A pair stronger
* than this at a2 latches at small drive.
XMxn2_p a2_n a2_p s12 vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XMxp2_p a2_n a2_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=2
XMxn2_n a2_p a2_n s12 vss sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XMxp2_n a2_p a2_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=2
XMxn3_p a3_n a3_p s12 vss sg13_lv_nmos w=20u l=0.13u ng=2 m=3
XMxp3_p a3_n a3_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=5
XMxn3_n a3_p a3_n s12 vss sg13_lv_nmos w=20u l=0.13u ng=2 m=3
XMxp3_n a3_p a3_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=5

* enable
* en is driven against board ground, and the block's vss bounces by up to 0.8 V peak to peak at
* 3.6 GHz, so en is filtered to vss (XRenq, XCenq) and inverted to enb, which times the rest.
XRenq en en_q vss rppd w=1u l=2u b=0
XCenq en_q vss cap_cmim w=10u l=10u m=1
XMbp enb en_q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMbn enb en_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* soft start and soft stop
* Stage 3 is a NAND of a3 and en_s, so a low en_s parks a4 high and both switch gates at vss.
* The duty of the switch gates goes from none to full within about 0.1 V of en_s near the
* footer's threshold, and where en_s crosses it faster than about 0.1 V/ns the first or last
* periods overshoot the steady drain peak. en_s therefore rises through XMsr and XRen and falls
* through XMsf and XRsf, three times the resistance. Once en_s passes the trip of XMtp over XMtn,
* XMsa1 and XMsa2 take it to vdd, so stage 3 reaches full strength soon after the soft start;
* they are off while en is low.
XMsr en_sr enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRen en_sr en_s vss rppd w=1u l=24u b=0
XMsf en_sf enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRsf en_s en_sf vss rppd w=1u l=72u b=0
XMtp en_t en_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMtn en_t en_s vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMsa1 en_a enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1
XMsa2 en_s en_t en_a vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1
XMe3 s3 en_s vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=16

* enable footer of stage 2 and the cross-coupled inverters
* While en is low their outputs float up to vdd, so the self-biased stages draw no current.
* Stage 1 has no footer and stays at its trip point while idle. With a footer its input
* floated up to vdd, and full drive arriving before en took its gate 1.95 V over vss.
* en_f is en_q or en_s (the NOR XMkp1, XMkp2, XMkn1, XMkn2 into XMfp and XMfn), so the footer
* turns on with en, before stage 3 pulls down, and off only once en_s has parked stage 3. With
* stage 3 still driving after this footer let go, a3 floated up on both halves and both
* switch gates were high together. XMkn2 is 16 times XMkp2 and XMkp1 in series, so the NOR
* trips below stage 3's threshold.
XMkp1 en_k en_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMkp2 en_p en_s en_k vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMkn1 en_p en_q vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMkn2 en_p en_s vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMfp en_f en_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1
XMfn en_f en_p vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMe12 s12 en_f vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=24

* supply decoupling, gate bias filter, primary centre-tap capacitor
* vcas_f biases the top gates through XRcg2, against XRfl from ct. vcg1, the middle gates'
* bias and the n-side of their wells, is a fraction of vcas_f set by XRg1a over XRg1b,
* decoupled on chip.
XCdec vdd vss cap_cmim w=30u l=30u m=75
XRcas vcas vcas_f vss rppd w=10u l=1.8u b=0
XCcas vcas_f vss cap_cmim w=30u l=30u m=15
XRg1a vcas_f vcg1 vss rppd w=1u l=1.345u b=0
XRg1b vcg1 vss vss rppd w=1u l=2u b=0
XCg1 vcg1 vss cap_cmim w=30u l=30u m=10
XCct ct vss cap_cmim w=40.495u l=40.495u m=1
.ends pa_core
