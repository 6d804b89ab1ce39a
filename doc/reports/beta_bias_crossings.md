# beta_bias at the crossings

The specification's supply range is 1.5 V +-5 %, and CI runs the seven corners at 1.5 V. The four crossings below are run outside CI on the extracted netlist of the beta_bias sized from the tables (the commit that adds this version of the report), on 2026-12-26, with:

    signoff sim signoff/bias.crossings.toml op --samples 0 --corner ss_cold_1v425,ff_hot_1v425,ss_cold_low_passives,ss_hot_low_passives,ff_cold_high_passives,ff_hot_high_passives
    signoff sim signoff/bias.crossings.toml start --samples 0 --corner (the same six)
    signoff sim signoff/bias.crossings.toml wake --samples 0 --corner (the same six)

A crossing with low or high passives is run at both temperatures of its process corner, so the four crossings give six corners.

| Crossing | Corner | iref (0.5 to 2.0 uA) | supply_current (<= 6 uA) | start_up, 1 us (<= 10 us) | start_up, 1 ms (<= 10 us) | wake (<= 5 us) | pd_current (<= 20 nA, stretch) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.425 V | ss_cold_1v425 | 0.682 uA | 1.88 uA | 2.90 us | 0 | 2.71 us | 0.04 nA |
| ff, 85 C, 1.425 V | ff_hot_1v425 | 1.381 uA | 3.87 uA | 0.19 us | 0 | 1.28 us | 11.8 nA |
| ss, low passives | ss_cold_low_passives | 0.950 uA | 2.64 uA | 2.31 us | 0 | 2.12 us | 0.04 nA |
| ss, low passives | ss_hot_low_passives | 1.329 uA | 3.74 uA | 0.47 us | 0 | 1.71 us | 0.65 nA |
| ff, high passives | ff_cold_high_passives | 0.750 uA | 2.08 uA | 1.20 us | 0 | 1.56 us | 0.04 nA |
| ff, high passives | ff_hot_high_passives | 1.043 uA | 2.93 uA | 0.37 us | 0 | 1.25 us | 12.0 nA |

Every row is met at every crossing, so no crossing is kept as a corner of `signoff/bias.toml`. The least margins lie at ss, -40 C and 1.425 V: start_up 2.90 us against 10 us, wake 2.71 us against 5 us, and iref 0.682 uA against 0.5 uA. Against the first-cut reference of 2026-12-25, Iref is 14 % lower at that crossing (0.797 uA then), and the start-up device, now 5 um by 6 um, is slower (1.39 us then). Mismatch samples were not run at the crossings.

With the start-up device held on, as `tests/faults/startup_stuck.patch` holds it, in a copy of the same tree (design review R11), the op bench ran at both low-supply crossings with `signoff sim signoff/bias.crossings.toml op --samples 0 --corner ss_cold_1v425,ff_hot_1v425`:

| Corner | Current from VDD, start-up held on (at least 9 uA) | Predicted by the sizing |
|---|---|---|
| ss_cold_1v425 | 11.18 uA | 11.26 uA |
| ff_hot_1v425 | 20.64 uA | 20.76 uA |
