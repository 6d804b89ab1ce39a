# Listed misses
A test case that fails is kept and listed here, with its reason. Each is marked as an expected failure in its test file, so it does not fail CI, and an unexpected pass does. A figure of the rr_opamp prediction report that lies outside its tolerance is listed here too; the report is written by `python -m gleansize prediction-report` from a sign-off run outside CI, so no test marks it.
| Test | What misses | Figures |
|---|---|---|
| `tests/test_second_pole.py::test_second_pole_against_the_macromodel` | The second-pole formula of the architecture's Bandwidth and stability section is the pole of plain Miller compensation. With Cc on the cascode source the two high-frequency poles form a complex pair well above it, so the formula and an ngspice AC run of the two-stage macromodel differ by more than 10 %. The sizing of rr_opamp therefore takes its phase and gain margin from the small-signal network of the signal path and only reports the formula's p2. | formula 34.5 Mrad/s (5.49 MHz), macromodel 75.0 Mrad/s (11.94 MHz), 117 % higher |
| `tests/test_small_signal.py::test_a_common_source_stage_matches_ngspice_at_high_frequency` | One 5 um finger at tt with its drain into 100 kohm, from the network with the tables' reciprocal Cgs, Cgd and Cgb and junctions, against an ngspice AC run at the same bias. The network leaves out the charge model's transcapacitances (an NMOS finger at VGS = 0.5 V has cdg of -7.3 fF against cgd of 0.02 fF), and ngspice's drain node also holds about 1 fF more than the reported capacitances. A stamp of the whole nonreciprocal matrix was tried and did not close the gap, and it moved the amplifier's phase margin away from the schematic's, so it was not kept. | error of the drain voltage 0.2 % at 1 MHz, 1.9 % at 10 MHz, 121 % at 1 GHz, 106 % at 10 GHz |
| `tests/test_rr_opamp_sizing.py::test_another_specification_gives_another_design_that_holds_its_limits[rr_opamp_gbw_1p5.toml]` | A least GBW of 1.5 MHz (aim 1.9 MHz) within the 60 uA supply limit. With the beta_bias that the tables size (1.00 uA at tt), the search ends where no step raises the least margin, 2.8 deg under the phase margin at ff_hot, where GBW is largest, and the design held at the low supply is refused for its GBW at ss_cold. At the earlier, stronger reference it was refused for its supply current (80.5 uA). Whether any design of this topology meets the specification is not known. | GBW 1.3 MHz at ss_cold, Vcm 0.2 V, against 1.5 MHz |
| `tests/test_rr_opamp_sizing.py::test_another_specification_gives_another_design_that_holds_its_limits[rr_opamp_low_power.toml]` | A supply limit of 40 uA with a least GBW of 0.8 MHz. It was sized within its limits on the first-cut reference (1.16 uA at tt after extraction). With the beta_bias that the tables size (1.00 uA at tt), the first cut misses the supply limit at ff_hot by 1.8 uA and the search stops after one step, because no single step or pair of steps lowers the supply current by 0.4 uA, the search's least progress of 0.01 in margin; the design held at the low supply draws more. | supply current 41.8 uA at ff_hot, Vcm 0.2 V, against 40 uA |
| `tests/test_rr_opamp_sizing.py::test_both_halves_of_the_class_ab_control_conduct_at_every_case` | The sized output pair has 36 PMOS and 6 NMOS fingers, so the two translinear loops ask for different quiescent currents and the NMOS half of the class-AB control (MNCTL) is nearly off at every case; the PMOS loop alone sets Iq. With one ratio for both output devices no output pair reaches the DC gain limit at ff_hot and Vcm = 1.3 V (design review, findings of the sizing, S1). | MNCTL 0.045 uA against MPCTL 2.40 uA at ff_hot, Vcm 0.2 V, predicted for the committed design; 0.040 and 2.15 uA in an ngspice operating point of the schematic of an earlier design with the same output pair |
| `tests/test_prediction.py::test_the_prediction_of_76a944b_stands[ff_hot_1v425-1.3-gbw_mhz]` and `[ff_hot_1v425-1.3-dc_gain_db]` | The amplifier of 76a944b, predicted now, against the report of 76a944b, at 81 figures with bounds of 0.1 dB, 0.5 % and 0.2 deg; 79 stand. These two moved with the rule that 7f3e09b gave a device below the tables' first VGS point: its gm and gds follow its current. At ff_hot, 1.425 V and Vcm = 1.3 V the PMOS pair sits at a VGS of -0.02 V, so its gm fell from 1.66 to 1.08 uS in each device. The scalar prediction of 0e000a2 and the array prediction give the same figures here (2.198 and 2.198 MHz, 60.46 and 60.47 dB). | GBW 2.198 MHz now, 2.241 at 76a944b, 2.203 on the schematic; DC gain 60.47 dB now, 60.6 at 76a944b, 60.8 on the schematic |
| Finding of a probe, no test: the prediction of a design that the search found when, before this commit's sizing always began at the first cut, it began again at the committed design | The design differs from the committed one in its lower cascodes (3 fingers of L 3 um against 14 of L 2 um), the upper cascode diode (10 fingers against 6), the output NMOS (3 fingers against 4), the NMOS pair (5 fingers against 4) and the drop resistors (58.21 um against 46.57 um). `tests/test_rr_opamp.py::test_prediction_against_the_ac_bench_at_tt` failed on it: its GBW at tt ran 4.0 to 6.7 % above the ac bench on its schematic, against -1.5 to +0.8 % for the committed design, and its phase margin 1.3 to 3.5 deg low. The likely cause, not yet shown, is the pole at the lower folding nodes, where three long fingers drive the drains of the 192-finger PMOS pair. | GBW at tt 1.956, 2.012 and 2.183 MHz predicted against 1.832, 1.934 and 2.074 MHz at Vcm 0.2, 0.75 and 1.3 V |
| The report "rr_opamp prediction against the schematic", GBW at tt, tt_cold, ss_cold, ff_hot, ss_cold_1v425 and ff_hot_1v425 (0.2 V), and tt_hot and ss_hot (0.2 and 0.75 V) | The follower's loop, predicted with the gates of INN's devices on OUT, against the ac bench with double injection on the schematic. The prediction runs high, most at Vcm = 0.2 V, where the PMOS pair of 165 fingers on INN conducts; against the ac bench of 71cc47d (open loop, INN grounded) the open loop of the design of that time ran 0.7 to 6.7 % low at 0.2 V. The likely cause, not yet shown, is the path from OUT through the gate capacitance of INN's PMOS devices into the tail and folding nodes, which the network takes from the tables' reciprocal capacitances (the listed miss of the common-source stage above). The other GBW figures lie within -4.3 to +4.9 %. | +5.2 to +9.1 % at Vcm 0.2 and 0.75 V, the largest at ss_hot, 0.2 V: 1.367 MHz predicted against 1.253 MHz |
| The report "rr_opamp prediction against the schematic", phase margin at every corner and both low-supply crossings at Vcm 0.2 V, and at every one but ff_cold at 0.75 V | As for GBW, and on the safe side: the prediction of the follower's loop runs low, most at Vcm 0.2 V. At 1.3 V it lies within -4.2 to -1.3 deg. On the extracted netlist the prediction without wiring lies within -2.0 to +3.2 deg of the bench at every corner and Vcm, because the layout's wiring costs about what the prediction's error gives. | -5.4 to -10.1 deg, the largest at ff_hot, Vcm 0.2 V: 52.9 deg predicted against 63.1 deg |
| `tests/test_rr_opamp.py::test_prediction_against_the_ac_bench_at_tt` | The committed design's prediction of the follower's loop against the ac bench at tt with the report's tolerances. It fails at Vcm = 0.2 V on GBW and phase margin and at 0.75 V on the phase margin, figures of the report's listed misses above; the gain at all three Vcm and the rest lie within their tolerances. | GBW 1.726 MHz predicted against 1.610 MHz (+7.2 %) and phase margin 58.2 deg against 65.3 deg (-7.1) at Vcm 0.2 V; phase margin 59.3 against 64.9 deg (-5.6) at 0.75 V |
| `tests/test_rr_opamp.py::test_the_ac_bench_agrees_with_the_follower_step_on_the_extracted_amplifier` | The ac bench's phase margin on the extracted amplifier at tt and Vcm = 0.75 V against the margin that the follower's overshoot on a 20 mV step implies for a two-pole loop, within 3 deg. The overshoot is that of a loop of more than two poles near its crossing, so the two-pole relation reads the margin low. On the design of 71cc47d the step was small-signal, a 2 mV step overshooting 20.1 % against 18.4 % at 20 mV (`signoff sim` of a copy of the step bench with a 2 mV step, 2026-12-26), and the loop recovered from the closed follower's response gave 54.7 to 58.6 deg at tt, where the ac bench read 55.9 deg. | ac bench 58.20 deg; overshoot 14.28 %, implied 53.92 deg |
| Finding of a probe, no test: the search of the sizing on the follower's loop (`rr_opamp_design.LOOP` set to "follower") | From the first cut the search is refused after one step, because the follower's loop of the first cut is predicted 2 to 11.5 deg under its open loop and no single step or pair of steps then holds the phase margin and the supply current together. The search therefore still judges the open loop, and a later issue sizes the amplifier for the follower's loop. | supply current 68.4 uA at ff_hot, Vcm 0.2 V, against 60 uA |
| Finding of a probe, no test: the wake bench on the extracted netlist of the `halved_cc` fault (`signoff sim signoff/opamp.toml wake --samples 0` in a patched copy, 2026-12-26) | The bench prints no figure at a Vcm whose follower ends more than 20 mV from Vcm (second review, case 1), and the row is judged on the figures that the other Vcm print. With Cc halved, 6 of 21 runs of a Vcm printed none, among them ff_cold at 0.2 V, where OUT ended at 137 mV, and `signoff sim` reported wake_settling as met on the other 15. A follower that wakes at some Vcm and not at others therefore passes the row unless every Vcm of some run prints. Making a Vcm without a figure fail its run is left to the rework of the wake bench (design review, fourth round, F5). | 15 of 21 figures printed, 19.93 us at worst (tt) |
