Design review
=============

The review of the ``pa_core`` plan looked for failures in ordinary operation, at limits
and mode changes, and against the CI budget. Rows 1 to 13 rest on cases worked in ngspice
with the kit's models and in a finite-feed class-E solver, and rows 14 and 15 on a second
reading of the plan with nothing simulated yet.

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
     - Analysis test that the finite-feed solver finds no solution above 17.8 Ω and
       matches both closed forms (hand analysis, not built yet, ``gwatta:analysis``).
   * - 2
     - Conduction loss was taken with the RF-choke coefficient.
     - Eq. 4.20 (1.365 r_DS/R) gave 16 %. The finite feed needs eq. 4.19
       (3.138 r_DS/R), which gives 37 % at the same point.
     - Breaks the loss budget.
     - Loss coefficients come from the solver at the chosen q.
     - Analysis tests of eqs. 4.19 to 4.21 at one point each (not built yet,
       ``gwatta:analysis``).
   * - 3
     - The switch was sized from its small-signal on-resistance.
     - 0.6 mm of lv under 1.2 mm of hv carries 100 mA at 1 V at ss_hot_low, against a
       class-E peak of 240 to 270 mA. A push-pull run with the kit's devices gave 30 %
       drain efficiency and 13.3 dBm at ss.
     - Breaks rows pout and drain_eff.
     - The switch is sized from transistor-level steady runs at ss_hot_low, against the
       large-signal peak current and with the cascode-node loss in the budget.
     - Transistor-level sizing run at every corner, recorded with
       ``design/pa_core.sizing.toml`` (sizing, not built yet, ``gwatta:analysis``).
   * - 4
     - A vcas near 2.1 V lifts the cascode node above the lv limits.
     - The node x settles at 1.72 V with vcas at 2.31 V at ff and −40 °C, and at 1.5 to
       1.56 V at tt.
     - Breaks row 6 (vds_lv, vgd_lv).
     - Nominal vcas near 1.8 V or lower, or a self-biased cascode gate. The analysis
       prints x.
     - Steady bench rows vds_lv and vgd_lv at ff_cold_high and ff_hot_high (benches not
       built yet, ``pa_core:spec``).
   * - 5
     - The cascode node is higher at the hot fast corner than at the one fast corner in
       the lock.
     - At ff, x is about 60 mV higher at 125 °C than at −40 °C.
     - Breaks row 6.
     - Corner ff_hot_high is added to the lock.
     - Corner ff_hot_high in ``signoff/pa_core.limits.toml``, run by every bench once the
       benches exist (``pa_core:spec``).
   * - 6
     - There is no on-chip decoupling, while every bench feeds the block through bond
       wires.
     - With 1 nH on vdd the internal rail swings from 0.7 to 1.7 V, gate edges reach 78 to
       113 ps and the last driver pmos sees 1.58 to 2.15 V. Through 1 nH, vcas swings from
       0.97 to 3.45 V.
     - Blocks the design (rows 4 and 6).
     - At least 100 pF of cap_cmim from vdd to vss, and decoupling or an rppd RC filter on
       vcas, inside ``pa_core``.
     - Steady and gate benches with bond wires on every supply and bias (not built yet,
       ``pa_core:spec``).
   * - 7
     - The common-mode second-harmonic current bounces a shared vss.
     - About 117 mA at 3.6 GHz through 0.5 nH moves vss by −0.29 to +0.41 V against the
       ground of the sources.
     - Breaks rows 4 to 6.
     - Four vss bond wires, sources referred to the board ground, and the vss bounce
       reported.
     - Steady bench figure vss_bounce_mv (not built yet, ``pa_core:spec``).
   * - 8
     - Row 6 was judged over the steady period only.
     - RF turn-on from idle gave a first drain peak of 6.46 V, 34 % above the steady
       4.82 V, and x reached 1.75 V against 1.45 V.
     - Breaks row 6 as the specification states it.
     - Runs start from the DC operating point, the drive ramps up over 10 periods and
       peaks are taken over the whole run. The study reports an abrupt turn-on and a
       supply ramp.
     - Steady bench peaks over the whole run (``pa_core:spec``) and the attempts in
       ``doc/row6_study.md`` (``gwatta:row6:study``), neither written yet.
   * - 9
     - Row 6 bounded two of the six terminal pairs that the kit states.
     - The HV card gives VDB_MAX = 1.6 V, and the hv drain sits at 1.65 V at ff with
       +10 % supply before any RF.
     - Breaks row 6.
     - Twelve rows, each pair at the kit's lowest statement. vdb_hv is shown out of reach
       by analysis and stays an unmet binding row.
     - The twelve peak figures of the steady bench (``pa_core:spec``) and the vdb_hv
       analysis in the row 6 study (``gwatta:row6:study``), not built yet.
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
       83 s). The bench, fault and extraction parts of ``pa_core`` are not measured yet.
   * - 13
     - The last driver stage had about 2 ps of margin on row 4 at ss.
     - A stage that gives 30 ps at tt gives 43.8 ps at ss_hot_low, and 48 ps with 20 %
       more gate capacitance.
     - Breaks row 4.
     - The last stage is sized for at most 40 ps at ss_hot_low after extraction.
     - Gate bench row gate_edge at every corner on the extracted netlist (not built yet,
       ``pa_core:spec``).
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
     - Steady bench with the three-winding matrix, row 6 at both ends of the k_h range
       (not built yet, ``pa_core:spec``).

Equations 4.19 to 4.21 and the cascode-node loss of chapter 5 are those of *High
Efficiency Switching CMOS Power Amplifiers for Wireless Communications*. The centre-tap
feed is the one described in section 5 of *Study of the Inter-Stage Capacitor Effects of
a RF CMOS Power Amplifier to Enhance Its Efficiency*.
