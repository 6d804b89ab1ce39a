# beta_bias at the crossings

The specification's supply range is 1.5 V +-5 %, and CI runs the seven corners at 1.5 V. The four crossings below are run once outside CI on the extracted netlist, made on 2026-12-25 from the working tree of issue 3:

    signoff sim signoff/bias.crossings.toml op --samples 0 --corner ss_cold_1v425,ff_hot_1v425,ss_cold_low_passives,ss_hot_low_passives,ff_cold_high_passives,ff_hot_high_passives
    signoff sim signoff/bias.crossings.toml start --samples 0 --corner (the same six)
    signoff sim signoff/bias.crossings.toml wake --samples 0 --corner (the same six)

A crossing with low or high passives is run at both temperatures of its process corner, so the four crossings give six corners.

| Crossing | Corner | iref (0.5 to 2.0 uA) | supply_current (<= 6 uA) | start_up, 1 us (<= 10 us) | start_up, 1 ms (<= 10 us) | wake (<= 5 us) | pd_current (<= 20 nA, stretch) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.425 V | ss_cold_1v425 | 0.797 uA | 2.20 uA | 1.39 us | 0 | 2.01 us | 0.04 nA |
| ff, 85 C, 1.425 V | ff_hot_1v425 | 1.607 uA | 4.51 uA | 0.18 us | 0 | 0.83 us | 11.9 nA |
| ss, low passives | ss_cold_low_passives | 1.111 uA | 3.10 uA | 1.12 us | 0 | 1.52 us | 0.04 nA |
| ss, low passives | ss_hot_low_passives | 1.549 uA | 4.37 uA | 0.43 us | 0 | 1.11 us | 0.65 nA |
| ff, high passives | ff_cold_high_passives | 0.875 uA | 2.42 uA | 0.77 us | 0 | 1.12 us | 0.04 nA |
| ff, high passives | ff_hot_high_passives | 1.210 uA | 3.40 uA | 0.34 us | 0 | 0.84 us | 12.0 nA |

Every row is met at every crossing, so no crossing is kept as a corner of `signoff/bias.toml` and the four `plan:crossing:beta_bias` rows are removed from pending. The least margin is wake at ss, -40 C and 1.425 V (2.01 us against 5 us), and iref at the same corner (0.797 uA against 0.5 uA). Mismatch samples were not run at the crossings.
