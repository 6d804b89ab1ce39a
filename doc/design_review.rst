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
     - ``gleansize.stacks`` checks the class-AB reference stack and the summing branch under the output gate on both sides, and the overlap of the input pairs, at every corner and at VDD of 1.5 and 1.425 V, from the device tables. ``tests/test_stacks.py`` gives each stack a case just inside and just outside its bound at two corners in both orders. With the densities of the architecture's budgets the least margin is 108 mV, on the summing branch of the PMOS side at ff, 85 C (``doc/reports/device_tables.md``). The sizing of rr_opamp runs the same check on its own densities and refuses a design that misses a stack. It also holds each output device in saturation at its own VDS at the edge of the range. Its least margins are 124 mV on the summing branch of the PMOS side at ff, 85 C and 31 mV on the output NMOS at Vcm = 0.2 V at ff, 85 C (``doc/reports/rr_opamp_sizing.md``).
   * - R2
     - The stability rule left out C1 and was checked at the typical GBW.
     - ``tests/test_second_pole.py`` compares the architecture's p2 formula with an ngspice AC run of a two-stage macromodel with cascoded Miller compensation. They disagree: the macromodel's p2 is 117 % above the formula's, because the two high-frequency poles form a complex pair. The case is a listed miss (``tests/misses.md``). The sizing of rr_opamp therefore takes the phase and gain margin from the small-signal network of every device of the signal path (``gleansize.small_signal``), which ``tests/test_small_signal.py`` compares with the same ngspice run, and reports the formula's p2 against 2.2 times the largest GBW of each corner. On the sized schematic the network's phase margin lies within -7.7 to +2.6 deg of the schematic's at every corner, Vcm and low-supply crossing, outside the tolerance twice and both times under the schematic (``doc/reports/rr_opamp_prediction.md``), and the least phase margin is 61.2 deg at ff, 85 C and Vcm = 1.3 V.
   * - R3
     - The 1:1 gm control keeps gm constant only where both pairs have equal gm/ID.
     - The sizing predicts GBW at each Vcm of the benches, where the tails share their current between the pairs and the gm-control switches as the DC point from the tables sets it, refuses a GBW ratio over the row's 1.6 and reports one over the aim of 1.35. On the sized schematic the ratio is at most 1.18 over corners and 1.10 over 40 samples (``signoff run signoff/opamp.toml --only spec``). ``doc/reports/rr_opamp_prediction.md`` gives the prediction's error at every corner and Vcm, and ``tests/test_rr_opamp.py`` holds the prediction at tt to the ac bench within 3 dB, 5 % and 5 deg at each Vcm.
   * - R4
     - The GBW floor sat at 1.0 MHz with the PMOS pair alone at ss, -40 C.
     - The sizing refuses a least GBW under the row's 1 MHz at any corner and Vcm from the tables, and its tail follows from the aim of 1.3 MHz with the PMOS pair alone at ss, -40 C with the high capacitor corner. On the sized schematic the least GBW is 1.295 MHz, at ss, -40 C and Vcm = 1.3 V, with Cc of 11 MIM units (2.27 pF), where the prediction lies 4.6 % above it. At Vcm = 0.2 V, where the PMOS pair runs alone, the prediction lies within -4.7 to +1.4 % at every corner.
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
     - The fault ``halved_cc`` in ``signoff/opamp.toml`` halves the MIM units of Cc in the circuit description after the sizing's checks have passed, so the rule Cc >= 0.22 CL does not stop it and the netlist carries 5 units instead of the sized 11. It was first run on the schematic and caught by the phase_margin row at all seven corners and three Vcm (10.2 to 31.1 deg, ``signoff run signoff/opamp.toml --only faults``), then after extraction on the phase_margin_mc row. On the follower's loop both phase-margin rows miss after extraction without the fault, so it is judged on the phase_margin row of the schematic at tt until one of them passes: 3.4 to 15.6 deg with the fault against 61.7 to 63.1 deg without (``signoff run signoff/opamp.toml --only faults`` of 2026-12-26).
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
     - The sizing of rr_opamp takes the phase and gain margin from the small-signal network of the signal path (R2). The fault halved_cc is run on the schematic before layout and fails the phase_margin row (R10).

