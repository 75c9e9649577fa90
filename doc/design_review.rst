Design review
=============

The review of the ``pa_core`` plan looked for failures in ordinary operation, at limits
and mode changes, and against the CI budget. Rows 1 to 13 rest on cases worked in ngspice
with the kit's models and in a finite-feed class-E solver, and rows 14 and 15 on a second
reading of the plan with nothing simulated yet. Rows 16 to 20 come from the review of the
reduced-netlist extraction, row 21 corrects row 1, and rows 22 to 24 come from the review
of the operating point with the kit's stacks. Rows 25 to 30 come from the review of the
row 6 study against the kit's own files, and the row 6 topology search (``make topologies``)
answers them. Rows 31 to 35 come from the review of the switch choice and from the runs held
out on the chosen switch, row 36 from the bench of the turn-off, row 37 from the
benches of en's instant, and rows 38 and 39 from readings of the documents against the block.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 11 20 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The planned operating point has no class-E solution.
     - With 22.07 Ω per half and a 1 nH feed at each drain, ωL/R is 0.512. Zero-voltage,
       zero-slope switching at 50 % duty needs ωL/R of at least 0.634, which limits R to
       17.8 Ω per half. Two solvers agree, and both reproduce the RF-choke and
       parallel-circuit closed forms.
     - Blocks the design.
     - The analysis chooses the operating point among the per-drain feed with partial
       secondary tuning, the centre-tap feed and sub-optimum tunings.
     - ``tests/test_analysis.py``: ``test_family_edge_with_one_nanohenry`` (no optimum
       just above the family's edge, two just below it, none at 22.07 Ω),
       ``test_family_reaches_the_rf_choke_form`` and
       ``test_family_reaches_the_parallel_circuit``. The project's family ends at
       ωL/R = 0.6316, that is 17.9 Ω with 1 nH (``doc/analysis.md``, "Closed forms").
       Finding 21 limits this row to the sinusoidal-current model.
   * - 2
     - Conduction loss was taken with the RF-choke coefficient.
     - Eq. 4.20 (1.365 r_DS/R) gave 16 %. The finite feed needs eq. 4.19
       (3.138 r_DS/R), which gives 37 % at the same point.
     - Breaks the loss budget.
     - Loss coefficients come from the solver at the chosen q.
     - ``tests/test_analysis.py``: ``test_family_reaches_the_parallel_circuit``
       (eqs. 4.19 and 4.21), ``test_family_reaches_the_rf_choke_form`` (eq. 4.20),
       ``test_exact_solver_reproduces_the_rf_choke_form`` and
       ``test_loss_budget_by_hand``. ``doc/analysis.md`` lists the exact solver's
       coefficients beside the closed-form ones for each candidate.
   * - 3
     - The switch was sized from its small-signal on-resistance.
     - 0.6 mm of lv under 1.2 mm of hv carries 100 mA at 1 V at ss_hot_low, against a
       class-E peak of 240 to 270 mA. A push-pull run with the kit's devices gave 30 %
       drain efficiency and 13.3 dBm at ss.
     - Breaks rows pout and drain_eff.
     - The switch is sized from transistor-level steady runs at ss_hot_low, against the
       large-signal peak current and with the cascode-node loss in the budget.
     - The first sizing (``gwatta size --points 100 --seed 4 --jobs 6`` at commit 9f4cafa)
       judged 101 points of the schematic in the steady bench at ss_hot_low and
       ff_hot_high, then ran the chosen one at every corner and k_half, and wrote the
       sizing file now kept as ``design/row6/attempt1.sizing.toml``. Its switch was 2.0 mm
       of lv under 9.76 mm of hv per half, and ``make schematic`` (``signoff sim``) gave at
       least 19.4 dBm and 42.1 % drain efficiency, both at ss_hot_low with k_half −0.2.
       The present switch is sized the same way (``make sizing``,
       ``design/pa_core.sizing.toml``).
   * - 4
     - A vcas near 2.1 V lifts the cascode node above the lv limits.
     - The node x settles at 1.72 V with vcas at 2.31 V at ff and −40 °C, and at 1.5 to
       1.56 V at tt.
     - Breaks row 6 (vds_lv, vgd_lv).
     - Nominal vcas near 1.8 V or lower, or a self-biased cascode gate. The analysis
       prints x.
     - Steady bench rows vds_lv and vgd_lv at ff_cold_high and ff_hot_high
       (``make schematic``). With vcas at 1.611 V nominal (1.77 V at ff), x stays at or
       below 1.24 V over vss in steady state. Over the whole run it reaches 1.56 V in the
       first period of the ramp at ff_hot_high, so vds_lv is missed by 0.06 V; vgd_lv is
       met at 1.52 V (``doc/row6_study.md``, attempt 1).
   * - 5
     - The cascode node is higher at the hot fast corner than at the one fast corner in
       the lock.
     - At ff, x is about 60 mV higher at 125 °C than at −40 °C.
     - Breaks row 6.
     - Corner ff_hot_high is added to the lock.
     - Corner ff_hot_high in ``signoff/pa_core.limits.toml``, run by both benches
       (``make schematic``, and the variant ``schematic`` of ``signoff run`` in CI). In
       steady state x peaks at 1.24 V at ff_hot_high against 1.20 V at ff_cold_high.
   * - 6
     - There is no on-chip decoupling, while every bench feeds the block through bond
       wires.
     - With 1 nH on vdd the internal rail swings from 0.7 to 1.7 V, gate edges reach 78 to
       113 ps and the last driver pmos sees 1.58 to 2.15 V. Through 1 nH, vcas swings from
       0.97 to 3.45 V.
     - Blocks the design (rows 4 and 6).
     - At least 100 pF of cap_cmim from vdd to vss, and decoupling or an rppd RC filter on
       vcas, inside ``pa_core``.
     - Steady and gate benches with bond wires on every supply and bias
       (``make schematic``). ``pa_core`` holds 100 pF of cap_cmim from vdd to vss and
       filters vcas with 54 Ω and 20 pF. In steady state vdd stays 1.03 to 1.34 V over vss
       at every corner, and the gate edges are 18 to 34 ps. A first filter of 2 kΩ and
       11 pF (43 ns) left vcas 0.4 V low for the whole run, because the hv gates draw
       charge when the stage starts switching, so the filter settles in about 1 ns now.
   * - 7
     - The common-mode second-harmonic current bounces a shared vss.
     - About 117 mA at 3.6 GHz through 0.5 nH moves vss by −0.29 to +0.41 V against the
       ground of the sources.
     - Breaks rows 4 to 6.
     - Four vss bond wires, sources referred to the board ground, and the vss bounce
       reported.
     - Steady bench figure vss_bounce_mv (``make schematic``): 340 mV peak to peak at
       ss_hot_low up to 778 mV at ff_cold_high. The bounce reaches the first driver stage
       as a common-mode input and skewed the gate duty to 59.4 % at ff_cold_high, so
       ``pa_core`` holds cross-coupled inverters between the halves after stages 1 and 2
       (``doc/benches.md``).
   * - 8
     - Row 6 was judged over the steady period only.
     - RF turn-on from idle gave a first drain peak of 6.46 V, 34 % above the steady
       4.82 V, and x reached 1.75 V against 1.45 V.
     - Breaks row 6 as the specification states it.
     - Runs start from the DC operating point, the drive ramps up over 10 periods and
       peaks are taken over the whole run. The study reports an abrupt turn-on and a
       supply ramp.
     - Steady bench peaks over the whole run (``make schematic``), and the abrupt start
       and the supply ramp of attempt 1 in ``doc/row6_study.md`` (``make study``). The
       drain peaks at 10.5 V over vss with the ramped drive at ff_cold_high, 6.6 V with the
       abrupt drive and 5.6 V with the supply ramp, against 5.6 V in steady state.
   * - 9
     - Row 6 bounded two of the six terminal pairs that the kit states.
     - The HV card gives VDB_MAX = 1.6 V, and the hv drain sits at 1.65 V at ff with
       +10 % supply before any RF.
     - Breaks row 6.
     - Twelve rows, each pair at the kit's lowest statement. vdb_hv is shown out of reach
       by analysis and stays an unmet binding row.
     - The twelve peak figures of the steady bench at every corner (``make schematic``)
       and the vdb_hv analysis of ``doc/row6_study.md`` held vdb_hv as a missed binding
       row while the switch had an hv device. With attempt 4 the block holds none, and the
       lock states row 6 as the six lv peak rows and six room rows that judge every MOS
       against its own type's maxima (rows 25 and 33).
   * - 10
     - The project cannot add out_of_reach to a locked row.
     - ``signoff validate`` refused a locked row declared again by the project.
     - Blocks a release.
     - The project records three attempts in ``doc/row6_study.md``, and the out_of_reach
       records are added to the lock itself.
     - The lock, at review.
   * - 11
     - The cap of 400 fingers contradicted the sizing and did not follow from run time.
     - The switch alone took 360 fingers, and a last stage for 30 ps needs about 80 more
       per half. 600 devices take about 37 s for 10 periods.
     - Breaks a budget, and row 4 if obeyed.
     - The finger count follows from measured extraction and run times.
     - ``doc/budgets.md``, measured extraction and run times of the full-size cascode
       stack (``python3 tools/budget.py``). The measurement confirms the finding and goes
       further: with one device per finger, even a capacitance-only extraction allows
       about 420 fingers for one steady run, against the 760 that ``pa_core`` needs. The
       choice between merged capacitance-only netlists for the benches and a smaller
       design is open.
   * - 12
     - CI did not fit in 60 minutes.
     - Benches (3 corners, 20 samples, a 7-point band) and faults came to about 63 min
       with perfect two-way parallelism and 90 min serially.
     - Breaks the CI budget.
     - 15 min of margin, the band at three frequencies, mismatch samples on the duty rows
       only, and each part measured.
     - ``doc/budgets.md``: the parts built so far are measured on two cores (CI whole in
       83 s, and 164 s once the benches ran on the schematic of ``pa_core``). The benches
       on the reduced netlist, the faults and the extraction of ``pa_core`` are not
       measured yet.
   * - 13
     - The last driver stage had about 2 ps of margin on row 4 at ss.
     - A stage that gives 30 ps at tt gives 43.8 ps at ss_hot_low, and 48 ps with 20 %
       more gate capacitance.
     - Breaks row 4.
     - The last stage is sized for at most 40 ps at ss_hot_low after extraction.
     - Gate bench row gate_edge at ss_hot_low on the schematic: 33.4 ps, and at most
       34.5 ps over 20 mismatch samples (``make schematic``), against the 40 ps that the
       sizing aims at. On the extracted netlist it is not run yet (``pa_core-layout:spec``).
   * - 14
     - Straps that carry only RF current get a design current of zero.
     - Found by reading the plan, before any simulation. At 14 dBm with the secondary
       tuned to 0.7 ωL_T2, the primary takes 25.1/0.704 = 35.7 mW, or 17.8 mW per half
       into 16.1 Ω, which is 33 mA RMS in each output strap. Behind a series tuning
       capacitor that strap carries no DC, and the strap check would pass minimum width
       and one via. The straps to the shunt capacitors and from the last driver stage to
       the switch gate are in the same position.
     - Lets an undersized strap pass the strap check.
     - The design current of a strap is the larger of its DC and RMS currents, over idle
       and driven operation at every corner.
     - The strap check and ``via_strap``, with this rule in their description (not built
       yet, ``gwatta:check:strap``).
   * - 15
     - The centre-tapped primary has no defined common-mode inductance, yet row 6 depends
       on it.
     - Found by reading the plan, before any simulation. L_T1 = 3 nH end to end leaves the
       coupling k_h between the two halves of the primary open. Fed at the centre tap,
       each half presents 1.5 nH × (1 − k_h)/(1 + k_h) to common-mode current, which is
       1.5 nH at k_h = 0 and 0.21 nH at k_h = 0.75. With the shared 1 nH bond wire (2 nH
       per half) the second-harmonic reactance is 79 Ω or 50 Ω. Both models match every
       stated transformer figure, so a bench could pass row 6 on one while a real
       transformer overstresses the switches.
     - Can hide a row 6 failure.
     - State k_h and the full three-winding inductance matrix, use it in every bench, run
       row 6 at both ends of the k_h range and list k_h in the datasheet.
     - ``benches/steady.sp`` and ``benches/gate.sp`` model the primary as two halves
       coupled by ``{k_half}`` and each coupled to the secondary, and the steady rows run
       at k_half −0.2, 0 and 0.6 at every corner (``make schematic``). k_half is listed
       in the datasheet once it exists (``gwatta:view:datasheet``).
   * - 16
     - A merged device gets a different mismatch than its separate fingers.
     - The kit draws its width and length errors once per instance, unscaled by m or ng.
       Over 100 samples at tt, σ(Id)/Id was 0.79 % for ``m=50`` against 0.14 % for 50
       separate fingers (Vgs 1.2 V, Vds 0.1 V).
     - Blocks an equality check, and judges the duty rows pessimistically.
     - The merged group's spread is checked against the one-instance device (widest)
       and the separate fingers (narrowest). The duty rows on the merged netlist are at
       least as pessimistic as on Magic's fingers.
     - The mismatch comparison of the reduced netlist, 100 samples against the separate
       fingers and the one-instance device, in issue 12 (reduced R and C netlists). Not
       built yet; ``pa_core-layout:pex`` and ``pa_core-layout:spec`` stay pending until
       it is.
   * - 17
     - Figure faults would run on a stale or refused netlist.
     - A layout-only ``driver_quarter_width`` leaves the reduced netlist of the clean GDS
       in the copied build, so gate_edge stays near 40 ps at ss_hot_low and the fault is
       missed. Rebuilt, a layout-only patch no longer matches the schematic that
       ``extracted`` requires.
     - Blocks three faults.
     - Figure faults patch the schematic and the layout alike, and their build remakes
       the GDS, Magic's netlist and the reduction. ``feedback_open_lvs`` stays
       layout-only.
     - The ``[[fault]]`` entries of ``driver_quarter_width``, ``feedback_open_duty`` and
       ``cascode_gate_grounded``, which come with the benches on the extracted
       ``pa_core`` (step 5 of the plan). Not built yet; the rows ``gwatta:fault:*`` of
       ``signoff/pending`` hold them.
   * - 18
     - The bench and fault budgets had no room left.
     - At 30 s a steady run, 10 s a gate run and 30 s a band run, the benches alone take
       1,200 core-seconds, the whole 10-minute line on two cores.
     - Breaks a budget.
     - Limits of 15 s a steady run, 15 s a band run and 5 s a gate run on the reduced
       netlist, fault rebuilds measured, and the size of the reduced ``pa_core``
       measured at its first layout.
     - ``doc/budgets.md``: one steady run of the schematic takes 5.1 to 5.5 s on one core,
       the variant ``schematic`` of ``signoff run`` is measured in CI, and the parts on
       the reduced netlist are not measured yet (``pa_core-layout:spec``). The
       primitives' sign-off, with the inverters, rppd, cmim arrays and straps of issue
       10, takes 31 to 38 s on two cores against its 4 minutes. The size of the reduced
       ``pa_core`` is measured at its first layout (issue 18).
   * - 19
     - The reference comparison did not exercise what the reduction of ``pa_core`` does.
     - ``cascode_full`` has every net on a port, no pmos, cmim or rppd, and gate nets of
       2 and 5 pieces. A prototype of the reduction failed on a net without a port and on
       sg13_lv_pmos.
     - Weakens a check.
     - A second reference cell, ``ref_stage`` (two inverter stages with rppd feedback, a
       cascode stack of at most 56 fingers, a cmim shunt, x internal, source on vss),
       compared both ways in CI on every kind of figure.
     - ``ref_stage`` and its comparison in CI come in issue 12. Its parts are signed off
       here as primitives (``inv_small``, ``inv_last``, ``rppd_2k``, ``cmim_4`` in
       ``signoff/primitives.toml``, issue 10), so the reduction meets a pmos, an rppd and
       a cmim array drawn by the project. Not built yet, ``pa_core-layout:pex``.
   * - 20
     - The strap check had no limit for contacts.
     - The technology LEF gives DCCURRENTDENSITY for Via1 to TopVia2 but none for Cont,
       through which every finger's current passes. For TopVia2 both readings of the
       unit (10 and 8.1 mA per cut) are credible.
     - Weakens a check.
     - The unit of each cut figure and the contact limit are read from the kit's own
       documents, with the section cited. A limit that cannot be read is reported as
       unchecked and listed.
     - Issue 10: ``Kit.current_limit`` reads the SG13G2 Process Specification, section
       2.15 Maximum Current Densities (Cont 0.3 mA per cut, Via1 to Via4 0.4, TopVia1
       1.4, TopVia2 10 mA per cut), because the SG13G2 Layout Rules document has no
       current figure. Each LEF figure equals the specification's, so the LEF's cut
       figures are per cut. ``tests/test_kit.py``: ``test_current_limit``,
       ``test_lef_cut_figures_are_per_cut``, ``test_lef_disagrees``,
       ``test_missing_document`` and ``test_table_case_refused``. The strap check that
       reports an unreadable limit as unchecked comes in issue 11
       (``gwatta:check:strap``).
   * - 21
     - Row 1 holds only under the sinusoidal-current assumption.
     - With a 1 nH feed and a load of R and X as real elements (no series resonator),
       zero-voltage, zero-slope solutions exist well above 17.8 Ω, the parallel-circuit
       ratio needs an inductive X, and 15 to 19 % of the load power is at harmonics.
       Closed-form values placed in that network leave the drain near 0.76 VDD at
       closing.
     - Misleads the choice of operating point.
     - The analysis solves the exact periodic network, with the lumped transformer as its
       load, and keeps the closed forms beside it.
     - ``tests/test_analysis.py``: ``test_exact_solver_beyond_the_family_edge`` (a
       solution at 22.07 Ω, an inductive X and 15 to 19 % harmonics at the
       parallel-circuit ratio), ``test_closed_form_in_the_exact_network_loses_zero_voltage_switching``
       (0.77 VDD at closing) and ``test_exact_solver_reproduces_the_rf_choke_form``. The
       solver is held against ngspice with an ideal switch in
       ``tests/test_analysis_spice.py`` (``test_bare_load_against_solver`` at 22.07 Ω and
       ``test_transformer_load_against_solver``). ``doc/analysis.md``, "Bare R + jX
       load".
   * - 22
     - A 1 Ω stack holds far more charge than the 1.4 pF shunt of the ideal-switch scan.
     - 1.9 mm of lv under 3.8 mm of hv holds 15.9 pC from 0 to 4.1 V (3.9 pF on
       average, 11.5 pF/V near 0.5 V). Retuned with kit stacks at tt, the best drain
       efficiency was 21 % at 1 Ω and 31 % at 2 Ω.
     - Blocks the design (rows pout and drain_eff).
     - The trade of rows pout to pae against row 6 is measured with kit stacks sized at
       ss_hot_low, as a curve of efficiency and power against the drain peak, and the
       operating point is chosen from it.
     - The trade curve of ``doc/row6_study.md`` (``gwatta row6 --draws 120 --seed 6`` at
       commit fcdd30d, whose code commit 17f0e83 holds, tables in ``doc/row6_trade.md``, plot
       ``doc/row6_trade.png``). Every front point whose steady drain peak at ff_hot_high is
       below 4.5 V stays below 40 % drain efficiency at ss_hot_low, and the one point that
       meets vds_hv in steady state reaches 34 %. The operating point was first chosen from the
       three attempts of the same document (attempt 2) and is now attempt 4, on the stack
       of three lv devices that the topology search found. The hand analysis flags
       each candidate whose shunt is below the stack's own capacitance (``doc/analysis.md``,
       column "Shunt >= stack").
   * - 23
     - The cascode node overshoots far past vcas.
     - In steady state x peaked at 2.3 to 2.4 V at tt and 2.7 to 2.9 V at the ff
       corners, and vcas = 1.5 V still gave 1.9 V at tt. vds_lv, vgd_lv, vdb_lv and
       vsb_hv fail at every corner.
     - Breaks row 6.
     - x is judged from kit transients at every corner, and the study holds it with
       something that acts during the edges (capacitance from x to vss, a cascode gate
       that follows the drain, a slower drain edge).
     - The cascode-node cases of ``doc/row6_study.md`` (``gwatta cascode`` at commit
       efa7d95, whose code commit 17f0e83 holds, on attempt 2's point, every corner and
       k_half −0.2, 0 and 0.6, tables in
       ``doc/row6_cascode.md``): a capacitor from x to vss, a cascode gate that follows the
       drain and the cascode bias. With the kit's stacks x stays below its 1.5 V share in
       steady state, so the overshoot of this row does not appear. The follower lifts x
       toward 1.5 V and, with 20 or 28 units, meets vgd_hv, at a cost of 4.4 to 6.4 points
       of drain efficiency (attempt 3 searched the tuning around it). The steady bench's
       lv peaks at every corner are in ``doc/analysis.md`` (``make schematic``).
   * - 24
     - Turn-on from the idle state exceeds the stack.
     - With the switch gates parked at vdd/2 a 1 Ω stack idles at 60 mA per half at tt
       and 173 mA at ff_hot_high. Starting the drive from there gave a first drain peak
       of 5.5 to 6.0 × VDD, and 3.5 to 3.7 × VDD even from zero idle current.
     - Breaks row 6 over the run.
     - An enable parks both switch gates at vss while idle, the turn-on peak is limited
       (drive held until the chain is at full swing, a supply ramp or a soft start), and
       the abrupt start is always reported.
     - ``pa_core`` has an enable, ``en``, that parks both switch gates at vss, and every
       bench starts from that idle state (``tests/test_design.py``,
       ``test_enable_low_parks_both_gates_at_vss``: on attempt 2's schematic, gates within
       0.4 mV of vss and at most 52 uA from the power-stage supply at every corner). The
       drive is held by ``en`` until
       the chain swings rail to rail, and a soft start opens the stage-3 footer over about
       two periods. ``make study`` reports the ramped drive, an early enable, the abrupt
       start and the supply ramp at both fast corners (``doc/row6_study.md``, section "Idle
       and turn-on"). The whole-run peak still exceeds the steady peak by up to 0.6 V.

   * - 25
     - vdb_hv was called out of reach for every design, but only the bulk on vss was
       analysed.
     - With the hv bulk on x in an isolated p-well, vdb_hv equals vds_hv, so the pair is
       bound by the swing across the device and not by the supply. A stack of hv devices
       could share the drain swing at 1.6 V each.
     - Misleads the topology choice and a pending reason.
     - The row 6 topology search runs every topology of the plan's table and two stacks of
       thin-oxide devices, each with its own pair limits.
     - ``make topologies`` (``gwatta topologies --draws 200 --rounds 4 --seed 17``), run at
       commit c4267c5 under the command's old name, tables in ``doc/row6_bound.md`` and
       section "Search over the stack topologies" of ``doc/row6_study.md``. It is a random
       search, and its figures are the best that 200 draws and 4 rounds reached. With every
       pair it can meet held over the whole run, it found 38.9 % drain efficiency for the
       plan's cascode (bulks on vss, vdb_hv left out), none for the hv bulk on x, 7.8 % for
       two hv devices in wells, none for three and 39.7 % for lv under three lv in wells,
       against 40 %. A focused run of lv under two lv in wells with 300 draws and 16 rounds
       (``gwatta topologies --topology lv_two --draws 300 --rounds 16 --seed 31``, run at
       commit 69965a4, ``doc/row6_bound_lv_two.md``) reached 45.6 % where the run of all
       six found none. Attempt 4 on it holds every binding row at every corner and k_half
       with 42.1 % and is now ``pa_core``'s switch (``design/pa_core.spice``,
       ``design/pa_core.sizing.toml``), so its isolated wells are part of the schematic
       and benches and no hv device or hv row remains. The isolated-well primitive is the
       issue of the isolated stack primitive (issue 26), not built yet.
   * - 26
     - The plan's figures for x came from a coarse run, and with them the isolated well
       would conduct.
     - With the bulk on x and the n-side on 1.65 V, an x of 2.7 to 2.9 V forward-biases the
       isolbox by 1.05 to 1.25 V.
     - Misleads the topology choice.
     - x below the isolation's n-side at every corner and start is a measured figure.
     - The topology search holds every well at most 0.1 V above its n-side over the whole
       run, at ss_hot_low, ff_cold_high and ff_hot_high and every k_half, with the n-side on
       the cascode bias, on the well's own drain or on the stack's drain
       (``tests/test_topologies.py``, ``test_drain_ceiling_and_forward_well_are_excess``
       and ``test_the_forward_allowance_passes_nanoamperes``: 7 nA at 0.1 V in a 150 µm
       well at 125 °C). The isolated wells are now part of ``pa_core``'s schematic and
       benches, which print each well's whole-run peak over its n-side
       (``well_<instance>_over_nside_v`` and the largest, ``well_over_nside_v``). In
       ``design/pa_core.sizing.toml`` the upper well of the p half reaches 0.1004 V over
       its own drain at turn-on (tt, k_half 0.6), and the lower wells at most 35 mV over
       vcg1. The isolated-well primitive is the issue of the isolated stack primitive
       (issue 26), not built yet.
   * - 27
     - Turn-on overshoot was taken off the stack total, but it lands on single nodes.
     - The 0.32 V overshoot of x in attempt 1 takes x to about 1.8 V, which breaks vds_lv
       and vdb_lv and forward-biases the isolbox, while the stack's ceiling still looks
       met.
     - Breaks row 6 at turn-on.
     - Each device's ceiling is its own share less its own overshoot.
     - Every run of the topology search starts from the idle state and ramps the gate drive
       over five periods, and each pair of each device is judged by its whole-run peak, so
       each share already includes that device's own overshoot
       (``tests/test_topologies.py``, ``test_a_peak_just_past_its_limit_is_excess``, one
       case for each of the twelve pairs).
   * - 28
     - A linear equivalent of the stack's charge gives an optimistic figure for a topology.
     - Tuned for a linear 3.9 pF, an ideal switch peaked at 3.18 × VDD; the same tuning
       with the stack's nonlinear charge peaked at 6.2 × VDD.
     - Misleads the topology choice.
     - The search uses each stack's own charge at each corner and is checked with the kit
       stack in ngspice.
     - The topology search simulates the kit's devices themselves in the stated network
       (``benches/bound.sp``), at every corner that it judges, so no linear equivalent is
       used anywhere in it.
   * - 29
     - Equal total on-resistance can rule a topology out wrongly.
     - The kit-stack search reached 21 % at 1 Ω and 31 % at 2 Ω.
     - Misleads the topology choice.
     - The on-resistance is swept for each topology and each one's best is reported.
     - The draws take the lv width from 600 to 5000 µm and each upper device from 0.5 to
       7 times it, and ``doc/row6_bound.md``, section "On-resistance", gives the best point
       found for each topology in eight bands of its measured on-resistance (one half, tt,
       ``benches/bound_ron.sp``), which held 2.26 Ω against 2.17 Ω by hand for 1 mm of lv
       under 2 mm of hv (``tests/test_topologies.py``,
       ``test_on_resistance_agrees_with_the_per_width_figures``).
   * - 30
     - The kit's LVS extracts an isolbox only with its marker, and its n-side pin may land
       on a net of its own.
     - ``diode_derivations.lvs`` extracts an isolbox only under ``recog.diode`` with an
       ``isolbox`` text, and connects its n-side only to nBuLay.
     - Blocks LVS of the isolated well.
     - The project draws no marker, writes no isolbox in the schematic, and adds the kit's
       isolbox model in the benches as a stated stand-in.
     - ``design/pa_core.spice`` holds attempt 4's isolated wells and writes no isolbox.
       ``benches/steady.sp`` and ``benches/gate.sp`` add the kit's isolbox model between
       each well, its n-side and vss as that stand-in, sized by ``gwatta size``, and so do
       the benches of the topology search (``gwatta/studies/topologies.py``). The wells are
       not drawn yet, because the isolated-well primitive is the issue of the isolated
       stack primitive (issue 26), not built yet. At 80 °C and above, ngspice settles the
       model on operating points that break Kirchhoff's current law (the well some 8 V
       below its n-side). The search therefore guesses each well's first value,
       integrates with Gear's rule and refuses a run whose reverse-biased junction carries
       over 1 mA (``test_a_reverse_junction_that_carries_a_milliampere_fails``) or whose
       stage draws over 5 mA before any drive
       (``test_a_run_that_does_not_start_idle_fails``).
       ``pa_core``'s benches give each well and vcg1 a first guess and integrate with
       Gear's rule, and gwatta's own runs of them refuse a run whose stage idles above
       1 mA.
   * - 31
     - Row 6 is met only for the bench's own start.
     - The bench raises ``en`` under a ramped drive. A transmitter can raise ``en`` under
       full RF, or hold ``en`` high with no RF, where the self-biased chain parks both
       switch gates near vdd/2 and the stack draws about 60 mA a half at ff_hot_high
       before the RF arrives.
     - High. Can hide a row 6 failure.
     - The project's configuration judges the room rows with ``en`` rising under full RF
       and with RF arriving while ``en`` is high, at both fast corners.
     - ``signoff/pa_core.toml`` judges the lv peak and room rows on ``start_en`` (``en``
       rising under full drive) and ``start_rf`` (full drive arriving with ``en`` high) at
       both fast corners and every k_half, on the schematic in CI. ``start_en`` holds
       every row, after stage 1 lost its enable footer. ``start_rf`` breaks vds, vgd and
       vdb of ``XMcg2_n`` by up to 0.85 V and stands in ``signoff/pending``. With ``en``
       high and no drive the gates rest near vss and the stack draws nothing, so the
       60 mA a half of the finding does not occur. ``make study`` runs these and the other
       starts (``doc/row6_study.md``, section "Starts and bias order").
   * - 32
     - The lv top device cannot survive the loss of its gate bias.
     - With vcas absent or late at ff and 1.65 V on ct, the top gate sits at 0 V under a
       drain at 1.65 V, so its vgd is 1.65 V at DC against its 1.6 V maximum.
     - Medium. Breaks row 6 when the bias is lost.
     - The upper gates get a floor derived from ct, and the supply-ramp start is run with
       vcas absent and with vcas late.
     - The top gates' DC bias divides between vcas_f and ct, 0.7 to 0.3. With vcas at 0 at
       ff_cold_high the top gate sits at 0.55 V and its vgd at 1.10 V
       (``tests/test_bias.py``, against the divider by hand). ``make study`` runs the
       supply ramp with vcas absent and 20 periods late, idle and driven. Idle, every pair
       holds. Driven, with ``en`` up before vcas, the stack breaks, which stays open in
       ``signoff/pending`` as a condition of use.
   * - 33
     - The room rows alone would take the maxima out of the lock.
     - A room row holds only ``min = 0``, so the maxima come from the kit reader. A reader
       that took the LV card's SOA line for vds would pass 1.55 V of drain to source.
     - Medium. Weakens a check.
     - The lock keeps the six lv peak rows with their maxima beside the room rows, and a
       test holds the kit module's maxima against the lock's table.
     - The lock (``signoff/pa_core.limits.toml``, row 6) and ``tests/test_kit.py``:
       ``test_voltage_max_matches_the_specification_table`` and ``test_voltage_max``.
       ``tests/test_room.py``: ``test_lv_past_its_maximum_fails_and_hv_within_passes``.
   * - 34
     - Nothing checks the net on an isolated well's n-side.
     - Both LVS engines match a ring that lands on vss. In silicon the upper well of each
       half, on x2, then forward-biases, clamps x2 near 0.7 V and puts about 3.8 V on the
       top device.
     - Medium. Lets a broken well pass.
     - The guard check reads each well's tie net and n-side net, the benches take the
       terminals of their isolbox stand-ins from the extracted nets, and a fault
       ``well_nside_to_vss`` is added.
     - Not yet. The guard check comes with the issue of the isolated stack primitive
       (issue 26), and the fault with the switch core issue (issue 27).
   * - 35
     - The cascode bias must not lead the supply either.
     - With the supply ramped from 0 and vcas already up, the top gate sits about 2.0 V
       above its source, drain and well.
     - Medium. Breaks row 6 at power-up.
     - The upper gates' bias stays within 1.6 V of ct for every order and rate of the
       supply and the bias.
     - With the supply at 0 and vcas up at ff_cold_high the top gate sits at 1.39 V
       (``tests/test_bias.py``). The idle power-up with vcas early and the power-down with
       vcas up keep 0.13 V of room on the top gate, and the driven supply ramp holds
       every row (``make study``). The bias network now settles in about 5 ns, so the supply's
       rate does not matter down to a fall or a rise in 10 periods.
   * - 36
     - Lowering en under drive broke the top devices.
     - Stage 2 lost its footer before stage 3 parked: 3.88 V on XMcg2.
     - High. Breaks row 6.
     - Stage 2's footer holds until stage 3 parks; en_s falls slowly.
     - Bench ``stop_en``.
   * - 37
     - en raised off the benches' instant broke the top device.
     - 1.66 V on XMcg2 at ff_cold_high, en at 5.25 periods.
     - High. Breaks row 6.
     - Row 36's soft start widens the gate pulses over four periods.
     - Benches ``start_en_quarter``, ``start_en_three_quarters``.
   * - 38
     - Drive below 3 mW was called safe.
     - At 0.3 mW the block misses row 2 at ss_hot_low; at 0.1 mW it breaks row 6 at
       ff_cold_high.
     - High. Breaks rows 2 and 6.
     - Rows specified at 3 mW only.
     - ``doc/benches.md``.
   * - 39
     - The conditions of use let the drive go with en.
     - Drive removed before the gates park breaks the top device at both fast corners.
     - High. Breaks row 6.
     - Drive, vcas and supply held until the gates park.
     - ``doc/row6_study.md``.

Equations 4.19 to 4.21 and the cascode-node loss of chapter 5 are those of *High
Efficiency Switching CMOS Power Amplifiers for Wireless Communications*. The centre-tap
feed is the one described in section 5 of *Study of the Inter-Stage Capacitor Effects of
a RF CMOS Power Amplifier to Enhance Its Efficiency*.
