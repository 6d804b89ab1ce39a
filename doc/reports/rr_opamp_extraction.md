# rr_opamp after extraction

The figures below are of the design and layout of the commit that holds them. `signoff run signoff/opamp.toml` of 2026-12-27 passed DRC, LVS and extraction (Magic, wiring capacitance only) and ran every bench on the extracted netlist at the seven corners, at ss_cold with VDD at 1.425 V for the row gbw_low_supply, and over 40 mismatch samples at tt. The schematic's figures come from `signoff sim signoff/opamp.toml BENCH --schematic --samples 40` of the same day for the ac, follower and wake benches. The ac bench measures the loop gain of the unity-gain follower by double injection at INN, so that OUT carries the gates of the inverting input's devices.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| dc_gain | >= 80 dB | 83.95 dB, ff_hot | 83.95 dB, ff_hot |
| gbw | >= 1 MHz | 1.132 MHz, ss_cold | 1.073 MHz, ss_cold |
| gbw_ratio | <= 1.6 | 1.173, ff_hot | 1.177, ff_hot |
| phase_margin | >= 55 deg | 58.16 deg, ff_cold | 50.85 deg, ff_cold, missed |
| supply_current | <= 60 uA | 54.19 uA, ff_hot | 54.19 uA, ff_hot |
| wake_settling | <= 20 us | 5.64 us, ss_cold | 7.31 us, ss_cold |
| gbw_low_supply | >= 1 MHz | 1.086 MHz, ss_cold at 1.425 V | 1.028 MHz, ss_cold at 1.425 V |
| dc_gain_mc | >= 80 dB | 93.95 dB | 95.01 dB |
| gbw_mc | >= 1 MHz | 1.438 MHz | 1.288 MHz |
| gbw_ratio_mc | <= 1.6 | 1.147 | 1.160 |
| phase_margin_mc | >= 55 deg | 61.92 deg | 54.84 deg, missed |
| supply_current_mc | <= 60 uA | 36.93 uA | 37.04 uA |
| wake_settling_mc | <= 20 us | 4.41 us | 4.86 us |

Each row gives its worst figure over the three Vcm (0.2, 0.75 and 1.3 V); a mismatch row gives the worst of its 40 samples at tt, on each netlist apart, and the worst sample of the one need not be that of the other.

## On the follower's loop

Phase margin and GBW at Vcm = 0.2, 0.75 and 1.3 V, from the same runs:

| Corner | Phase margin, schematic (deg) | Phase margin, extracted (deg) | GBW, schematic (MHz) | GBW, extracted (MHz) |
|---|---|---|---|---|
| tt | 65.3, 64.9, 66.2 | 57.3, 58.2, 62.0 | 1.610, 1.764, 1.750 | 1.512, 1.661, 1.642 |
| tt_cold | 65.4, 64.2, 65.2 | 57.1, 56.9, 60.5 | 1.510, 1.702, 1.673 | 1.412, 1.593, 1.560 |
| tt_hot | 65.5, 65.3, 66.4 | 57.8, 59.0, 62.7 | 1.607, 1.783, 1.762 | 1.514, 1.685, 1.654 |
| ss_cold | 68.1, 68.3, 68.7 | 60.1, 61.2, 64.1 | 1.132, 1.234, 1.215 | 1.073, 1.170, 1.141 |
| ss_hot | 68.9, 70.6, 71.9 | 61.7, 64.6, 68.2 | 1.253, 1.339, 1.344 | 1.192, 1.280, 1.275 |
| ff_cold | 61.9, 58.2, 59.2 | 53.6, 50.9, 54.7 | 2.013, 2.351, 2.309 | 1.862, 2.170, 2.133 |
| ff_hot | 63.1, 59.8, 59.8 | 54.9, 52.9, 56.2 | 2.028, 2.378, 2.298 | 1.889, 2.224, 2.133 |