Second round of the design review
---------------------------------

The second round followed the amplifier's first schematic, which missed the dc_gain row at Vcm = 1.3 V. Its findings D1 to D5 are entered here with the work that answers them. Severity is high where a row of the specification was missed or would go unjudged, and medium where a margin was thinner than the plan assumed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The amplifier was sized at 1.5 V only. At 1.425 V and Vcm = 1.3 V the output PMOS has 0.125 V across it, under its saturation voltage at ff, 85 C. The schematic gives 60.8 dB and 53.7 deg there, and 75.7 dB at ss, -40 C.
     - high
     - The sizing predicts every figure at ss_cold and ff_hot at 1.425 V and reports it. Each output device's own VDS at OUT = Vcm at the edge of the range is a headroom stack against its model's saturation voltage, refused at 1.5 V and reported at 1.425 V. ``signoff/opamp.crossings.toml`` runs the ac bench at both crossings on the schematic.
     - ``tests/test_rr_opamp.py`` (a device 1 mV out of saturation refused at 1.5 V and reported at 1.425 V, in both orders of two corners; every figure at the low supply reported). ``doc/reports/rr_opamp_prediction.md`` compares the crossings with ``signoff sim signoff/opamp.crossings.toml ac``: on the sized schematic it gives 72.4 dB at ff_hot_1v425 and 84.3 dB at ss_cold_1v425, both at Vcm = 1.3 V, against 72.1 and 84.3 dB predicted. ``doc/reports/rr_opamp_crossings.md`` runs ac, follower and wake at both crossings and at the crossings of the passives: ss_cold_1v425 meets every row there; ff_hot_1v425 stands in ``signoff/pending`` with its figure.
   * - D2
     - The macromodel left out the gate line ``mirror`` of the upper summing sources, where the trial lost its GBW, and put the phase margin 20 to 28 % above the schematic's.
     - high
     - The small-signal network holds every device with a terminal on the signal path at its own DC point: the tails, the gm-control mirrors, fu1, fu2, fl1, fl2, ``mirror``, the floating source, the output gates and OUT. The mirror pole and the cascode-node pole are reported against the largest GBW of each corner.
     - ``tests/test_operating_point.py::test_the_mirror_pole_against_a_hand_calculation``, ``tests/test_small_signal.py``, and ``doc/reports/rr_opamp_prediction.md``: on the sized schematic, DC gain within -0.3 to +0.6 dB, GBW within -10.1 to +4.3 % and phase margin within -9.8 to +0.1 deg at 7 corners, 3 Vcm and 2 crossings; 14 figures lie outside the tolerances, every one on the safe side, and are listed in ``tests/misses.md``. The design sized for the first-cut reference, with its output pair at L 2 um, had none outside. The mirror pole lies at 4.3 to 19.0 times the largest GBW of its corner (``doc/reports/rr_opamp_sizing.md``).
   * - D3
     - A GBW target of 1.2 MHz with a 10 % error allowance did not cover the measured errors. The old prediction ran 18 % high at ss, -40 C, and the schematic gives 0.957 MHz at ss_cold and 1.425 V.
     - medium
     - The prediction follows beta_bias's ISNK and ISRC through their own mirrors and every mirror at its own VDS, which removed most of the error. The sizing maximises the least margin against the aim of 1.3 MHz predicted, and reports the aim where it is missed.
     - ``doc/reports/rr_opamp_sizing.md``: the least GBW predicted is 1.209 MHz at ss_cold and Vcm = 0.2 V, 0.091 MHz under the aim. On the sized schematic the least is 1.173 MHz at ss_cold and Vcm = 1.3 V, where the prediction runs 3.9 % high. The ``gbw`` rows at 7 corners and 40 samples.
   * - D4
     - A 60 deg target with a 5 deg tolerance left nothing for extraction, and the netlist had no junction areas. Adding the fingers' diffusion at ff, 85 C lowered the phase margin from 56.0 to 53.3 deg at 1.3 V.
     - medium
     - The netlist gives every finger the ad, as, pd and ps of the diffusion that ``layout.devices.device_diffusion`` gives for it, and the network predicts with the same junctions, from coefficients per um2 and per um in the device tables. The sizing maximises the least margin against the 62 deg aim.
     - ``tests/test_tables.py::test_junction_coefficients_predict_a_drawn_diffusion``. ``signoff run signoff/bias.toml --only lvs`` passes with the new beta_bias netlist. On the sized schematic with junctions the least phase margin is 62.4 deg at ff_cold, Vcm = 1.3 V, against 61.8 deg predicted.
   * - D5
     - A floorplan-only layout step would end the schematic items of every row and leave the halved_cc fault nothing to measure.
     - high
     - rr_opamp keeps ``layout = ""`` until the step that takes its layout to a clean LVS. The fault ``halved_cc`` is planted on the schematic now.
     - ``signoff run signoff/opamp.toml``: halved_cc is caught by ``spec:phase_margin/schematic`` at 10.2 deg (R10).

