# Listed misses

A test case that fails is kept and listed here, with its reason. Each is marked as an expected failure in its test file, so it does not fail CI, and an unexpected pass does. A figure of the rr_opamp prediction report that lies outside its tolerance is listed here too; the report is written by `python -m gleansize prediction-report` from a sign-off run outside CI, so no test marks it.

| Test | What misses | Figures |
|---|---|---|
| `tests/test_second_pole.py::test_second_pole_against_the_macromodel` | The second-pole formula of the architecture's Bandwidth and stability section is the pole of plain Miller compensation. With Cc on the cascode source the two high-frequency poles form a complex pair well above it, so the formula and an ngspice AC run of the two-stage macromodel differ by more than 10 %. The sizing of rr_opamp therefore takes its phase and gain margin from the small-signal network of the signal path and only reports the formula's p2. | formula 34.5 Mrad/s (5.49 MHz), macromodel 75.0 Mrad/s (11.94 MHz), 117 % higher |
| `tests/test_small_signal.py::test_a_common_source_stage_matches_ngspice_at_high_frequency` | One 5 um finger at tt with its drain into 100 kohm, from the network with the tables' reciprocal Cgs, Cgd and Cgb and junctions, against an ngspice AC run at the same bias. The network leaves out the charge model's transcapacitances (an NMOS finger at VGS = 0.5 V has cdg of -7.3 fF against cgd of 0.02 fF), and ngspice's drain node also holds about 1 fF more than the reported capacitances. A stamp of the whole nonreciprocal matrix was tried and did not close the gap, and it moved the amplifier's phase margin away from the schematic's, so it was not kept. | error of the drain voltage 0.2 % at 1 MHz, 1.9 % at 10 MHz, 121 % at 1 GHz, 106 % at 10 GHz |
| `tests/test_rr_opamp_sizing.py::test_another_specification_gives_another_design_that_holds_its_limits[rr_opamp_gbw_1p5.toml]` | A least GBW of 1.5 MHz (aim 1.9 MHz) within the 60 uA supply limit. The first cut's tail of 3 units holds the GBW, and the phase margin at ff_hot, where GBW is near 3.5 MHz, then needs an output current that the supply limit does not leave; the search stops where no step raises the least margin, and the whole prediction refuses the design. Whether any design of this topology meets the specification is not known. | supply current 80.5 uA at ff_hot, Vcm 0.2 V, against 60 uA |
| `tests/test_rr_opamp_sizing.py::test_both_halves_of_the_class_ab_control_conduct_at_every_case` | The sized output pair has 30 PMOS and 4 NMOS fingers, so the two translinear loops ask for different quiescent currents and the NMOS half of the class-AB control (MNCTL) is nearly off at every case; the PMOS loop alone sets Iq. With one ratio for both output devices no output pair reaches the DC gain limit at ff_hot and Vcm = 1.3 V (design review, findings of the sizing, S1). | MNCTL 0.030 uA against MPCTL 2.61 uA at ff_hot, Vcm 0.2 V, predicted; 0.030 and 2.60 uA in an ngspice operating point of the schematic |
| `doc/reports/rr_opamp_prediction.md`, GBW at ff_cold, Vcm 0.75 V | The prediction runs low at the fast cold corner with both pairs on, on the safe side. The other GBW figures lie within -4.7 to +4.9 %. | 2.616 MHz predicted against 2.798 MHz, -6.5 % |
| `doc/reports/rr_opamp_prediction.md`, phase margin at ff_hot, Vcm 0.2 V | The prediction runs low at the fast hot corner with the PMOS pair alone, where the output NMOS has 0.2 V across it and the NMOS half of the class-AB control is nearly off; it is on the safe side, and the search takes this case as its least phase margin. | 63.1 deg predicted against 70.8 deg, -7.7 deg |
| `doc/reports/rr_opamp_prediction.md`, phase margin at ff_hot_1v425, Vcm 0.2 V | As at ff_hot at 1.5 V. | 63.3 deg predicted against 70.5 deg, -7.2 deg |
