# rr_opamp after extraction

The figures below come from two layouts of the same design. `signoff run signoff/opamp.toml` of 2026-12-26 judged the layout of 331b90b, whose arrays interleave every member: DRC, LVS and extraction (Magic, wiring capacitance only) passed, and every bench ran on the extracted netlist at the seven corners and 40 mismatch samples. The layout of e981481 draws the class-AB control and cascode arrays in blocks (attempt 4 below); `.ci/run` of e981481 on 2026-12-26 ran `signoff run signoff/opamp.toml` on it whole, with the same benches. The schematic figures come from the same design with the cell's layout not yet named.

| Row | Limit | Schematic | Extracted, 331b90b | Extracted, blocks |
|---|---|---|---|---|
| dc_gain | >= 80 dB | 81.32 dB, ff_hot | 81.32 dB, ff_hot | 81.32 dB, ff_hot |
| gbw | >= 1 MHz | 1.114 MHz, ss_cold | 1.004 MHz, ss_cold | 1.027 MHz, ss_cold |
| gbw_ratio | <= 1.6 | 1.143, ff_cold | 1.181, ff_cold | 1.182, ff_cold |
| phase_margin | >= 55 deg | 58.87 deg, ff_cold | 51.59 deg, ff_cold, missed | 54.62 deg, ff_cold, missed |
| supply_current | <= 60 uA | 53.15 uA, ff_hot | 53.15 uA, ff_hot | 53.15 uA, ff_hot |
| wake_settling | <= 20 us | 5.64 us, ss_cold | 6.80 us, ss_cold | 6.77 us, ss_cold |
| dc_gain_mc | >= 80 dB | 92.05 dB | 91.43 dB | 91.70 dB |
| gbw_mc | >= 1 MHz | 1.367 MHz | 1.278 MHz | 1.304 MHz |
| gbw_ratio_mc | <= 1.6 | 1.195 | 1.201 | 1.201 |
| phase_margin_mc | >= 55 deg | 61.82 deg | 55.68 deg | 58.24 deg |
| supply_current_mc | <= 60 uA | 34.49 uA | 37.38 uA | 36.20 uA |
| wake_settling_mc | <= 20 us | 4.61 us | 5.41 us | 5.35 us |

Every mismatch row is the worst of 40 samples at tt. On the layout of 331b90b the phase margin misses at ff_cold (57.0, 55.1 and 51.6 deg at Vcm = 0.2, 0.75 and 1.3 V) and at ff_hot (53.0 deg at 1.3 V). With the arrays in blocks it misses at ff_cold and Vcm = 1.3 V alone (54.6 deg), and ff_hot gives 55.6 deg there.

## On the follower's loop

From the commit that closes the follower in the ac bench, the bench measures the loop gain of the unity-gain follower by double injection at INN, so that OUT carries the gates of the inverting input's devices; before it, the bench broke the loop with an inductor and grounded INN, and every figure above is of that open loop. The layout in blocks is unchanged. `signoff sim signoff/opamp.toml ac --schematic --samples 0` and `signoff run signoff/opamp.toml` of 2026-12-26 gave, at Vcm = 0.2, 0.75 and 1.3 V:

| Corner | Phase margin, schematic (deg) | Phase margin, extracted (deg) | GBW, schematic (MHz) | GBW, extracted (MHz) |
|---|---|---|---|---|
| tt | 61.7, 62.8, 63.1 | 53.0, 55.9, 58.8 | 1.742, 1.779, 1.826 | 1.626, 1.671, 1.709 |
| tt_cold | 61.5, 61.6, 61.1 | 52.6, 54.3, 56.6 | 1.565, 1.629, 1.654 | 1.455, 1.519, 1.530 |
| tt_hot | 62.4, 62.9, 63.3 | 54.0, 56.4, 59.5 | 1.764, 1.845, 1.881 | 1.653, 1.739, 1.764 |
| ss_cold | 64.5, 65.3, 64.3 | 56.0, 58.5, 60.6 | 1.130, 1.135, 1.142 | 1.066, 1.069, 1.059 |
| ss_hot | 65.8, 68.6, 69.3 | 57.9, 62.5, 65.5 | 1.364, 1.362, 1.412 | 1.292, 1.299, 1.337 |
| ff_cold | 57.6, 55.4, 55.1 | 48.7, 48.1, 50.6 | 2.147, 2.326, 2.359 | 1.969, 2.136, 2.170 |
| ff_hot | 60.7, 57.1, 56.1 | 51.9, 50.1, 52.6 | 2.234, 2.488, 2.484 | 2.067, 2.318, 2.305 |

The schematic meets the phase_margin row at 55.1 deg (ff_cold, 1.3 V). After extraction it misses at 10 of 21 points, at worst 48.1 deg at ff_cold and 0.75 V, and the phase_margin_mc row misses at 48.2 deg (tt, sample 18, 0.2 V), 49 of 120 values. The other rows of the ac bench are met after extraction: dc_gain 81.28 dB (ff_hot), gbw 1.059 MHz (ss_cold), gbw_ratio 1.122 (ff_hot), and over 40 samples dc_gain_mc 91.73 dB, gbw_mc 1.338 MHz and gbw_ratio_mc 1.129. On this loop the wiring costs 3.5 to 8.9 deg, 7.9 to 8.9 deg at Vcm = 0.2 V and 3.5 to 4.5 deg at 1.3 V.