Findings of the amplifier's sizing
----------------------------------

The sizing from the specification raised two findings of its own. Neither misses a row of the specification on the schematic. The amplifier has since been sized again for the beta_bias that the tables size, and the figures below are those of that design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Finding and failing case
     - Severity
     - What was done
     - Covered by
   * - S1
     - The class-AB control runs on one side. The search gives the output PMOS far more fingers than the output NMOS (36 and 6), so that the PMOS keeps a low density with 0.2 V across it at Vcm = 1.3 V. The two translinear loops then ask for different quiescent currents: MNCTL carries 0.040 uA of the right branch's 2.20 uA at ff_hot and Vcm = 0.2 V, MNF carries none, and the PMOS loop alone sets Iq. The NMOS output's least current is not held, and alpha is not one ratio.
     - medium
     - Kept, because no balanced design was found. With one ratio for both output devices, a grid of output pairs on the first cut predicted 71.9 dB at ff_hot and Vcm = 1.3 V for every NMOS count from 6 to 24 (with fewer, the phase margin fell short first), and a trial of output L up to 4 um reached 76.8 dB, against the 80 dB limit. Output replicas of several fingers, which would lower the output PMOS's density at one ratio, left the DC solve without a point (the floating source could not carry the left branch). Both were runs of the sizing's own prediction on 2026-12-25. The next sizing is to balance the loops with output replicas of several fingers and the upper summing sources at the output PMOS's VSG, so that the floating source stays matched to the control.
     - ``tests/test_rr_opamp_sizing.py::test_both_halves_of_the_class_ab_control_conduct_at_every_case``, a listed miss. An ngspice operating point of the schematic at ff_hot and Vcm = 0.2 V gives MNCTL 0.040 uA and MPCTL 2.15 uA, against 0.041 and 2.16 uA predicted.
   * - S2
     - The supply current has no aim in the specification, so the search spends it: 53.3 uA at ff_hot and Vcm = 0.2 V on the schematic, 6.7 uA under the limit. Over 40 samples at tt the supply current reaches 38.2 uA against 31.2 uA without mismatch, 22 % more; the specification runs no samples at ff_hot.
     - medium
     - Reported here. beta_bias is now sized from the tables for 1.00 uA at tt (its first cut ran at 1.16 uA after extraction), and the amplifier was sized again for it; the search spent the lower bias current on a larger output pair (36 and 6 fingers at L 3 um, against 24 and 4 at L 2 um).
     - The supply_current and supply_current_mc rows (``signoff run signoff/opamp.toml --only spec``).

Third round: the cost of the prediction and the search
-------------------------------------------------------

