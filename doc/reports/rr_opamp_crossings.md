# rr_opamp at the crossings

The specification's supply range is 1.5 V +-5 %, and CI runs the seven corners at 1.5 V. The four crossings below are run outside CI on the schematic of the amplifier sized for the beta_bias that the tables size (the commit that adds this report), on 2026-12-26, with:

    signoff sim signoff/opamp.crossings.toml ac --schematic --samples 0 --corner ss_cold_1v425,ff_hot_1v425,ss_cold_low_passives,ss_hot_low_passives,ff_cold_high_passives,ff_hot_high_passives
    signoff sim signoff/opamp.crossings.toml follower --schematic --samples 0 --corner (the same six)
    signoff sim signoff/opamp.crossings.toml wake --schematic --samples 0 --corner (the same six)

A crossing with low or high passives is run at both temperatures of its process corner, so the four crossings give six corners. Each figure is the worst of the three Vcm (0.2, 0.75 and 1.3 V).

| Crossing | Corner | dc_gain (>= 80 dB) | gbw (>= 1 MHz) | gbw_ratio (<= 1.6) | phase_margin (>= 55 deg) | supply_current (<= 60 uA) | wake_settling (<= 20 us) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.425 V | ss_cold_1v425 | 84.3 dB | 1.059 MHz | 1.082 | 66.7 deg | 14.2 uA | 5.85 us |
| ff, 85 C, 1.425 V | ff_hot_1v425 | 72.4 dB, missed | 2.236 MHz | 1.194 | 64.4 deg | 50.8 uA | 3.08 us |
| ss, low passives | ss_cold_low_passives | 92.8 dB | 1.897 MHz | 1.135 | 55.3 deg | 20.7 uA | 4.54 us |
| ss, low passives | ss_hot_low_passives | 89.7 dB | 2.449 MHz | 1.048 | 61.8 deg | 40.9 uA | 3.51 us |
| ff, high passives | ff_cold_high_passives | 95.1 dB | 1.384 MHz | 1.074 | 76.7 deg | 22.8 uA | 5.56 us |
| ff, high passives | ff_hot_high_passives | 85.4 dB | 1.520 MHz | 1.056 | 76.3 deg | 42.1 uA | 4.04 us |

Every binding row is met at every crossing but one: the DC gain at ff, 85 C and 1.425 V, 72.4 dB at Vcm = 1.3 V, where the output PMOS has 0.125 V across it. The design review of the architecture (second round, "Reach of the gain aim") ran about 270 variants of the schematic and found 73.3 dB as the best there while the other rows hold, and the sizing, which reports the crossings and judges them only where candidates tie, predicts 72.1 dB there. That crossing therefore stays in `signoff/pending` with its figure. The thinnest margins that are met lie at ss, -40 C with low passives, where the low Cc and the higher Iref give 55.3 deg against 55 deg, and at ss, -40 C and 1.425 V, where GBW is 1.059 MHz against 1 MHz. The sizing predicts the 1.425 V crossings but not the crossings of the passives, which it does not hold. The stretch row pd_current misses at ff, 85 C as it does at ff_hot (1078 and 1138 nA against 100 nA). Mismatch samples were not run at the crossings.
