# rr_opamp at the crossings

The specification's supply range is 1.5 V +-5 %. CI runs the seven corners at 1.5 V, and ss_cold at 1.425 V for the project's row `gbw_low_supply`. The four crossings below are run outside CI, on 2026-12-27, on the extracted netlist of the layout of the commit that adds these figures (sign-off's own extraction) and on its schematic:

    signoff sim signoff/opamp.crossings.toml ac --samples 0 --corner ss_cold_1v425,ff_hot_1v425,ss_cold_low_passives,ss_hot_low_passives,ff_cold_high_passives,ff_hot_high_passives
    signoff sim signoff/opamp.crossings.toml follower --samples 0 --corner (the same six)
    signoff sim signoff/opamp.crossings.toml wake --samples 0 --corner (the same six)

and the same three with `--schematic`. A crossing with low or high passives is run at both temperatures of its process corner, so the four crossings give six corners. Each figure is the worst of the three Vcm (0.2, 0.75 and 1.3 V) after extraction, with the schematic's in brackets. Because the row `gbw_low_supply` sets VDD to 1.425 V, the ac runs also ran each of the six corners at that supply; those figures are not in the table.

| Crossing | Corner | dc_gain (>= 80 dB) | gbw (>= 1 MHz) | gbw_ratio (<= 1.6) | phase_margin (>= 55 deg) | supply_current (<= 60 uA) | wake_settling (<= 20 us) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.425 V | ss_cold_1v425 | 88.2 dB (88.2) | 1.028 MHz (1.086) | 1.054 (1.054) | 58.5 deg (66.1) | 16.0 uA (16.0) | 7.83 us (6.06) |
| ff, 85 C, 1.425 V | ff_hot_1v425 | 75.0 dB, missed (75.0, missed) | 1.788 MHz (1.947) | 1.216 (1.196) | 52.5 deg, missed (59.3) | 52.0 uA (52.0) | 3.15 us (2.86) |
| ss, low passives | ss_cold_low_passives | 97.2 dB (97.2) | 1.792 MHz (1.956) | 1.076 (1.081) | 43.2 deg, missed (50.5, missed) | 23.3 uA (23.3) | 5.83 us (4.53) |
| ss, low passives | ss_hot_low_passives | 92.6 dB (92.6) | 1.950 MHz (2.101) | 1.103 (1.105) | 46.8 deg, missed (54.4, missed) | 43.4 uA (43.4) | 3.84 us (3.32) |
| ff, high passives | ff_cold_high_passives | 98.7 dB (98.7) | 1.127 MHz (1.190) | 1.163 (1.162) | 65.8 deg (72.9) | 24.4 uA (24.4) | 5.38 us (5.00) |
| ff, high passives | ff_hot_high_passives | 85.9 dB (85.9) | 1.176 MHz (1.234) | 1.139 (1.143) | 66.5 deg (72.7) | 42.5 uA (42.5) | 4.02 us (3.67) |

After extraction GBW holds at every crossing, 1.028 MHz at worst at ss, -40 C and 1.425 V (Vcm = 0.2 V). Two crossings miss. At ff, 85 C and 1.425 V the DC gain is 75.0 dB at Vcm = 1.3 V, where the output PMOS has 0.125 V across it; the design review of the architecture (second round, "Reach of the gain aim") ran about 270 variants of an earlier schematic and found 73.3 dB as the best there while the other rows held. The phase margin there, 54.5, 52.5 and 58.2 deg at Vcm = 0.2, 0.75 and 1.3 V, misses as it does at ff_hot at 1.5 V, where the phase_margin row's entry in `signoff/pending` holds it. With low passives at ss the low Cc and the higher reference current raise GBW to 1.8 to 2.2 MHz against the non-dominant poles, and the phase margin after extraction is 43.2, 43.2 and 48.9 deg at -40 C and 46.8, 47.5 and 53.5 deg at 85 C. The sizing predicts the 1.425 V crossings but not the crossings of the passives, which it does not hold, so both missing crossings stay in `signoff/pending` with their figures. The stretch row pd_current misses at ff, 85 C as it does at ff_hot (1041 and 1099 nA against 100 nA). Mismatch samples were not run at the crossings.