The third round found that one case of the prediction cost more than the ngspice case that it stands for, and set budgets for the prediction and the search (architecture, section "Prediction cost"). Its findings E1 to E5 are entered here. Severity is high where a row could be missed unseen or CI could not finish, and medium where the cost alone was at stake.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The first deciding cases (ss_cold and its crossing at 0.2 V, ff_hot and its crossing at 1.3 V, and the largest GBW) could not form a GBW ratio. A weaker NMOS pair raises the gain and phase margin at ff_hot and 1.3 V, so the search is drawn to it, while the ratio of some corner passes 1.6 unseen until the whole prediction.
     - high
     - Built in the search of the issue that sized rr_opamp from its specification, and set to the architecture's counts here: the deciding cases are every Vcm at ss_cold, tt and ff_hot, the first pass spends at most 200 candidate designs, and each later round at most 50, starting from the finished design.
     - ``rr_opamp_design.deciding_cases`` and ``search``; the sizing steps of ``doc/reports/rr_opamp_sizing.md``; the gbw_ratio and gbw_ratio_mc rows on the schematic (``signoff run signoff/opamp.toml --only spec``).
   * - E2
     - The crossing at ff_hot_1v425 and Vcm = 1.3 V, which misses the gain (72.4 dB on the sized schematic), was a deciding case; its margin of (72.4 - 80) / 3 = -2.5 is the least of every candidate, so a maximin would spend its whole budget on it.
     - high
     - The crossings are not deciding cases. Among candidates within 0.1 of the best least margin at the deciding cases, the one with the best least margin at the crossings is taken, and the sizing report lists every crossing figure with its shortfall.
     - ``rr_opamp_design.choose``; the missed limits and aims of ``doc/reports/rr_opamp_sizing.md``; the ``ac`` crossings on the schematic (``signoff sim signoff/opamp.crossings.toml ac --schematic``).
   * - E3
     - The cost was bounded per case and per call, not per candidate or per sizing. At 1.5 s a case, a pass of 200 candidates would take 300 s, and the sizings of the tests about 20 minutes of CI.
     - high
     - Every case of every candidate of a call is solved together: Newton's method on the current balance of every net as arrays over case and candidate, with beta_bias's running point solved once for each corner and supply, and each device's current from a look-up that gathers the tables' grid points around every query at once. A specification out of reach is refused by the first-cut equations before the search.
     - ``doc/reports/prediction_speed.md`` (``make bench``): one case of the prediction against one case of the ngspice ``ac`` bench, one candidate at its deciding cases, a call of 50 candidates, the tables' load and a whole sizing, on one core.
   * - E4
     - A binary copy of the tables could go stale, and the length grid ended at 4 um.
     - medium
     - The characterise stage writes a binary copy beside each CSV table in the same job, with the digests of the CSV file, of the model library's section for the corner's process and of the deck, and its grid axes; a job deletes both copies before it runs. The sizing refuses a binary whose digests or axes do not match, a missing table and a look-up off the grid, each by name. L runs to 6 and 8 um.
     - ``tests/test_tables.py``: a changed CSV, a deleted CSV and a deleted binary, a garbled binary, another VSB axis, another deck, another model library and an L of 10 um, each refused by name; the binary holds the CSV's values exactly.
   * - E5
     - In an array solve, one case off the grid could fail the whole call, or be clamped to the grid and overstate the gain in the one case that decides it.
     - high
     - A case whose DC point puts a conducting device outside the tables' VDS or VSB, or does not settle, holds its fault instead of figures, and the other cases of the call keep theirs. A fault at the specification's supply is refused by name; at the low supply it is reported.
     - ``tests/test_prediction.py::test_one_case_off_the_grid_leaves_the_other_cases_their_figures``: at 2.5 V one case of five carries a device past the tables' VDS, and the other four keep the figures that they have alone.

Fourth round: the wiring, the two-stage search and the time of CI
-----------------------------------------------------------------