With the fault `halved_cc` the extracted amplifier's phase_margin_mc gave -13.3 to 16.4 deg over 40 samples and three Vcm, against 48.2 to 64.1 deg without it (the same run). Because the row misses without the fault, sign-off counts a fault judged on it as caught by nothing. The fault is therefore judged on the phase_margin row of the schematic at tt until a phase-margin row passes after extraction: `signoff sim signoff/opamp.toml ac --schematic --corner tt --samples 0` gave 61.7 to 63.1 deg on the design and 3.4 to 15.6 deg with the fault. The wake_settling row does not catch it: on the fault's extracted netlist at the seven corners the wake bench printed 15 of 21 figures, all within 20 us (19.93 us at worst, tt), and no figure where OUT ended away from Vcm.

## Where the phase margin goes

The extracted netlist of the layout of 331b90b, in the ac bench at ff_cold, was run again in ngspice with the wiring capacitances of some nets taken out, one set at a time. Each entry is the phase margin at Vcm = 0.2, 0.75 and 1.3 V.

| Wiring capacitances taken out | Phase margin (deg) |
|---|---|
| none | 57.0, 55.1, 51.6 |
| all | 65.6, 62.7, 58.9 |
| every one on gp or gn (output gates, 324 and 233 fF) | 62.6, 61.3, 58.3 |
| every one on mirror or float (318 and 205 fF) | 58.1, 56.9, 54.5 |
| every one on fl1, fl2, fu1 or fu2 | 60.4, 56.8, 51.7 |
| every one on OUT | 54.3, 51.3, 47.3 |
| OUT to gp, OUT to gn and gn to gp only (Miller paths) | 56.6, 54.4, 50.8 |
| gp and gn to VDD and VSS only | 57.7, 56.4, 53.2 |
| gp and gn to float, mirror and pmir only | 59.0, 57.2, 53.9 |

The output gates cost 6 to 7 deg, most of it at Vcm = 1.3 V, where the NMOS pair works alone with both tails and GBW is largest. Their capacitance is the router's wiring to every unit inside the arrays that meet there (the output PMOS, both halves of the class-AB control and both cascode arrays), not the runs between rows. The capacitance on OUT acts as more Cc and holds the phase margin up. The sizing predicts the extracted phase margin within 0.1 deg at ff_cold and ff_hot, Vcm = 1.3 V, once these wiring capacitances are added to its network (`doc/reports/rr_opamp_prediction.md`, last table).

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | floorplan: the class-AB control halves, the output NMOS and both cascode arrays in two neighbouring rows under the output PMOS, the input row at the bottom | phase margin 51.79 deg at ff_cold (from 51.59); gp 333 fF and gn 214 fF, the same as before, because the wiring lies inside the arrays. Not kept. |
| 2 | sizing: the extracted wiring capacitance of every signal net of the layout of 331b90b added to the prediction's network, and the whole search run again | refused: after ten steps no step raised the least margin, which stayed at -0.072, GBW 0.978 MHz at ss_cold and Vcm = 0.2 V against 1 MHz. The extracted GBW at ss_cold is already at 1.004 MHz, so more Cc or a slower output stage costs the GBW row what it gives the phase margin. Not kept. With the wiring of the layout in blocks (attempt 4) the search stops at -0.027, the supply current at ff_hot and Vcm = 0.2 V a little over 60 uA. |
| 3 | routing: the gate bars of every run of neighbouring units on one gate net joined by a poly bridge, with one router pin for the run, in every array | phase margin 51.88 deg at ff_cold, GBW 1.009 MHz at ss_cold; gp 319 fF and gn 225 fF. Most of the output gates' pins are the sources and drains of the interleaved control and cascode arrays, which a gate bridge does not join. Not kept, because it gains 0.3 deg and puts up to 18 units of poly in series with the output gates, which the extraction of capacitance alone does not see. |
| 4 | layout: the class-AB control and cascode arrays (`control_p`, `control_n`, `cascodes_p`, `cascodes_n`) in blocks of each member instead of interleaved (`place.cluster`), with the same exact common centroid, so that their sources join in straps and their drains lie side by side | phase margin 54.62 deg at ff_cold and Vcm = 1.3 V, 55.56 deg at ff_hot, GBW 1.027 MHz at ss_cold; gp 280 fF, gn 174 fF, mirror 273 fF. Kept: the blocks give up second-order gradient matching in four arrays that the offset depends on little. |

The phase_margin row therefore stays open with its best figure, 54.6 deg at ff_cold and Vcm = 1.3 V, 0.4 deg short. Because that row misses without any fault, the `halved_cc` fault is judged on the phase_margin_mc row, which the extracted amplifier met at 55.7 deg (331b90b) and 58.2 deg (arrays in blocks); with the fault it gave 5.9 to 28.0 deg over the 40 samples in the run of e981481.