The schematic meets the phase_margin row at every corner, 58.2 deg at worst (ff_cold, 0.75 V). After extraction it misses at 5 of 21 points, all at ff, 50.9 deg at worst (ff_cold, 0.75 V), and the phase_margin_mc row misses at 2 of 120 values, both at Vcm = 0.2 V (54.84 and 54.88 deg, samples 35 and 24). The wiring costs 3.6 to 8.4 deg of phase margin, 7.2 to 8.4 deg at Vcm = 0.2 V and 3.6 to 4.7 deg at 1.3 V, and 4.4 to 7.7 % of GBW. At ss_cold with VDD at 1.425 V the extracted GBW is 1.028, 1.084 and 1.058 MHz and the phase margin 58.5, 60.6 and 61.7 deg.

Because both phase-margin rows miss after extraction without any fault, the fault `halved_cc` is judged on the phase_margin row of the schematic at tt: `signoff sim signoff/opamp.toml ac --schematic --corner tt --samples 0` in the faults check of the same run gave 8.2 to 19.5 deg with Cc halved, against 64.9 to 66.2 deg for the design.

## Where the phase margin goes

The extracted netlist of the layout of 331b90b, in the open-loop ac bench of that time at ff_cold, was run again in ngspice with the wiring capacitances of some nets taken out, one set at a time. Each entry is the phase margin at Vcm = 0.2, 0.75 and 1.3 V.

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

The output gates cost 6 to 7 deg, most of it at Vcm = 1.3 V, where the NMOS pair works alone with both tails and GBW is largest. Their capacitance is the router's wiring to every unit inside the arrays that meet there (the output PMOS, both halves of the class-AB control and both cascode arrays), not the runs between rows. The capacitance on OUT acts as more Cc and holds the phase margin up. The report "rr_opamp prediction against the schematic" (section "With the extracted wiring") gives the prediction with the wiring capacitances of the present layout against its extracted netlist.

## Attempts on the phase margin

These ran on the open-loop ac bench, before it closed the follower; the layout of attempt 4 is the one that the present design keeps.

| Attempt | Change | Result |
|---|---|---|
| 1 | floorplan: the class-AB control halves, the output NMOS and both cascode arrays in two neighbouring rows under the output PMOS, the input row at the bottom | phase margin 51.79 deg at ff_cold (from 51.59); gp 333 fF and gn 214 fF, the same as before, because the wiring lies inside the arrays. Not kept. |
| 2 | sizing: the extracted wiring capacitance of every signal net of the layout of 331b90b added to the prediction's network, and the whole search run again | refused: after ten steps no step raised the least margin, which stayed at -0.072, GBW 0.978 MHz at ss_cold and Vcm = 0.2 V against 1 MHz. The extracted GBW at ss_cold is already at 1.004 MHz, so more Cc or a slower output stage costs the GBW row what it gives the phase margin. Not kept. With the wiring of the layout in blocks (attempt 4) the search stops at -0.027, the supply current at ff_hot and Vcm = 0.2 V a little over 60 uA. |
| 3 | routing: the gate bars of every run of neighbouring units on one gate net joined by a poly bridge, with one router pin for the run, in every array | phase margin 51.88 deg at ff_cold, GBW 1.009 MHz at ss_cold; gp 319 fF and gn 225 fF. Most of the output gates' pins are the sources and drains of the interleaved control and cascode arrays, which a gate bridge does not join. Not kept, because it gains 0.3 deg and puts up to 18 units of poly in series with the output gates, which the extraction of capacitance alone does not see. |
| 4 | layout: the class-AB control and cascode arrays (`control_p`, `control_n`, `cascodes_p`, `cascodes_n`) in blocks of each member instead of interleaved (`place.cluster`), with the same exact common centroid, so that their sources join in straps and their drains lie side by side | phase margin 54.62 deg at ff_cold and Vcm = 1.3 V, 55.56 deg at ff_hot, GBW 1.027 MHz at ss_cold; gp 280 fF, gn 174 fF, mirror 273 fF. Kept: the blocks give up second-order gradient matching in four arrays that the offset depends on little. |
