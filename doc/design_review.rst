Design review: findings and what covers them
============================================

The findings R1 to R11 come from the design review of the architecture. Each row names the test or sign-off run that covers the finding, or the part of the work that is not built yet. A row says "not built yet" until its test exists and runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Finding
     - Covered by
   * - R1
     - The output PMOS at deep weak-inversion density was far too wide for phase margin and too weak in VSG for the summing devices above it.
     - ``gleansize.stacks`` checks the class-AB reference stack and the summing branch under the output gate on both sides, and the overlap of the input pairs, at every corner and at VDD of 1.5 and 1.425 V, from the device tables. ``tests/test_stacks.py`` gives each stack a case just inside and just outside its bound at two corners in both orders. With the densities of the architecture's budgets the least margin is 108 mV, on the summing branch of the PMOS side at ff, 85 C (``doc/reports/device_tables.md``). The sizing of rr_opamp runs the same check on its own densities and refuses a design that misses a stack. Its least margin is 118 mV, on the class-AB reference stack of the PMOS side at ss, -40 C and 1.425 V (``doc/reports/rr_opamp_sizing.md``).
   * - R2
     - The stability rule left out C1 and was checked at the typical GBW.
     - ``tests/test_second_pole.py`` compares the architecture's p2 formula with an ngspice AC run of a two-stage macromodel with cascoded Miller compensation. They disagree: the macromodel's p2 is 117 % above the formula's, because the two high-frequency poles form a complex pair, and its gain margin is about 4 dB at a GBW of 1.34 MHz. The case is a listed miss (``tests/misses.md``). The sizing of rr_opamp therefore takes the phase and gain margin from the cascoded-Miller transfer function, as the second review's case 2 asks, and ``tests/test_rr_opamp.py`` compares that transfer function with the same ngspice run. Its phase margin is 20 to 28 % above the schematic's at every corner (``doc/reports/rr_opamp_prediction.md``), because the macromodel leaves out the poles of the input stage and its capacitance at the folding nodes. On the schematic the least phase margin is 56.1 deg at ff, 85 C and 59.3 deg over 40 samples.
   * - R3
     - The 1:1 gm control keeps gm constant only where both pairs have equal gm/ID.
     - The sizing predicts GBW with each pair alone and with both at every corner and refuses a GBW ratio over 1.35. On the schematic the ratio is at most 1.10 over corners and 1.09 over 40 samples (``signoff run signoff/opamp.toml --only spec``). ``doc/reports/rr_opamp_prediction.md`` gives the prediction's error at every corner, and ``tests/test_rr_opamp.py`` compares GBW, DC gain and phase margin at tt with the ac bench within 25 %.
   * - R4
     - The GBW floor sat at 1.0 MHz with the PMOS pair alone at ss, -40 C.
     - The sizing refuses a least GBW under the row's 1 MHz at any corner from the tables. On the schematic the least GBW is 1.016 MHz at ss, -40 C with the high capacitor corner, with Cc of 11 MIM units (2.27 pF, at least 0.22 CL). The prediction of the PMOS pair alone is within 8 % at every corner.
   * - R5
     - A CMRR bench driven at the follower's input measures the loop gain.
     - The rej bench drives the follower with equal AC sources in series with INP and between OUT and INN. ``tests/test_opamp_benches.py`` reads back a stand-in's known finite CMRR of 75 dB within 1 dB.
   * - R6
     - A netlist stage that wrote into the committed views made the rebuilt check compare a file with itself.
     - Every stage writes under build/, and only ``make views-commit`` writes views/. The ``rebuilt`` check of ``signoff run signoff/bias.toml`` compares views/beta_bias.spice with build/netlists/beta_bias.spice, ``tests/test_views.py`` runs the build stages in a copy of the project and checks that views/ is unchanged, and ``.ci/run`` checks that git sees views/ unchanged after a full ``make``.
   * - R7
     - A verify stage of the tool's own would have been a second bench runner, too slow for CI.
     - The tool has no bench runner. Schematics are checked with ``signoff sim`` and ``signoff run --only spec``; ``tests/test_bias_prediction.py`` uses ``signoff sim``.
   * - R8
     - One run per Vcm would have made sign-off too slow for CI.
     - The ac, follower, wake and rej benches step Vcm with alterparam and reset inside one run. ``tests/test_rr_opamp.py`` runs the ac bench on the schematic at tt and finds exactly three values of gain_db, gbw_mhz and pm_deg and one of gbw_ratio. The CI time is recorded in ci_time.md.
   * - R9
     - The layout check found matched groups by the generator's own labels.
     - Not built yet: the layout check and its tests come with the layout of rr_opamp.
   * - R10
     - The halved_cc fault could not be planted in the sizing.
     - Not built yet: the fault comes with rr_opamp.
   * - R11
     - A weak start-up device could stay stuck on inside the supply-current row, and the bias budget left out ISRC.
     - The op bench draws ISRC from VDD, so the supply_current row holds about 3 Iref. The start-up device MNS is 2 um by 0.5 um. The fault ``startup_stuck`` in ``signoff/bias.toml`` ties its gate to VDD in the circuit description and is caught by the supply_current row at all seven corners after extraction (22.4 to 46.6 uA). The strength run, with the start-up branch held on at the seven corners and the four crossings, is in ``doc/reports/beta_bias_startup.md``.

Second review of the plan
-------------------------

The second review found cases by reading the plan and the specification. Those that held for the plan are entered here.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Case
     - What held
     - What was done
   * - 1
     - A bench judged against its own end value passes a reference that never starts. An operating point found by the DC solver can land on the running state although the start-up branch is dead.
     - The op bench ramps the supply with PD high, releases PD at 20 us and measures ISNK at 80 to 100 us, so the loop must leave its zero-current state by itself. The fault ``startup_dead`` in ``signoff/bias.toml`` ties the start-up gate to VSS and must fail the iref row. The start and wake benches hold a reference instance whose NMOS gate line starts at 0.45 V, so it runs whatever its start-up branch does, and print no figure unless the final ISNK is within 5 % of the reference's. ``tests/test_bias_benches.py`` runs both benches on a stand-in cell whose start-up never fires, and neither prints a figure.
   * - 2
     - The p2 equation of plain Miller compensation overstates the cost of a halved Cc with cascoded Miller compensation, so halved_cc could escape the phase-margin row.
     - Not built yet. The pending rows of the rr_opamp sizing and of halved_cc carry the rule that p2 and gain margin come from the cascoded-Miller transfer function and that halved_cc is run on the schematic before layout.
