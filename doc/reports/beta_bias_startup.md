# beta_bias start-up strength

The start-up device MNS (nfet_01v8_lvt, 2 um by 0.5 um) injects current into the NMOS gate line from VDD while its gate `st` is pulled up. With the branch held on, the supply current must be 9 uA or more at every corner and crossing, so that a start-up branch that never switches off fails the 6 uA supply_current row (design review, R11).

## Run

The branch is held on by the planted fault `tests/faults/startup_stuck.patch`, which ties the gate of MNS to VDD in the circuit description, so the netlist and the layout both carry it. The figures are the op bench's `idd_ua` on the extracted netlist, made on 2026-12-25 from the working tree of issue 3 in a copy of the project:

    patch -p1 < tests/faults/startup_stuck.patch
    make build
    signoff sim signoff/bias.crossings.toml op --samples 0

`signoff/bias.crossings.toml` is `signoff/bias.toml` with the six corners of the four crossings added.

| Corner | Process | VDD | Temperature | Passives | Supply current, start-up held on | ISNK |
|---|---|---|---|---|---|---|
| tt | tt | 1.5 V | 27 C | typical | 34.9 uA | 29.0 uA |
| tt_cold | tt | 1.5 V | -40 C | typical | 29.6 uA | 24.8 uA |
| tt_hot | tt | 1.5 V | 85 C | typical | 38.5 uA | 31.7 uA |
| ss_cold | ss | 1.5 V | -40 C | high | 22.4 uA | 18.6 uA |
| ss_hot | ss | 1.5 V | 85 C | high | 31.5 uA | 25.9 uA |
| ff_cold | ff | 1.5 V | -40 C | low | 38.2 uA | 32.1 uA |
| ff_hot | ff | 1.5 V | 85 C | low | 46.6 uA | 38.1 uA |
| ss_cold_1v425 | ss | 1.425 V | -40 C | high | 15.1 uA | 11.8 uA |
| ff_hot_1v425 | ff | 1.425 V | 85 C | low | 37.7 uA | 30.0 uA |
| ss_cold_low_passives | ss | 1.5 V | -40 C | low | 23.9 uA | 18.9 uA |
| ss_hot_low_passives | ss | 1.5 V | 85 C | low | 33.7 uA | 26.4 uA |
| ff_cold_high_passives | ff | 1.5 V | -40 C | high | 36.3 uA | 31.7 uA |
| ff_hot_high_passives | ff | 1.5 V | 85 C | high | 44.1 uA | 37.6 uA |

The least is 15.1 uA at ss, -40 C and 1.425 V, 1.7 times the 9 uA that R11 asks for. With the start-up branch working, the same bench gives 2.2 to 4.6 uA (`signoff run signoff/bias.toml`, same day).

## In sign-off

The `[[fault]]` entry `startup_stuck` of `signoff/bias.toml` plants the same patch, rebuilds with `make build` (which reruns only the sizing, netlist and layout of `beta_bias`), and runs the supply_current row alone. In `signoff run signoff/bias.toml` on 2026-12-25 it was caught at all seven corners: 22.4 to 46.6 uA against the 6 uA limit.

## Start-up and wake-up after extraction

From the same sign-off run, with the start-up branch working:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| start_up, 1 us ramp | 10 us | 1.22 us | ss_cold | 0.22 to 1.22 us |
| start_up, 1 ms ramp | 10 us | 0 | every corner | 0 |
| wake | 5 us | 1.79 us | ss_cold | 0.77 to 1.79 us |

Over the 1 ms ramp the figure is set by the reference's supply sensitivity, not by the start-up branch: ISNK follows VDD, and at ss_cold it enters the 5 % band at 895.9 us, when VDD is 1.344 V, 4.1 us before the 1.35 V point. On the schematic at ss_cold, ISNK rises by 5.0 % from VDD = 1.35 V to 1.5 V (DC operating points of the reference).