The fourth round followed the amplifier's layout, which missed the phase-margin row by 0.4 deg after extraction on the ac bench of that time. Its findings F4 to F6 are entered here with the work that answers them; F1 to F3 are entered with the work that answers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - F4
     - A 30-minute target on a quiet machine does not hold CI within 60 minutes on a slow day: the same 14 characterisation decks took 115 to 368 s on different days, 1.9 to 3.2 times slower.
     - high
     - Not met: CI is still over 25 minutes on two cores. Each bench that steps Vcm includes a ``.nodeset`` of the sizing's DC point at the typical process, the nearest temperature and the nearest Vcm (``python -m gleansize nodeset rr_opamp``) with reltol at 1e-4, so that its DC points start near their solution instead of gmin stepping. One run at ff_cold on the extracted netlist took 8.6 s for ac against 21.4 s before, 6.8 against 11.8 s for the follower, 6.8 against 18.2 s for rej and 31.3 against 39.7 s for wake, with no gmin stepping. The layout labels every inner net in its top cell, so that the extraction under a layout fault names the nets that the nodeset sets. ``.ci/run`` prints the summed ngspice time of each bench (``python -m gleansize run-times``), and ``doc/ci_time.md`` records it beside the wall time.
     - ``tests/test_nodeset.py``: the ac bench at ss_cold and ff_hot on the extracted netlist with and without the nodeset within 0.01 dB, 0.1 % and 0.05 deg, and with OUT's first guess on the ground rail the same figures or none; the writer's refusals of a missing or garbled prediction. ``tests/test_run_times.py``.
   * - F5
     - A shorter wake span weakens the guard against a slow tail: a 2.95 mV tail with a 50 us time constant passed the drift guard of 30 to 40 us, so the bench reported 6.8 us where the follower settles to 1.5 mV only at 34.8 us.
     - high
     - The wake bench takes OUT's final value from a DC point of the running follower at the same corner and Vcm, and its span ends at 22 us. A follower still outside the band at the span's end prints the span's settling time, 20.995 us, as a lower bound over the row's limit; one whose OUT ends more than 20 mV from Vcm prints nothing, as before.
     - ``tests/test_opamp_benches.py``: a stand-in with a tail of 3 mV and 50 us prints over 20 us at every Vcm, of either sign; with 15 us it prints the time at which the tail enters the band; a stand-in that never wakes prints nothing.
   * - F6
     - The ac bench broke the loop with a 1 GH inductor from OUT to INN and grounded INN through 1 F, so OUT carried CL alone and not the gates of the inverting input's devices, which the unity-gain follower puts on it (the PMOS pair there is 165 fingers of 5 um by 1 um). The prediction's network left that load off as well. On the extracted amplifier of 71cc47d the bench gave 62.2 to 63.9 deg at tt, 54.6 to 59.5 deg at ff_cold and 55.6 to 61.2 deg at ff_hot, where double injection at INN gives 53.0 to 58.8, 48.1 to 50.6 and 50.1 to 52.6 deg, under 55 deg at five of seven corners. On the schematic at tt the bench gave 68.4, 68.6 and 66.1 deg at Vcm = 0.2, 0.75 and 1.3 V, where double injection gives 61.7, 62.8 and 63.1 deg.
     - high
     - ``benches/opamp_ac.sp`` closes the follower, with CL on OUT and OUT wired to INN, and finds the loop gain by Tian's form of Middlebrook's double injection at INN: at each Vcm one AC run injects a voltage in the feedback wire and a second injects a current into OUT. The prediction's network has two ports, INN and OUT, so that OUT carries the gates of INN's devices at each device's own DC point, and it breaks the loop by the same formula (``small_signal.broken_loop``). The sizing's search still judges the open loop; the amplifier is not sized again here. ``signoff run signoff/opamp.toml`` of 2026-12-26 on the extracted amplifier with the new bench gives 48.1 deg at worst, at ff_cold and Vcm = 0.75 V, and 55.1 deg at worst on the schematic (``signoff sim signoff/opamp.toml ac --schematic --samples 0``).
     - ``tests/test_opamp_benches.py``: on a linear two-stage stand-in with 10 pF on its inverting input (``tests/cases/rr_opamp_two_stage.sp``) the bench's phase margin lies within 1 deg of the hand calculation of the stand-in's loop with the 10 pF on OUT (65.16 against 65.17 deg), the bench of 71cc47d applied as a deliberate test bug (``tests/faults/grounded_inn.patch``) fails that test, and without the 10 pF the two benches agree within 0.5 deg. ``tests/test_rr_opamp.py`` compares the bench's phase margin on the extracted amplifier at tt and Vcm = 0.75 V with the margin that the follower's overshoot on a 20 mV step implies for a two-pole loop; it misses (55.9 against 49.7 deg) and is a listed miss. The report "rr_opamp prediction against the schematic" compares the prediction with the new bench on the schematic and on the extracted netlist.
   * - L1
     - After extraction GBW missed 1 MHz at ss, -40 C and 1.425 V (0.957 MHz).
     - low
     - The searched design is held at the low supply: bias mirrors at the specification's L, replicas at the control's VGS.
     - The ``gbw_low_supply`` row.
